* ============================================================================
* howlo.spice
* Howlo top level with estimated wire loads
* ============================================================================
* howlo_tank holds every block but the core, so a bench can break the tank
* at the core's bases and measure Y_core and Y_tank apart. tp, tn, ep and en
* are the core's own pins. Every other cell reaches the coil port (kp, kn)
* or the emitters through its series wiring in xwire, with the wire's
* capacitance at both ends.

.include spice/coil.spice
.include spice/wiring.spice

.subckt howlo_tank vdd vss iref vtune b0 b1 b2 b3 outp outn tp tn ep en

* blocks
xcoil   kp kn vb                                   coil
xwire   kp kn tp tn vp vn bp bn up un ep en sp sn vss  wiring
xvar    vp vn vfilt vvb vss                        varactor
xbank   bp bn b0 b1 b2 b3 vsw vdb vss              bank
xtail   vdd iref sp sn vbn vbf vb vvb vsw vdb vss  tail
xbuf    vdd up un vbf outp outn vss                buffer

* tuning input filter
* A fast step on vtune reaches both tank nodes through the varactor
* junctions and kicks the even mode, which lifted a tail leg's Vce past
* 1.6 V for one cycle at ff. The 0.3 ns pole slows that edge and stays far
* above any loop bandwidth.
xrtune  vtune  vfilt  vss   rppd      w=2u   l=2.3u
xctune  vfilt  vss          cap_cmim  w=25.8u  l=25.8u

* output wire loads; the tank wires are in xwire
cwop    outp  vss  6f
cwon    outn  vss  6f

.ends howlo_tank

.subckt howlo vdd vss iref vtune b0 b1 b2 b3 outp outn
xcore   vdd tp tn ep en vss                                   core
xring   vdd vss iref vtune b0 b1 b2 b3 outp outn tp tn ep en  howlo_tank
.ends howlo
