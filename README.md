# Howlo

Howlo is a 77 GHz voltage-controlled oscillator hard macro on IHP SG13G2 for
an automotive radar transceiver. A fully differential common-collector
Colpitts pair on npn13G2 drives a tank made of a lumped coil (Q = 15),
npn13G2 collector-base varactors and a 4-bit binary cap_cmim trim bank with
one differential sg13_lv switch per bit. Emitter followers drive 50 ohm per
side. Every bias comes from one 200 uA reference current. The band for 77 GHz
is picked at power-up by the trim procedure of the Python package, which reads
the frequency at codes 0 and 15.

```
                 vdd
                  |
   iref --> tail --+-- ep, en --> core ---- tp, tn ---- buffer --> outp, outn (50 ohm each)
             |  ^                  |         |
             |  b2, b3 (legs)      coil (centre tap to vb, Q = 15)
             +-- vb -------------- coil
             +-- vvb ------------- varactor --- vtune
             +-- vsw, vdb -------- bank ------- b0 b1 b2 b3 (1.2 V pins)
```

## Results

The figures below come from one `signoff run signoff/howlo.toml` on
2026-12-22. Every figure is from the schematic (transistors with estimated
wire loads). Nothing is drawn yet, so no figure is from an extracted layout,
although the specification sets coverage, start-up, output power and both
stress rows on the extracted layout. The datasheet, doc/datasheet.md, gives
every corner.

| row | limit | worst figure (schematic) | where | status |
|-----|-------|--------------------------|-------|--------|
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

Rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

## Use

The sign-off command `signoff` is a required tool, installed on the machine.
Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Set up and run the main job (every bench at every corner, with the limits):

    python3 -m pip install -e ".[test]" && signoff run signoff/howlo.toml

Run the tests:

    python3 -m pytest -q tests

CI (`.ci/run`) installs what it uses, runs the tests, prints the pending list
and runs the sign-off whole.

Single benches while designing:

    make zact CORNER=ss VDD=1.62 TEMP=125 CODE=0
    make tran CORNER=ff CODE=9 VTUNE=0.9
    python -m howlo.trim --f0 79.2e9 --f15 75.1e9
    make mc N=200
    make plots

## Layout of the repository

| folder | contents |
|--------|----------|
| spice/ | one subcircuit a block (core, varactor, bank, tail, buffer), the coil model and the top level |
| benches/ | ngspice decks and their shared bench fixtures |
| howlo/ | measurements, bench post-processing, command benches, model, trim, plots |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | pytest tests, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures, plots |
