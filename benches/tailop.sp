tailop: operating point, headroom and start-up of the tail block
*******************************************************************************
* tailop.sp  Tail block operating point and start-up testbench
*******************************************************************************

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------
* The ramps only act in the transient, which starts from zero (uic). The
* reference steps by 10 % at 1 us and the plate load by 50 uA at 2 us.
vsupply        vdd        0         dc {vdd}  pwl(0 0 100n {vdd})
iref           vdd        iref      dc 200u   pwl(0 0 100n 200u 1u 200u 1.001u 220u)

* bits 2 and 3 high: all six legs a side on
vbits          bits         0    dc {vdig}
xtail          vdd iref ep en vbn vb vvb vsw vdb bits bits 0  tail

*------------------------------------------------------------------------------
* Core stand-in
*------------------------------------------------------------------------------
* Eight single-emitter followers per side with their bases on vb. The
* emitters sit at vb - Vbe at each corner, and vb carries their base current.
.subckt emitter_followers collector base emitter
xf1            collector  base  emitter  0  npn13G2  Nx=1
xf2            collector  base  emitter  0  npn13G2  Nx=1
xf3            collector  base  emitter  0  npn13G2  Nx=1
xf4            collector  base  emitter  0  npn13G2  Nx=1
xf5            collector  base  emitter  0  npn13G2  Nx=1
xf6            collector  base  emitter  0  npn13G2  Nx=1
xf7            collector  base  emitter  0  npn13G2  Nx=1
xf8            collector  base  emitter  0  npn13G2  Nx=1
.ends emitter_followers

xcore_p        vdd        vb        core_p    emitter_followers
xcore_n        vdd        vb        core_n    emitter_followers

* Zero at the operating point, 0.2 V for the tails at the swing trough
vtail_p        core_p     ep        dc 0
vtail_n        core_n     en        dc 0

*------------------------------------------------------------------------------
* Buffer sink stand-in, two unit legs per side
*------------------------------------------------------------------------------
* buffer emitter level
vbuffer        buffer     0         dc {vdd-0.95}  pwl(0 0 100n {vdd-0.95})
vbuf_p         buffer     buf_p     dc 0
vbuf_n         buffer     buf_n     dc 0

xsink_p1       buf_p      vbn       sink_p1   0  npn13G2  Nx=1
xsink_degen_p1 sink_p1    0         0  rppd   w=10u  l=0.8u
xsink_p2       buf_p      vbn       sink_p2   0  npn13G2  Nx=1
xsink_degen_p2 sink_p2    0         0  rppd   w=10u  l=0.8u
xsink_n1       buf_n      vbn       sink_n1   0  npn13G2  Nx=1
xsink_degen_n1 sink_n1    0         0  rppd   w=10u  l=0.8u
xsink_n2       buf_n      vbn       sink_n2   0  npn13G2  Nx=1
xsink_degen_n2 sink_n2    0         0  rppd   w=10u  l=0.8u

*------------------------------------------------------------------------------
* Bank plate load
*------------------------------------------------------------------------------
rplate         vdb        vsw       1.5k
iplate_step    vdb        vsw       dc 0  pwl(0 0 2u 0 2.001u 50u)

.control
* operating point
op
let i_tail_p  = i(vtail_p)*1000
let i_tail_n  = i(vtail_n)*1000
let i_tail    = (i_tail_p + i_tail_n)/2
let i_buf     = (i(vbuf_p) + i(vbuf_n))*500
let i_bias    = -i(vsupply)*1000 - i_tail_p - i_tail_n
set op_tail = "$&i_tail_p"
set op_vbn  = "$&v(vbn)"
set op_vvb  = "$&v(vvb)"
set op_vdb  = "$&v(vdb)"
set op_vsw  = "$&v(vsw)"
echo "i_tail_ma = $&i_tail"
echo "i_buf_ma = $&i_buf"
echo "v_vb = $&v(vb)"
echo "v_vvb = $&v(vvb)"
echo "v_vsw = $&v(vsw)"
echo "v_vdb = $&v(vdb)"
echo "v_iref = $&v(iref)"
echo "i_bias_ma = $&i_bias"

* tails at the swing trough
alter vtail_p dc = 0.2
alter vtail_n dc = 0.2
op
let vce_all = vector(8)
let vce_all[0] = v(ep) - v(xtail.degen_p1)
let vce_all[1] = v(ep) - v(xtail.degen_p2)
let vce_all[2] = v(ep) - v(xtail.degen_p3)
let vce_all[3] = v(ep) - v(xtail.degen_p4)
let vce_all[4] = v(en) - v(xtail.degen_n1)
let vce_all[5] = v(en) - v(xtail.degen_n2)
let vce_all[6] = v(en) - v(xtail.degen_n3)
let vce_all[7] = v(en) - v(xtail.degen_n4)
let vce_min   = vecmin(vce_all)
let i_trough  = (i(vtail_p) + i(vtail_n))*500
echo "vce_tail_min_v = $&vce_min"
echo "i_tail_trough_ma = $&i_trough"

* start-up from zero supply, then reference and plate steps
alter vtail_p dc = 0
alter vtail_n dc = 0
save vbn vvb vdb vsw i(vtail_p)
tran 1n 3u 0 1n uic
linearize
let i_tr      = i(vtail_p)*1000
let errs      = vector(5)
let errs[0]   = abs(i_tr[990]/$op_tail - 1)
let errs[1]   = abs(v(vbn)[990]/$op_vbn - 1)
let errs[2]   = abs(v(vvb)[990]/$op_vvb - 1)
let errs[3]   = abs(v(vdb)[990]/$op_vdb - 1)
let errs[4]   = abs(v(vsw)[990]/$op_vsw - 1)
let startup_error = 100*vecmax(errs)
let vbn_rise  = v(vbn)[1990] - v(vbn)[990]
let overshoot = 100*(vecmax(v(vbn)[1000,1500]) - v(vbn)[1990])/vbn_rise
let dip       = 1000*(v(vdb)[2990] - vecmin(v(vdb)[2000,2500]))
echo "startup_error_pct = $&startup_error"
echo "ref_step_overshoot_pct = $&overshoot"
echo "plate_step_dip_mv = $&dip"
.endc

.end
