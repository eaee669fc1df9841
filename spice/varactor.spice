* ============================================================================
* varactor.spice
* Collector-base varactor array on npn13G2
* ============================================================================
* Each unit is one npn13G2 with six emitters, its collector-base junction
* used with the emitter tied to the base. The collectors are on vtune, and
* the bases are coupled to the tank by one cap_cmim and held at vvb through
* rppd. Reverse bias vtune - vvb runs from 0.3 V forward to 1.1 V reverse at
* typical, so the slope of f against vtune is positive. Four units a side
* hold one bank step plus 1.0 GHz of range at 1.62 V, -40 C.

.subckt varactor tp tn vtune vvb vss

* positive side
* 178 fF coupling, 16 times the six junctions, keeps 94 % of their swing
xcp1   tp gp1             cap_cmim w=10.9u l=10.9u
* 10 kohm bias feed: 70 times the unit's 140 ohm at 77 GHz, and a 2 ns
* time constant, so the rectified shift of the bases settles within a
* transient
xrp1   gp1 vvb vss         rppd w=0.5u l=19u
xqp1   vtune gp1 gp1 vss   npn13G2 Nx=6
xcp2   tp gp2             cap_cmim w=10.9u l=10.9u
xrp2   gp2 vvb vss         rppd w=0.5u l=19u
xqp2   vtune gp2 gp2 vss   npn13G2 Nx=6
xcp3   tp gp3             cap_cmim w=10.9u l=10.9u
xrp3   gp3 vvb vss         rppd w=0.5u l=19u
xqp3   vtune gp3 gp3 vss   npn13G2 Nx=6
xcp4   tp gp4             cap_cmim w=10.9u l=10.9u
xrp4   gp4 vvb vss         rppd w=0.5u l=19u
xqp4   vtune gp4 gp4 vss   npn13G2 Nx=6

* negative side
xcn1   tn gn1             cap_cmim w=10.9u l=10.9u
xrn1   gn1 vvb vss         rppd w=0.5u l=19u
xqn1   vtune gn1 gn1 vss   npn13G2 Nx=6
xcn2   tn gn2             cap_cmim w=10.9u l=10.9u
xrn2   gn2 vvb vss         rppd w=0.5u l=19u
xqn2   vtune gn2 gn2 vss   npn13G2 Nx=6
xcn3   tn gn3             cap_cmim w=10.9u l=10.9u
xrn3   gn3 vvb vss         rppd w=0.5u l=19u
xqn3   vtune gn3 gn3 vss   npn13G2 Nx=6
xcn4   tn gn4             cap_cmim w=10.9u l=10.9u
xrn4   gn4 vvb vss         rppd w=0.5u l=19u
xqn4   vtune gn4 gn4 vss   npn13G2 Nx=6

.ends varactor
