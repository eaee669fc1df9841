* ============================================================================
* buffer.spice
* Emitter-follower output buffer, 50 ohm per side
* ============================================================================
* One follower a side on the tank node. Its sink mirrors the flat line vbf,
* so the buffer current holds over temperature while the tail rises.

.subckt buffer vdd tp tn vbf outp outn vss

* positive side
* Nx=2 follower: the tank load of the first cut's two single-emitter devices
xqfp  vdd tp fp vss      npn13G2 Nx=2
* Nx=2 sink, 2.9 mA at 27 C and 2.75 mA at ss. A follower's negative
* half-cycle stops at its sink, and the load takes 2.24 mA peak at -9 dBm
* while the emitter node's capacitance takes the rest.
xqsp  fp vbf sp vss      npn13G2 Nx=2
xrsp  sp vss vss         rppd w=10u l=0.7u
* 250 fF coupling, 8 ohm at 77 GHz against the 50 ohm load
xcop  fp outp            cap_cmim w=12.9u l=12.9u

* negative side
xqfn  vdd tn fn vss      npn13G2 Nx=2
xqsn  fn vbf sn vss      npn13G2 Nx=2
xrsn  sn vss vss         rppd w=10u l=0.7u
xcon  fn outn            cap_cmim w=12.9u l=12.9u

.ends buffer
