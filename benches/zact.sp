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

* even mode at both ends of the bank, mid tuning, each side driven alone
* so that the post script builds both two-ports. Mismatch couples the odd
* mode into a plain common-mode drive, and near a sharp odd resonance its
* ratio of current to voltage stops being the mode's admittance.
foreach c 0 15
  alterparam code = $c
  alterparam vtune = $vmids
  foreach side 1 2
    if $side eq 1
      alterparam inp = 1
      alterparam inn = 0
      set name = p
    else
      alterparam inp = 0
      alterparam inn = 1
      set name = n
    end
    reset
    ac lin 300 1g 300g
    let vpr  = real(v(tp))
    let vpi  = imag(v(tp))
    let vnr  = real(v(tn))
    let vni  = imag(v(tn))
    let ipr  = real(i(vip))
    let ipi  = imag(i(vip))
    let inr  = real(i(vin))
    let ini  = imag(i(vin))
    wrdata zact_cm_{$c}_{$name}.txt vpr vpi vnr vni ipr ipi inr ini
    destroy all
  end
end
.endc
.end
