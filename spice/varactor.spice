* ============================================================================
* varactor.spice
* Collector-base varactor array on npn13G2
* ============================================================================
* Each unit is six npn13G2 collector-base junctions with emitter tied to base,
* collectors on vtune, bases coupled to the tank by one cap_cmim and held at
* vvb through rppd. Reverse bias vtune - vvb runs from 0.3 V forward to
* 1.1 V reverse at typical, so the slope of f against vtune is positive.
* Eight units a side give about 1.3 GHz of continuous range at typical,
* 1.8 V, with the drawn cell's own wiring (zact).

.subckt varactor tp tn vtune vvb vss

* positive side, eight units
* 178 fF coupling, 16 times the six junctions, keeps 94 % of their swing
xcp1   tp gp1             cap_cmim w=10.9u l=10.9u
* 10 kohm bias feed: 70 times the unit's 140 ohm at 77 GHz, and a 2 ns
* time constant, so the rectified shift of the bases settles within a
* transient
xrp1   gp1 vvb vss         rppd w=0.5u l=19u
xqp11  vtune gp1 gp1 vss   npn13G2 Nx=1
xqp12  vtune gp1 gp1 vss   npn13G2 Nx=1
xqp13  vtune gp1 gp1 vss   npn13G2 Nx=1
xqp14  vtune gp1 gp1 vss   npn13G2 Nx=1
xqp15  vtune gp1 gp1 vss   npn13G2 Nx=1
xqp16  vtune gp1 gp1 vss   npn13G2 Nx=1
xcp2   tp gp2             cap_cmim w=10.9u l=10.9u
xrp2   gp2 vvb vss         rppd w=0.5u l=19u
xqp21  vtune gp2 gp2 vss   npn13G2 Nx=1
xqp22  vtune gp2 gp2 vss   npn13G2 Nx=1
xqp23  vtune gp2 gp2 vss   npn13G2 Nx=1
xqp24  vtune gp2 gp2 vss   npn13G2 Nx=1
xqp25  vtune gp2 gp2 vss   npn13G2 Nx=1
xqp26  vtune gp2 gp2 vss   npn13G2 Nx=1
xcp3   tp gp3             cap_cmim w=10.9u l=10.9u
xrp3   gp3 vvb vss         rppd w=0.5u l=19u
xqp31  vtune gp3 gp3 vss   npn13G2 Nx=1
xqp32  vtune gp3 gp3 vss   npn13G2 Nx=1
xqp33  vtune gp3 gp3 vss   npn13G2 Nx=1
xqp34  vtune gp3 gp3 vss   npn13G2 Nx=1
xqp35  vtune gp3 gp3 vss   npn13G2 Nx=1
xqp36  vtune gp3 gp3 vss   npn13G2 Nx=1
xcp4   tp gp4             cap_cmim w=10.9u l=10.9u
xrp4   gp4 vvb vss         rppd w=0.5u l=19u
xqp41  vtune gp4 gp4 vss   npn13G2 Nx=1
xqp42  vtune gp4 gp4 vss   npn13G2 Nx=1
xqp43  vtune gp4 gp4 vss   npn13G2 Nx=1
xqp44  vtune gp4 gp4 vss   npn13G2 Nx=1
xqp45  vtune gp4 gp4 vss   npn13G2 Nx=1
xqp46  vtune gp4 gp4 vss   npn13G2 Nx=1
xcp5   tp gp5             cap_cmim w=10.9u l=10.9u
xrp5   gp5 vvb vss         rppd w=0.5u l=19u
xqp51  vtune gp5 gp5 vss   npn13G2 Nx=1
xqp52  vtune gp5 gp5 vss   npn13G2 Nx=1
xqp53  vtune gp5 gp5 vss   npn13G2 Nx=1
xqp54  vtune gp5 gp5 vss   npn13G2 Nx=1
xqp55  vtune gp5 gp5 vss   npn13G2 Nx=1
xqp56  vtune gp5 gp5 vss   npn13G2 Nx=1
xcp6   tp gp6             cap_cmim w=10.9u l=10.9u
xrp6   gp6 vvb vss         rppd w=0.5u l=19u
xqp61  vtune gp6 gp6 vss   npn13G2 Nx=1
xqp62  vtune gp6 gp6 vss   npn13G2 Nx=1
xqp63  vtune gp6 gp6 vss   npn13G2 Nx=1
xqp64  vtune gp6 gp6 vss   npn13G2 Nx=1
xqp65  vtune gp6 gp6 vss   npn13G2 Nx=1
xqp66  vtune gp6 gp6 vss   npn13G2 Nx=1
xcp7   tp gp7             cap_cmim w=10.9u l=10.9u
xrp7   gp7 vvb vss         rppd w=0.5u l=19u
xqp71  vtune gp7 gp7 vss   npn13G2 Nx=1
xqp72  vtune gp7 gp7 vss   npn13G2 Nx=1
xqp73  vtune gp7 gp7 vss   npn13G2 Nx=1
xqp74  vtune gp7 gp7 vss   npn13G2 Nx=1
xqp75  vtune gp7 gp7 vss   npn13G2 Nx=1
xqp76  vtune gp7 gp7 vss   npn13G2 Nx=1
xcp8   tp gp8             cap_cmim w=10.9u l=10.9u
xrp8   gp8 vvb vss         rppd w=0.5u l=19u
xqp81  vtune gp8 gp8 vss   npn13G2 Nx=1
xqp82  vtune gp8 gp8 vss   npn13G2 Nx=1
xqp83  vtune gp8 gp8 vss   npn13G2 Nx=1
xqp84  vtune gp8 gp8 vss   npn13G2 Nx=1
xqp85  vtune gp8 gp8 vss   npn13G2 Nx=1
xqp86  vtune gp8 gp8 vss   npn13G2 Nx=1

* negative side, eight units
xcn1   tn gn1             cap_cmim w=10.9u l=10.9u
xrn1   gn1 vvb vss         rppd w=0.5u l=19u
xqn11  vtune gn1 gn1 vss   npn13G2 Nx=1
xqn12  vtune gn1 gn1 vss   npn13G2 Nx=1
xqn13  vtune gn1 gn1 vss   npn13G2 Nx=1
xqn14  vtune gn1 gn1 vss   npn13G2 Nx=1
xqn15  vtune gn1 gn1 vss   npn13G2 Nx=1
xqn16  vtune gn1 gn1 vss   npn13G2 Nx=1
xcn2   tn gn2             cap_cmim w=10.9u l=10.9u
xrn2   gn2 vvb vss         rppd w=0.5u l=19u
xqn21  vtune gn2 gn2 vss   npn13G2 Nx=1
xqn22  vtune gn2 gn2 vss   npn13G2 Nx=1
xqn23  vtune gn2 gn2 vss   npn13G2 Nx=1
xqn24  vtune gn2 gn2 vss   npn13G2 Nx=1
xqn25  vtune gn2 gn2 vss   npn13G2 Nx=1
xqn26  vtune gn2 gn2 vss   npn13G2 Nx=1
xcn3   tn gn3             cap_cmim w=10.9u l=10.9u
xrn3   gn3 vvb vss         rppd w=0.5u l=19u
xqn31  vtune gn3 gn3 vss   npn13G2 Nx=1
xqn32  vtune gn3 gn3 vss   npn13G2 Nx=1
xqn33  vtune gn3 gn3 vss   npn13G2 Nx=1
xqn34  vtune gn3 gn3 vss   npn13G2 Nx=1
xqn35  vtune gn3 gn3 vss   npn13G2 Nx=1
xqn36  vtune gn3 gn3 vss   npn13G2 Nx=1
xcn4   tn gn4             cap_cmim w=10.9u l=10.9u
xrn4   gn4 vvb vss         rppd w=0.5u l=19u
xqn41  vtune gn4 gn4 vss   npn13G2 Nx=1
xqn42  vtune gn4 gn4 vss   npn13G2 Nx=1
xqn43  vtune gn4 gn4 vss   npn13G2 Nx=1
xqn44  vtune gn4 gn4 vss   npn13G2 Nx=1
xqn45  vtune gn4 gn4 vss   npn13G2 Nx=1
xqn46  vtune gn4 gn4 vss   npn13G2 Nx=1
xcn5   tn gn5             cap_cmim w=10.9u l=10.9u
xrn5   gn5 vvb vss         rppd w=0.5u l=19u
xqn51  vtune gn5 gn5 vss   npn13G2 Nx=1
xqn52  vtune gn5 gn5 vss   npn13G2 Nx=1
xqn53  vtune gn5 gn5 vss   npn13G2 Nx=1
xqn54  vtune gn5 gn5 vss   npn13G2 Nx=1
xqn55  vtune gn5 gn5 vss   npn13G2 Nx=1
xqn56  vtune gn5 gn5 vss   npn13G2 Nx=1
xcn6   tn gn6             cap_cmim w=10.9u l=10.9u
xrn6   gn6 vvb vss         rppd w=0.5u l=19u
xqn61  vtune gn6 gn6 vss   npn13G2 Nx=1
xqn62  vtune gn6 gn6 vss   npn13G2 Nx=1
xqn63  vtune gn6 gn6 vss   npn13G2 Nx=1
xqn64  vtune gn6 gn6 vss   npn13G2 Nx=1
xqn65  vtune gn6 gn6 vss   npn13G2 Nx=1
xqn66  vtune gn6 gn6 vss   npn13G2 Nx=1
xcn7   tn gn7             cap_cmim w=10.9u l=10.9u
xrn7   gn7 vvb vss         rppd w=0.5u l=19u
xqn71  vtune gn7 gn7 vss   npn13G2 Nx=1
xqn72  vtune gn7 gn7 vss   npn13G2 Nx=1
xqn73  vtune gn7 gn7 vss   npn13G2 Nx=1
xqn74  vtune gn7 gn7 vss   npn13G2 Nx=1
xqn75  vtune gn7 gn7 vss   npn13G2 Nx=1
xqn76  vtune gn7 gn7 vss   npn13G2 Nx=1
xcn8   tn gn8             cap_cmim w=10.9u l=10.9u
xrn8   gn8 vvb vss         rppd w=0.5u l=19u
xqn81  vtune gn8 gn8 vss   npn13G2 Nx=1
xqn82  vtune gn8 gn8 vss   npn13G2 Nx=1
xqn83  vtune gn8 gn8 vss   npn13G2 Nx=1
xqn84  vtune gn8 gn8 vss   npn13G2 Nx=1
xqn85  vtune gn8 gn8 vss   npn13G2 Nx=1
xqn86  vtune gn8 gn8 vss   npn13G2 Nx=1

.ends varactor
