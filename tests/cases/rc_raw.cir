RC low-pass for the raw reader tests
* =============================================================================
* rc_raw.cir
* RC low-pass written in every raw format
* =============================================================================

vin in 0 dc 0 ac 1 pwl(0 0 10p 0 11p 1)
r1  in  out 1k
c1  out 0   1p

.control
set num_threads=1

* Binary, the default of write
tran 1p 5n 0 5p
write rc_tran_binary.raw v(in) v(out)
ac dec 10 1e6 1e11
write rc_ac_binary.raw v(out)

* Ascii
set filetype=ascii
write rc_ac_ascii.raw v(out)
setplot tran1
write rc_tran_ascii.raw v(in) v(out)
.endc

.end
