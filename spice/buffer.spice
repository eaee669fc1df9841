* ============================================================================
* buffer.spice
* Emitter-follower output buffer, 50 ohm per side
* ============================================================================
* The followers sit on the tank nodes. Their sinks mirror the tail's unit
* leg from vbn, so the buffer current tracks the core's.

.subckt buffer vdd tp tn vbn outp outn vss

* positive side
* two devices: enough current for -9 dBm at 1.75 mA each, little tank load
xqfp1  vdd tp fp vss      npn13G2 Nx=1
xqfp2  vdd tp fp vss      npn13G2 Nx=1
xqsp1  fp vbn sp1 vss     npn13G2 Nx=1
xqsp2  fp vbn sp2 vss     npn13G2 Nx=1
xrsp1  sp1 vss vss        rppd w=10u l=0.8u
xrsp2  sp2 vss vss        rppd w=10u l=0.8u
* 250 fF coupling, 8 ohm at 77 GHz against the 50 ohm load
xcop   fp outp            cap_cmim w=12.9u l=12.9u

* negative side
xqfn1  vdd tn fn vss      npn13G2 Nx=1
xqfn2  vdd tn fn vss      npn13G2 Nx=1
xqsn1  fn vbn sn1 vss     npn13G2 Nx=1
xqsn2  fn vbn sn2 vss     npn13G2 Nx=1
xrsn1  sn1 vss vss        rppd w=10u l=0.8u
xrsn2  sn2 vss vss        rppd w=10u l=0.8u
xcon   fn outn            cap_cmim w=12.9u l=12.9u

.ends buffer
