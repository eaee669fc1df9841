# =============================================================================
# fit.py
# Model parameters from block simulations
# =============================================================================

import math

import numpy as np

from howlo.model import BITS, T_NOMINAL, VDD_NOM, check_params, grading
from howlo.trim import fit_scale

# Built-in potential of the npn13G2 base-collector junction and its slope,
# from the kit's model card, held while the grading and the zero-bias
# capacitance are fitted
PC0    = 0.56
DPC_DT = -0.0021


class FitError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading admittances
# -----------------------------------------------------------------------------

def capacitance(f, y):
    """Im(y) / omega, the capacitance that the resonance sees."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or f.size == 0 or np.any(f <= 0):
        raise FitError("admittance and frequency do not match or are empty")
    return y.imag / (2 * math.pi * f)


def inductance(f, y):
    """-1 / (omega Im(y)) of a coil, the inductance that the resonance sees."""
    f = float(f)
    y = complex(y)
    if f <= 0 or y.imag >= 0:
        raise FitError(f"coil admittance {y:.4g} S at {f:.4g} Hz is not inductive")
    return -1 / (2 * math.pi * f * y.imag)


def at(f, values, f_point):
    """Value at f_point, which must lie on the sweep."""
    f = np.asarray(f, dtype=float)
    k = np.nonzero(np.isclose(f, f_point, rtol=1e-9, atol=0))[0]
    if k.size != 1:
        raise FitError(f"sweep has no point at {f_point:.6g} Hz")
    return np.asarray(values)[k[0]]


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

def core(f, c_core, c_bc):
    """c_s and f_g of C(f) = c_bc + c_s / (1 + (f_g / f)^2), with c_bc measured apart.

    Linear in c_s once f_g is fixed, so f_g is found by a scan and a
    golden-section search around the best point of the scan.
    """
    f = np.asarray(f, dtype=float)
    c = np.asarray(c_core, dtype=float) - float(c_bc)
    if f.size < 3 or f.size != c.size:
        raise FitError("core sweep needs three points or more")

    def solve(f_g):
        column = 1 / (1 + (f_g / f) ** 2)
        c_s = float(column @ c / (column @ column))
        return float(np.sum((c_s * column - c) ** 2)), c_s

    scan = np.linspace(0.0, 4 * f.max(), 401)
    k = int(np.argmin([solve(f_g)[0] for f_g in scan]))
    low, high = scan[max(k - 1, 0)], scan[min(k + 1, scan.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    f_g = 0.5 * (low + high)
    error, c_s = solve(f_g)
    if c_s <= 0 or c_bc < 0:
        raise FitError(f"core fits to c_s {c_s:.3g} F with c_bc {c_bc:.3g} F")
    return {"c_bc": float(c_bc), "c_s": c_s, "f_g": float(f_g), "rms": math.sqrt(error / f.size)}


def shape(v_reverse, pc, mc):
    """The model's junction grading at each reverse bias."""
    x = np.asarray(v_reverse, dtype=float) / pc
    return np.vectorize(lambda value: grading(value, mc), otypes=[float])(x)


def junction(runs, n):
    """Shared mc and c_jfix, and cj0 at each temperature, of the varactor units.

    runs holds (temp, ccpl, v_reverse, c_var) for each temperature. The unit
    capacitance is taken off the series coupling capacitor, so the fit is
    linear in cj0 and c_jfix for each grading tried.
    """
    if len(runs) < 1:
        raise FitError("no varactor runs")
    best = None
    for mc in np.arange(0.02, 0.60, 0.002):
        rows, target = [], []
        for k, (temp, ccpl, v_reverse, c_var) in enumerate(runs):
            unit = np.asarray(c_var, dtype=float) / n
            if np.any(unit >= ccpl) or np.any(unit <= 0):
                raise FitError(f"varactor capacitance at {temp} C is not below its coupling capacitor")
            c_j = 1 / (1 / unit - 1 / ccpl)
            pc = PC0 + DPC_DT * (temp - T_NOMINAL)
            for s, value in zip(shape(v_reverse, pc, mc), c_j):
                row = [0.0] * (len(runs) + 1)
                row[k] = s
                row[-1] = 1.0
                rows.append(row)
                target.append(value)
        rows, target = np.array(rows), np.array(target) * 1e15
        solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
        error = float(np.sum((rows @ solution - target) ** 2))
        if best is None or error < best[0]:
            best = (error, mc, solution / 1e15)
    error, mc, solution = best
    if np.any(solution[:-1] <= 0):
        raise FitError("junction fit gives a zero-bias capacitance that is not positive")
    return {"mc": float(mc), "c_jfix": max(float(solution[-1]), 0.0),
            "cj0": [float(value) for value in solution[:-1]],
            "rms": math.sqrt(error / len(target)) * 1e-15}


def law(temps, values):
    """Value at 27 C and relative slope of the least-squares line through the points."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.size != values.size or temps.size < 2 or np.ptp(temps) == 0:
        raise FitError("a temperature law needs two temperatures or more")
    slope, intercept = np.polyfit(temps - T_NOMINAL, values, 1)
    if abs(intercept) <= 1e-9 * np.max(np.abs(values)):
        raise FitError("a temperature law has no value at 27 C")
    return float(intercept), float(slope / intercept)


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------

def parameters(blocks, supply, source):
    """The model's parameters from block results at several temperatures.

    blocks maps temperature to a dict with L, c_wire, c_buf, core (its fit),
    vvb, ccpl, vtune, c_var, c_off and dc (four steps), all at the supply
    vdd. supply holds vdd, temp, and the static capacitance and vvb at vdd
    and at a second supply vdd2, at that temperature.
    """
    temps = sorted(blocks)
    pick = lambda key: [blocks[t][key] for t in temps]

    # supply slopes, then every value referred to the nominal supply
    vdd, vdd2 = supply["vdd"], supply["vdd2"]
    slope = (supply["static2"] / supply["static"] - 1) / (vdd2 - vdd)
    kv = slope / (1 - slope * (vdd - VDD_NOM))
    dvvb_dv = (supply["vvb2"] - supply["vvb"]) / (vdd2 - vdd)
    to_nominal = 1 + kv * (vdd - VDD_NOM)

    params = {"source": source,
              "L": float(np.mean(pick("L"))),
              "c_wire": float(np.mean(pick("c_wire"))),
              "kv": kv, "pc0": PC0, "dpc_dT": DPC_DT, "dvvb_dV": dvvb_dv}
    params["c_buf"], params["tc_buf"] = law(temps, np.array(pick("c_buf")) / to_nominal)
    params["c_bc"], params["tc_bc"] = law(temps, [blocks[t]["core"]["c_bc"] / to_nominal for t in temps])
    params["c_s"], params["tc_s"] = law(temps, [blocks[t]["core"]["c_s"] for t in temps])
    params["f_g"], params["tc_fg"] = law(temps, [blocks[t]["core"]["f_g"] for t in temps])

    vvb = np.array(pick("vvb")) - dvvb_dv * (vdd - VDD_NOM)
    slope, intercept = np.polyfit(np.array(temps) - T_NOMINAL, vvb, 1)
    params["vvb0"], params["dvvb_dT"] = float(intercept), float(slope)

    params["n"] = blocks[temps[0]]["n"]
    params["ccpl"], params["tc_ccpl"] = law(temps, pick("ccpl"))
    runs = [(t, blocks[t]["ccpl"], np.asarray(blocks[t]["vtune"]) - blocks[t]["vvb"],
             blocks[t]["c_var"]) for t in temps]
    fitted = junction(runs, params["n"])
    params["mc"], params["c_jfix"] = fitted["mc"], fitted["c_jfix"]
    params["cj0"], params["tc_cj0"] = law(temps, fitted["cj0"])

    params["c_off"], params["tc_off"] = law(temps, pick("c_off"))
    steps = np.array(pick("dc"))
    if steps.shape != (len(temps), BITS):
        raise FitError(f"bank steps have shape {steps.shape}, expected ({len(temps)}, {BITS})")
    for bit in range(BITS):
        params[f"dc{bit}"] = law(temps, steps[:, bit])[0]
    params["tc_step"] = law(temps, steps.sum(axis=1))[1]
    return check_params(params), {"varactor_rms": fitted["rms"]}


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def scaled_to(model, f0, f15, vtune, temp, vdd):
    """The model scaled so that codes 0 and 15 land on f0 and f15 at vtune."""
    a, b = fit_scale(f0, f15, model, temp, vdd, vtune)
    return model.scaled(a, b)


def errors(model, measured, vtune, temp, vdd):
    """Scaled model minus measured frequency at every code, and the raw error.

    measured maps each code to its frequency. The raw error is the worst of
    the model before scaling.
    """
    codes = sorted(measured)
    if codes != list(range(2**BITS)):
        raise FitError(f"measured frequencies cover codes {codes}, not 0 to {2**BITS - 1}")
    raw = max(abs(model.frequency(code, vtune, temp, vdd) - measured[code]) for code in codes)
    scaled = scaled_to(model, measured[0], measured[2**BITS - 1], vtune, temp, vdd)
    return {code: scaled.frequency(code, vtune, temp, vdd) - measured[code] for code in codes}, raw
