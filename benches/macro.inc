* ============================================================================
* macro.inc
* Whole macro in its bench, differential start
* ============================================================================
* The 1 mV differential start sits on the core emitters (C2), which have no
* DC path across the tank. A .ic across the tank would drive 1 mV over the
* coil's few ohms and start the tank with a kick several times larger.
* vep and ven are set from the operating point before each transient.

.include spice/howlo.spice
.include benches/drive.inc

.param vep = 0.9
.param ven = 0.9
xdut  vdd 0 iref vtune b0 b1 b2 b3 outp outn  howlo
.ic v(xdut.ep) = {vep + 0.5m}  v(xdut.en) = {ven - 0.5m}
