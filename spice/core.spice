* ============================================================================
* core.spice
* Colpitts core, common-collector npn13G2 pair
* ============================================================================
* Sized at code 15, ss, 1.62 V, 125 C, where the tank loss is highest. The
* core holds about a third of the tank there. With six emitters a side the
* tail's 11 mA at ss ran each emitter near its knee current, where the
* negative conductance stops growing.

.subckt core vdd tp tn ep en vss

* positive half
* eight emitters a side in two Nx = 4 devices
xqp1   vdd tp ep vss  npn13G2 Nx=4
xqp2   vdd tp ep vss  npn13G2 Nx=4
* C1 of 50 fF and C2 of 96 fF
xc1p  tp ep          cap_cmim w=5.8u l=5.8u
xc2p  ep vss         cap_cmim w=8.0u l=8.0u

* negative half
xqn1   vdd tn en vss  npn13G2 Nx=4
xqn2   vdd tn en vss  npn13G2 Nx=4
xc1n  tn en          cap_cmim w=5.8u l=5.8u
xc2n  en vss         cap_cmim w=8.0u l=8.0u

.ends core
