*==============================================================================
* bank.spice  4-bit differential trim bank
*==============================================================================

* Bit 0 alone (one unit pair, one switch) at ss, 125 C, pin 1.08 V, 77 GHz:
* Q_on = 6.0, Con/Coff = 1.54 (bankfom, schematic)

* Stress budget at ff, 1.98 V, -40 C, pin 1.32 V, tank 0.60 V peak per side,
* Con/Coff = 1.56, Q_on = 13.5 (the tank now swings 0.37 to 0.39 V there)
*   gate, bit on        1.32 V x 0.970     1.28 V to bulk
*   plate, bit on       0.10 V - 0.04 V    0.06 V, gate to plate 1.22 V
*   plate, bit off      0.55 V + 0.26 V    0.81 V, plate to gate 0.81 V
*   plate to plate      2 x 0.26 V         0.52 V, bit off
* An off plate swings by (r - 1) / r of the tank, r = Con/Coff, so vdb may
* rise to 1.32 V - 0.26 V = 1.06 V. The on-state plate swing is the tank
* swing over the bit's Q (0.60 V / 13.5). vsw must not fall below 0 V,
* where the plate's trough would put 1.32 V on the gate oxide.

* The switches use the kit's standard model, which has no gate, bulk,
* junction or contact resistance, so Q_on reads high. The estimate beside
* bit 0's switch is folded into the bankfom bench.

.subckt bank tp tn b0 b1 b2 b3 vsw vdb vss

*------------------------------------------------------------------------------
* Bit 0
*------------------------------------------------------------------------------

* gate divider
xrtop0    b0       gate0    vss               rppd          w=0.5u l=3.4u
xrbot0    gate0    vss      vss               rppd          w=0.5u l=120u
* The gate would follow the plates' even-mode swing (second harmonic)
* through the divider's 64 kohm and pass 1.32 V at ff. About three times
* the switch's gate capacitance holds it at RF ground.
xcg0      gate0    vss                        cap_cmim      w=3.1u l=3.1u

* capacitor units
* Units of the MIM minimum area (1.3 um2, rule MIM.f), 2^i a side per bit
* and 15 in all. The 1.4 um units cost the margin at code 15, ss, 125 C
* that the larger varactor needed.
xcp0_0    tp       platep0                    cap_cmim      w=1.14u l=1.145u
xcn0_0    tn       platen0                    cap_cmim      w=1.14u l=1.145u

* plate bias
* The plate resistors return to a bias node that the pull-down moves from
* vdb to vsw. They carry no DC current, so they can stay short and add
* little off-state capacitance. Only the feed from vdb draws current.
xrp0_0    platep0  bias0    vss               rppd          w=0.5u l=12u
xrn0_0    platen0  bias0    vss               rppd          w=0.5u l=12u
xrfeed0   vdb      bias0    vss               rppd          w=0.5u l=150u
xpull0    bias0    gate0    vsw      vss      sg13_lv_nmos  w=1u l=0.13u ng=1

* switch
* Odd finger counts give equal source and drain diffusion, so both plates
* see the same junction. Bits 1 to 3 are 3 to 7 % wider than binary
* because their shared inner diffusions leave less off-state capacitance
* per unit than bit 0 has. The extra width restores binary steps at typical.
* Bit 0 is sized for Con/Coff near 1.5 at ss, 125 C.
*
* Series resistance the model lacks, for this switch, from the SG13G2
* Process Specification (sections 2.7 and 2.14) and, for the junction
* path, the kit's RF model card (bankfom):
*   source and drain    8.5 ohm with contacts and Via1 to Via4, each side
*   gate                15 ohm
*   junction to well    163 ohm, each side
* With them bit 0 at ss, 125 C has Q_on = 5.6 and Q_off = 19 (6.0 and 26
* bare). The gate carries no differential current, so its resistance
* costs nothing.
xsw0      platep0  gate0    platen0  vss      sg13_lv_nmos  w=4.0u l=0.13u ng=3

*------------------------------------------------------------------------------
* Bit 1
*------------------------------------------------------------------------------

* gate divider
xrtop1    b1       gate1    vss               rppd          w=0.5u l=3.4u
xrbot1    gate1    vss      vss               rppd          w=0.5u l=120u
xcg1      gate1    vss                        cap_cmim      w=4.3u l=4.3u

* capacitor units
xcp1_0    tp       platep1                    cap_cmim      w=1.14u l=1.145u
xcp1_1    tp       platep1                    cap_cmim      w=1.14u l=1.145u
xcn1_0    tn       platen1                    cap_cmim      w=1.14u l=1.145u
xcn1_1    tn       platen1                    cap_cmim      w=1.14u l=1.145u

* plate bias
xrp1_0    platep1  bias1    vss               rppd          w=0.5u l=12u
xrp1_1    platep1  bias1    vss               rppd          w=0.5u l=12u
xrn1_0    platen1  bias1    vss               rppd          w=0.5u l=12u
xrn1_1    platen1  bias1    vss               rppd          w=0.5u l=12u
xrfeed1   vdb      bias1    vss               rppd          w=0.5u l=150u
xpull1    bias1    gate1    vsw      vss      sg13_lv_nmos  w=1u l=0.13u ng=1

* switch
xsw1      platep1  gate1    platen1  vss      sg13_lv_nmos  w=8.2u l=0.13u ng=5

*------------------------------------------------------------------------------
* Bit 2
*------------------------------------------------------------------------------

* gate divider
xrtop2    b2       gate2    vss               rppd          w=0.5u l=3.4u
xrbot2    gate2    vss      vss               rppd          w=0.5u l=120u
xcg2      gate2    vss                        cap_cmim      w=5.9u l=5.9u

* capacitor units
xcp2_0    tp       platep2                    cap_cmim      w=1.14u l=1.145u
xcp2_1    tp       platep2                    cap_cmim      w=1.14u l=1.145u
xcp2_2    tp       platep2                    cap_cmim      w=1.14u l=1.145u
xcp2_3    tp       platep2                    cap_cmim      w=1.14u l=1.145u
xcn2_0    tn       platen2                    cap_cmim      w=1.14u l=1.145u
xcn2_1    tn       platen2                    cap_cmim      w=1.14u l=1.145u
xcn2_2    tn       platen2                    cap_cmim      w=1.14u l=1.145u
xcn2_3    tn       platen2                    cap_cmim      w=1.14u l=1.145u

* plate bias
xrp2_0    platep2  bias2    vss               rppd          w=0.5u l=12u
xrp2_1    platep2  bias2    vss               rppd          w=0.5u l=12u
xrp2_2    platep2  bias2    vss               rppd          w=0.5u l=12u
xrp2_3    platep2  bias2    vss               rppd          w=0.5u l=12u
xrn2_0    platen2  bias2    vss               rppd          w=0.5u l=12u
xrn2_1    platen2  bias2    vss               rppd          w=0.5u l=12u
xrn2_2    platen2  bias2    vss               rppd          w=0.5u l=12u
xrn2_3    platen2  bias2    vss               rppd          w=0.5u l=12u
xrfeed2   vdb      bias2    vss               rppd          w=0.5u l=150u
xpull2    bias2    gate2    vsw      vss      sg13_lv_nmos  w=1u l=0.13u ng=1

* switch
xsw2      platep2  gate2    platen2  vss      sg13_lv_nmos  w=16.9u l=0.13u ng=9

*------------------------------------------------------------------------------
* Bit 3
*------------------------------------------------------------------------------

* gate divider
xrtop3    b3       gate3    vss               rppd          w=0.5u l=3.4u
xrbot3    gate3    vss      vss               rppd          w=0.5u l=120u
xcg3      gate3    vss                        cap_cmim      w=8.4u l=8.4u

* capacitor units
xcp3_0    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_1    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_2    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_3    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_4    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_5    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_6    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcp3_7    tp       platep3                    cap_cmim      w=1.14u l=1.145u
xcn3_0    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_1    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_2    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_3    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_4    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_5    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_6    tn       platen3                    cap_cmim      w=1.14u l=1.145u
xcn3_7    tn       platen3                    cap_cmim      w=1.14u l=1.145u

* plate bias
xrp3_0    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_1    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_2    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_3    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_4    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_5    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_6    platep3  bias3    vss               rppd          w=0.5u l=12u
xrp3_7    platep3  bias3    vss               rppd          w=0.5u l=12u
xrn3_0    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_1    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_2    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_3    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_4    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_5    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_6    platen3  bias3    vss               rppd          w=0.5u l=12u
xrn3_7    platen3  bias3    vss               rppd          w=0.5u l=12u
xrfeed3   vdb      bias3    vss               rppd          w=0.5u l=150u
xpull3    bias3    gate3    vsw      vss      sg13_lv_nmos  w=1u l=0.13u ng=1

* switch
xsw3      platep3  gate3    platen3  vss      sg13_lv_nmos  w=34.2u l=0.13u ng=19

.ends bank
