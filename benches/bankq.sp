bankq: trim bank capacitance and Q at 77 GHz

*==============================================================================
* bankq.sp  trim bank capacitance and Q bench
*==============================================================================

.param code = 0

*------------------------------------------------------------------------------
* Bank and bias lines
*------------------------------------------------------------------------------

xbank     tp       tn       b0       b1       b2       b3       vsw      vdb      0   bank

vdbsrc    vdbin    0        dc 0.55
rdb       vdbin    vdb      100
vswsrc    vswin    0        dc 0.1
rsw       vswin    vsw      100

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------

vpin0     pin0     0        dc {vdig * (floor(code / 1) - 2 * floor(code / 2))}
vpin1     pin1     0        dc {vdig * (floor(code / 2) - 2 * floor(code / 4))}
vpin2     pin2     0        dc {vdig * (floor(code / 4) - 2 * floor(code / 8))}
vpin3     pin3     0        dc {vdig * (floor(code / 8) - 2 * floor(code / 16))}
rpin0     pin0     b0       1k
rpin1     pin1     b1       1k
rpin2     pin2     b2       1k
rpin3     pin3     b3       1k

*------------------------------------------------------------------------------
* Tank drive
*------------------------------------------------------------------------------

vtank     tank     0        dc {vdd - 0.1}
rtankp    tank     tp       1meg
rtankn    tank     tn       1meg
vdrive    tp       tn       dc 0 ac 1

.control
let omega = 2 * pi * 77e9

* all bits off
alterparam code = 0
reset
ac lin 1 77e9 77e9
let y = -i(vdrive)
let yre = real(y)
let yim = imag(y)
set off_re = "$&yre"
set off_im = "$&yim"
let r = real(1 - (v(xbank.platep0) - v(xbank.platen0)) / (v(tp) - v(tn)))
set bit_off_re = "$&r"

* bit 0 on
alterparam code = 1
reset
ac lin 1 77e9 77e9
let y = -i(vdrive)
let yim = imag(y)
set lsb_im = "$&yim"
let r = 1 - (v(xbank.platep0) - v(xbank.platen0)) / (v(tp) - v(tn))
let rre = real(r)
let rim = imag(r)
set bit_on_re = "$&rre"
set bit_on_im = "$&rim"

* bits 1 to 3 alone
alterparam code = 2
reset
ac lin 1 77e9 77e9
let yim = imag(-i(vdrive))
set bit1_im = "$&yim"

alterparam code = 4
reset
ac lin 1 77e9 77e9
let yim = imag(-i(vdrive))
set bit2_im = "$&yim"

alterparam code = 8
reset
ac lin 1 77e9 77e9
let yim = imag(-i(vdrive))
set bit3_im = "$&yim"

* all bits on
alterparam code = 15
reset
ac lin 1 77e9 77e9
let y = -i(vdrive)
let yre = real(y)
let yim = imag(y)
set all_re = "$&yre"
set all_im = "$&yim"

op
let i_vdb = abs(i(vdbsrc)) * 1e6
let i_vsw = abs(i(vswsrc)) * 1e6

* figures per side
let c_off = 2e15 * $off_im / omega
let c_on = 2e15 * $all_im / omega
let step_lsb = 2e15 * ($lsb_im - $off_im) / omega
let step_bit1 = 2e15 * ($bit1_im - $off_im) / omega
let step_bit2 = 2e15 * ($bit2_im - $off_im) / omega
let step_bit3 = 2e15 * ($bit3_im - $off_im) / omega
let q_off = $off_im / $off_re
let q_on_all = $all_im / $all_re

* Bit 0 is read from its own plates. Its current is j w C (1 - vplates / vtank)
* with equal units on both sides, so C cancels from its Q and Con/Coff.
let q_on_lsb = $bit_on_re / (-1 * $bit_on_im)
let ratio_lsb = $bit_on_re / $bit_off_re

echo "step_lsb_ff = $&step_lsb"
echo "step_bit1_ff = $&step_bit1"
echo "step_bit2_ff = $&step_bit2"
echo "step_bit3_ff = $&step_bit3"
echo "c_off_ff = $&c_off"
echo "c_on_ff = $&c_on"
echo "q_on_lsb = $&q_on_lsb"
echo "q_on_all = $&q_on_all"
echo "q_off = $&q_off"
echo "ratio_lsb = $&ratio_lsb"
echo "i_vdb_ua = $&i_vdb"
echo "i_vsw_ua = $&i_vsw"
.endc
.end
