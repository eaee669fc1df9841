# Howlo design failures

Each entry gives what failed, its cause and its fix. Figures name the bench
and corner that showed them. All runs so far are on the schematic.

## 1 Tank swing far above the plan

The first core (six devices a side, 9 mA tails, C1 = 60 fF, C2 = 90 fF)
oscillated with 0.69 V peak per side at typical, and the transient frequency
sat 8 % below f_ss. The cause is that a current-limited Colpitts settles where
its fundamental current times the tank resistance meets the feedback ratio,
so a margin of 2 or more at code 0 gives a large swing. C1 : C2 was lowered to
80 : 160 fF, which puts less of the tank swing across the base-emitter
junctions, and two tail legs a side now follow bank bits 2 and 3. The swing at
typical fell to 0.39 to 0.42 V (tran, tt). It is still above the plan's 0.25 V,
and at ff it reaches 0.55 V, which is open (entry 8).

## 2 Bank on/off ratio of 1.7, not 2.4

The single-switch .ac at ss, 125 C gave Q_on = 5.7 and Con/Coff = 1.68
(bankq). The sg13_lv gate overlap is most of the off-state capacitance, so at
Q_on >= 5 the ratio cannot pass about 1.8 whatever the width. The all-off bank
is 39 fF per side, against 21 fF in the plan. No fix. The coil was set from
simulation rather than from the planned shares, and the bank span is smaller
than planned, which costs coverage at the corners (entry 10).

## 3 No oscillation at code 15 on the slow corner

With four tail legs a side (7.5 mA) and eight core devices, zact gave a margin
of 0.99 at code 15, ss, 1.62 V, 125 C, and the transient at that corner had
grown to 2.4 mV after 4 ns. The tank loss at code 15 is dominated by the bank
(Q_on about 6 at ss) and the varactor (Q about 15). The core went to ten
devices a side with C1 = 80 fF and C2 = 160 fF, and bits 2 and 3 each switch
one more leg onto each tail. The margin at that corner is now 1.20 to 1.22
without mismatch (zact, ss, samples 0).

## 4 Even-mode figure that flagged a mode with no resonance

The first even-mode figure took the worst -Re Y_core / Re Y_tank over the whole
window and read 1.94 at typical. The even-mode susceptance is positive from
10 GHz to 300 GHz, because the centre-tap rppd leaves no inductive branch, so
no even-mode oscillation can exist there. The figure is now taken at every
root of Im(Y) and at the frequency of least |Im(Y)|, and the sweep starts at
1 GHz. It reads below 0.002.

## 5 zact window that missed the root

At ss the code 0 root fell at 74.6 GHz, below the window of 74.7 to 91.3 GHz,
so the bench failed on "no root" as designed. The expected f_ss table was
recentred on the simulated values (81.5 GHz at code 0 to 78 GHz at code 15).

## 6 Command benches that saw one block

With `cell = "core"` the command benches received only the core in
`$SIGNOFF_NETLIST`, and ngspice stopped on the unknown varactor. The benches
now name all five leaf cells.

## 7 Bank gate above 1.32 V

The stress bench at ff, code 15 read 1.366 V from the bit 3 gate to bulk. The
gate sits behind the divider's 64 kohm and followed the plates' even-mode
swing, which carries the core's second harmonic. Each gate now has a cap_cmim
to vss of about three times the switch's gate capacitance.

## 8 Varactor Vce above 1.6 V at ff

The stress bench at ff, code 0, vtune = 1.78 V read 1.68 V on the varactor
devices. Their Vce equals Vcb, which is vtune less the base, and the base
swings with the tank (0.55 V peak per side at ff). This is open. The levers
are a smaller swing at ff and a higher vvb when cold.

## 9 Varactor bias that had not settled

With 50 kohm feeds the varactor bases drifted 65 mV in 3 ns at vtune = 0.2 V
(rectified current of the forward-biased junctions at the swing peaks) with a
time constant of about 10 ns, so the transient band edges were read before the
bias had settled. The feeds are now 10 kohm (2 ns), which still gives 70 times
the unit's reactance at 77 GHz. The transient tuning range at typical grew
from 1.23 GHz to 1.52 GHz at code 7.

## 10 Even-mode start that grew at ff

At ff the even-mode transient read a decay ratio of 2.1. The odd mode, seeded
only by numerical asymmetry, had started within the 1 ns run, and its even
harmonics appeared at the tank's common mode. The even-mode run is now 0.5 ns,
long enough for the even mode to decay (its Q is below 1) and too short for a
seed of that size to grow.

## 11 Band selection with the plan's model

With the model parameters taken from the plan, bandsel at typical picked a
code with a margin of 0.455 GHz. The shipped set was fitted to the schematic's
f_ss over all codes at typical (0.14 GHz rms, 0.27 GHz worst), and the margin
at typical is 0.567 GHz (bandsel, tt).

## 12 Band set that moves more than the trim span

Over the lock's corners f_ss moves from -8 % (ss, 125 C) to +9 % (ff, -40 C)
of its typical value (zact, samples 0), while the bank spans about 5 % and
each code's tuning range about 2 %. Coverage is met at tt at both temperature
ends (0.52 and 0.86 GHz) and at ff, 125 C, and missed at the others (ss,
125 C: -1.67 GHz; ff, -40 C: -1.39 GHz). The cap_cmim spread of 10 % alone
moves f by 5 %. The attempts so far: the plan's shares (bank 19 % of the
tank) could not be built because of entry 2; the bank as built with the coil
set for typical (this entry). A bank with about three times the span, or a
second coarse bank, is the next attempt. The row stays pending.

## 13 Negative-resistance margin in mismatch

With ten core devices a side the worst of 120 samples was 1.198 at ss, code
15 (zact, 30 samples at each corner), just under 1.2. Twelve devices a side
with the same C1 and C2 gave 1.284 at ss in 30 samples. The coil went from
18.8 to 18.4 pH to hold the band at typical, and band selection at typical
went from 0.567 to 0.541 GHz.

## 14 Operating point lost in mismatch samples

Two of 120 zact runs at ff, 1.62 V stopped with "timestep too small" in the
operating point after a code change. The feet of the switched tail legs float
when their bit is low, and the solver needed more iterations. The
configuration now sets itl1 and itl6 to 1000 and rshunt to 1 Tohm, which
draws 1 pA per volt from a node.

## 15 Band steps that reverse at codes 4 and 12

The small-signal band rises by about 0.25 GHz from code 3 to code 4 and from
code 11 to code 12 (zact, tt), where bits 2 and 3 first switch their tail
legs on and the core's capacitance changes with its current. The bands still
overlap, so no frequency is lost, but the first-cut model does not hold the
step. The fit of the model bench will need a term for it, or the legs must
follow the bits with a compensating bank weight.

## 16 Coverage, attempt 2: core, bank and varactor grown together

The first cut was attempt 1 (entries 2 and 12). Attempt 2 grew the tank
along the lines of the budget in the datasheet (section 5.1). The core went to
19 devices a side with C1 = 128 fF and C2 = 256 fF (1.6 times the first cut),
the bank units to twice their area with switches twice as wide, the varactor
to eight units a side, and the coil to 12.0 pH. The tail was still the first
cut's, nearly flat over temperature. Coverage (schematic, `signoff sim
signoff/howlo.toml coverage` at each corner with temp = -40 and 125, on
2026-12-22) is listed below in GHz.

| corner | -40 C | 125 C |
|--------|-------|-------|
| tt     | 0.50  | 0.56  |
| ss     | 0.13  | -1.23 |
| ff     | -0.68 | 0.60  |

The worst fell from -1.77 GHz to -1.23 GHz. The small-signal ratio of code 0
to code 15 rose from 1.045 to 1.063 (zact, tt, 1.62 V), against the 1.11 that
the corners' spread needs. With the first cut's tail the margin at code 15,
ss, 125 C was 1.06, and 1.31 with 6 mA more a side drawn from the emitters
(tailsweep, design/budget.toml), which the tail must therefore supply. At ff
the larger tank took the swing down to 0.41 V per side (tran), and vce read
1.596 V (stress). The cause of the miss is the fixed capacitance that the
core and varactor add for the margin and the range, which holds the ratio
near 1.06 at this power. Attempt 3 takes the tail that rises with
temperature, a bank sized for Con/Coff of 1.75 and the coil re-centred.

## 17 Drawn varactor and bank that halve the tuning

The first extracted runs of the drawn cells (schematic tail, `signoff sim`,
tt) moved the band down by about 10 % and shrank it. The varactor's
extracted capacitance per side rose from 96 fF to 180 fF (varcv, tt), because
each unit's base net carries about 10 fF of wiring, device metal and plate
capacitance beside its 12 fF of junctions, and its tuning fell from 13.8 % to
6.3 %. The bank's off-state capacitance rose from 74 fF to 105 fF and bit 0's
Con/Coff fell from 1.78 to 1.46 (bankq, tt), mostly from the switch's own
source and drain strips and the plate bus. The core added 17 fF (coreg, tt).
The small-signal ratio of code 0 to code 15 fell from 1.063 to 1.032 (zact,
tt, 1.62 V). The layouts were kept, because they are compact already and the
parasitics are physical, and the coil was re-centred. The cells' own rows
(varactor_tuning at least 4 %, bank_q_drawn at least 5) hold the extracted
figures.

## 18 Operating point lost with KLU

With KLU as the linear solver the operating point at ss, code 10, 1.62 V
failed through gmin and source stepping (zact), while Sparse 1.3 found it.
KLU had cut the zact run from 54 s to 36 s. The option was dropped. itl1 is
left at its default, because plain Newton never converges here before gmin
stepping and 1000 iterations of it doubled the time of every operating point
(9 operating points at ss: 15.8 s with itl1 = 1000, 8.3 s with the default).

## 19 Coverage, attempt 3: tail that rises with temperature, drawn tank

Attempt 3 took the tail that rises above 27 C (about 12 mA a side at tt and
16 mA at ss, tailop), the bank sized for Con/Coff of 1.75 at 1.5 times the
first cut's capacitance, core, varactor and bank drawn and extracted, and the
coil re-centred to 9.05 pH. Coverage (extracted, `signoff sim
signoff/howlo.toml coverage` at each corner with temp = -40 and 125, on
2026-12-22) is listed below in GHz.

| corner | -40 C | 125 C |
|--------|-------|-------|
| tt     | 0.37  | 0.47  |
| ss     | -0.50 | -1.66 |
| ff     | -1.82 | -0.65 |

The worst is -1.82 GHz at ff, -40 C, no better than the first cut. The band
set spans 3.1 to 3.3 GHz with each code's range included, against the 7.8 GHz
that the corners' spread plus 0.5 GHz on each side needs. The cause is the
extracted capacitance of entry 17, which is fixed and holds about a quarter
of the tank, together with the margin, which left no room for a larger bank
(entry 20). Three attempts are now recorded, and coverage stays pending.

## 20 Margin in mismatch that took the bank back to its first size

With the bank at 1.5 times the first cut, the margin at code 15, ss, 1.62 V
was 1.24 nominal and 1.11 in the worst of 30 samples (zact, extracted). Most
of the spread is the tail current, 12.0 to 19.1 mA a side over 30 samples of
tailop at ss, because the Brokaw cell of the rising line works with a few
millivolts across its resistor at 27 C and its offset moves the rising legs'
current. Four times the device and resistor area in the cell brought the
spread down to about 8 % (one sigma), and the bank went back to the first
cut's units (1.7 um), which gave 1.27 in the worst of 30 samples. The bank
then spanned only 1.2 % in small signal, because bits 2 and 3 also switched
tail legs, whose current lowers the core's capacitance by about as much as
four bank units add. The legs now stay on at every code. That doubled the
small-signal span, left the large-signal band as it was, raised the power at
tt from 58.9 to 59.5 mW before the rising line was trimmed back to 58.8 mW,
and made the model fit the band to 0.009 GHz, so that band selection at tt
went from 0.26 to 0.54 GHz (bandsel). vvb was raised by 0.12 V at typical
(0.64 V) for a longer tuning range, which bandsel needed at tt. This is the
design of the sign-off run. Its cost is a rectified shift at ff, -40 C,
vtune = 0.2 V of 50 mV on vvb and 90 mV on the varactor bases (stress), and
a tail leg's Vce at ff that reaches 1.599 V at code 0.

## 21 Even-mode start that read as growth at ff

With the cells drawn, the even-mode transient at ff read a decay ratio of
2.0 (tran). The start raised only en by 1 mV, which is half an odd-mode start
as well, and the drawn cells are not exactly symmetric, so the odd mode grew
within the 0.5 ns run and its harmonics showed in the common mode. The start
now raises both emitters by 1 mV, and the even mode is judged only until the
odd mode has grown to the size of the start. The ratio at ff is 0.06.

## 22 Operating point lost in one of 200 samples

The 200-sample Monte Carlo at ss, 1.62 V (`make mc N=200`, cells extracted)
lost the operating point of sample 96 at code 3, vtune = VDD - 0.2 V: gmin
stepping, source stepping and the transient fallback all failed. The other
199 samples gave 1.205 to 1.491. The recording target first took its list
from the run's values file, which holds no row when a sample fails, so it
now reads every sample's own output and lists a failed sample as failed. The
cause in the circuit is not found yet; the sample stands open in the pending
list. The bias loops of the tail (two regulators and a Brokaw cell with a
two-stage amplifier) are the first suspect. With the drawable tank (entry
28) every one of 200 samples found its operating point (`make mc N=200`),
so the item was closed without a cause found.

## 23 Core capacitance fit that traded Cbc against the series path

The first cut of the model bench fitted the core's capacitance over 63 to
91 GHz as Cbc plus the series path c_s / (1 + (f_g / f)^2), all three from
the one base-driven sweep. Over that narrow span the constant and the
series term are nearly alike, so at ss and ss_cold the fit returned a
negative Cbc (-4.2 and -5.8 fF, model bench, cells extracted) and the
parameter check stopped the run. The bench now drives the core's collectors
with the bases held, which reads Cbc apart (40 fF at tt), and fits only c_s
and f_g to the base sweep. The model then holds the macro's small-signal
resonance within 0.008 GHz at every code and corner (model bench, first
run of the four corners).

## 24 Drawn tank that cannot resonate with its wiring

The second sign-off design's cells (commit 73b914c) were traced from their GDS, and the
series inductance of each tank branch was estimated with Grover's formula
for a straight bar and a quasi-static microstrip formula on the kit's stack
(howlo/wiring.py, the larger of the two, a branch loaded along its length
at a third of its end-to-end value). With 23.3 pH on the core's port,
46.7 pH to the varactor, 11.2 pH to the bank, 6.6 pH to the buffer and
13.2 pH to the tail legs, each in series at the cell's port, against a coil
of 9.58 pH a side, zact at tt, 1.62 V (cells extracted) moved as follows.

| figure | without wiring | with wiring |
|--------|----------------|-------------|
| f_ss code 0, vtune 0.2 V to VDD - 0.2 V | 79.35 to 80.61 GHz | 72.28 to 72.52 GHz |
| f_ss code 15, vtune 0.2 V to VDD - 0.2 V | 77.48 to 78.67 GHz | 72.00 to 72.26 GHz |
| margin, worst code | 1.88 | 11.6 |
| even-mode margin (cm_margin, at most 0.8) | 0.0027 | 4.44 |

The core's own 23 pH in series with the rest of the tank leaves a resonance
set mostly by the core's capacitance. The bank and the varactor behind their
wiring move it by 0.3 GHz instead of 3.2 GHz, and the even mode would
oscillate. The core's 54 pH emitter bus, which resonates with C2 below
77 GHz, lies inside the extracted cell and was not in this run. The fix is
the tank of section 4 of the datasheet at about three times the impedance,
with cells drawn around their ports, so that no branch holds more than a
third of the 30 pH coil.

## 25 Drawn tank far below its frequency with the coil at 30 pH

The first drawings of the tank at three times the impedance (core 49.0 x
18.8 um with two Nx = 4 devices a side, varactor 56.9 x 28.0 um with four
Nx = 6 units a side, bank 32.2 x 75.9 um with 1.4 um units) passed their own
configurations, but the macro with them extracted and their wiring in
series resonated far below 77 GHz (zact, tt, 1.62 V, coil 30 pH).

| netlist | f_ss code 0 (GHz) | f_ss code 15 (GHz) |
|---------|-------------------|--------------------|
| schematic, no wiring | 74.89 to 76.39 | 70.82 to 72.08 |
| cells extracted, no wiring | 67.58 to 68.51 | 65.34 to 66.19 |
| cells extracted, wiring in series | 65.27 to 66.27 | 63.26 to 64.17 |

The extraction adds about a quarter to the tank's capacitance (5.6 fF a unit
on the varactor's base nets, 13.7 fF a side between the core's base and
emitter metal, 10 fF a side on the bank's plates), and the wiring's series
inductance another 7 %. Centring the band set on the coverage corners needed
a coil of 19.75 pH. There the margin at code 15, ss, 1.62 V, 125 C fell to
1.311, the varactor's branch (8.7 pH) and the tail's (7.8 pH) passed a third
of the coil, and the core's, varactor's and bank's own wiring (2.2 to 2.4 pH)
passed a tenth of it. The fix keeps the coil near 30 pH and scales the tank's
blocks by about two thirds (core two Nx = 3 devices a side, C1 40 fF, C2
80 fF, varactor units of Nx = 4 behind 8.9 um couplers, bank on 1.14 um
units with its switches scaled alike), with the cells redrawn at those sizes.

## 26 Scaled core that missed its own row

The core scaled by two thirds (two Nx = 3 devices a side, C1 40 fF, C2
80 fF) was drawn and extracted, but the core_gneg row read 1.40, 1.30 and
1.20 mS/mA at tt, ss and ff (signoff/core.toml, at least 1.3), and the
schematic alone gave 1.27, 1.25 and 1.03. The six emitters ran at 0.9 mA
each at tt and 1.8 mA at ss, close to the knee current of 2.25 mA an
emitter, where the negative conductance no longer grows with current. On the
schematic, zact at ss, 1.62 V, 125 C gave a margin of 1.445 with Nx = 3 and
1.628 with Nx = 4 at 0.6 GHz lower frequency, and C1 of 50 fF with C2 of
96 fF raised it to 1.799 (coreg 1.53, 1.44 and 1.28). The core is now two
Nx = 4 devices a side with those capacitors, and the bank went back to its
1.4 um units, which the margin now holds (1.557 on the schematic).

## 27 Band too narrow for the trim at typical

With the core of entry 26, the bank on 1.4 um units and the varactor of four
Nx = 4 units behind 8.9 um couplers, the sign-off run (coil 20.9 pH, cells
extracted, wiring in series) missed main_tt: the trim picked code 6, whose
band at tt ran from 76.70 to 77.56 GHz, 0.30 GHz below 77 GHz on one side
(bandsel). A band of 0.86 GHz cannot hold 77 GHz with 0.5 GHz on both sides.
Raising vvb by 0.1 V widened it to 1.0 GHz but still gave 0.32 GHz, with
the code placed 0.14 GHz off centre, and cost 0.06 of margin at ss. On the
schematic, units of Nx = 6 behind 10.9 um couplers widened each code's
relative range 1.49 times and cost 0.13 of margin at code 15, ss, 125 C,
which the bank's return to 1.14 um units (1.3 um2, the MIM minimum area)
gave back (1.512 against 1.470). The varactor was redrawn with those units,
and the bank's 1.14 um drawing came back, at the cost of the bank's span.

## 28 Wiring above a third and a tenth of the re-centred coil

The band set of entry 27, centred on the corners and on tt (coverage bench,
cells extracted, wiring in series), needed a coil of 20.4 pH, not 30 pH. The
tank holds more capacitance than the plan's scaled start because the drawn
cells add about a quarter, the core needed eight emitters and larger
capacitors to hold its own row (entry 26) and the varactor larger units to
hold main_tt (entry 27). Against that coil the wiring table of the datasheet
(section 4.1) misses in two places. The varactor's branch, reached over the
bank by TopMetal2, is 8.65 pH, 0.42 of the coil against a third. The
core's own wiring to its farthest base is 2.91 pH, the varactor's tank
plate 2.19 pH and its collector strap 2.92 pH, 0.11 to 0.14 of the coil
against a tenth. The bank's tank plate (1.78 pH) and every other branch hold,
and every tank branch is simulated in series. A smaller tank would raise
the coil and relax both limits, but it costs the margin and the tuning range
that the rows need (entries 25 to 27). The misses stand in signoff/pending
(wiring), and the wiring test is kept as a listed miss.

## 29 Coverage, attempt 4: the drawable tank placed against its frontier

Each lever that the frontier names was measured on a copy before it was
built, with the cells extracted and the wiring in series unless said
otherwise.

| lever | run | result | built |
|-------|-----|--------|-------|
| switch gates at a regulated 1.25 V | frontier, ss, 1.62 V, 125 C | margin 1.450 to 1.501, bank Q 7.3 to 9.3, ratio at the mismatch floor 1.025 to 1.032 | no, the macro has no regulated line inside 1.32 V, which would be a block of its own |
| less fixed capacitance | cells' own runs, second to fourth drawings | varactor base nets 5.6 fF a unit in the first drawing (Nx = 6), 3.8 in the second (Nx = 4) and 5.9 in the last (Nx = 6, 0.5 of it from the collector bands), core base to emitter metal 13.7 to 6.7 fF a side, bank bit 0 drawn Con/Coff 1.28 to 1.34 (tt) | yes |
| tail spread in mismatch | zact, ss, 30 samples, first drawings, schematic | ideal tail legs at the nominal current: sigma of the margin 0.053 to 0.020, worst sample 1.226 to 1.368 | no, the rising line's Brokaw cell works with a few mV across its resistor, and a line with a larger PTAT voltage is a new design |
| more tail current at 125 C | zact, ss, 30 samples, coil 26.9 pH | five to seven rising legs: margin 1.398 to 1.442, worst sample 1.289; a third flat leg added 0.017 more but put 1.647 V on a varactor at ff | seven rising legs |
| smaller buffer follower | zact, ss and tran, schematic | Nx = 1: margin -0.008, pout at ss_cold -12.1 dBm | no |

With the core of entry 26 and the varactor of entry 27, the bank holds 0.17
of the tank at code 15, ss, 125 C and the ratio of code 0 to code 15 is
1.021 (frontier). At the mismatch floor (1.36 nominal, which held 1.306 in
the negres row's 30 samples) the frontier allows a bank 1.23 times larger,
for a ratio of 1.025, against 1.097 that the corners need. That bank was not
built because its larger step would eat main_tt's 0.025 GHz of spare. The
coverage run (sign-off, cells extracted, wiring in series) gave the table
below.

| corner | temperature | coverage margin (GHz) | best code | ratio code 0 | ratio code 15 |
|--------|-------------|-----------------------|-----------|--------------|---------------|
| tt | -40 C | 0.45 | 15 | 0.970 | 0.974 |
| tt | 125 C | -0.29 | 0 | 0.955 | 0.959 |
| ss | -40 C | -0.67 | 0 | 0.982 | 0.986 |
| ss | 125 C | -2.70 | 0 | 0.975 | 0.979 |
| ff | -40 C | -2.14 | 15 | 0.955 | 0.958 |
| ff | 125 C | -0.09 | 15 | 0.933 | 0.939 |

Coverage stays out of reach, 2.70 GHz short at ss, 125 C. No lever was
traded against negres, power or a stress row.

## 30 Margin in mismatch at slow transistors and 27 C

The negres row holds at 1.62 V for every corner and sample, and the
specification's corners take in slow transistors at 27 C as well as at the
temperature ends. There the margin missed in mismatch: 1.145 in sample 9,
two of 30 samples below 1.2 (own row negres_ss27, zact, ss, 1.62 V, 27 C,
cells extracted). The lock's corners run ss at 125 C and at -40 C only, so
the negres row and `make mc` never met the case.

The cause was the rising line's Brokaw cell. Its xcell_inject current left
about 3 mV of VT ln 8 across xcell_ptat at 27 C, so the cell ran at 3.5 uA a
branch and turned off near 18 C. The npn13G2 mismatch is one area draw of
10 % per instance whatever its Nx (2.7 mV of Vbe), and the cell had one
instance on its a side and one a side in the first stage, whose offset the
cell's gain of about 1 at 3.5 uA passed on whole. In sample 9 the cell was
off, vbn sat at 0.55 V and the tail fell to its flat legs. Over 40 samples
at ss, 27 C the tail a side spread from 3.6 mA to 8.1 mA, sigma 0.98 mA
(tailop, schematic tail).

The cell was redesigned for offset. Its area ratio is 32, with four Nx = 1
instances on the a side and sixteen Nx = 8 on the b side, and the first
stage has four Nx = 1 instances a side. The cell runs at 80 uA a branch at
27 C with about 28 mV of VT ln 32 left, and stays on down to -40 C. Because
the cell current no longer nears zero, the steepness of the rise comes from
xcell_common, now rsil, whose drop rises by 0.31 %/K and sets the rise
units' exp(drop / VT). Two trials on the way were kept out: the old cell
with more instances (sigma 0.47 mA) and a cell at 100 uA with an rppd common
resistor (sigma 0.25 mA, but 7.4 mA a side at ss, 125 C and a nominal margin
of 1.319 there against 1.466). The loads, the inject and pull-up resistors
and the Miller zero resistor were resized for the larger cell current.

With the new cell the tail a side at ss, 27 C spreads from 4.61 mA to
5.77 mA, sigma 0.28 mA (tailop, 40 samples, the tail_spread row of
design/budget.toml), and negres_ss27 holds with
1.347 at least in 30 samples. Further runs of 30 samples at ss, 1.62 V gave
1.328 at 0 C and 1.378 at 60 C (zact, `signoff sim`). In the sign-off run
the negres row's least is 1.341 (ss_cold) and 1.387 at ss, 125 C, where it
was 1.306. The rise at -40 C is smaller than before (3.61 mA a side at
ss_cold against 3.89 mA), which cost pout 0.7 dB at ss_cold (-11.0 dBm,
tran).

## 31 Operating point lost in two of 200 samples with the new rising line

The first `make mc N=200` with the rising line of entry 30 lost the
operating point of sample 53 at code 15 and of sample 137 at code 6, both at
vtune = VDD - 0.2 V (ss, 1.62 V, 125 C): gmin stepping, source stepping and
the transient fallback all failed. Both deck runs, cut to the failing code,
found the operating point with gmin at 1e-14 S or 1e-15 S in place of the
default 1e-12 S, and failed again with more gmin steps, more Newton
iterations or more source steps. The cause inside the solver is not found.
The configurations now set gmin to 1e-14 S. The zact and tran figures at ss
are the same to five digits with either value, and the repeated `make mc
N=200` found the operating point in every sample at 125 C and at 27 C.

## 32 Output power at slow transistors with fast passives, -40 C, and a ringing rising loop

At ss transistors with bcs resistors and capacitors, 1.62 V, -40 C, code 15
and vtune = 0.2 V, pout was -12.50 dBm (crossing bench, core, varactor and
bank extracted). The tail a side was 3.20 mA there, of which the rising
legs gave 0.12 mA, because the rising line of entry 30 adds less at -40 C
than the line before it. `make crossings` ran ss with bcs passives only at
125 C, and the tran bench read pout at vtune = VDD/2 only. Both now reach
the case, as the own row pout_crossed and a third tran run at code 15,
vtune = 0.2 V.

The same cell ran its amplifier loop at twenty times the former current.
Its loop gain, by double injection at the base of xshunt, crossed over at
0.53 to 0.90 GHz with 13 to 20 degrees of phase margin, because the
7.8 kohm Miller zero resistor held the gain flat from 15 MHz up. The
tailop load step on vbn ran in gear steps of up to 1 ns with a 1 ns edge
and read 0.85 %. With a 10 ps edge in 5 ps steps the ring, which rides on
the loop's slow recovery and never passes the final value, fell back by
45.8 % of the dip at tt, 62.2 % at ff and 81.2 % at ss_cold.

The loop was recompensated by a scan of the zero resistor, the Miller
capacitor and the load capacitor on vbn (scratch double-injection runs at
nine crossings and corners). A smaller zero resistor alone (2 um to 15 um)
left 8 to 45 degrees, since the load pole stayed near the crossover. The
built set is a 2.6 kohm zero resistor (10 um), a 50 um Miller capacitor and
a 60 um load capacitor. The loop crosses over at 0.15 to 0.20 GHz with 52
to 76 degrees, and the resolved step shows no ring at any corner (tailop,
schematic).

Three ways of raising the cold floor were built and run.

| trial | tail a side, crossing (mA) | pout_crossed (dBm) | coverage at ss, 125 C (GHz) | main_tt (GHz) | vce at ff (V) | even-mode margin at x_ff_wcs |
|-------|----------------------------|--------------------|-----------------------------|---------------|---------------|------------------------------|
| recompensated loop only | 3.20 | -12.50 | -2.71 | not run | 1.421 | 0.704 |
| flat legs' rppd 0.95 um to 0.65 um | 3.48 | -11.58 | -2.78 | 0.517 | 1.452 | 0.830 |
| third flat leg a side, rppd 2 um by 3 um | 3.52 | -11.64 | -2.89 | 0.493 | 1.424 | 0.719 |
| that leg in place of the seventh rise leg | 3.51 | -11.50 | -2.57 | 0.528 | 1.430 | 0.763 |

The shorter degeneration was built first. `make crossings` then gave an
even-mode margin of 0.830 at ff transistors with wcs passives, 1.98 V,
-40 C, past the 0.8 that the cm_margin row holds at 1.62 V, and 0.672 at
ff, 1.62 V against 0.566 before. The tail a side was 5.18 mA there against
4.50 mA. A third leg, heavily degenerated, adds about the same current at
every corner (0.33 mA a side at ff, 0.32 mA at the crossing) and leaves the
even mode nearly as it was, but its collector loads the emitter nodes and
lowered the band by about 0.1 GHz, which took main_tt below its 0.5 GHz.
The built tail keeps nine legs a side: the heavily degenerated flat leg
replaces the seventh rise leg. The rise a side falls from 7.7 mA to
6.7 mA at ss, 125 C and from 2.0 mA to 1.7 mA at 27 C, which lowers the
nominal margin at ss, 1.62 V, 125 C from 1.466 to 1.447 and raises the
band there. The figures come from `signoff sim` of the crossing, coverage,
bandsel, stress and zact benches with core, varactor and bank extracted,
and main_tt comes after `make params` for each trial.

Not mended here: in tailop mismatch runs of 20 samples at -40 C (schematic
tail with the shorter degeneration), samples 1, 12 and 20 at ss_cold settle with vbn at 0.59 V, 0.79 V
and 0.66 V against 0.83 V nominal, so the cell is off or nearly off, and at
ff samples 1, 8 and 12 sit at 0.71 V to 0.80 V while samples 9, 15, 18 and
20 find no operating point (the start-up transient of sample 7 of the
earlier tail reached its normal tail current). The tail of the previous
sign-off gives the same vbn in the same ss_cold samples and also loses the
operating point at ff, so these come from the cell and the solver, not from
this change. The rise units carry under 0.2 mA a side at -40 C.

## 33 Even-mode tank conductance read as negative in three mismatch samples

The sign-off run on the tail of entry 32 lost the negres row's value in
samples 5, 21 and 24 at ff, 1.62 V: the zact post script refused an
even-mode tank conductance of -7.6 mS at 235 GHz, code 0. The plain
common-mode drive put equal currents on both sides and took the current
over the mean voltage. With mismatch the sides differ, the drive also
excites a sharp odd resonance near 235 GHz, and that ratio is then no
admittance of the mode. The tail of the previous sign-off shows the same
resonance in sample 5 at 236 GHz, where the 1 GHz grid happened to read a
positive value. The zact bench now drives each side alone, the post script
builds both two-ports and takes the sum of each matrix's entries, and the
tank's even-mode conductance stays positive (8.5 mS least in sample 5). The
nominal cm_margin is the same to five digits (0.63227 at ff, 1.62 V).
