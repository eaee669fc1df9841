push: supply pushing of the small-signal resonance
* ============================================================================
* push.sp
* f_ss at 1.62 V and 1.98 V, code 7, vtune 0.9 V
* ============================================================================

.include benches/split.inc
.param code  = 7
.param vtune = 0.9

.control
foreach supply 1.62 1.98
  alter vsupply dc = $supply
  ac lin 121 60g 96g
  let vd  = v(tp) - v(tn)
  let ic  = (i(vip) - i(vin)) / 2
  let yc  = ic / vd
  let yt  = (0.5 - ic) / vd
  let ycr = real(yc)
  let yci = imag(yc)
  let ytr = real(yt)
  let yti = imag(yt)
  wrdata push_{$supply}.txt ycr yci ytr yti
  destroy all
end
.endc
.end
