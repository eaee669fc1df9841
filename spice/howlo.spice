* ============================================================================
* howlo.spice
* Howlo top level with estimated wire loads
* ============================================================================
* howlo_tank holds every block but the core, so a bench can break the tank
* at the core's bases and measure Y_core and Y_tank apart. The wire loads
* between cells are plain capacitors to vss until the macro is assembled.

.include spice/coil.spice

.subckt howlo_tank vdd vss iref vtune b0 b1 b2 b3 outp outn tp tn ep en

* blocks
xcoil   tp tn vb                               coil
xvar    tp tn vtune vvb vss                    varactor
xbank   tp tn b0 b1 b2 b3 vsw vdb vss          bank
xtail   vdd iref ep en vbn vbf vb vvb vsw vdb vss  tail
xbuf    vdd tp tn vbf outp outn vss            buffer

* estimated wire loads between the cells and to the coil; the wiring inside
* core, varactor and bank comes from their extracted layouts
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
