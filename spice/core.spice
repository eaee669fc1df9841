* ============================================================================
* core.spice
* Colpitts core, common-collector npn13G2 pair
* ============================================================================
* Sized at code 15, ss, 1.62 V, 125 C, where the tank loss is highest.
* Eight single-emitter devices a side run at about 1.5 mA each, near peak
* fT. C1 and C2 set the negative conductance against the core's own
* capacitance.

.subckt core vdd tp tn ep en vss

* positive half
xqp1  vdd tp ep vss  npn13G2 Nx=1
xqp2  vdd tp ep vss  npn13G2 Nx=1
xqp3  vdd tp ep vss  npn13G2 Nx=1
xqp4  vdd tp ep vss  npn13G2 Nx=1
xqp5  vdd tp ep vss  npn13G2 Nx=1
xqp6  vdd tp ep vss  npn13G2 Nx=1
xqp7  vdd tp ep vss  npn13G2 Nx=1
xqp8  vdd tp ep vss  npn13G2 Nx=1
* C1 of 80 fF: with the devices' own Cbe it splits the feedback about evenly
xc1p  tp ep          cap_cmim w=7.30u l=7.30u
* C2 of 120 fF: past this the core's capacitance grows faster than -G
xc2p  ep vss         cap_cmim w=8.94u l=8.94u

* negative half
xqn1  vdd tn en vss  npn13G2 Nx=1
xqn2  vdd tn en vss  npn13G2 Nx=1
xqn3  vdd tn en vss  npn13G2 Nx=1
xqn4  vdd tn en vss  npn13G2 Nx=1
xqn5  vdd tn en vss  npn13G2 Nx=1
xqn6  vdd tn en vss  npn13G2 Nx=1
xqn7  vdd tn en vss  npn13G2 Nx=1
xqn8  vdd tn en vss  npn13G2 Nx=1
xc1n  tn en          cap_cmim w=7.30u l=7.30u
xc2n  en vss         cap_cmim w=8.94u l=8.94u

.ends core
