# Howlo 77 GHz VCO datasheet

## 1 Description

Howlo is a 77 GHz differential VCO hard macro on IHP SG13G2. Two
common-collector Colpitts halves on npn13G2 share a lumped tank coil with
coupled halves. The tank is tuned coarsely by a 4-bit binary bank of cap_cmim
units with one differential sg13_lv switch per bit, and finely by npn13G2
collector-base varactors on vtune. One emitter follower a side drives a 50 ohm
load through cap_cmim coupling. The macro needs no logic. The code pins come
from the transceiver's 1.2 V domain, and the band is picked at power-up, and
again whenever the temperature or the supply moves, by the trim procedure of
section 13. The blocks and their bias lines are shown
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

Core, varactor and bank are drawn compact about the differential axis
(section 12), and every bench of the macro simulates their extracted
netlists (capacitance only) with the estimated series inductance and
resistance of every tank branch (section 4.1). Tail, buffer and the coil
model stay schematic. A figure below is called extracted when it comes from
such a run.

## 2 Pins

The pins of the top-level subcircuit `howlo` are listed in the following
table.

| pin | direction | description |
|-----|-----------|-------------|
| vdd | supply | 1.62 V to 1.98 V, rising from 0 V in 10 us or more |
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
| supply rise time, 0 V to the operating supply | 10 | | | us |

With a 10 us rise the tail current overshoots its final value by 0.12 % at
ff (one run at ff of a copy of the tailop bench whose supply and reference
ramps take 10 us, schematic tail block, 2026-12-24). A faster rise makes the tail
current overshoot at power-up and fails the vce row at ff (with a 1 ns rise
the same bench put 1.76 V on xfirst_unit, the first-stage tail of the
rising line's amplifier).

## 4 Blocks

Each block is one hand-written subcircuit in `spice/`, with the reason for each
size beside the device. The blocks are summarised below.

| block | contents |
|-------|----------|
| core | two npn13G2 of Nx = 4 a side (eight emitters), C1 = 50 fF base to emitter, C2 = 96 fF emitter to ground |
| varactor | four units a side, each one npn13G2 of Nx = 6 used as a collector-base junction (emitter tied to base) behind a 178 fF coupling cap, fed from vvb through 10 kohm |
| bank | bit i has 2^i cap_cmim units of the MIM minimum area (1.14 x 1.145 um) a side, one sg13_lv switch between the bottom plates (4.0, 8.2, 16.9 and 34.2 um), a 0.970 gate divider with an RF bypass, and plate bias that moves from vdb (off) to vsw (on) |
| tail | flat reference loop on iref (line vbf), a Brokaw cell with a two-stage amplifier for the rising line vbn, three flat and six rising legs a side, vb = VDD - 0.1 V, a Vbe-referred vvb, vsw and vdb |
| buffer | one Nx = 2 follower a side, one Nx = 2 sink a side on vbf, 250 fF output coupling |
| coil | 20.4 pH a side in the odd mode, k = 0.3, Q = 15 at 77 GHz, centre tap through about 75 ohm of rppd |
| wiring | series inductance and resistance of every tank branch, with the wire's capacitance at both ends (section 4.1) |

The tail current per side is the sum of three legs on the flat line, which
carry 3.7 mA to 4.2 mA over the corners, and six legs on the rising line,
which add about 0.13 mA at -40 C, 1.7 mA at 27 C and 6.7 mA at ss, 125 C
(operating point of the schematic tail block). Every leg is on at every
code. The third flat leg has a 2 um by 3 um rppd, which adds about 0.33 mA
at every corner for the output power at slow transistors with fast
passives, -40 C (section 10). It took the place of a seventh rising leg, so
each emitter node carries nine legs, because a tenth lowered the band by
about 0.1 GHz. A third full flat leg raised the swing at ff, -40 C until a
varactor junction saw 1.65 V (stress, cells extracted). The buffer is the second
sign-off design's. A follower of Nx = 1 lowered the margin at code 15, ss,
125 C by 0.008 instead of raising it and lost 2.3 dB of pout at ss_cold
(zact and tran, schematic), so the buffer keeps its Nx = 2 follower and
holds 5 % of the tank.

The tank is about 2.1 times the impedance level of the second sign-off
design (9.58 pH a side), not the three times first planned. The drawn cells
add about a quarter to the tank's capacitance, and the core needed eight
emitters and larger capacitors than the scaled start to hold its own row,
and the varactor larger units to hold main_tt, so the coil that centres the
band set is 20.4 pH.

### 4.1 Floorplan and wiring

The capacitance-only extraction holds no inductance, so the series
inductance and resistance of every branch that carries tank current is
estimated from the drawing and put into the macro's netlist
(`spice/wiring.spice`, generated by `python3 -m howlo.wiring spice`). Each
branch sits in series at its cell's port, with the wire's capacitance to the
substrate split between its ends, and every macro bench simulates it.

The cells are placed around the coil's port as follows. The coil's feed
lines on TopMetal2 end at the seam between the core, below it, and the bank,
above it and turned so that its tank pads face the seam. The varactor lies
above the bank, also turned, and is reached by TopMetal2 strips over the
bank. The buffer taps the core's tank strip, and the tail legs lie under the
core's emitter sheet.

Each strip's inductance is the larger of two estimates. One is Grover's
partial self-inductance of a straight bar,

    L = 0.2 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)   (pH, um),

and the other a quasi-static microstrip over the substrate at the layer's
height h (Hammerstad),

    L' = mu0 / (2 pi) ln(8 h / w + w / (4 h))               for w <= h,
    L' = mu0 / (w / h + 1.393 + 0.667 ln(w / h + 1.444))     for w > h.

A strip that feeds devices spread along its length counts a third of its
end-to-end value. The resistance is the sheet value with the skin depth at
77 GHz counted. The stack values are those of the kit's typical
interconnect technology file, listed below.

| layer | thickness (um) | bottom above the substrate (um) | sheet (ohm/sq) |
|-------|----------------|---------------------------------|----------------|
| Metal3 | 0.49 | 3.43 | 0.088 |
| Metal4 | 0.49 | 4.47 | 0.088 |
| Metal5 | 0.49 | 5.49 | 0.088 |
| TopMetal1 | 2.00 | 6.83 | 0.018 |
| TopMetal2 | 3.00 | 11.63 | 0.011 |

The strips of each branch, measured on the drawn cells and the floorplan,
are listed below (`python3 -m howlo.wiring table`). "inside" is a cell's
own wiring from its port to its farthest device, "between" the macro's wire
from the coil's port, and "across" the tail's route over the core's emitter
sheet, whose capacitance the core's extraction already holds.

| branch | part | layer | length (um) | width (um) | L (pH) | R (ohm) |
|--------|------|-------|-------------|------------|--------|---------|
| core | between | TopMetal1 | 2 | 4 | 1.05 | 0.020 |
| core | inside | TopMetal1 | 3.9 | 4.68 | 1.93 | 0.034 |
| core | inside, loaded | TopMetal1 | 5.975 | 4.68 | 0.98 | 0.017 |
| varactor | between | TopMetal2 | 16.7 | 14 | 6.46 | 0.051 |
| varactor | inside, loaded | TopMetal1 | 24.51 | 25.13 | 2.19 | 0.016 |
| bank | between | TopMetal1 | 2 | 4 | 1.05 | 0.020 |
| bank | inside, loaded | TopMetal1 | 12.95 | 7.1 | 1.78 | 0.027 |
| buffer | between | TopMetal1 | 8 | 2 | 5.30 | 0.126 |
| tail | between | TopMetal1 | 4 | 10 | 1.41 | 0.018 |
| tail | across | TopMetal1 | 9.02 | 23.65 | 1.92 | 0.019 |
| emitter_c1 | inside, loaded | Metal5 | 5.4 | 1.555 | 1.20 | 0.102 |
| emitter_c2 | inside, loaded | TopMetal1 | 4.9 | 1.72 | 1.13 | 0.028 |
| collector | inside, loaded | Metal3 | 28.125 | 23 | 2.92 | 0.036 |

The sums per branch against the 20.4 pH coil are given below. The core's
emitter paths to C1 and C2 and the varactor's collector strap lie inside the
extracted cells, so they are bounded here and not simulated. The emitter
paths stay far from the 44 pH that would resonate with C2 at 77 GHz.

| branch | sum (pH) | of the coil | inside the cell (pH) | of the coil |
|--------|----------|-------------|----------------------|-------------|
| core | 3.96 | 0.194 | 2.91 | 0.143 |
| varactor | 8.65 | 0.424 | 2.19 | 0.107 |
| bank | 2.83 | 0.139 | 1.78 | 0.087 |
| buffer | 5.30 | 0.260 | 0.00 | 0.000 |
| tail | 3.32 | 0.163 | 0.00 | 0.000 |
| emitter_c1 | 1.20 | 0.059 | 1.20 | 0.059 |
| emitter_c2 | 1.13 | 0.055 | 1.13 | 0.055 |
| collector | 2.92 | 0.143 | 2.92 | 0.143 |

The varactor's collector path is its Metal3 strap with the Metal1 bands
beside it, taken as one 23 um bar. The varactor's branch passes a third of
the coil, and the core's wiring to its farthest base, the varactor's tank
plate and its collector strap pass a tenth of it. Both
misses stand in `signoff/pending` (wiring), with their cause in the design
failures.

## 5 Tank budget

The tank was sized at the binding corner from block benches. The runs below
are `make budget` (design/budget.toml, outside CI) on the final netlist, with
core, varactor and bank extracted and the wiring in series, on 2026-12-24.

### 5.1 Margin against tail current

The table below gives the margin at code 15, ss, 1.62 V, 125 C with extra
current drawn from both emitters by a bench sink (tailsweep bench). The
built tail gives 10.4 mA a side there.

| extra current a side (mA) | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 |
|---------------------------|---|---|---|---|---|----|----|----|
| margin, worst tuning end | 1.447 | 1.508 | 1.552 | 1.585 | 1.610 | 1.629 | 1.644 | 1.655 |

The core's negative conductance grows from 8.3 mS to 9.5 mS over that span,
so more current still adds margin, but the rising legs that carry it also
carry the tail's spread in mismatch (section 9), and a third full flat leg puts
1.65 V on a varactor junction at ff.

### 5.2 Bank unit figure of merit

The table below gives one unit pair of the bank (1.14 um cap_cmim units) at
ss, 125 C, pin 1.08 V, 77 GHz, for five switch widths (bankfom bench,
schematic). The columns marked +R add the series resistance that the kit's
standard sg13_lv model lacks, estimated from the SG13G2 Process
Specification (sections 2.7 and 2.14) and the kit's RF model card: contacts
and vias to the Metal5 plate, gate poly, and the junction path to the well.

| switch width (um) | Con (fF) | Coff (fF) | Con/Coff | Q_on | F | Q_on +R | F +R |
|-------------------|----------|-----------|----------|------|---|---------|------|
| 3 | 2.06 | 1.38 | 1.49 | 5.26 | 2.58 | 4.98 | 2.41 |
| 4 (bit 0) | 2.12 | 1.38 | 1.54 | 5.96 | 3.21 | 5.63 | 3.00 |
| 5 | 2.18 | 1.48 | 1.47 | 7.39 | 3.48 | 6.99 | 3.26 |
| 6 | 2.21 | 1.56 | 1.42 | 8.85 | 3.68 | 8.35 | 3.45 |
| 7 | 2.23 | 1.63 | 1.37 | 10.32 | 3.83 | 9.69 | 3.57 |

The drawn bank keeps less of its ratio: bit 0 reads Con/Coff = 1.34 and
q_on_lsb = 8.7 at tt (bankq, extracted) against 1.58 and 9.4 on the
schematic, mostly from the coupling between the two plates' strips.

### 5.3 Varactor tuning at 1.62 V, -40 C

The varactor must hold one bank step plus 1.0 GHz at 1.62 V, -40 C, where
its range is shortest. At ss_cold the range of code 8 from vtune = 0.2 V to
1.42 V is 1.14 GHz (tuneslope, small signal), and one bank step there is
about 0.10 GHz (model bench, codes 0 and 15), so the range holds with
0.04 GHz to spare.

### 5.4 Tuning slope

A phase-locked loop's gain follows the slope of f against vtune, so the
slope is plotted below at code 8 for every corner (tuneslope bench, 13
points from 0.2 V to VDD - 0.2 V). The varactor's bias vvb sits about 0.1 V
lower than in the second sign-off design, which moves the tuning range away
from forward bias.

| corner | slope at vtune = 0.25 V (GHz/V) | slope at VDD - 0.25 V (GHz/V) | least over greatest | range (GHz) |
|--------|---------------------------------|-------------------------------|---------------------|-------------|
| tt | 2.63 | 0.40 | 0.151 | 1.35 |
| ss | 3.12 | 0.43 | 0.139 | 1.33 |
| ff | 2.48 | 0.37 | 0.150 | 1.43 |
| ss_cold | 2.16 | 0.44 | 0.203 | 1.14 |

The second sign-off design gave 0.096 at tt (3.9 GHz/V falling to
0.37 GHz/V). A flatter slope would need the junctions further from forward
bias, where the range falls below what section 5.3 needs.

![Tuning slope at code 8, every corner](plots/tuning_slope.png)

### 5.5 Coverage frontier

The margin at code 15, ss, 1.62 V, 125 C is about k Q_eff x_core, with
x_core the core's share of the tank's capacitance, Q_eff the tank's loaded
Q and k the core's negative conductance over omega times its capacitance.
The bank at share x_b adds x_b / Q_on to 1 / Q_eff and sets the ratio of
code 0 to code 15. The frontier bench (`make budget`) reads every block at
the code 15 resonance of that corner, then scales the bank with the coil
re-centred and gives the margin against the ratio. Its block figures are
listed below.

| figure | value |
|--------|-------|
| resonance, worst tuning end | 73.53 GHz at vtune = 0.2 V |
| margin, macro (zact) and from the blocks | 1.447, 1.431 |
| shares of the tank: core, varactor, bank, buffer | 0.350, 0.432, 0.168, 0.050 |
| Q of varactor, bank (on), buffer and coil | 16.8, 7.3, 7.0, 14.3 |
| k of the core, 0 to 4 mA extra a side | 0.515 to 0.570 |
| ratio of code 0 to code 15, built | 1.021 |
| ratio that the corners need | 1.095 |
| bank scale and ratio at the mismatch floor (1.36) | 1.19, 1.024 |
| the same with the switch gates at 1.25 V | ratio 1.031, margin 1.482 at the built bank |

The corners need 1.013 times the spread of code 0 from ff, -40 C at
vtune = 0.2 V (80.45 GHz) to ss, 125 C at VDD - 0.2 V (74.43 GHz), both from
the coverage run of the sign-off. The mismatch floor is the nominal margin
that held 1.2 in the negres row's 30 samples with the earlier rising line
(1.466 nominal, 1.306 worst). With the present tail the worst of those
samples is 1.368 at 1.447 nominal, and the floor is kept at 1.36.

![Coverage frontier](plots/frontier.png)

The design sits 0.09 above the floor. A bank 1.19 times larger would put it
on the floor for 0.003 more ratio, about 0.1 GHz of coverage, but its
larger step would take main_tt's 0.028 GHz of spare, so the bank is held.
Even at the floor with the gates at 1.25 V the ratio stays near 1.03, so
coverage is out of reach for this topology, kit and coil Q. The levers
measured and the coverage table are recorded in the design failures (coverage,
attempt 4).

### 5.6 Where the budget closes

The varactor holds the largest share of the tank (0.43 at code 15, ss),
because its range at -40 C and main_tt's band at tt need it, and the drawn
cells add about a quarter to the tank's capacitance. With the margin held
at 1.2 in mismatch and vce at ff held by the flat legs, the bank holds 0.17
of the tank and the band set spans 1.2 to 1.7 % against a corner spread of
about 8 %.

## 6 Performance

The figures below are from `signoff run signoff/howlo.toml` on 2026-12-24
(the run of `.ci/run` on a clean clone), with core, varactor and bank
extracted and the wiring in series. Each row is the worst over the corners
that the row names.

| row | limit | worst | where | status |
|-----|-------|-------|-------|--------|
| coverage (margin to 77 GHz) | >= 0.5 GHz | -2.57 GHz | ss, 125 C | out of reach, pending |
| negres (-Re Y_core / Re Y_tank) | >= 1.2 | 1.368 | ss, 30 samples | met |
| startup | <= 3 ns | 0.75 ns | ss | met |
| pout per side | >= -12 dBm | -10.7 dBm | ss_cold | met |
| vce (npn13G2) | <= 1.6 V | 1.430 V | ff | met |
| lv_stress (sg13_lv) | <= 1.32 V | 1.263 V | ff | met |
| power | <= 60 mW | 34.9 mW | tt | met |
| model (model against transistors) | <= 0.4 GHz | 0.027 GHz | ff | met |
| main_tt (band selection) | >= 0.5 GHz | 0.528 GHz | tt | met |
| main (band selection) | >= 0.5 GHz | -2.57 GHz (the trim finds no code) | ss | missed at ss, ff and ss_cold, pending |
| phase_noise (stretch, model estimate) | <= -85 dBc/Hz | -90.8 dBc/Hz | ss_cold | met |
| pushing (stretch) | <= 0.5 GHz/V | 1.23 GHz/V | ss | missed |
| cm_margin (own) | < 0.8 | 0.632 | ff | met |
| cm_decay (own) | < 0.5 | 0.073 | ff | met |
| negres_ss27 (own) | >= 1.2 | 1.360 | ss, 27 C, 30 samples | met |
| pout_crossed (own) | >= -12 dBm | -11.5 dBm | ss transistors, bcs passives, -40 C | met |
| bank_q (own) | >= 5 | 6.23 | ss | met |
| ref_startup (own) | <= 1 % | 0.0004 % | ff | met |
| ref_stability (own) | <= 10 % | 0.85 % | ff | met |

Output power is lowest at code 15 with vtune = 0.2 V, where the tank's
capacitance is largest, so the tran bench reads it there as well as at
vtune = VDD/2. The pout_crossed row holds the same case at ss_cold's
transistors and temperature with the bcs resistor and capacitor sections,
where the flat legs carry least (section 10).

The vce figure belongs to a varactor unit at code 0, 170 mV below the
limit. The rectified shift at ff, -40 C, vtune = 0.2 V is 2.6 mV on vvb and
8.4 mV on the varactor bases (stress).

The per-corner figures of the main benches are given in the following table.
Frequencies and swing come from transients at vtune = VDD/2 (tran), pout,
start-up and power are the worst of codes 0 and 15 at vtune = VDD/2 and
code 15 at vtune = 0.2 V, and the margin is the worst of 30 mismatch
samples at 1.62 V.

| corner | f code 0 (GHz) | f code 15 (GHz) | swing code 0, 15 (V) | start-up (ns) | pout (dBm) | power (mW) | worst margin, 30 samples |
|--------|----------------|-----------------|----------------------|---------------|------------|------------|--------------------------|
| tt | 78.22 | 76.91 | 0.39, 0.33 | 0.53 | -6.2 | 34.9 | 1.660 |
| ss | 74.15 | 73.18 | 0.42, 0.36 | 0.75 | -6.4 | 46.4 | 1.368 |
| ff | 81.44 | 79.99 | 0.42, 0.40 | 0.46 | -5.3 | 34.1 | 1.932 |
| ss_cold | 76.06 | 74.85 | 0.23, 0.18 | 0.75 | -10.7 | 25.0 | 1.377 |

Coverage and the large-signal ratio at vtune = 0.2 V from the coverage bench
at each process corner and temperature end are listed below.

| corner | temperature | coverage margin (GHz) | best code | ratio code 0 | ratio code 15 |
|--------|-------------|-----------------------|-----------|--------------|---------------|
| tt | -40 C | 0.45 | 15 | 0.969 | 0.973 |
| tt | 125 C | 0.06 | 0 | 0.960 | 0.964 |
| ss | -40 C | -0.66 | 0 | 0.982 | 0.985 |
| ss | 125 C | -2.57 | 0 | 0.976 | 0.981 |
| ff | -40 C | -2.12 | 15 | 0.953 | 0.956 |
| ff | 125 C | -0.61 | 15 | 0.945 | 0.949 |

The swing is set by the tail current and the tank's loss. At ss_cold the
tail is 3.9 mA a side, nearly all of it from the flat legs, which leaves
pout 1.3 dB above its limit. The large-signal ratio (transient over
small-signal frequency at vtune = 0.2 V) follows the excess margin, as in
the first cut.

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
| tt | 17.33 | 116.59 | 97.31 | 0.536 | 8.13 | 0.635 | 0.005 |
| ss | 20.76 | 154.52 | 93.58 | 0.375 | 9.99 | 0.605 | 0.004 |
| ff | 14.88 | 87.73 | 105.42 | 0.651 | 6.90 | 0.593 | 0.006 |
| ss_cold | 18.66 | 113.13 | 78.18 | 0.611 | 7.70 | 0.605 | 0.004 |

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
| tt | 80.507 | 78.935 | 0.457 | 0.0211 | 10 | 0.0347 |
| ss | 75.759 | 74.503 | 0.096 | 0.0109 | 10 | 0.0041 |
| ff | 85.521 | 83.790 | 0.894 | 0.0273 | 10 | 0.1004 |
| ss_cold | 77.470 | 76.006 | 0.212 | 0.0128 | 10 | 0.0171 |

![Tuning at every corner, model and macro](plots/tuning.png)

![Model error per code](plots/model_error.png)

The trim scales the model to transient readings rather than small-signal
resonances. `make modeltran` (design/budget.toml, outside CI) repeats the
comparison against 1.5 ns transients of the macro at all 16 codes, frequency
from the last 40 cycles, with the model fitted at each corner and scaled to
the transients at codes 0 and 15. Its run of 2026-12-24 (runs/model_tran.txt,
extracted cells, wiring in series) is listed below.

| corner | f code 0 (GHz) | f code 15 (GHz) | error before scaling (GHz) | scaled, worst of 16 codes (GHz) | worst code |
|--------|----------------|-----------------|----------------------------|---------------------------------|------------|
| tt | 78.218 | 76.910 | 2.746 | 0.031 | 8 |
| ss | 74.139 | 73.170 | 1.717 | 0.015 | 8 |
| ff | 81.436 | 79.990 | 4.979 | 0.075 | 8 |
| ss_cold | 76.059 | 74.846 | 1.624 | 0.021 | 8 |

The error before scaling is the large-signal drop (2 to 6 %), which the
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
| tt | 13.03 | 5.57 | -0.3 | -93.5 |
| ss | 11.26 | 6.83 | 1.8 | -92.8 |
| ff | 14.67 | 4.54 | -0.9 | -95.7 |
| ss_cold | 11.90 | 4.52 | -4.5 | -90.8 |

The kit's rppd resistors make thermal noise in .noise: one bias resistor of
the varactor alone reads 0.996 to 0.997 of 4 k T R at every corner (model
bench, rppd_noise_ratio). The bench does not check the sg13_lv switches of
the bank in the same way.

## 9 Mismatch

`make mc N=200` runs the zact bench with 200 mismatch samples at ss,
1.62 V, at 125 C for the negres row and at 27 C for the negres_ss27 row.
Its record is kept in `runs/`: `mc_200.txt` (the summary), `mc_200.csv`
and `mc_200_27c.csv` (every sample), and `mc_200_below.csv` and
`mc_200_27c_below.csv` (every sample below 1.2 or failed).

The run of 2026-12-24 (`make mc N=200`, extracted cells, wiring in series)
gave the figures below for the worst of 16 codes and both tuning ends in
each sample.

| condition | samples | with a margin | least | greatest | mean | sigma | below 1.2 | failed |
|-----------|---------|---------------|-------|----------|------|-------|-----------|--------|
| ss, 1.62 V, 125 C | 200 | 200 | 1.319 (sample 42) | 1.526 | 1.442 | 0.035 | 0 | 0 |
| ss, 1.62 V, 27 C | 200 | 200 | 1.302 (sample 42) | 1.511 | 1.426 | 0.036 | 0 | 0 |

Every sample found its operating point. The first 30 samples of each
condition are those of the sign-off's negres and negres_ss27 rows.

The worst sample of 30 at ss, 1.62 V over temperature is listed below
(zact, extracted cells; -40 C is the negres row at ss_cold and 125 C its row
at ss, both from the sign-off run; 0 C and 60 C from `signoff sim
signoff/howlo.toml zact --corner ss --at vdd=1.62 --at temp=T --samples 30`).

| temperature | -40 C | 0 C | 27 C | 60 C | 125 C |
|-------------|-------|-----|------|------|-------|
| least margin of 30 samples | 1.377 | 1.357 | 1.360 | 1.374 | 1.368 |

The least margin at 1.62 V lies between 0 C and 27 C, where the rising legs
carry little current and the flat legs set the tail. The spread of the tail
current in mismatch is given in section 11.

## 10 Crossings

Each block's shortest bench was run once at the crossings of the
specification's ranges by `make crossings` (design/crossings.toml, outside
CI), with core, varactor and bank extracted. The corners are ss at 1.62 V,
-40 C (x_ss_cold), ff at 1.62 V, 125 C with bcs passives (x_ff_hot_low), ff
transistors with wcs passives at 1.98 V, -40 C (x_ff_wcs), and ss
transistors with bcs passives at 1.62 V, 125 C (x_ss_bcs) and at 1.62 V,
-40 C (x_ss_bcs_cold).

The figures of the run (runs/crossings.txt, 2026-12-24) are listed below.
Start-up, pout and power are the worst of codes 0 and 15 at vtune = VDD/2
and code 15 at vtune = 0.2 V.

| corner | zact margin, 16 codes | even-mode margin | bank q_on_lsb | tail a side (mA) | tailop start-up error (%) | step overshoot (%) | tran start-up (ns) | pout (dBm) | power (mW) | cm_decay |
|--------|-----------------------|------------------|---------------|------------------|---------------------------|--------------------|--------------------|------------|------------|----------|
| x_ss_cold | 1.447 | 0.003 | 6.44 | 3.92 | 0.0001 | 0.53 | 0.75 | -10.7 | 25.0 | 0.011 |
| x_ff_hot_low | 1.961 | 0.011 | 7.89 | 11.17 | 0.0001 | 0.67 | 0.41 | -4.1 | 49.5 | 0.005 |
| x_ff_wcs | 2.058 | 0.763 | 10.20 | 4.81 | 0.0003 | 0.71 | 0.43 | -4.6 | 36.7 | 0.090 |
| x_ss_bcs | 1.386 | -0.004 | 7.17 | 9.59 | 0.0001 | 0.44 | 0.86 | -7.2 | 43.5 | 0.026 |
| x_ss_bcs_cold | 1.407 | 0.003 | 7.40 | 3.51 | 0.0003 | 0.93 | 0.83 | -11.5 | 23.0 | 0.016 |

Every block works at every crossing and every row that the specification sets
at all corners holds there. The lowest output power is at x_ss_bcs_cold,
where the fast resistors lower the flat legs' current and the rising legs
are nearly off. The own row pout_crossed holds that case in the sign-off
(section 6). The supply power stays below 60 mW at all five (49.5 mW at ff,
1.62 V, 125 C). The even-mode margin reaches 0.763 at x_ff_wcs, below the
project's 0.8.

## 11 Bias

The bias lines from the tailop bench at the four corners (schematic tail
block) are listed below, from the same sign-off run.

| corner | tail a side (mA) | buffer sink a side (mA) | bias (mA) | vb (V) | vbf (V) | vbn (V) | vvb (V) | vsw (V) | vdb (V) |
|--------|------------------|-------------------------|-----------|--------|---------|---------|---------|---------|---------|
| tt | 5.62 | 2.89 | 2.18 | 1.704 | 0.974 | 0.831 | 0.536 | 0.094 | 0.558 |
| ss | 10.36 | 2.78 | 2.30 | 1.526 | 0.919 | 0.859 | 0.375 | 0.082 | 0.507 |
| ff | 4.33 | 3.06 | 2.28 | 1.871 | 1.005 | 0.810 | 0.651 | 0.106 | 0.597 |
| ss_cold | 3.92 | 2.82 | 1.74 | 1.545 | 1.046 | 0.827 | 0.611 | 0.079 | 0.571 |

vvb falls by about 1.4 mV/K, and the buffer sinks stay within 11 % of each
other over the corners.

The rising line vbn is set by a Brokaw cell with an area ratio of 32. Both
of its sides, and both sides of its amplifier's first stage, are repeated
instances, because the npn13G2 mismatch is one area draw per instance
whatever its Nx. The cell runs at about 80 uA a branch at 27 C with about
28 mV of VT ln 32 left after its inject current, and its common resistor is
rsil, whose drop rises by 0.31 %/K and sets the steepness of the rise legs.
The tail current a side in mismatch at 1.62 V is listed below (tailop,
40 samples, the tail_spread row of design/budget.toml, schematic tail,
2026-12-24).

| condition | least (mA) | greatest (mA) | sigma (mA) |
|-----------|------------|---------------|------------|
| ss, 27 C | 4.74 | 5.80 | 0.26 |
| ss, 125 C | 9.02 | 11.06 | 0.52 |

The earlier cell ran at 3.5 uA a branch with about 3 mV left, and the same
bench gave 3.6 mA to 8.1 mA (sigma 0.98 mA) at ss, 27 C, with the cell off
in one of 40 samples.

The cell's amplifier loop is compensated by a 50 um Miller capacitor with a
2.6 kohm zero resistor and a 60 um capacitor on vbn. Broken at the base of
xshunt and measured by double injection (scratch runs of the schematic
tail block at the four corners and at four crossings), it crosses over at
0.15 GHz to 0.20 GHz with 52 to 76 degrees of phase margin, the least at
ff, 1.62 V, 125 C. The tailop bench steps a 20 uA load on vbn with a
10 ps edge in 5 ps steps. A ring would ride on the loop's slow recovery
and never pass the final value, so the bench counts any fall after a
rebound as overshoot as well. No corner shows a ring, and ref_stability
(section 6) is the flat loop's figure.

In tailop mismatch runs of 20 samples at -40 C, made with the present
cell and loop on a trial of the flat legs (design failures, entry 32), two
samples at ss_cold and two at ff settle with vbn 0.09 V to 0.24 V below
nominal and the cell off, one more at ss_cold sits 0.04 V low, and four at
ff find no operating point. The rising legs carry under 0.2 mA a side at
-40 C. The tail of the previous sign-off gives the same vbn in the same
ss_cold samples and also loses the operating point in ff samples.

## 12 Layout and area

`layout/draw.py` draws core, varactor and bank as three leaf cells in
klayout.db, each symmetric about the differential axis with its tank pads
on TopMetal1 at one edge. The core's two devices a side abut with C1 between
their bases and C2 under it, and its emitter sheet runs over C2 to the ep
pad. The varactor's units lie along the facing edges of two rows of
plates a side under one TopMetal1 plate, with every collector on one Metal3
strap across the axis between the rows and Metal1 bands beside it.
The bank's switches run across the axis with their units in blocks beside
them, and its long divider and feed resistors lie below, away from the tank
pads. Each cell passes its own analog configuration (signoff/core.toml,
varactor.toml, bank.toml): zero DRC errors, an LVS match, and one row on the
extracted cell at tt, ss and ff. The cells are listed below with the
figures of those runs.

| cell | size (um) | area (um2) | extracted wiring (fF) | own row | worst of tt, ss, ff |
|------|-----------|------------|-----------------------|---------|---------------------|
| core | 49.0 x 16.9 | 827 | 55 | core_gneg, -Re Y at 77 GHz per mA with 4.4 mA a side, >= 1.3 mS/mA | 1.478 mS/mA (ff) |
| varactor | 61.1 x 32.0 | 1956 | 176 | varactor_tuning, C change per side over vtune, >= 4 % | 5.86 % (ff) |
| bank | 32.1 x 74.5 | 2387 | 318 | bank_q_drawn, q_on_lsb at 77 GHz, >= 5 | 6.23 (ss) |

The limits of the three rows are the project's own. The varactor's limit sits
below the schematic's figure at ff because the drawn cell's fixed
capacitance (about 5.9 fF a unit on the base nets, and the tank plates over
the collector strap) takes part of its tuning. The bank's height is set by
its long resistors, which are drawn straight; its tank region is 32.1 x
14.7 um.

![Core, varactor and bank](plots/layout.png)

The extraction is capacitance only. The series inductance and resistance
of the wiring are estimated and simulated as described in section 4.1, and
the buffer output carries an estimated 6 fF a side.

## 13 Trim procedure

The transceiver's controller reads the output frequency at codes 0 and 15
with vtune at VDD/2 and runs

    python -m howlo.trim --f0 F0 --f15 F15 [--temp T] [--vdd V]     (readings in Hz)

which scales the shipped model (section 7) to the two readings with an
inductance factor and a fixed-capacitance offset, evaluates each code's band
edges at vtune = 0.2 V and VDD - 0.2 V at the given temperature and supply,
and returns the code with the largest margin to 77 GHz together with the
frequency that checks it at VDD/2. Readings with f15 >= f0, non-numeric or
missing readings, and a band set that cannot hold 77 GHz exit non-zero with
a plain message. For example, the tt readings of the sign-off run (78.22 GHz
and 76.91 GHz, bandsel) give code 11 with a predicted margin of 0.53 GHz, and
the bandsel bench measured 0.528 GHz on the macro at that code.

The code is valid at the temperature and supply passed to the trim, and the
band selection must run again when either moves. For example code 11,
picked at tt, 1.8 V, 27 C, spans 74.91 GHz to 76.27 GHz when the die reaches
125 C, which loses 77 GHz, and holds 77 GHz by 0.13 GHz at -40 C and by
0.41 GHz at 1.62 V (coverage bench at tt, extracted cells, 2026-12-24).

The bandsel bench runs this procedure on the macro at every corner: it reads
transients at codes 0 and 15, calls the trim with the corner's temperature
and supply, and measures the band of the code it returns (or, where the trim
refuses, of the code it finds nearest).

## 14 Verification

Each figure is printed by one bench, as listed below.

| bench | kind | figures |
|-------|------|---------|
| zact | deck, .ac | Y_core and Y_tank over 16 codes and both tuning ends, zact.margin, zact.cm_margin |
| tran | deck, transient | frequency, swing, start-up, pout, supply power at codes 0 and 15 at vtune = VDD/2 and at code 15, vtune = 0.2 V, even-mode decay |
| stress | command | peak Vce of every npn13G2 and peak voltage of every sg13_lv terminal pair at codes 0, 1 and 15, rectified shift of vvb and of the varactor bases at vtune = 0.2 V |
| coverage | command | f_ss edges of all codes scaled by transients at codes 0 and 15, coverage.margin_ghz, large-signal ratios |
| crossing | command | pout, frequency and swing at code 15, vtune = 0.2 V with the corner's resistor and capacitor sections turned to their other extreme |
| bandsel | command | readings at codes 0 and 15, the trim's code (or the code it finds nearest when it refuses) and that code's transient edges, bandsel.margin_ghz |
| model | command | block runs, the fitted parameters, the model against the macro's small-signal resonance at every code (model.max_err_ghz), the phase-noise estimate (model.pn_1mhz_dbc) and the rppd noise check |
| push | deck, .ac | df/dVDD of f_ss at code 7, vtune 0.9 V |
| bankq | deck, .ac | bank steps and Q |
| tailop | deck, op and transient | bias, headroom, start-up and the step response of both loops |
| coreg, varcv, bankq | decks, .ac | the drawn cells' own rows in their analog configurations |

Transients of the macro use trapezoidal steps of at most 0.2 ps from the
operating point, so the stress rows (vce and lv_stress) are measured in
steady operation; the power-up is covered by the supply rise time of
section 3. The tailop bench ramps the tail block from zero supply with
gear steps of at most 1 ns, and then steps the load on vbn from the
operating point in 5 ps steps.
The even-mode start puts 1 mV on both core emitters. Because the drawn cells
are not exactly symmetric, that start also seeds the odd mode, so the even
mode is judged only until the odd mode has grown to 1 mV. The bandsel bench
took 126 s of CPU time at tt and the model bench 50 s at tt, each run alone.
The whole of `.ci/run` on a clean clone took 111 CPU-minutes (18.4 minutes
on 8 cores, beside a two-job tailop run) at the commit whose figures this
datasheet gives. The run of the previous sign-off took 95 CPU-minutes. The
third tran run at each corner, the crossing bench and the even-mode runs
that drive each side alone were added since.

Three planted faults are checked by the sign-off, each a patch applied to a
copy of the design:

| patch | fault | caught by |
|-------|-------|-----------|
| tests/faults/tail_miller_cap.patch | Miller capacitor of the tail drawn at a tenth of its side | ref_stability (167 % to 316 %, above 10 % at every corner) |
| tests/faults/varactor_missing_via.patch | via stack from each unit's bias resistor to its base net left out in the drawn varactor | LVS of the varactor |
| tests/faults/bank_bits_reversed.patch | code pins wired to the bank in reverse order at the top level | model (0.77 to 1.03 GHz, above 0.4 GHz at every corner) |

The rows and parts that stand open in `signoff/pending`, which CI prints,
are listed below with their reasons.

| item | reason |
|------|--------|
| coverage | out of reach after four recorded attempts (design failures 12, 16, 19, 20 and 29), best -2.57 GHz at ss, 125 C; the band set spans 1.2 to 1.7 % against a corner spread of about 8 %. signoff reads the lock's out_of_reach records as file paths, so the row shows as an error |
| main | missed at ss, ff and ss_cold for the same cause; met at tt (main_tt) |
| wiring | the varactor's branch passes a third of the coil, and the core's wiring to its farthest base, the varactor's plate and its collector strap pass a tenth (section 4.1) |

Not run: mismatch at corners other than ss beyond the sign-off's 30 samples,
resistance extraction, any check of the assembled macro's layout, and a
noise simulation of the oscillating circuit (the phase noise is the estimate
of section 8). The stretch row pushing is printed and missed (1.23 GHz/V at
ss). The wiring's inductance is estimated by hand from the drawings, not
extracted.
