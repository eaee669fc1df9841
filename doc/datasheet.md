# Howlo 77 GHz VCO datasheet

## 1 Description

Howlo is a 77 GHz differential VCO hard macro on IHP SG13G2. Two
common-collector Colpitts halves on npn13G2 share a lumped tank coil with
coupled halves. The tank is tuned coarsely by a 4-bit binary bank of cap_cmim
units with one differential sg13_lv switch per bit, and finely by npn13G2
collector-base varactors on vtune. One emitter follower a side drives a 50 ohm
load through cap_cmim coupling. The macro needs no logic. The code pins come
from the transceiver's 1.2 V domain, and the band is picked at power-up by the
trim procedure of section 13. The blocks and their bias lines are shown
below.

```
                 vdd
                  |
   iref --> tail --+-- ep, en --> core ---- tp, tn ---- buffer --> outp, outn (50 ohm each)
             |  |                  |         |
             |  +-- vbf (buffer sinks, flat)  coil (centre tap to vb, Q = 15)
             +-- vb -------------- coil
             +-- vvb ------------- varactor --- vtune
             +-- vsw, vdb -------- bank ------- b0 b1 b2 b3 (1.2 V pins)
```

Core, varactor and bank are drawn (section 12), and every bench of the macro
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
| model (model against transistors) | <= 0.4 GHz | 0.0074 GHz | ff | met |
| main_tt (band selection) | >= 0.5 GHz | 0.559 GHz | tt | met |
| main (band selection) | >= 0.5 GHz | -2.07 GHz (the trim finds no code) | ff | missed at ss, ff and ss_cold, pending |
| phase_noise (stretch, model estimate) | <= -85 dBc/Hz | -94.6 dBc/Hz | ss | met |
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

The start-up at ss, the corner that the start-up row names, is shown below
(tran, code 0, extracted cells).

![Start-up at code 0, ss](plots/startup_ss.png)

The plots of this datasheet are made by `make plots` (`howlo/plots.py`) from
the bench files of the sign-off run.

## 7 Frequency model

### 7.1 Equations

The Python model (`howlo/model.py`) gives the frequency of each side of the
differential tank as

    f = 1 / (2 pi sqrt(L C))
    C = C_fixed(f, T, VDD) + C_var(vtune, T, VDD) + C_bank(code, T)

with the terms below. Every parameter p with a temperature law follows
p (1 + tc (T - 27 C)).

| term | equation | parameters |
|------|----------|------------|
| fixed | c_wire + (c_buf + c_bc) (1 + kv (VDD - 1.8 V)) + c_s / (1 + (f_g / f)^2) | wire loads, buffer input, core Cbc, the core's series path C1 + Cbe with C2 + emitter load, and its gm over that path's sum as a frequency |
| varactor | n (Cj + c_jfix) ccpl / (Cj + c_jfix + ccpl), Cj = cj0 / (1 + (vtune - vvb) / pc)^mc | units a side, coupling capacitor, junctions of one unit, vvb = vvb0 + dvvb_dT (T - 27) + dvvb_dV (VDD - 1.8) |
| bank | c_off + sum over set bits of dc_i | all bits off, one step a bit |

The core's share falls with frequency, so f is found by iteration from
77 GHz. The bank needs no other term, because every tail leg is on at every
code (section 4). The junction's built-in potential (0.56 V, -2.1 mV/K) is the kit's
and is held while the grading and zero-bias capacitance are fitted, and a
forward-biased junction follows the tangent beyond 0.8 pc, as in SPICE.

### 7.2 Fit from block runs

The model bench (`python -m howlo.sims model`, benches/blocks.inc) fits the
parameters at the corner being judged. Each block sits on its own pair of
tank nodes, driven differentially from the tank's DC level and biased by one
tail, so it keeps the operating point it has in the macro. The bench reads
the coil's inductance, the buffer's input capacitance, the core's Cbc (its
collectors driven with the bases held) and its capacitance from 63 GHz to
91 GHz, the varactor at nine values of vtune, the bank with every bit off and
with each bit on alone, and one coupling capacitor. It does so at -40, 27 and
125 C and at a second supply, and fits a line in temperature to each term.
The wire loads are read from the top-level netlist. The shipped typical set
(`howlo/params_typ.json`) is this fit at tt, written by `make params`.

The fitted values at each corner of the sign-off run are listed below (model
bench, extracted cells, at the corner's own temperature and supply).

| corner | Cbc (fF) | c_s (fF) | f_g (GHz) | vvb (V) | varactor span, 0.2 V to VDD - 0.2 V (fF) | bit 0 step (fF) | varactor fit rms (fF) |
|--------|----------|----------|-----------|---------|------------------------------------------|-----------------|-----------------------|
| tt | 39.86 | 208.38 | 71.28 | 0.639 | 15.27 | 1.540 | 0.007 |
| ss | 45.36 | 231.16 | 54.95 | 0.508 | 23.86 | 1.507 | 0.006 |
| ff | 34.97 | 178.04 | 91.97 | 0.730 | 11.87 | 1.421 | 0.006 |
| ss_cold | 42.47 | 214.81 | 62.40 | 0.714 | 13.49 | 1.507 | 0.006 |

### 7.3 Model against transistors

The same bench finds the small-signal resonance of the whole macro (root of
Im(Y_core + Y_tank), split.inc) at every code with vtune = VDD/2, scales the
fitted model to the codes 0 and 15 frequencies with an inductance factor and
a capacitance offset, and prints the worst error over the 16 codes
(model.max_err_ghz, the model row). It also prints the model's error before
scaling and, after scaling, at both tuning ends of codes 0 and 15. The
figures of the sign-off run are listed below.

| corner | f code 0 (GHz) | f code 15 (GHz) | error before scaling (GHz) | scaled, worst of 16 codes (GHz) | worst code | scaled, tuning ends (GHz) |
|--------|----------------|-----------------|----------------------------|---------------------------------|------------|---------------------------|
| tt | 80.467 | 78.547 | 0.281 | 0.0053 | 10 | 0.0105 |
| ss | 75.567 | 73.979 | 0.099 | 0.0053 | 7 | 0.0074 |
| ff | 86.132 | 84.001 | 0.117 | 0.0074 | 10 | 0.0144 |
| ss_cold | 77.884 | 76.055 | 0.042 | 0.0039 | 7 | 0.0092 |

![Tuning at every corner, model and macro](plots/tuning.png)

![Model error per code](plots/model_error.png)

The trim scales the model to transient readings rather than small-signal
resonances. `make modeltran` (design/budget.toml, outside CI) repeats the
comparison against 1.5 ns transients of the macro at all 16 codes, frequency
from the last 40 cycles, with the model fitted at each corner and scaled to
the transients at codes 0 and 15. Its run of 2026-12-23 (runs/model_tran.txt,
extracted cells, 38 CPU-minutes) is listed below.

| corner | f code 0 (GHz) | f code 15 (GHz) | error before scaling (GHz) | scaled, worst of 16 codes (GHz) | worst code |
|--------|----------------|-----------------|----------------------------|---------------------------------|------------|
| tt | 78.228 | 76.464 | 2.520 | 0.016 | 8 |
| ss | 74.636 | 73.176 | 1.015 | 0.018 | 8 |
| ff | 81.575 | 79.775 | 4.487 | 0.015 | 8 |
| ss_cold | 76.037 | 74.431 | 1.890 | 0.020 | 8 |

The error before scaling is the large-signal drop (1 to 5 %), which the
scaling takes up because it changes little from code 0 to code 15.

## 8 Phase-noise estimate

The phase noise is an estimate, not a simulation of the oscillator's noise,
because ngspice has no periodic noise analysis. The model bench takes it at
code 8 and vtune = VDD/2 from Leeson's equation

    L(df) = 10 log10( 2 F k T / P_sig (1 + (f0 / (2 Q df))^2) )

with the loaded Q from .ac (omega / 2G dB/domega of the tank at the root of
Im(Y_core + Y_tank), G the tank's loss conductance), the noise factor from
.noise (the noise current across the tank, the output noise density times
|Y_core + Y_tank|^2, over 4 k T G), and the signal power from a 1.5 ns
transient (fundamental of the differential swing, squared, times G / 2). f0
is the transient's frequency. The flicker corner is not included, so the
figure at 1 MHz holds only where the flicker corner lies well below 1 MHz.

The estimates of the sign-off run are listed below (model bench, extracted
cells).

| corner | loaded Q | noise factor | signal power (dBm) | L(1 MHz) (dBc/Hz) |
|--------|----------|--------------|--------------------|-------------------|
| tt | 12.98 | 5.38 | 2.9 | -96.9 |
| ss | 11.27 | 5.68 | 2.8 | -94.6 |
| ff | 14.48 | 5.11 | 3.9 | -99.8 |
| ss_cold | 11.94 | 5.08 | 0.8 | -95.7 |

The kit's rppd resistors make thermal noise in .noise: one bias resistor of
the varactor alone reads 0.996 to 0.997 of 4 k T R at every corner (model
bench, rppd_noise_ratio). The bench does not check the sg13_lv switches of
the bank in the same way.

## 9 Mismatch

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

## 10 Crossings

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

## 11 Bias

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

## 12 Layout and area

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

## 13 Trim procedure

The transceiver's controller reads the output frequency at codes 0 and 15
with vtune at VDD/2 and runs

    python -m howlo.trim --f0 F0 --f15 F15 [--temp T] [--vdd V]

which scales the shipped model (section 7) to the two readings with an
inductance factor and a fixed-capacitance offset, evaluates each code's band
edges at vtune = 0.2 V and VDD - 0.2 V at the given temperature and supply,
and returns the code with the largest margin to 77 GHz together with the
frequency that checks it at VDD/2. Readings with f15 >= f0, non-numeric or
missing readings, and a band set that cannot hold 77 GHz exit non-zero with
a plain message. For example, the tt readings of the sign-off run (78.23 GHz
and 76.47 GHz, bandsel) give code 7 with a predicted margin of 0.55 GHz, and
the bandsel bench measured 0.559 GHz on the macro at that code.

The bandsel bench runs this procedure on the macro at every corner: it reads
transients at codes 0 and 15, calls the trim with the corner's temperature
and supply, and measures the band of the code it returns (or, where the trim
refuses, of the code it finds nearest).

## 14 Verification

Each figure is printed by one bench, as listed below.

| bench | kind | figures |
|-------|------|---------|
| zact | deck, .ac | Y_core and Y_tank over 16 codes and both tuning ends, zact.margin, zact.cm_margin |
| tran | deck, transient | frequency, swing, start-up, pout, supply power at codes 0 and 15, even-mode decay |
| stress | command | peak Vce of every npn13G2 and peak voltage of every sg13_lv terminal pair at codes 0, 1 and 15, rectified shift of vvb and of the varactor bases at vtune = 0.2 V |
| coverage | command | f_ss edges of all codes scaled by transients at codes 0 and 15, coverage.margin_ghz, large-signal ratios |
| bandsel | command | readings at codes 0 and 15, the trim's code (or the code it finds nearest when it refuses) and that code's transient edges, bandsel.margin_ghz |
| model | command | block runs, the fitted parameters, the model against the macro's small-signal resonance at every code (model.max_err_ghz), the phase-noise estimate (model.pn_1mhz_dbc) and the rppd noise check |
| push | deck, .ac | df/dVDD of f_ss at code 7, vtune 0.9 V |
| bankq | deck, .ac | bank steps and Q |
| tailop | deck, op and transient | bias, headroom, start-up and the step response of both loops |
| coreg, varcv, bankq | decks, .ac | the drawn cells' own rows in their analog configurations |

Transients use trapezoidal steps of at most 0.2 ps from the operating point.
The even-mode start puts 1 mV on both core emitters. Because the drawn cells
are not exactly symmetric, that start also seeds the odd mode, so the even
mode is judged only until the odd mode has grown to 1 mV. A transient of the
extracted macro takes about 17 s of CPU time per ns at typical (bandsel,
11 ns in 186 s). The model bench takes about 90 s of CPU time a corner. The
whole of `.ci/run` took 171 CPU-minutes (24.8 minutes on 8 cores) at the
commit whose figures this datasheet gives, and 157 CPU-minutes (22.6
minutes) on the next one, which changed the model bench's code but none of
its figures. The
model bench took 6.2 CPU-minutes for its four corners when run alone, and
the faults check 148 s on 8 cores.

Three planted faults are checked by the sign-off, each a patch applied to a
copy of the design:

| patch | fault | caught by |
|-------|-------|-----------|
| tests/faults/tail_miller_cap.patch | Miller capacitor of the tail drawn at a tenth of its side | ref_stability |
| tests/faults/varactor_missing_via.patch | missing via stack in the drawn varactor | LVS of the varactor |
| tests/faults/bank_bits_reversed.patch | code pins wired to the bank in reverse order at the top level | model (1.14 GHz at code 3, tt) |

The rows and parts that stand open in `signoff/pending`, which CI prints,
are listed below with their reasons.

| item | reason |
|------|--------|
| coverage | missed after three recorded attempts (failures 12, 16, 19 and 20), best -2.07 GHz at ff, -40 C; the band set spans about 2.3 % against a corner spread of about 9 % |
| main | missed at ss, ff and ss_cold for the same cause; met at tt (main_tt) |
| mc_operating_point | sample 96 of `make mc N=200` found no operating point at code 3, vtune = VDD - 0.2 V |

Not run: mismatch at corners other than ss beyond the sign-off's 30 samples,
resistance extraction, any check of the assembled macro's layout, and a
noise simulation of the oscillating circuit (the phase noise is the estimate
of section 8). The stretch row pushing is printed and missed (0.81 GHz/V).
