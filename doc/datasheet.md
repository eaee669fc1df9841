# Howlo 77 GHz VCO datasheet

## 1 Description

Howlo is a 77 GHz differential VCO hard macro on IHP SG13G2. Two
common-collector Colpitts halves on npn13G2 share a lumped tank coil with
coupled halves. The tank is tuned coarsely by a 4-bit binary bank of cap_cmim
units with one differential sg13_lv switch per bit, and finely by npn13G2
collector-base varactors on vtune. Emitter followers drive a 50 ohm load on
each side through cap_cmim coupling. The macro needs no logic. The code pins
come from the transceiver's 1.2 V domain, and the band is picked at power-up
by the trim procedure of section 7.

All figures in this datasheet are from the schematic (transistors with
estimated wire loads), from the sign-off run named in section 5. No layout is
drawn yet.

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

The macro is specified over the conditions below. The lock's four corners
combine them as tt (1.8 V, 27 C), ss (1.62 V, 125 C, wcs passives and HBTs),
ff (1.98 V, -40 C, bcs) and ss_cold (1.62 V, -40 C, wcs).

| quantity | min | typ | max | unit |
|----------|-----|-----|-----|------|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| code pin high | 1.08 | 1.2 | 1.32 | V |
| reference current | | 200 | | uA |

## 4 Blocks

Each block is one hand-written subcircuit in `spice/`. The sizes and their
reasons are given beside the devices there.

| block | contents |
|-------|----------|
| core | twelve npn13G2 a side, C1 = 80 fF base to emitter, C2 = 160 fF emitter to ground |
| varactor | six units a side, each six npn13G2 collector-base junctions (emitter tied to base) behind a 178 fF coupling cap, fed from vvb through 10 kohm |
| bank | bit i has 2^i units of 1.7 um cap_cmim a side, one sg13_lv switch between the bottom plates, a 0.970 gate divider with an RF bypass, and plate bias that moves from vdb (off) to vsw (on) |
| tail | reference loop on iref, four degenerated legs a side plus one leg each for bits 2 and 3, vb = VDD - 0.1 V, a Vbe-referred vvb, vsw and vdb |
| buffer | two npn13G2 followers a side, two sink legs a side mirrored from vbn, 250 fF output coupling |
| coil | 18.4 pH a side in the odd mode, k = 0.3, Q = 15 at 77 GHz, centre tap through about 75 ohm of rppd |

The tail legs that follow bits 2 and 3 raise the core current from about
7.5 mA a side at codes 0 to 3 to about 11 mA at codes 12 to 15, so the
negative conductance follows the bank's loss and the swing at the low codes
stays smaller.

## 5 Performance

The figures below are from `signoff run signoff/howlo.toml` on 2026-12-22,
schematic. Each row is the worst over the corners that the row names.

| row | limit | worst (schematic) | where | status |
|-----|-------|-------------------|-------|--------|
| coverage (margin to 77 GHz) | >= 0.5 GHz | -1.77 GHz | ss, 125 C | missed, pending |
| negres (-Re Y_core / Re Y_tank) | >= 1.2 | 1.276 | ss, 30 samples | met |
| startup | <= 3 ns | 0.77 ns | ss | met |
| pout per side | >= -12 dBm | -7.4 dBm | ss | met |
| vce (npn13G2) | <= 1.6 V | 1.785 V | ff | missed, pending |
| lv_stress (sg13_lv) | <= 1.32 V | 1.281 V | ff | met |
| power | <= 60 mW | 54.3 mW | tt | met |
| model | <= 0.4 GHz | not measured |  | bench not built, pending |
| main_tt (band selection) | >= 0.5 GHz | 0.541 GHz | tt | met |
| main (band selection) | >= 0.5 GHz | -1.77 GHz (the trim finds no code) | ss | missed at ss, ff and ss_cold, pending |
| phase_noise (stretch) | <= -85 dBc/Hz | not measured |  | bench not built |
| pushing (stretch) | <= 0.5 GHz/V | 1.04 GHz/V | ss | missed |
| cm_margin (own) | < 0.8 | 0.0018 | ss | met |
| cm_decay (own) | < 0.5 | 0.016 | ff | met |
| bank_q (own) | >= 5 | 5.73 | ss | met |
| ref_startup (own) | <= 1 % | 0.0004 % | ff | met |
| ref_stability (own) | <= 10 % | 0.79 % | ff | met |

The small-signal band of every code at typical is shown below (zact at
1.62 V from the same run, schematic). The band rises where bits 2 and 3 first
switch their tail legs on (codes 4 and 12), because the larger core current
changes the core's capacitance. The model of section 7 does not hold that
step yet.

![Small-signal band per code](plots/tuning_tt.png)

![Core impedance at code 15](plots/zcore_tt.png)

![Start-up at code 0](plots/startup_tt.png)

The per-corner figures of the main benches are given in the following table.

| corner | f code 0 (GHz) | f code 15 (GHz) | swing per side (V) | start-up (ns) | pout (dBm) | power (mW) | worst margin, 30 samples |
|--------|----------------|-----------------|--------------------|---------------|------------|------------|--------------------------|
| tt | 79.23 | 75.08 | 0.44 | 0.35 | -3.1 | 54.3 | 1.88 |
| ss | 74.84 | 71.21 | 0.25 | 0.77 | -7.4 | 45.0 | 1.28 |
| ff | 83.51 | 79.14 | 0.61 | 0.29 | -1.1 | 65.7 | 2.21 |
| ss_cold | 76.40 | 72.60 | 0.35 | 0.43 | -4.3 | 46.7 | 1.62 |

Frequencies are transient readings at vtune = VDD/2. Power is the largest of
codes 0 and 15 and is specified at tt only. The margin is taken at 1.62 V at
every corner. Coverage was met at tt at both temperature ends (0.51 GHz at
-40 C, 0.86 GHz at 125 C) and missed at the other corners (ff: 0.22 GHz at
125 C and -1.55 GHz at -40 C; ss: -0.23 GHz at -40 C and -1.77 GHz at
125 C).

The plots are made by `make plots` (`howlo/plots.py`) from the run's bench
files.

## 6 Bias

The bias voltages from the tailop bench at the four corners (schematic,
from the same sign-off run) are listed below.

| corner | tail per side (mA, six legs) | vb (V) | vvb (V) | vsw (V) | vdb (V) |
|--------|------------------------------|--------|---------|---------|---------|
| tt | 10.5 | 1.702 | 0.516 | 0.094 | 0.558 |
| ss | 9.5 | 1.527 | 0.354 | 0.082 | 0.507 |
| ff | 11.6 | 1.871 | 0.635 | 0.106 | 0.597 |
| ss_cold | 10.1 | 1.543 | 0.591 | 0.079 | 0.571 |

vvb falls by about 1.48 mV/K, against the plan's 1.8 mV/K.

## 7 Trim procedure

The transceiver's controller reads the output frequency at codes 0 and 15
with vtune at VDD/2 and runs

    python -m howlo.trim --f0 F0 --f15 F15 [--temp T] [--vdd V]

which scales the model to the two readings with an inductance factor and a
fixed-capacitance offset, evaluates each code's band edges at vtune = 0.2 V
and VDD - 0.2 V, and returns the code with the largest margin to 77 GHz
together with the frequency that checks it at VDD/2. Readings with f15 >= f0,
non-numeric readings or a band set that cannot hold 77 GHz exit non-zero. The
shipped parameter set (`howlo/params_typ.json`) is a first cut fitted at
typical, which is why band selection is met at tt only.

## 8 Verification

Each figure is printed by one bench, as listed below.

| bench | kind | figures |
|-------|------|---------|
| zact | deck, .ac | Y_core and Y_tank over 16 codes and both tuning ends, zact.margin, zact.cm_margin |
| tran | deck, transient | frequency, swing, start-up, pout, supply power at codes 0 and 15, even-mode decay |
| stress | command | peak Vce of every npn13G2 and peak voltage of every sg13_lv terminal pair at codes 0, 1 and 15 |
| coverage | command | f_ss edges of all codes scaled by transients at codes 0 and 15, coverage.margin_ghz |
| bandsel | command | readings at codes 0 and 15, the trim's code (or the code it finds nearest when it refuses) and that code's transient edges, bandsel.margin_ghz |
| push | deck, .ac | df/dVDD of f_ss at code 7, vtune 0.9 V |
| bankq | deck, .ac | bank steps and Q |
| tailop | deck, op and transient | bias, headroom, start-up and loop step of the tail block |

Transients use trapezoidal steps of at most 0.2 ps from the operating point.
The 1 mV differential start is placed on the core emitters, because a start
across the tank would drive 1 mV over the coil's few ohms and kick the tank
several times harder. A schematic transient of 4 ns at typical takes about
25 s of CPU time, and the spec check of the whole sign-off run took
20 to 26 minutes on 8 cores.

## 9 Open items

The rows not met and the parts not built are kept in `signoff/pending`. The
main gaps are the spread of f_ss over the corners (-8 % to +9 %) against a
trim span of about 5 %, which leaves coverage and band selection unmet at
ss, ff and ss_cold, and the varactor Vce of about 1.78 V at ff.
