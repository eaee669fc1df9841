tailsweep: core margin against tail current at code 15
* ============================================================================
* tailsweep.sp
* Margin at code 15 with extra tail current drawn from the emitters
* ============================================================================
* The extra current is a bench sink on each emitter, standing in for more
* tail legs. The post script finds f_ss and -Re Y_core there for each step,
* so the peak of -Re Y_core against current (r = 1) shows.

.include benches/split.inc
.param code  = 15
.param extra = 0
iextp  ep  0  dc {extra}
iextn  en  0  dc {extra}

.control
op
let vhi = v(vdd) - 0.2
set vhis = "$&vhi"
set steps = ( 0 2 4 6 8 10 12 14 )
echo $steps > tailsweep_steps.txt
foreach ma $steps
  foreach end 0 1
    alterparam extra = {$ma}m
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
    wrdata tailsweep_{$ma}_{$end}.txt ycr yci ytr yti
    destroy all
  end
end
.endc
.end
