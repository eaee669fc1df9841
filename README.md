# Howlo

Howlo is a 77 GHz voltage-controlled oscillator hard macro on IHP SG13G2 for
an automotive radar transceiver. A fully differential common-collector
Colpitts pair on npn13G2 drives a tank made of a lumped coil (Q = 15),
npn13G2 collector-base varactors and a 4-bit binary cap_cmim trim bank with
one differential sg13_lv switch per bit. One emitter follower a side drives
50 ohm. Every bias comes from one 200 uA reference current, and the tail
current rises with temperature above 27 C. Core, varactor and bank are drawn
compact by one klayout.db script and simulated from their extracted
netlists, with the series inductance and resistance of every tank branch
estimated from the drawing and put into the netlist. The band for 77 GHz is
picked at power-up by the trim procedure of the Python package, which reads
the frequency at codes 0 and 15, and picked again whenever the temperature
or the supply moves, because a code holds 77 GHz only near the conditions
given to the trim. The supply must rise from 0 V in 10 us or more; a faster
rise overshoots the tail current and passes the 1.6 V Vce limit at ff
(datasheet, sections 3 and 13).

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

## Results

The figures below come from `signoff run signoff/howlo.toml` in the run of
`.ci/run` on a clean clone on 2026-12-24. Core, varactor and bank are
extracted from their drawn layouts (capacitance only), the estimated wiring
of every tank branch is in series, and tail and buffer are schematic. The
model row holds the Python model, fitted from block runs at each corner,
against the macro's small-signal resonance at every code, and the phase
noise is a Leeson estimate from .noise at the operating point. The
datasheet, doc/datasheet.md, gives every corner, the wiring table, the tank
budget with its coverage frontier, the model, the Monte Carlo record and the
crossings.

| row | limit | worst figure (extracted cells, wiring in series) | where | status |
|-----|-------|--------------------------------------------------|-------|--------|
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
| pout_crossed (own) | >= -12 dBm | -11.5 dBm | ss transistors, bcs passives, 1.62 V, -40 C | met |
| bank_q (own) | >= 5 | 6.23 | ss | met |
| ref_startup (own) | <= 1 % | 0.0004 % | ff | met |
| ref_stability (own) | <= 10 % | 0.85 % | ff | met |

Output power is read at code 15 with vtune = 0.2 V as well as at VDD/2,
because it is lowest there, and the own row pout_crossed holds it where
slow transistors meet fast resistors and capacitors at -40 C.

Coverage is out of reach after four recorded attempts (design failures).
The bank's ratio of code 0 to code 15 is 1.021 against about 1.095 that the
corners need, and the coverage frontier of the datasheet shows that no bank
that holds the margin in mismatch comes near it. The tank's wiring passes a
third of the re-centred 20.4 pH coil on the varactor's branch and a tenth
inside two cells. Rows that are not met, and every part not built yet, are
listed in `signoff/pending`, which CI prints.

## Use

The sign-off command `signoff` is a required tool, installed on the machine.
Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list. The drawn cells also need
KLayout's Python module with the kit's PCells, Magic and Netgen.

Set up and run the main job (the drawn cells, then every bench at every
corner, with the limits):

    python3 -m pip install -e ".[test]" && make gds && signoff run signoff/howlo.toml

Run the tests:

    python3 -m pytest -q tests

CI (`.ci/run`) installs what it uses, runs the tests, draws the cells, prints
the pending list and runs the sign-off whole on every configuration in
`signoff/`.

Single benches and the longer runs, outside CI:

    make zact CORNER=ss VDD=1.62 TEMP=125 CODE=0
    make tran CORNER=ff CODE=9 VTUNE=0.9
    python -m howlo.trim --f0 78.2e9 --f15 76.5e9
    make mc N=200
    make params
    make modeltran
    make budget CODE0_EDGES=80.467,74.2998
    make crossings
    make plots

`make params` regenerates the shipped model parameters (howlo/params_typ.json)
from the model bench at tt, and `make modeltran` holds the fitted model
against transients at every code and corner. `make budget` runs the block
benches of the tank budget and the coverage frontier; CODE0_EDGES gives the
code 0 band edges in GHz of ff at -40 C (vtune = 0.2 V) and of ss at 125 C
(vtune = VDD - 0.2 V) from the coverage run. The Python package reads
ngspice's raw files through spicelib, which pip installs with it.

## Layout of the repository

| folder | contents |
|--------|----------|
| spice/ | one subcircuit a block (core, varactor, bank, tail, buffer), the coil model, the tank's wiring (generated by `python3 -m howlo.wiring spice`) and the top level |
| layout/ | draw.py, the klayout.db script of the three drawn cells |
| benches/ | ngspice decks and their shared bench fixtures |
| howlo/ | measurements, bench post-processing, command benches, model, fit, trim, plots |
| signoff/ | sign-off configurations (the macro and each drawn cell), the copy of the locked limits, the pending list |
| design/ | budget and crossing configurations, run by hand outside CI |
| runs/ | recorded long runs (Monte Carlo, crossings) |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, plots |
