* ============================================================================
* coil.spice
* Lumped tank coil, coupled halves, Q = 15
* ============================================================================
* lside is the inductance each side sees in the odd mode, lh (1 + k). The
* series loss gives Q = 15 at 77 GHz in that mode. The even mode sees
* lh (1 - k) and the centre-tap rppd, which damps a common-mode oscillation.

.subckt coil tp tn vb
.param lside = 20.4p
.param kc    = 0.3
.param qc    = 15
.param fq    = 77g
.param lh    = 'lside / (1 + kc)'
.param rh    = '6.2831853 * fq * lside / qc'

* half coils
l1    tp  t1   {lh}
r1    t1  ct   {rh}
l2    ct  t2   {lh}
r2    t2  tn   {rh}
k12   l1  l2   {kc}

* centre tap, about 75 ohm
xrct  ct  vb  vb  rppd w=4u l=1.2u

.ends coil
