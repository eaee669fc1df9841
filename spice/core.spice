* ============================================================================
* core.spice
* Colpitts core, common-collector npn13G2 pair
* ============================================================================
* Sized at code 15, ss, 1.62 V, 125 C, where the tank loss is highest.
* Devices, C1, C2 and tail current grew together from the first cut, so the
* current density and r stay where the margin sweep put them.

.subckt core vdd tp tn ep en vss

* positive half
xqp1   vdd tp ep vss  npn13G2 Nx=1
xqp2   vdd tp ep vss  npn13G2 Nx=1
xqp3   vdd tp ep vss  npn13G2 Nx=1
xqp4   vdd tp ep vss  npn13G2 Nx=1
xqp5   vdd tp ep vss  npn13G2 Nx=1
xqp6   vdd tp ep vss  npn13G2 Nx=1
xqp7   vdd tp ep vss  npn13G2 Nx=1
xqp8   vdd tp ep vss  npn13G2 Nx=1
xqp9   vdd tp ep vss  npn13G2 Nx=1
xqp10  vdd tp ep vss  npn13G2 Nx=1
xqp11  vdd tp ep vss  npn13G2 Nx=1
xqp12  vdd tp ep vss  npn13G2 Nx=1
xqp13  vdd tp ep vss  npn13G2 Nx=1
xqp14  vdd tp ep vss  npn13G2 Nx=1
xqp15  vdd tp ep vss  npn13G2 Nx=1
xqp16  vdd tp ep vss  npn13G2 Nx=1
xqp17  vdd tp ep vss  npn13G2 Nx=1
xqp18  vdd tp ep vss  npn13G2 Nx=1
xqp19  vdd tp ep vss  npn13G2 Nx=1
* C1 and C2 of 128 and 256 fF: the first cut's ratio, scaled with the devices
xc1p  tp ep          cap_cmim w=9.24u l=9.24u
xc2p  ep vss         cap_cmim w=13.06u l=13.06u

* negative half
xqn1   vdd tn en vss  npn13G2 Nx=1
xqn2   vdd tn en vss  npn13G2 Nx=1
xqn3   vdd tn en vss  npn13G2 Nx=1
xqn4   vdd tn en vss  npn13G2 Nx=1
xqn5   vdd tn en vss  npn13G2 Nx=1
xqn6   vdd tn en vss  npn13G2 Nx=1
xqn7   vdd tn en vss  npn13G2 Nx=1
xqn8   vdd tn en vss  npn13G2 Nx=1
xqn9   vdd tn en vss  npn13G2 Nx=1
xqn10  vdd tn en vss  npn13G2 Nx=1
xqn11  vdd tn en vss  npn13G2 Nx=1
xqn12  vdd tn en vss  npn13G2 Nx=1
xqn13  vdd tn en vss  npn13G2 Nx=1
xqn14  vdd tn en vss  npn13G2 Nx=1
xqn15  vdd tn en vss  npn13G2 Nx=1
xqn16  vdd tn en vss  npn13G2 Nx=1
xqn17  vdd tn en vss  npn13G2 Nx=1
xqn18  vdd tn en vss  npn13G2 Nx=1
xqn19  vdd tn en vss  npn13G2 Nx=1
xc1n  tn en          cap_cmim w=9.24u l=9.24u
xc2n  en vss         cap_cmim w=13.06u l=13.06u

.ends core
