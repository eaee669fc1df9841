# Howlo 77 GHz VCO datasheet

## 1 Description

Howlo is a 77 GHz differential VCO hard macro on IHP SG13G2. Two
common-collector Colpitts halves on npn13G2 share a lumped tank coil with
coupled halves. The tank is tuned coarsely by a 4-bit binary bank of cap_cmim
units with one differential sg13_lv switch per bit, and finely by npn13G2
collector-base varactors on vtune. One emitter follower a side drives a 50 ohm
load through cap_cmim coupling. The macro needs no logic. The code pins come
from the transceiver's 1.2 V domain, and the band is picked at power-up by the
trim procedure of section 11.

Core, varactor and bank are drawn (section 10), and every bench of the macro
simulates their extracted netlists (capacitance only). Tail, buffer and the
coil model stay schematic, with estimated wire loads between the cells. A
figure below is called extracted when it comes from such a run.

## 2 Pins

The pins of the top-level subcircuit `howlo` are listed in the following
table.

| pin | direction | description |
|-----|-----------|-------------|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| iref | input | reference current, 200 uA into the pin |
| vtune | input | tuning voltage, 0.2 V to VDD - 0.2 V, positive slope |
| b0 to b3 | input | trim code, 1.2 V logic (1.08 V to 1.32 V) |
| outp, outn | output | 50 ohm per side, AC coupled |

## 3 Operating conditions

The macro is specified over the conditions below. The four corners of the
sign-off combine them as tt (1.8 V, 27 C), ss (1.62 V, 125 C, wcs passives
and HBTs), ff (1.98 V, -40 C, bcs) and ss_cold (1.62 V, -40 C, wcs).

| quantity | min | typ | max | unit |
|----------|-----|-----|-----|------|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| code pin high | 1.08 | 1.2 | 1.32 | V |
| reference current | | 200 | | uA |

## 4 Blocks

Each block is one hand-written subcircuit in `spice/`, with the reason for each
size beside the device. The blocks are summarised below.

| block | contents |
|-------|----------|
| core | 19 npn13G2 a side, C1 = 128 fF base to emitter, C2 = 256 fF emitter to ground |
| varactor | eight units a side, each six npn13G2 collector-base junctions (emitter tied to base) behind a 178 fF coupling cap, fed from vvb through 10 kohm |
| bank | bit i has 2^i units of 1.7 um cap_cmim a side, one sg13_lv switch between the bottom plates (8.5, 17.7, 36.3 and 73.5 um), a 0.970 gate divider with an RF bypass, and plate bias that moves from vdb (off) to vsw (on) |
| tail | flat reference loop on iref (line vbf), a Brokaw cell with a two-stage amplifier for the rising line vbn, six flat and six rising legs a side, vb = VDD - 0.1 V, a Vbe-referred vvb, vsw and vdb |
| buffer | one Nx = 2 follower a side, one Nx = 2 sink a side on vbf, 250 fF output coupling |
| coil | 9.58 pH a side in the odd mode, k = 0.3, Q = 15 at 77 GHz, centre tap through about 75 ohm of rppd |

The tail current per side is the sum of six legs on the flat line, which hold
about 11 mA at every temperature, and six legs on the rising line, which add
about 1 mA at 27 C and 5 mA at 125 C. Every leg is on at every code.

## 5 Tank budget

The tank was sized at the binding corner from block benches. The runs below
are `make budget` (design/budget.toml) on the final netlist, with core,
varactor and bank extracted, on 2026-12-22.

### 5.1 Margin against tail current

The table below gives the margin at code 15, ss, 1.62 V, 125 C with extra
current drawn from both emitters by a bench sink (tailsweep bench,
extracted). The built tail gives 16.5 mA a side there.

| extra current a side (mA) | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 |
|---------------------------|---|---|---|---|---|----|----|----|
| margin, worst tuning end | 1.389 | 1.453 | 1.506 | 1.552 | 1.591 | 1.625 | 1.654 | 1.680 |

-Re Y_core still rises with current at 30 mA a side, so the core sits below
r = 1 and more current would add margin, but the power row at tt leaves about
1 mW. The margin gained from 16.5 mA to 30.5 mA a side is 0.29.

### 5.2 Bank unit figure of merit

The table below gives one unit pair of the bank (1.7 um cap_cmim units) at
ss, 125 C, pin 1.08 V, 77 GHz, for five switch widths (bankfom bench,
schematic). The columns marked +R add the series resistance that the kit's
standard sg13_lv model lacks, estimated from the SG13G2 Process
Specification (sections 2.7 and 2.14) and the kit's RF model card: contacts
and vias to the Metal5 plate, gate poly, and the junction path to the well.

| switch width (um) | Con (fF) | Coff (fF) | Con/Coff | Q_on | F | Q_on +R | F +R |
|-------------------|----------|-----------|----------|------|---|---------|------|
| 7 | 4.53 | 2.61 | 1.73 | 4.98 | 3.64 | 4.67 | 3.38 |
| 8.5 (bit 0) | 4.62 | 2.75 | 1.68 | 5.72 | 3.89 | 5.38 | 3.62 |
| 10 | 4.71 | 2.93 | 1.61 | 6.73 | 4.08 | 6.33 | 3.80 |
| 11 | 4.75 | 3.04 | 1.56 | 7.41 | 4.18 | | |
| 13 | 4.80 | 3.19 | 1.51 | 8.51 | 4.31 | | |

The extracted bank loses most of its ratio to the wiring of the switch and the
plate bus: bit 0 reads Con/Coff = 1.43 and q_on_lsb = 8.4 at tt (bankq,
extracted) against 1.76 and 9.4 on the schematic.

### 5.3 Varactor tuning at 1.62 V, -40 C

The continuous range of each code at 1.62 V and -40 C, where it is shortest,
is given below (zact, extracted, small signal).

| corner | code 0 (GHz) | code 15 (GHz) |
|--------|--------------|---------------|
| tt process, 1.62 V, -40 C | 1.11 (80.74 to 81.84) | 1.04 (78.76 to 79.79) |
| ss_cold (ss, 1.62 V, -40 C) | 1.08 (77.09 to 78.17) | 1.02 (75.31 to 76.32) |

One bank step is about 0.12 GHz, so the range falls short of one step plus
1.0 GHz by about 0.05 to 0.1 GHz at -40 C. The tt row is from `signoff sim
signoff/howlo.toml zact --corner tt --at vdd=1.62 --at temp=-40`, the
ss_cold row from `make crossings`.

### 5.4 Where the budget closes

The drawn cells add fixed capacitance that holds about a quarter of the tank:
the varactor's base nets carry about 10 fF of wiring and device metal a unit
beside 12 fF of junctions, the bank's switch strips and plate bus raise its
off-state capacitance by about 40 %, and the core adds 17 fF. With the margin
held at 1.2 in mismatch and the power at 60 mW, the bank could not grow, and
the band set spans about 2.3 % at typical (tran, codes 0 and 15) against a
corner spread of about 9 %. Coverage is therefore missed by the figures of
section 6, after the three attempts recorded in `doc/failures.md`.

## 6 Performance

The figures below are from `signoff run signoff/howlo.toml` on 2026-12-23
(the run of `.ci/run` on a clean clone), with core, varactor and bank
extracted. Each row is the worst over the corners that the row names.

| row | limit | worst | where | status |
|-----|-------|-------|-------|--------|
| coverage (margin to 77 GHz) | >= 0.5 GHz | -2.07 GHz | ff, -40 C | missed, pending |
| negres (-Re Y_core / Re Y_tank) | >= 1.2 | 1.271 | ss, 30 samples | met |
| startup | <= 3 ns | 0.67 ns | ss | met |
| pout per side | >= -12 dBm | -8.0 dBm | ss_cold | met |
| vce (npn13G2) | <= 1.6 V | 1.599 V | ff | met, by 1 mV |
| lv_stress (sg13_lv) | <= 1.32 V | 1.280 V | ff | met |
| power | <= 60 mW | 58.8 mW | tt | met |
| model | <= 0.4 GHz | not measured | | bench not built, pending |
| main_tt (band selection) | >= 0.5 GHz | 0.540 GHz | tt | met |
| main (band selection) | >= 0.5 GHz | -2.07 GHz (the trim finds no code) | ff | missed at ss, ff and ss_cold, pending |
| phase_noise (stretch) | <= -85 dBc/Hz | not measured | | bench not built |
| pushing (stretch) | <= 0.5 GHz/V | 0.81 GHz/V | ss | missed |
| cm_margin (own) | < 0.8 | 0.0032 | ss_cold | met |
| cm_decay (own) | < 0.5 | 0.070 | ff | met |
| bank_q (own) | >= 5 | 5.76 | ss | met |
| ref_startup (own) | <= 1 % | 0.0004 % | ss_cold | met |
| ref_stability (own) | <= 10 % | 0.79 % | ff | met |

The vce figure belongs to a rising tail leg at code 0, where the larger
swing of the core's emitters meets the 1.98 V supply. The rectified shift at
ff, -40 C, vtune = 0.2 V is 50 mV on vvb and 90 mV on the varactor bases
(stress), the cost of the higher vvb that the tuning range needed.

The per-corner figures of the main benches are given in the following table.
Frequencies, swing and the large-signal ratio come from transients at
vtune = VDD/2 (tran) and at the tuning ends (coverage), power is the larger
of codes 0 and 15, and the margin is the worst of 30 mismatch samples at
1.62 V.

| corner | f code 0 (GHz) | f code 15 (GHz) | swing code 0, 15 (V) | start-up (ns) | pout (dBm) | power (mW) | worst margin, 30 samples |
|--------|----------------|-----------------|----------------------|---------------|------------|------------|--------------------------|
| tt | 78.23 | 76.47 | 0.37, 0.30 | 0.40 | -5.7 | 58.8 | 1.737 |
| ss | 74.65 | 73.18 | 0.34, 0.26 | 0.67 | -7.4 | 66.1 | 1.271 |
| ff | 81.58 | 79.78 | 0.44, 0.37 | 0.31 | -4.1 | 63.5 | 2.276 |
| ss_cold | 76.04 | 74.43 | 0.28, 0.22 | 0.48 | -8.0 | 46.8 | 1.608 |

Coverage and the large-signal ratio at vtune = 0.2 V from the coverage bench
at each process corner and temperature end are listed below.

| corner | temperature | coverage margin (GHz) | best code | ratio code 0 | ratio code 15 |
|--------|-------------|-----------------------|-----------|--------------|---------------|
| tt | -40 C | 0.49 | 12 | 0.964 | 0.965 |
| tt | 125 C | 0.64 | 0 | 0.978 | 0.978 |
| ss | -40 C | -0.69 | 0 | 0.976 | 0.979 |
| ss | 125 C | -2.05 | 0 | 0.988 | 0.990 |
| ff | -40 C | -2.07 | 15 | 0.950 | 0.952 |
| ff | 125 C | -0.76 | 15 | 0.963 | 0.965 |

The swing is set by the tail current and the tank's loss, so it no longer
reaches the core's voltage limit at ff. The large-signal ratio (transient over
small-signal frequency at vtune = 0.2 V) follows the excess margin, as in the
first cut.

![Small-signal band per code](plots/tuning_tt.png)

![Core impedance at code 15](plots/zcore_tt.png)

![Start-up at code 0](plots/startup_tt.png)

The plots are made by `make plots` (`howlo/plots.py`) from the run's bench
files.

## 7 Mismatch

`make mc N=200` runs the zact bench at ss, 1.62 V, 125 C, the corner of the
lowest margin, with 200 mismatch samples. Its record is kept in `runs/`:
`mc_200.txt` (the summary), `mc_200.csv` (every sample) and
`mc_200_below.csv` (every sample below 1.2).

The run of 2026-12-23 (`make mc N=200`, extracted cells) gave the figures
below for the worst of 16 codes and both tuning ends in each sample.

| samples | with a margin | least | greatest | mean | sigma | below 1.2 | failed |
|---------|---------------|-------|----------|------|-------|-----------|--------|
| 200 | 199 | 1.205 | 1.491 | 1.384 | 0.053 | 0 | 1 (sample 96) |

Sample 96 found no operating point at code 3, vtune = VDD - 0.2 V (gmin and
source stepping failed), so it has no margin. It is listed in
`runs/mc_200_below.csv` and stands open in `signoff/pending`. The first 30
samples are those of the sign-off's negres row.

Most of the spread comes from the tail current. The Brokaw cell that sets the
rising line works with a few millivolts across its resistor at 27 C, so its
offset moves the rising legs' current by about 8 % (one sigma) at ss.

## 8 Crossings

Each block's shortest bench was run once at the crossings of the
specification's ranges by `make crossings` (design/crossings.toml, outside
CI), with core, varactor and bank extracted. The corners are ss at 1.62 V,
-40 C (x_ss_cold), ff at 1.62 V, 125 C with bcs passives (x_ff_hot_low), ff
transistors with wcs passives at 1.98 V, -40 C (x_ff_wcs) and ss transistors
with bcs passives at 1.62 V, 125 C (x_ss_bcs).

The figures of the run (runs/crossings.txt, 2026-12-23) are listed below.

| corner | zact margin, 16 codes | bank q_on_lsb | tail a side (mA) | tailop start-up error (%) | step overshoot (%) | tran start-up (ns) | pout (dBm) | power (mW) | cm_decay |
|--------|-----------------------|---------------|------------------|---------------------------|--------------------|--------------------|------------|------------|----------|
| x_ss_cold | 1.651 | 6.06 | 10.7 | 0.0004 | 0.45 | 0.48 | -8.0 | 46.8 | 0.04 |
| x_ff_hot_low | 2.043 | 7.47 | 18.8 | 0.0001 | 0.60 | 0.34 | -4.3 | 73.9 | 0.05 |
| x_ff_wcs | 2.339 | 10.03 | 13.2 | 0.0003 | 0.66 | 0.31 | -3.5 | 69.7 | 0.09 |
| x_ss_bcs | 1.398 | 6.65 | 15.9 | 0.0002 | 0.15 | 0.63 | -7.5 | 63.4 | 0.04 |

Every block works at every crossing and every row that the specification sets
at all corners holds there. The supply power exceeds 60 mW at three of them,
which the specification does not bind (it sets power at typical only). The
highest, 73.9 mW at ff, 1.62 V, 125 C, comes from the tail's rise with
temperature on fast devices (18.8 mA a side). No case needed a new row.

## 9 Bias

The bias lines from the tailop bench at the four corners (schematic tail
block) are listed below, from the same sign-off run.

| corner | tail a side (mA) | buffer sink a side (mA) | bias (mA) | vb (V) | vbf (V) | vbn (V) | vvb (V) | vsw (V) | vdb (V) |
|--------|------------------|-------------------------|-----------|--------|---------|---------|---------|---------|---------|
| tt | 12.34 | 2.89 | 1.90 | 1.701 | 0.973 | 0.830 | 0.639 | 0.094 | 0.558 |
| ss | 16.51 | 2.76 | 2.07 | 1.515 | 0.918 | 0.858 | 0.508 | 0.081 | 0.508 |
| ff | 11.79 | 3.06 | 2.06 | 1.871 | 1.005 | 0.818 | 0.730 | 0.106 | 0.597 |
| ss_cold | 10.69 | 2.82 | 1.62 | 1.543 | 1.046 | 0.851 | 0.714 | 0.079 | 0.571 |

vvb falls by about 1.3 mV/K, and the buffer sinks stay within 11 % of each
other over the corners.

## 10 Layout

`layout/draw.py` draws core, varactor and bank as three leaf cells in
klayout.db, each symmetric about the differential axis. The core's halves are
mirror images, the varactor's units alternate tp and tn in four columns, and
the bank's binary units stand in mirrored pairs with each switch across the
axis. Each cell passes its own analog configuration (signoff/core.toml,
varactor.toml, bank.toml): zero DRC errors, an LVS match, and one row on the
extracted cell at tt, ss and ff. The cells are listed below with the run's
figures.

| cell | size (um) | area (um2) | extracted wiring (fF) | own row | worst of tt, ss, ff |
|------|-----------|------------|-----------------------|---------|---------------------|
| core | 199.7 x 21.1 | 4206 | 247 | core_gneg, -Re Y at 77 GHz with 8 mA a side, >= 10.4 mS | 12.93 mS (ss) |
| varactor | 140.4 x 89.6 | 12580 | 367 | varactor_tuning, C change per side over vtune, >= 4 % | 4.76 % (ff) |
| bank | 56.1 x 157.5 | 8834 | 558 | bank_q_drawn, q_on_lsb at 77 GHz, >= 5 | 5.76 (ss) |

The limits of the three rows are the project's own. The varactor's limit sits
below the schematic's 11 % at ff because the drawn cell's wiring halves its
tuning (section 5.4). The bank's height is set by its long divider and feed
resistors, which are drawn straight.

![Core, varactor and bank](plots/layout.png)

The wire loads that remain estimated are those between the cells and to the
coil, listed below (spice/howlo.spice).

| net | load to vss per node |
|-----|----------------------|
| tp, tn (cells to coil) | 9 fF |
| ep, en (core to tail) | 4 fF |
| outp, outn (buffer output) | 6 fF |

The extraction is capacitance only. The inductance and resistance of the
TopMetal1 tank strips (up to 150 um in the varactor) are not simulated.

## 11 Trim procedure

The transceiver's controller reads the output frequency at codes 0 and 15
with vtune at VDD/2 and runs

    python -m howlo.trim --f0 F0 --f15 F15 [--temp T] [--vdd V]

which scales the model to the two readings with an inductance factor and a
fixed-capacitance offset, evaluates each code's band edges at vtune = 0.2 V
and VDD - 0.2 V, and returns the code with the largest margin to 77 GHz
together with the frequency that checks it at VDD/2. Readings with f15 >= f0,
non-numeric readings or a band set that cannot hold 77 GHz exit non-zero. The
shipped parameter set (`howlo/params_typ.json`) was fitted by `python -m
howlo.fit` to the zact run at tt, 1.8 V with the cells extracted (0.004 GHz
rms, 0.009 GHz worst), and its temperature terms are still those of the plan.

## 12 Verification

Each figure is printed by one bench, as listed below.

| bench | kind | figures |
|-------|------|---------|
| zact | deck, .ac | Y_core and Y_tank over 16 codes and both tuning ends, zact.margin, zact.cm_margin |
| tran | deck, transient | frequency, swing, start-up, pout, supply power at codes 0 and 15, even-mode decay |
| stress | command | peak Vce of every npn13G2 and peak voltage of every sg13_lv terminal pair at codes 0, 1 and 15, rectified shift of vvb and of the varactor bases at vtune = 0.2 V |
| coverage | command | f_ss edges of all codes scaled by transients at codes 0 and 15, coverage.margin_ghz, large-signal ratios |
| bandsel | command | readings at codes 0 and 15, the trim's code (or the code it finds nearest when it refuses) and that code's transient edges, bandsel.margin_ghz |
| push | deck, .ac | df/dVDD of f_ss at code 7, vtune 0.9 V |
| bankq | deck, .ac | bank steps and Q |
| tailop | deck, op and transient | bias, headroom, start-up and the step response of both loops |
| coreg, varcv, bankq | decks, .ac | the drawn cells' own rows in their analog configurations |

Transients use trapezoidal steps of at most 0.2 ps from the operating point.
The even-mode start puts 1 mV on both core emitters. Because the drawn cells
are not exactly symmetric, that start also seeds the odd mode, so the even
mode is judged only until the odd mode has grown to 1 mV. A transient of the extracted macro takes about 23 s of CPU time per
ns at typical (tran, 8.5 ns in 192 s, on an earlier sizing with the same
three cells extracted), three to four times the schematic's.
The extraction lists every switch finger of the bank as a device of its own
(68 sg13_lv devices in the macro against 8 in the schematic). The whole of `.ci/run` took
153 CPU-minutes (39.8 minutes on 8 cores shared with other runs).

Two planted faults are checked by the sign-off: a Miller capacitor of the tail
drawn at a tenth of its side (`tests/faults/tail_miller_cap.patch`, caught by
ref_stability) and a missing via stack in the varactor
(`tests/faults/varactor_missing_via.patch`, caught by LVS).

The rows not met and the parts not built are kept in `signoff/pending`, which
CI prints. Not run: the model bench and the phase-noise estimate (not built),
mismatch at corners other than ss beyond the sign-off's 30 samples, resistance
extraction, and any check of the assembled macro's layout.
