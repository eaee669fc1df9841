*******************************************************************************
* tail.spice  Bias lines, reference loops and tail legs
*******************************************************************************

.subckt tail vdd iref ep en vbn vbf vb vvb vsw vdb vss

*------------------------------------------------------------------------------
* Supply rail (vb, the coil centre tap)
*------------------------------------------------------------------------------
* The pull-ups below all hang on vb, and their sum sets its 0.1 V drop.
xrail          vdd            vb             vss  rppd      w=10u  l=3.8u
xcap_vb        vb             vss                 cap_cmim  w=45u  l=45u

*------------------------------------------------------------------------------
* Reference loop (vbf, flat over temperature)
*------------------------------------------------------------------------------
* reference device, collector on the iref pin
xref           iref           ref_base       ref_emitter    vss  npn13G2  Nx=1
xref_degen     ref_emitter    vss            vss  rppd      w=4u   l=6.3u

* The trim diode runs at a low current density. The drop it sets across
* xtrim_res grows with temperature and cancels the drift of the units' larger
* Vbe, which holds a unit on vbf within a few percent from -40 C to 125 C.
xtrim_res      vbf            ref_base       vss  rppd      w=0.5u  l=9.8u
xtrim          ref_base       ref_base       trim_emitter   vss  npn13G2  Nx=1
xtrim_degen    trim_emitter   vss            vss  rppd      w=0.5u  l=10.2u  b=1

* The follower and the shift diode cancel their Vbe. The iref pin then sits
* near vbf, which leaves the loop its headroom at 1.62 V and -40 C.
xfollow        follow         iref           shift          vss  npn13G2  Nx=1
xshift         vbf            vbf            shift          vss  npn13G2  Nx=1
xshift_res     shift          vss            vss  rppd      w=2u   l=2.5u
xpull          vb             vbf            vss  rppd      w=1u   l=7.9u

* The diode keeps the follower's Vce under the model's 1.6 V at 1.98 V.
xdrop          vdd            vdd            follow         vss  npn13G2  Nx=1

* dominant pole and decoupling
xcomp          iref           vss                 cap_cmim  w=40u  l=40u
xcap_vbf       vbf            vss                 cap_cmim  w=36u  l=36u

*------------------------------------------------------------------------------
* Leg loop (vbn, rising with temperature)
*------------------------------------------------------------------------------
* A Brokaw cell sets vbn. The amplifier holds xcell_a and xcell_b at equal
* currents, so xcell_ptat drops VT ln 32 less the drop of the xcell_inject
* current, and vbn sits at the Vbe of xcell_a plus the drop on xcell_common.
* The cell and both amplifier stages run from their own rail, so vb keeps
* its load.
xrail_ptat     vdd            ptat_rail      vss  rppd      w=4u     l=2.45u
xcap_ptat      ptat_rail      vss                 cap_cmim  w=20u  l=20u

* The npn13G2 mismatch is one area draw per instance whatever its Nx, so
* both sides of the cell and of the first stage are repeated instances.
* cell, about 80 uA a branch at 27 C and 195 uA at ss, on at -40 C
xcell_a1       a_collector    vbn            cell_emitter   vss  npn13G2  Nx=1
xcell_a2       a_collector    vbn            cell_emitter   vss  npn13G2  Nx=1
xcell_a3       a_collector    vbn            cell_emitter   vss  npn13G2  Nx=1
xcell_a4       a_collector    vbn            cell_emitter   vss  npn13G2  Nx=1
xcell_b1       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b2       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b3       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b4       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b5       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b6       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b7       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b8       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b9       b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b10      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b11      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b12      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b13      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b14      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b15      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_b16      b_collector    vbn            b_emitter      vss  npn13G2  Nx=8
xcell_ptat     b_emitter      cell_emitter   vss  rppd      w=2u     l=2.4u
* xcell_inject feeds a current proportional to the Vbe of xcell_b into its
* emitter, which leaves about 28 mV of VT ln 32 across xcell_ptat at 27 C,
* so a few mV of offset move the cell current by a few percent.
xcell_inject   vbn            b_emitter      vss  rppd      w=1u     l=13.6u
* xcell_common is rsil, whose drop rises by 0.31 %/K on top of the cell
* current. The rise units follow exp(drop / VT), which gives 1.7 mA a side
* at 27 C and 6.7 mA at ss, 125 C.
xcell_common   cell_emitter   vss            vss  rsil      w=2u     l=67u

* loads, 130 mV at 27 C
xload_a        ptat_rail      load_a         vss  rppd      w=2u     l=11.25u
xload_b        ptat_rail      load_b         vss  rppd      w=2u     l=11.25u
* The cascodes hold the cell's Vce under 1 V. At ff the cell current is too
* small to drop the model's 1.6 V limit on a resistor.
xcascode_a     load_a         vb             a_collector    vss  npn13G2  Nx=1
xcascode_b     load_b         vb             b_collector    vss  npn13G2  Nx=1

* first stage, symmetric so that the supply leaves no offset
xfirst_a1      first_a        load_a         first_tail     vss  npn13G2  Nx=1
xfirst_a2      first_a        load_a         first_tail     vss  npn13G2  Nx=1
xfirst_a3      first_a        load_a         first_tail     vss  npn13G2  Nx=1
xfirst_a4      first_a        load_a         first_tail     vss  npn13G2  Nx=1
xfirst_b1      first_b        load_b         first_tail     vss  npn13G2  Nx=1
xfirst_b2      first_b        load_b         first_tail     vss  npn13G2  Nx=1
xfirst_b3      first_b        load_b         first_tail     vss  npn13G2  Nx=1
xfirst_b4      first_b        load_b         first_tail     vss  npn13G2  Nx=1
xfirst_unit    first_tail     ref_base       first_degen    vss  npn13G2  Nx=1
xfirst_degen   first_degen    vss            vss  rppd      w=0.5u   l=5.7u
xfirst_load_a  ptat_rail      first_a        vss  rppd      w=1u     l=50u
xfirst_load_b  ptat_rail      first_b        vss  rppd      w=1u     l=50u

* second stage
xsecond_a      amp            first_b        second_tail    vss  npn13G2  Nx=2
xsecond_b      vdd            first_a        second_tail    vss  npn13G2  Nx=2
* Both tails copy the reference device, so the loop needs iref and the rise
* units stay off without it.
xsecond_unit   second_tail    ref_base       second_degen   vss  npn13G2  Nx=1
xsecond_degen  second_degen   vss            vss  rppd      w=0.5u   l=5.7u
xsecond_load   vdd            amp            vss  rppd      w=0.5u   l=73u

* shunt regulator on vbn
* xpull_vbn covers the xcell_inject current and the rise units' base current
* at ss (beta near 190) with the shunt still on. xshunt_degen lifts amp,
* which gives xsecond_a 0.3 V of Vce at 125 C.
xshunt         vbn            amp            shunt_emitter  vss  npn13G2  Nx=1
xshunt_degen   shunt_emitter  vss            vss  rppd      w=0.5u   l=2u
xpull_vbn      vdd            vbn            vss  rppd      w=1u     l=6.6u

* Miller compensation with its zero resistor, and the load capacitor. The
* three stages and the cell give the loop up to 44 dB, so it crosses over
* near 0.2 GHz, and the HBT poles above that leave 52 to 76 degrees of
* phase margin over the corners.
xcomp_vbn      vbn            comp_mid            cap_cmim  w=50u  l=50u
xcomp_zero     comp_mid       amp            vss  rppd      w=1u     l=10u
xcap_vbn       vbn            vss                 cap_cmim  w=60u  l=60u

* With the cell off, both stages see equal inputs and balance, which leaves
* the shunt half on. xpull_vbn then lifts vbn until the cell conducts, so
* the nominal loop has no state at zero current. At -40 C a few mismatch
* samples still settle with the cell off and vbn near 0.7 V, where the rise
* units would carry under 0.2 mA a side.

*------------------------------------------------------------------------------
* Tail legs, one npn13G2 and one rppd per unit
*------------------------------------------------------------------------------
* Each side has three flat units on vbf, which hold the tail's floor at
* -40 C, and six rise units on vbn, which add the rise above it. The two
* full flat units' 0.95 um rppd sets most of that floor. The third, heavily
* degenerated, adds about 0.33 mA for pout at slow transistors with fast
* passives, -40 C and 1.62 V, where the rise units are nearly off. It took
* the place of a seventh rise unit, because one more device on the emitter
* nodes lowered the band by 0.1 GHz, and a floor raised by shorter
* degeneration of the full units lifted the even-mode margin past 0.8 at
* ff, 1.98 V. A third full flat unit put 1.65 V on a varactor junction at
* ff, -40 C.
* Every unit is on at every code. Legs switched by bank bits 2 and 3 moved
* the core's capacitance with its current, which cancelled half of the
* bank's small-signal span and left the large-signal band unchanged.
* ep side
xflat_p1       ep             vbf            fdegen_p1      vss  npn13G2  Nx=1
xfdegen_p1     fdegen_p1      vss            vss  rppd      w=10u    l=0.95u
xflat_p2       ep             vbf            fdegen_p2      vss  npn13G2  Nx=1
xfdegen_p2     fdegen_p2      vss            vss  rppd      w=10u    l=0.95u
xflat_p3       ep             vbf            fdegen_p3      vss  npn13G2  Nx=1
xfdegen_p3     fdegen_p3      vss            vss  rppd      w=2u     l=3u
xrise_p1       ep             vbn            rdegen_p1      vss  npn13G2  Nx=1
xrdegen_p1     rdegen_p1      vss            vss  rppd      w=10u    l=0.8u
xrise_p2       ep             vbn            rdegen_p2      vss  npn13G2  Nx=1
xrdegen_p2     rdegen_p2      vss            vss  rppd      w=10u    l=0.8u
xrise_p3       ep             vbn            rdegen_p3      vss  npn13G2  Nx=1
xrdegen_p3     rdegen_p3      vss            vss  rppd      w=10u    l=0.8u
xrise_p4       ep             vbn            rdegen_p4      vss  npn13G2  Nx=1
xrdegen_p4     rdegen_p4      vss            vss  rppd      w=10u    l=0.8u
xrise_p5       ep             vbn            rdegen_p5      vss  npn13G2  Nx=1
xrdegen_p5     rdegen_p5      vss            vss  rppd      w=10u    l=0.8u
xrise_p6       ep             vbn            rdegen_p6      vss  npn13G2  Nx=1
xrdegen_p6     rdegen_p6      vss            vss  rppd      w=10u    l=0.8u

* en side
xflat_n1       en             vbf            fdegen_n1      vss  npn13G2  Nx=1
xfdegen_n1     fdegen_n1      vss            vss  rppd      w=10u    l=0.95u
xflat_n2       en             vbf            fdegen_n2      vss  npn13G2  Nx=1
xfdegen_n2     fdegen_n2      vss            vss  rppd      w=10u    l=0.95u
xflat_n3       en             vbf            fdegen_n3      vss  npn13G2  Nx=1
xfdegen_n3     fdegen_n3      vss            vss  rppd      w=2u     l=3u
xrise_n1       en             vbn            rdegen_n1      vss  npn13G2  Nx=1
xrdegen_n1     rdegen_n1      vss            vss  rppd      w=10u    l=0.8u
xrise_n2       en             vbn            rdegen_n2      vss  npn13G2  Nx=1
xrdegen_n2     rdegen_n2      vss            vss  rppd      w=10u    l=0.8u
xrise_n3       en             vbn            rdegen_n3      vss  npn13G2  Nx=1
xrdegen_n3     rdegen_n3      vss            vss  rppd      w=10u    l=0.8u
xrise_n4       en             vbn            rdegen_n4      vss  npn13G2  Nx=1
xrdegen_n4     rdegen_n4      vss            vss  rppd      w=10u    l=0.8u
xrise_n5       en             vbn            rdegen_n5      vss  npn13G2  Nx=1
xrdegen_n5     rdegen_n5      vss            vss  rppd      w=10u    l=0.8u
xrise_n6       en             vbn            rdegen_n6      vss  npn13G2  Nx=1
xrdegen_n6     rdegen_n6      vss            vss  rppd      w=10u    l=0.8u

*------------------------------------------------------------------------------
* Varactor bias
*------------------------------------------------------------------------------
* Shunt regulator at a Vbe less a shift that grows with temperature
xvar           vvb            var_base       vss            vss  npn13G2  Nx=1
xvar_ref       vbf            var_base       vss  rppd      w=0.5u  l=15.3u
xvar_ground    var_base       vss            vss  rppd      w=0.5u  l=48.0u  b=3
xvar_shift     var_base       vvb            vss  rppd      w=0.5u  l=14.5u  b=1
xvar_feed      vbf            vvb            vss  rppd      w=0.5u  l=14.3u
xcap_vvb       vvb            vss                 cap_cmim  w=36u  l=36u

*------------------------------------------------------------------------------
* Plate bias
*------------------------------------------------------------------------------
* The feed into vdb is fixed and all of it leaves through the clamp or the
* bank into vsw. vsw therefore carries the same current at any code, and a
* plain resistor holds it.
* feed, clamp and vsw return
xplate_feed    vb             vdb            vss  rppd      w=2u   l=7.3u  b=1
xclamp         vdb            sense          vsw            vss  npn13G2  Nx=1
xsw_res        vsw            vss            vss  rppd      w=4u   l=2.4u

* common-base sense of vdb
xsense         sense          mult           vdb            vss  npn13G2  Nx=1
xsense_load    vb             sense          vss  rppd      w=0.5u  l=28.7u  b=1
xmiller        sense          vdb                 cap_cmim  w=35u  l=35u

* Vbe multiplier for the sense base
xmult          mult           mult_base      vss            vss  npn13G2  Nx=1
xmult_top      mult           mult_base      vss  rppd      w=0.5u  l=34.4u  b=3
xmult_bot      mult_base      vss            vss  rppd      w=0.5u  l=50u  b=3
xmult_feed     vdd            mult           vss  rppd      w=0.5u  l=15.3u

xcap_vdb       vdb            vss                 cap_cmim  w=36u  l=36u
xcap_vsw       vsw            vss                 cap_cmim  w=36u  l=36u

.ends tail
