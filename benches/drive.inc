* ============================================================================
* drive.inc
* Bench sources and loads around the macro
* ============================================================================
* code, vtune and the step time are changed with alterparam and reset. At
* tstep a transient moves vtune from vtune to vtune_end.

.param code       = 0
.param vtune      = 'vdd / 2'
.param vtune_end  = 'vtune'
.param tstep      = 1
.param sel_code   = -1
.param bit0       = 'code - 2 * floor(code / 2)'
.param bit1       = 'floor(code / 2) - 2 * floor(code / 4)'
.param bit2       = 'floor(code / 4) - 2 * floor(code / 8)'
.param bit3       = 'floor(code / 8) - 2 * floor(code / 16)'

* sel_code (-1 for the bench's own set) read back by the control block
vselect  selcode  0  {sel_code}
rselect  selcode  0  1meg

* supply and reference
vsupply  vdd   0      {vdd}
iref     vdd   iref   200u

* tuning voltage through the loop filter's 100 ohm, 20 ps edge
vtsrc    vts   0      pwl(0 {vtune} {tstep} {vtune} {tstep + 20p} {vtune_end})
rtsrc    vts   vtune  100

* code pins from the 1.2 V domain, 1 kohm drivers
vb0      b0s   0      {vdig * bit0}
vb1      b1s   0      {vdig * bit1}
vb2      b2s   0      {vdig * bit2}
vb3      b3s   0      {vdig * bit3}
rb0      b0s   b0     1k
rb1      b1s   b1     1k
rb2      b2s   b2     1k
rb3      b3s   b3     1k

* 50 ohm loads
rlp      outp  0      50
rln      outn  0      50
