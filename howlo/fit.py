# =============================================================================
# fit.py
# Model parameters from a typical zact run
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np

from howlo.bench import zact_runs
from howlo.model import Model, load_params

# One npn13G2 collector-base junction, emitter tied to base, at 77 GHz and
# 27 C (schematic .ac of a single device): reverse bias (V), capacitance (fF)
JUNCTION_CV = [(-0.4, 2.055), (-0.3, 1.973), (-0.2, 1.921), (-0.1, 1.883), (0.0, 1.853),
               (0.3, 1.791), (0.6, 1.749), (0.9, 1.717), (1.2, 1.693)]


def junction(params):
    """Cfix_junction, mc and Cj0 that fit JUNCTION_CV best, with pc0 held."""
    best = None
    v = np.array([point[0] for point in JUNCTION_CV])
    c = np.array([point[1] for point in JUNCTION_CV]) * 1e-15
    for cfix in np.arange(0.0, 1.6e-15, 0.02e-15):
        for mc in np.arange(0.10, 0.50, 0.01):
            model = Model(dict(params, Cfix_junction=0.0, mc=mc, Cj0=1.0))
            shape = np.array([model.junction_capacitance(x) for x in v])
            cj0 = float(shape @ (c - cfix) / (shape @ shape))
            error = float(np.sum((cj0 * shape + cfix - c) ** 2))
            if best is None or error < best[0]:
                best = (error, cfix, mc, cj0)
    return {"Cfix_junction": best[1], "mc": best[2], "Cj0": best[3]}


def tank(params, points):
    """c_fixed0, n and dC_lsb from the small-signal resonances, by linear least squares.

    1 / ((2 pi f)^2 L) - C_bank_off = c_fixed0 + n C_unit(vtune) + code dC_lsb
    holds at every code and tuning end, with the junction law already fitted,
    so the three unknowns follow from one linear solve, in fF to keep the
    columns of one scale.
    """
    unit = Model(dict(params, c_fixed0=1e-30, n=1.0, dC_lsb=1e-30))
    femto = 1e15
    rows, target = [], []
    for code, vtune, f in points:
        rows.append([1.0, unit.varactor_capacitance(vtune) * femto, float(code)])
        c_tank = 1 / ((2 * np.pi * f) ** 2 * params["L"])
        target.append((c_tank - unit.bank_capacitance(0)) * femto)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    c_fixed, n, step = (float(value) for value in solution)
    fitted = {"c_fixed0": c_fixed / femto, "n": n, "dC_lsb": step / femto}
    model = Model(dict(params, **fitted))
    error = [model.frequency(code, vtune) - f for code, vtune, f in points]
    return fitted, float(np.sqrt(np.mean(np.square(error)))), float(np.max(np.abs(error)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m howlo.fit ZACT_RUN_FOLDER OUT.json", file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[1])
    params = load_params()
    points = [(code, (0.2, 1.6)[end], f_ss)
              for code, end, _, _, _, f_ss, _ in zact_runs(folder)]
    params.update(junction(params))
    fitted, rms, worst = tank(params, points)
    params.update(fitted)
    out.write_text(json.dumps(params, indent=2) + "\n")
    print(f"rms error = {rms / 1e9:.3f} GHz, worst = {worst / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
