varcv: varactor capacitance and Q at 77 GHz, both vtune ends

*==============================================================================
* varcv.sp  varactor tuning bench
*==============================================================================

.param high = 0

*------------------------------------------------------------------------------
* Varactor and bias lines
*------------------------------------------------------------------------------

xvar      tp       tn       vtune    vvb      0        varactor

vvbsrc    vvbin    0        dc 0.5
rvb       vvbin    vvb      100
vtunesrc  vtunein  0        dc {0.2 + high * (vdd - 0.4)}
rtune     vtunein  vtune    100

*------------------------------------------------------------------------------
* Tank drive
*------------------------------------------------------------------------------

vtank     tank     0        dc 1.0
rtankp    tank     tp       1meg
rtankn    tank     tn       1meg
vdrive    tp       tn       dc 0 ac 1

.control
let omega = 2 * pi * 77e9

* vtune at 0.2 V
alterparam high = 0
reset
ac lin 1 77e9 77e9
let y = -i(vdrive)
let yre = real(y)
let yim = imag(y)
set lo_re = "$&yre"
set lo_im = "$&yim"

* vtune at VDD - 0.2 V
alterparam high = 1
reset
ac lin 1 77e9 77e9
let y = -i(vdrive)
let yre = real(y)
let yim = imag(y)
set hi_re = "$&yre"
set hi_im = "$&yim"

* The drive sees the two sides in series, so a side holds twice the
* differential capacitance at the same Q.
let c_lo = 2e15 * $lo_im / omega
let c_hi = 2e15 * $hi_im / omega
let tuning = 100 * (c_lo - c_hi) / c_hi
let q_lo = $lo_im / $lo_re
let q_hi = $hi_im / $hi_re

echo "c_lo_ff = $&c_lo"
echo "c_hi_ff = $&c_hi"
echo "tuning_pct = $&tuning"
echo "q_lo = $&q_lo"
echo "q_hi = $&q_hi"
.endc
.end
