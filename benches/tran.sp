tran: frequency, swing, start-up, output power and supply power
* ============================================================================
* tran.sp
* Oscillation at codes 0 and 15 from a 1 mV differential start
* ============================================================================
* Trapezoidal steps of at most 0.2 ps (T/64) from the operating point, so
* the HBTs start at their self-heated temperature. A third run starts from
* an even-mode offset of the same size, which must decay. The drawn cells
* are not exactly symmetric, so that start also seeds the odd mode, and the
* post script judges the even mode only until the odd mode has grown to the
* size of the start.

.include benches/macro.inc
.options method=trap

.control
save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(vdd) i(vsupply) v(selcode) v(xdut.ep) v(xdut.en)
op
let sel = v(selcode)
if sel < 0
  set codes = ( 0 15 )
  set low_codes = 15
else
  set codes = "$&sel"
  set low_codes = "$&sel"
end
echo $codes > tran_codes.txt
echo $low_codes > tran_low_codes.txt

* differential start
foreach c $codes
  alterparam code = $c
  reset
  op
  let xp = v(xdut.ep)
  let xn = v(xdut.en)
  set xps = "$&xp"
  set xns = "$&xn"
  alterparam vep = $xps
  alterparam ven = $xns
  reset
  tran 0.2p 3n 0 0.2p
  let vd   = v(xdut.tp) - v(xdut.tn)
  let isup = -i(vsupply)
  wrdata tran_{$c}.txt vd v(outp) v(outn) isup v(vdd)
  destroy all
end

* even-mode start at code 0, both emitters 1 mV up
alterparam code = 0
reset
op
let xp = v(xdut.ep) + 0.5m
let xn = v(xdut.en) + 1.5m
set xps = "$&xp"
set xns = "$&xn"
alterparam vep = $xps
alterparam ven = $xns
reset
tran 0.2p 0.5n 0 0.2p
let vc = (v(xdut.tp) + v(xdut.tn)) / 2
let vd = v(xdut.tp) - v(xdut.tn)
wrdata tran_cm.txt vc vd
destroy all

* the highest code again at the low tuning end, where the swing is least
alterparam code = $low_codes
alterparam vtune = 0.2
alterparam vtune_end = 0.2
reset
op
let xp = v(xdut.ep)
let xn = v(xdut.en)
set xps = "$&xp"
set xns = "$&xn"
alterparam vep = $xps
alterparam ven = $xns
reset
tran 0.2p 3n 0 0.2p
let vd   = v(xdut.tp) - v(xdut.tn)
let isup = -i(vsupply)
wrdata tran_low_{$low_codes}.txt vd v(outp) v(outn) isup v(vdd)
.endc
.end
