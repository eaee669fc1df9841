* ============================================================================
* split.inc
* Macro split at the core bases for Y_core and Y_tank
* ============================================================================
* Zero-volt sources in the base leads read the core current. The AC current
* pair drives the tank differentially, or one side alone when inp and inn
* are set. Both carry no DC, so the operating point is the macro's.

.include spice/howlo.spice
.include benches/drive.inc

xcore  vdd bp bn ep en 0                                 core
xtank  vdd 0 iref vtune b0 b1 b2 b3 outp outn tp tn ep en  howlo_tank
vip    tp  bp  dc 0
vin    tn  bn  dc 0
.param inp = 0.5
.param inn = -0.5
iacp   0   tp  dc 0 ac {inp}
iacn   0   tn  dc 0 ac {inn}

* differential start on the core emitters, as in macro.inc
.param vep = 0.9
.param ven = 0.9
.ic v(ep) = {vep + 0.5m}  v(en) = {ven - 0.5m}
