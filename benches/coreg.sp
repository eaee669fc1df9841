coreg: core negative conductance and capacitance at 77 GHz

*==============================================================================
* coreg.sp  Colpitts core admittance bench
*==============================================================================

*------------------------------------------------------------------------------
* Core and bias
*------------------------------------------------------------------------------
* The sinks stand in for the tail. The 1 kohm resistors keep the bias source
* from shorting the AC drive, and their current is not read.

vsupply   vdd      0        dc {vdd}
xcore     vdd      bp       bn       ep       en       0        core

vbias     vb       0        dc {vdd - 0.1}
rbp       vb       tp       1k
rbn       vb       tn       1k
iep       ep       0        dc 4.4m
ien       en       0        dc 4.4m

*------------------------------------------------------------------------------
* Differential drive
*------------------------------------------------------------------------------
* The zero-volt sources in the base leads read the core current alone.

vip       tp       bp       dc 0
vin       tn       bn       dc 0
iacp      0        tp       dc 0     ac 0.5
iacn      tn       0        dc 0     ac 0.5

.control
let omega = 2 * pi * 77e9
ac lin 1 77e9 77e9
let vd = v(tp) - v(tn)
let ic = (i(vip) - i(vin)) / 2
let yc = ic / vd
let gneg = -1e3 * real(yc)
let ccore = 1e15 * imag(yc) / omega
let per_ma = gneg / 4.4
echo "gneg_ms = $&gneg"
echo "gneg_per_ma = $&per_ma"
echo "c_core_ff = $&ccore"
.endc
.end
