* ============================================================================
* blocks.inc
* Tank blocks apart, biased from one tail
* ============================================================================
* Each block sits on its own pair of tank nodes, driven 0.5 V each way from
* the tank's DC level vb, so it keeps the bias it has in the macro. The
* drives cancel at vb, so the blocks do not see one another. Each block is
* reached through its own branch of the macro's wiring, so its figure holds
* that wiring too, and the core's emitters carry the tail legs through theirs.

.include spice/coil.spice
.include spice/wiring.spice
.include benches/drive.inc

xtail  vdd iref tep ten vbn vbf vb vvb vsw vdb 0  tail
xcore  vddc ccp ccn ep en 0                       core
xvar   vcp vcn vtune vvb 0                        varactor
xbank  kcp kcn b0 b1 b2 b3 vsw vdb 0              bank
xbuf   vdd ucp ucn vbf outp outn 0                buffer
xcoil  lp ln vb                                   coil

* branch wiring
xwcore  cp cn ccp ccn 0    wire_core
xwvar   vp vn vcp vcn 0    wire_varactor
xwbank  kp kn kcp kcn 0    wire_bank
xwbuf   up un ucp ucn 0    wire_buffer
xwtail  ep en tep ten 0    wire_tail

* one coupling capacitor of the varactor, alone
xccpl  mp 0  cap_cmim w=10.9u l=10.9u

* one bias resistor of the varactor, alone, for its noise
xrnoise  rn  0  0  rppd w=0.5u l=19u
irnoise  0   rn dc 1u ac 1

* drives; the core's collectors take a drive of their own, with the bases
* held, to read Cbc apart from the series path
.param acbase = 0.5
.param accol  = 0
vcc    vddc vdd dc 0 ac {accol}
vcp    cp  vb  dc 0 ac {acbase}
vcn    cn  vb  dc 0 ac {acbase} 180
vvp    vp  vb  dc 0 ac 0.5
vvn    vn  vb  dc 0 ac 0.5 180
vkp    kp  vb  dc 0 ac 0.5
vkn    kn  vb  dc 0 ac 0.5 180
vup    up  vb  dc 0 ac 0.5
vun    un  vb  dc 0 ac 0.5 180
vlp    lp  vb  dc 0 ac 0.5
vln    ln  vb  dc 0 ac 0.5 180
vmp    mp  0   dc 0 ac 1
