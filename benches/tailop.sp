tailop: operating point, headroom and start-up of the tail block
*******************************************************************************
* tailop.sp  Tail block operating point and start-up testbench
*******************************************************************************

* Gear steps: a loop that rings hard drives the reference device far enough
* that trapezoidal steps stop with 'timestep too small', and the step
* figures are lost.
.options method=gear

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------
* The ramps only act in the start-up transient, which starts from zero
* (uic). The reference steps by 10 % at 1 us and the plate load by 50 uA at
* 2 us. The load step on vbn runs on its own from the operating point, with
* ramp = 1 and the ramps flat.
.param ramp  = 0
.param tload = 1
vsupply        vdd        0         dc {vdd}  pwl(0 {vdd*ramp} 100n {vdd})
iref           vdd        iref      dc 200u   pwl(0 {200u*ramp} 100n 200u 1u 200u 1.001u 220u)
xtail          vdd iref ep en vbn vbf vb vvb vsw vdb 0  tail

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
* Buffer sink stand-in, one unit per side
*------------------------------------------------------------------------------
* buffer emitter level
vbuffer        buffer     0         dc {vdd-0.95}  pwl(0 {(vdd-0.95)*ramp} 100n {vdd-0.95})
vbuf_p         buffer     buf_p     dc 0
vbuf_n         buffer     buf_n     dc 0

xsink_p        buf_p      vbf       sink_p    0  npn13G2  Nx=2
xsink_degen_p  sink_p     0         0  rppd   w=10u  l=0.7u
xsink_n        buf_n      vbf       sink_n    0  npn13G2  Nx=2
xsink_degen_n  sink_n     0         0  rppd   w=10u  l=0.7u

*------------------------------------------------------------------------------
* Bank plate load
*------------------------------------------------------------------------------
rplate         vdb        vsw       1.5k
iplate_step    vdb        vsw       dc 0  pwl(0 0 2u 0 2.001u 50u)

*------------------------------------------------------------------------------
* Load step on the leg bias line
*------------------------------------------------------------------------------
* The 10 ps edge is far faster than the loop, which crosses over near 1 GHz,
* so the ring shows the loop's own damping.
ivbn_step      vbn        0         dc 0  pwl(0 0 {tload} 0 {tload+10p} 20u)

.control
* operating point, every leg on
op
let i_tail_p  = i(vtail_p)*1000
let i_tail_n  = i(vtail_n)*1000
let i_tail    = (i_tail_p + i_tail_n)/2
let i_buf     = (i(vbuf_p) + i(vbuf_n))*500
let i_bias    = -i(vsupply)*1000 - i_tail_p - i_tail_n
set op_tail = "$&i_tail_p"
set op_buf  = "$&i_buf"
set op_vbn  = "$&v(vbn)"
set op_vbf  = "$&v(vbf)"
set op_vvb  = "$&v(vvb)"
set op_vdb  = "$&v(vdb)"
set op_vsw  = "$&v(vsw)"
echo "i_tail_ma = $&i_tail"
echo "i_buf_ma = $&i_buf"
echo "v_vb = $&v(vb)"
echo "v_vvb = $&v(vvb)"
echo "v_vsw = $&v(vsw)"
echo "v_vdb = $&v(vdb)"
echo "v_vbn = $&v(vbn)"
echo "v_vbf = $&v(vbf)"
echo "v_iref = $&v(iref)"
echo "i_bias_ma = $&i_bias"


* tails at the swing trough
alter vtail_p dc = 0.2
alter vtail_n dc = 0.2
op
let vce_all = vector(18)
let vce_all[0]  = v(ep) - v(xtail.fdegen_p1)
let vce_all[1]  = v(ep) - v(xtail.fdegen_p2)
let vce_all[2]  = v(ep) - v(xtail.fdegen_p3)
let vce_all[3]  = v(en) - v(xtail.fdegen_n1)
let vce_all[4]  = v(en) - v(xtail.fdegen_n2)
let vce_all[5]  = v(en) - v(xtail.fdegen_n3)
let vce_all[6]  = v(ep) - v(xtail.rdegen_p1)
let vce_all[7]  = v(ep) - v(xtail.rdegen_p2)
let vce_all[8]  = v(ep) - v(xtail.rdegen_p3)
let vce_all[9]  = v(ep) - v(xtail.rdegen_p4)
let vce_all[10] = v(ep) - v(xtail.rdegen_p5)
let vce_all[11] = v(ep) - v(xtail.rdegen_p6)
let vce_all[12] = v(en) - v(xtail.rdegen_n1)
let vce_all[13] = v(en) - v(xtail.rdegen_n2)
let vce_all[14] = v(en) - v(xtail.rdegen_n3)
let vce_all[15] = v(en) - v(xtail.rdegen_n4)
let vce_all[16] = v(en) - v(xtail.rdegen_n5)
let vce_all[17] = v(en) - v(xtail.rdegen_n6)
let vce_min   = vecmin(vce_all)
let i_trough  = (i(vtail_p) + i(vtail_n))*500
echo "vce_tail_min_v = $&vce_min"
echo "i_tail_trough_ma = $&i_trough"

* start-up from zero supply, then reference and plate steps
alter vtail_p dc = 0
alter vtail_n dc = 0
save vbn vbf vvb vdb vsw i(vtail_p) i(vbuf_p)
tran 0.1n 3u 0 1n uic
linearize
let i_tr      = i(vtail_p)*1000
let i_bt      = i(vbuf_p)*1000
let errs      = vector(7)
let errs[0]   = abs(i_tr[9900]/$op_tail - 1)
let errs[1]   = abs(i_bt[9900]/$op_buf - 1)
let errs[2]   = abs(v(vbn)[9900]/$op_vbn - 1)
let errs[3]   = abs(v(vbf)[9900]/$op_vbf - 1)
let errs[4]   = abs(v(vvb)[9900]/$op_vvb - 1)
let errs[5]   = abs(v(vdb)[9900]/$op_vdb - 1)
let errs[6]   = abs(v(vsw)[9900]/$op_vsw - 1)
let startup_error = 100*vecmax(errs)
echo "startup_error_pct = $&startup_error"

* reference loop: vbf after the iref step
let vbf_rise  = v(vbf)[19900] - v(vbf)[9900]
let flat_overshoot = 100*(vecmax(v(vbf)[10000,15000]) - v(vbf)[19900])/vbf_rise
let dip       = 1000*(v(vdb)[29900] - vecmin(v(vdb)[20000,25000]))
set flat_os   = "$&flat_overshoot"
set plate_dip = "$&dip"
destroy all

* leg loop: vbn load step at 20 ns, 5 ps steps
alterparam ramp = 1
alterparam tload = 20n
reset
save vbn
tran 5p 220n 0 5p
linearize
let window    = v(vbn)[4000,14000]
let k         = 0
let k_low     = 0
while k < 10001
  if window[k] < window[k_low]
    let k_low = k
  end
  let k = k + 1
end
let vbn_low   = window[k_low]
let vbn_dip   = v(vbn)[3990] - vbn_low
let vbn_final = v(vbn)[44000]

* A ring that rides on the slow recovery never passes the final value, so
* the largest fall after any rebound counts as well.
let k_ring    = 4000 + k_low
let k         = k_ring
let k_end     = k + 12000
let top       = vbn_low
let fall      = 0
while k < k_end
  if v(vbn)[k] > top
    let top = v(vbn)[k]
  end
  if top - v(vbn)[k] > fall
    let fall = top - v(vbn)[k]
  end
  let k = k + 1
end
set ring_from = "$&k_ring"
let above     = 100*(vecmax(v(vbn)[$ring_from,44000]) - vbn_final)/(vbn_final - vbn_low)
let ring      = 100*fall/vbn_dip
if ring > above
  let ptat_overshoot = ring
else
  let ptat_overshoot = above
end

* An overdamped step peaks at its final value, which reads as zero here.
let both      = vector(3)
let both[0]   = $flat_os
let both[1]   = ptat_overshoot
let both[2]   = 0
let overshoot = vecmax(both)
echo "flat_step_overshoot_pct = $flat_os"
echo "ptat_step_overshoot_pct = $&ptat_overshoot"
echo "ref_step_overshoot_pct = $&overshoot"
echo "plate_step_dip_mv = $plate_dip"
let vbn_dip_mv = 1000*vbn_dip
echo "vbn_step_dip_mv = $&vbn_dip_mv"
.endc

.end
