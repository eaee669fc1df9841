* ============================================================================
* core.spice
* Colpitts core, common-collector npn13G2 pair
* ============================================================================
* Sized at code 15, ss, 1.62 V, 125 C, where the tank loss is highest.
* Twelve single-emitter devices a side share 7.5 to 11 mA, below the
* current of peak fT, which gave the most -G per fF of core capacitance.
* C1 and C2 set the negative conductance against that capacitance.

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
xqp9  vdd tp ep vss  npn13G2 Nx=1
xqp10  vdd tp ep vss  npn13G2 Nx=1
xqp11  vdd tp ep vss  npn13G2 Nx=1
xqp12  vdd tp ep vss  npn13G2 Nx=1
* C1 of 80 fF: with the devices' own Cbe it puts about half the tank swing
* across the base-emitter junctions, which caps the swing at the low codes
xc1p  tp ep          cap_cmim w=7.30u l=7.30u
* C2 of 160 fF: the ratio C1 : C2 that kept -G within 2 % of its peak
xc2p  ep vss         cap_cmim w=10.33u l=10.33u

* negative half
xqn1  vdd tn en vss  npn13G2 Nx=1
xqn2  vdd tn en vss  npn13G2 Nx=1
xqn3  vdd tn en vss  npn13G2 Nx=1
xqn4  vdd tn en vss  npn13G2 Nx=1
xqn5  vdd tn en vss  npn13G2 Nx=1
xqn6  vdd tn en vss  npn13G2 Nx=1
xqn7  vdd tn en vss  npn13G2 Nx=1
xqn8  vdd tn en vss  npn13G2 Nx=1
xqn9  vdd tn en vss  npn13G2 Nx=1
xqn10  vdd tn en vss  npn13G2 Nx=1
xqn11  vdd tn en vss  npn13G2 Nx=1
xqn12  vdd tn en vss  npn13G2 Nx=1
xc1n  tn en          cap_cmim w=7.30u l=7.30u
xc2n  en vss         cap_cmim w=10.33u l=10.33u

.ends core
