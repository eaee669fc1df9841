*******************************************************************************
* tail.spice  Bias, reference loop and tail mirrors of the oscillator
*******************************************************************************

.subckt tail vdd iref ep en vbn vb vvb vsw vdb b2 b3 vss

*------------------------------------------------------------------------------
* Supply rail (vb, the coil centre tap)
*------------------------------------------------------------------------------
* The pull-ups below all hang on vb, and their sum sets its 0.1 V drop.
xrail        vdd          vb           vss  rppd      w=10u  l=3.8u
xcap_vb      vb           vss               cap_cmim  w=45u  l=45u

*------------------------------------------------------------------------------
* Reference loop
*------------------------------------------------------------------------------
* reference device, collector on the iref pin
xref         iref         ref_base     ref_emitter  vss  npn13G2  Nx=1
xref_degen   ref_emitter  vss          vss  rppd      w=4u   l=6.3u

* The trim diode runs at a low current density. The drop it sets across
* xtrim_res grows with temperature and cancels the drift of the legs' larger
* Vbe, which holds the tail current within a few percent from -40 C to 125 C.
xtrim_res    vbn          ref_base     vss  rppd      w=0.5u l=9.8u
xtrim        ref_base     ref_base     trim_emitter vss  npn13G2  Nx=1
xtrim_degen  trim_emitter vss          vss  rppd      w=0.5u l=10.2u b=1

* The follower and the shift diode cancel their Vbe. The iref pin then sits
* near vbn, which leaves the loop its headroom at 1.62 V and -40 C.
xfollow      follow       iref         shift        vss  npn13G2  Nx=1
xshift       vbn          vbn          shift        vss  npn13G2  Nx=1
xshift_res   shift        vss          vss  rppd      w=2u   l=2.5u
xpull        vb           vbn          vss  rppd      w=1u   l=7.9u

* The diode keeps the follower's Vce under the model's 1.6 V at 1.98 V.
xdrop        vdd          vdd          follow       vss  npn13G2  Nx=1

* dominant pole and decoupling
xcomp        iref         vss               cap_cmim  w=40u  l=40u
xcap_vbn     vbn          vss               cap_cmim  w=36u  l=36u

*------------------------------------------------------------------------------
* Tail legs, one npn13G2 and one rppd per unit
*------------------------------------------------------------------------------
* ep side
xleg_p1      ep           vbn          degen_p1     vss  npn13G2  Nx=1
xdegen_p1    degen_p1     vss          vss  rppd      w=10u  l=0.8u
xleg_p2      ep           vbn          degen_p2     vss  npn13G2  Nx=1
xdegen_p2    degen_p2     vss          vss  rppd      w=10u  l=0.8u
xleg_p3      ep           vbn          degen_p3     vss  npn13G2  Nx=1
xdegen_p3    degen_p3     vss          vss  rppd      w=10u  l=0.8u
xleg_p4      ep           vbn          degen_p4     vss  npn13G2  Nx=1
xdegen_p4    degen_p4     vss          vss  rppd      w=10u  l=0.8u
* Legs 5 and 6 follow bank bits 2 and 3, so the core's gm rises with the
* bank's loss and the swing at the low codes stays smaller. Their 40 um
* feet add about 8 ohm to the 28 ohm unit, so each gives a little less.
xleg_p5      ep           vbn          degen_p5     vss  npn13G2  Nx=1
xdegen_p5    degen_p5     foot_p5      vss  rppd      w=10u  l=0.8u
xfoot_p5     foot_p5      gate2        vss  vss  sg13_lv_nmos  w=40u l=0.13u ng=8
xleg_p6      ep           vbn          degen_p6     vss  npn13G2  Nx=1
xdegen_p6    degen_p6     foot_p6      vss  rppd      w=10u  l=0.8u
xfoot_p6     foot_p6      gate3        vss  vss  sg13_lv_nmos  w=40u l=0.13u ng=8

* en side
xleg_n1      en           vbn          degen_n1     vss  npn13G2  Nx=1
xdegen_n1    degen_n1     vss          vss  rppd      w=10u  l=0.8u
xleg_n2      en           vbn          degen_n2     vss  npn13G2  Nx=1
xdegen_n2    degen_n2     vss          vss  rppd      w=10u  l=0.8u
xleg_n3      en           vbn          degen_n3     vss  npn13G2  Nx=1
xdegen_n3    degen_n3     vss          vss  rppd      w=10u  l=0.8u
xleg_n4      en           vbn          degen_n4     vss  npn13G2  Nx=1
xdegen_n4    degen_n4     vss          vss  rppd      w=10u  l=0.8u
xleg_n5      en           vbn          degen_n5     vss  npn13G2  Nx=1
xdegen_n5    degen_n5     foot_n5      vss  rppd      w=10u  l=0.8u
xfoot_n5     foot_n5      gate2        vss  vss  sg13_lv_nmos  w=40u l=0.13u ng=8
xleg_n6      en           vbn          degen_n6     vss  npn13G2  Nx=1
xdegen_n6    degen_n6     foot_n6      vss  rppd      w=10u  l=0.8u
xfoot_n6     foot_n6      gate3        vss  vss  sg13_lv_nmos  w=40u l=0.13u ng=8

*------------------------------------------------------------------------------
* Varactor bias
*------------------------------------------------------------------------------
* Shunt regulator at a Vbe less a shift that grows with temperature
xvar         vvb          var_base     vss          vss  npn13G2  Nx=1
xvar_ref     vbn          var_base     vss  rppd      w=0.5u l=15.3u
xvar_ground  var_base     vss          vss  rppd      w=0.5u l=48.0u b=3
xvar_shift   var_base     vvb          vss  rppd      w=0.5u l=16.0u b=1
xvar_feed    vbn          vvb          vss  rppd      w=0.5u l=14.3u
xcap_vvb     vvb          vss               cap_cmim  w=36u  l=36u

*------------------------------------------------------------------------------
* Plate bias
*------------------------------------------------------------------------------
* The feed into vdb is fixed and all of it leaves through the clamp or the
* bank into vsw. vsw therefore carries the same current at any code, and a
* plain resistor holds it.
* feed, clamp and vsw return
xplate_feed  vb           vdb          vss  rppd      w=2u   l=7.3u b=1
xclamp       vdb          sense        vsw          vss  npn13G2  Nx=1
xsw_res      vsw          vss          vss  rppd      w=4u   l=2.4u

* common-base sense of vdb
xsense       sense        mult         vdb          vss  npn13G2  Nx=1
xsense_load  vb           sense        vss  rppd      w=0.5u l=28.7u b=1
xmiller      sense        vdb               cap_cmim  w=35u  l=35u

* Vbe multiplier for the sense base
xmult        mult         mult_base    vss          vss  npn13G2  Nx=1
xmult_top    mult         mult_base    vss  rppd      w=0.5u l=34.4u b=3
xmult_bot    mult_base    vss          vss  rppd      w=0.5u l=50u   b=3
xmult_feed   vdd          mult         vss  rppd      w=0.5u l=15.3u

xcap_vdb     vdb          vss               cap_cmim  w=36u  l=36u
xcap_vsw     vsw          vss               cap_cmim  w=36u  l=36u

*------------------------------------------------------------------------------
* Leg switch gates
*------------------------------------------------------------------------------
* Same 0.970 divider as the bank, so gate to bulk stays at 1.28 V at ff
xgate_top2   b2           gate2        vss  rppd      w=0.5u l=3.4u
xgate_bot2   gate2        vss          vss  rppd      w=0.5u l=120u
xgate_top3   b3           gate3        vss  rppd      w=0.5u l=3.4u
xgate_bot3   gate3        vss          vss  rppd      w=0.5u l=120u

.ends tail
