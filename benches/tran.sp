tran: frequency, swing, start-up, output power and supply power
* ============================================================================
* tran.sp
* Oscillation at codes 0 and 15 from a 1 mV differential start
* ============================================================================
* Trapezoidal steps of at most 0.2 ps (T/64) from the operating point, so
* the HBTs start at their self-heated temperature. A third run starts from
* an even-mode offset of the same size, which must decay.

.include benches/macro.inc
.options method=trap

.control
save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(vdd) i(vsupply) v(selcode) v(xdut.ep) v(xdut.en)
op
let sel = v(selcode)
if sel < 0
  set codes = ( 0 15 )
else
  set codes = "$&sel"
end
echo $codes > tran_codes.txt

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
  tran 0.2p 4n 0 0.2p
  let vd   = v(xdut.tp) - v(xdut.tn)
  let isup = -i(vsupply)
  wrdata tran_{$c}.txt vd v(outp) v(outn) isup v(vdd)
  destroy all
end

* even-mode start at code 0
alterparam code = 0
reset
op
let xp = v(xdut.ep)
let xn = v(xdut.en) + 1m
set xps = "$&xp"
set xns = "$&xn"
alterparam vep = $xps
alterparam ven = $xns
reset
tran 0.2p 0.5n 0 0.2p
let vc = (v(xdut.tp) + v(xdut.tn)) / 2
let vd = v(xdut.tp) - v(xdut.tn)
wrdata tran_cm.txt vc vd
.endc
.end
