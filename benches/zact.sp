zact: core and tank admittance at the small-signal resonance
* ============================================================================
* zact.sp
* Y_core and Y_tank over every code and both tuning ends
* ============================================================================
* One sweep a code, because every .ac solves its own operating point and
* that is most of the run time. The post script takes the window of 10 % on
* each side of the first rising zero of Im(Y_core + Y_tank), finds the single
* root there and fails on none or more than one. The even-mode run sweeps
* from 1 GHz to 300 GHz, because the centre-tap resistance can leave that
* mode with no resonance at all.

.include benches/split.inc

.control
op
let vhi = v(vdd) - 0.2
let vmid = v(vdd) / 2
set vhis = "$&vhi"
set vmids = "$&vmid"
let sel = v(selcode)
if sel < 0
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
else
  set codes = "$&sel"
end
echo $codes > zact_codes.txt

* odd mode, every code at both tuning ends
foreach c $codes
  foreach end 0 1
    alterparam code = $c
    alterparam cmode = 0
    if $end eq 0
      alterparam vtune = 0.2
    else
      alterparam vtune = $vhis
    end
    reset
    ac lin 141 50g 120g
    let vd   = v(tp) - v(tn)
    let ic   = (i(vip) - i(vin)) / 2
    let yc   = ic / vd
    let yt   = (0.5 - ic) / vd
    let ycr  = real(yc)
    let yci  = imag(yc)
    let ytr  = real(yt)
    let yti  = imag(yt)
    wrdata zact_{$c}_{$end}.txt ycr yci ytr yti
    destroy all
  end
end

* even mode at both ends of the bank, mid tuning
foreach c 0 15
  alterparam code = $c
  alterparam cmode = 1
  alterparam vtune = $vmids
  reset
  ac lin 300 1g 300g
  let vc   = (v(tp) + v(tn)) / 2
  let ic   = i(vip) + i(vin)
  let yc   = ic / vc
  let yt   = (1 - ic) / vc
  let ycr  = real(yc)
  let yci  = imag(yc)
  let ytr  = real(yt)
  let yti  = imag(yt)
  wrdata zact_cm_{$c}.txt ycr yci ytr yti
  destroy all
end
.endc
.end
