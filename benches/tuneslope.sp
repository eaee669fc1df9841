tuneslope: small-signal resonance against vtune at code 8
* ============================================================================
* tuneslope.sp
* f_ss over the tuning range, for the tuning slope
* ============================================================================

.include benches/split.inc
.param code = 8
.param step = 0

.control
op
let span = v(vdd) - 0.4
set spans = "$&span"
set points = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 )
echo $points > tuneslope_points.txt
foreach k $points
  let point = 0.2 + $k * $spans / 12
  set vset = "$&point"
  alterparam vtune = $vset
  reset
  op
  let vt = v(vtune)
  echo "$&vt" > tuneslope_vtune_{$k}.txt
  ac lin 141 50g 120g
  let vd   = v(tp) - v(tn)
  let ic   = (i(vip) - i(vin)) / 2
  let yc   = ic / vd
  let yt   = (0.5 - ic) / vd
  let ycr  = real(yc)
  let yci  = imag(yc)
  let ytr  = real(yt)
  let yti  = imag(yt)
  wrdata tuneslope_{$k}.txt ycr yci ytr yti
  destroy all
end
.endc
.end
