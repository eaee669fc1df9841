* ============================================================================
* howlo.spice
* Howlo top level with estimated wire loads
* ============================================================================
* howlo_tank holds every block but the core, so a bench can break the tank
* at the core's bases and measure Y_core and Y_tank apart. Wire loads are
* plain capacitors to vss until the layout gives extracted values.

.include spice/coil.spice

.subckt howlo_tank vdd vss iref vtune b0 b1 b2 b3 outp outn tp tn ep en

* blocks
xcoil   tp tn vb                               coil
xvar    tp tn vtune vvb vss                    varactor
xbank   tp tn b0 b1 b2 b3 vsw vdb vss          bank
xtail   vdd iref ep en vbn vb vvb vsw vdb b2 b3 vss  tail
xbuf    vdd tp tn vbn outp outn vss            buffer

* estimated wire loads, about 8 % of the code 0 tank on each tank node
cwtp    tp    vss  9f
cwtn    tn    vss  9f
cwep    ep    vss  4f
cwen    en    vss  4f
cwop    outp  vss  6f
cwon    outn  vss  6f

.ends howlo_tank

.subckt howlo vdd vss iref vtune b0 b1 b2 b3 outp outn
xcore   vdd tp tn ep en vss                                   core
xring   vdd vss iref vtune b0 b1 b2 b3 outp outn tp tn ep en  howlo_tank
.ends howlo
