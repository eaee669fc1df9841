# =============================================================================
# modelbench.py
# Model fitted from block runs, against the macro
# =============================================================================

import json
import math
import os
import re

import numpy as np

from howlo import fit
from howlo.bench import BenchError, read_admittance, read_wrdata
from howlo.measure import frequency, fundamental, resonance_window, single_root
from howlo.model import BITS, BOLTZMANN, Model, phase_noise_dbc
from howlo.sims import admittance, run_deck, transient

TEMPS     = (-40.0, 27.0, 125.0)
SWEEP     = "ac lin 15 63g 91g"
F_BLOCK   = 77e9
VTUNES    = 9
UNITS     = 4
PN_CODE   = 8
PN_OFFSET = 1e6
PN_STOP   = 1.5e-9
PN_CYCLES = 20
RPPD_CURRENT = 1e-6
CURVE_CODES  = (0, 5, 10, 15)

# block: its tank nodes and their drives in blocks.inc
PAIRS = {
    "core":     ("cp", "cn", "vcp", "vcn"),
    "varactor": ("vp", "vn", "vvp", "vvn"),
    "bank":     ("kp", "kn", "vkp", "vkn"),
    "buffer":   ("up", "un", "vup", "vun"),
    "coil":     ("lp", "ln", "vlp", "vln"),
}
COLUMNS = list(PAIRS) + ["ccpl"]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def block_run(code, vtune, temp, out):
    """One operating point and sweep of every block; Y of each side to ground."""
    lines = [f"alterparam code = {code}", f"alterparam vtune = {vtune}", "reset",
             f"option temp = {temp}", SWEEP]
    for name, (p, n, source_p, source_n) in PAIRS.items():
        lines.append(f"let y_{name} = (i({source_n}) - i({source_p})) / (v({p}) - v({n}))")
    lines.append("let y_ccpl = -i(vmp) / v(mp)")
    vectors = []
    for name in COLUMNS:
        lines += [f"let r_{name} = real(y_{name})", f"let i_{name} = imag(y_{name})"]
        vectors += [f"r_{name}", f"i_{name}"]
    lines += [f"wrdata {out} {' '.join(vectors)}", "destroy all"]
    return "\n".join(lines)


def collector_run(temp, out):
    """The core's collectors driven with the bases held: Cbc of each side."""
    return "\n".join(["alterparam code = 0", "alterparam acbase = 0", "alterparam accol = 1",
                      "reset", f"option temp = {temp}", SWEEP,
                      "let y_cbc = (i(vcp) + i(vcn)) / 2",
                      "let r_cbc = real(y_cbc)", "let i_cbc = imag(y_cbc)",
                      f"wrdata {out} r_cbc i_cbc", "destroy all",
                      "alterparam acbase = 0.5", "alterparam accol = 0"])


def read_collector(path):
    f, (real, imag) = read_wrdata(path, 2)
    return f, real + 1j * imag


def bias_run(temp, out):
    return "\n".join(["reset", f"option temp = {temp}", "op", f"print v(vvb) v(vb) > {out}",
                      "destroy all"])


def read_blocks(path):
    f, columns = read_wrdata(path, 2 * len(COLUMNS))
    return f, {name: columns[2 * k] + 1j * columns[2 * k + 1] for k, name in enumerate(COLUMNS)}


def read_print(path, node):
    """Value of v(node) from the output of an ngspice print."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    found = dict(re.findall(r"^\s*v\((\w+)\)\s*=\s*(\S+)", open(path).read(), re.M))
    try:
        return float(found[node])
    except (KeyError, ValueError):
        raise BenchError(f"{path} holds no value of v({node})") from None


def read_bias(path):
    """vvb from a print of v(vvb) and v(vb)."""
    return read_print(path, "vvb")


# -----------------------------------------------------------------------------
# Block results
# -----------------------------------------------------------------------------

def blocks_at(env, k, temp, vtunes, c_wire):
    """Everything the model needs from the block runs at one temperature."""
    folder = env["dir"]
    vmid = env["vdd"] / 2
    result = {"n": UNITS, "c_wire": c_wire, "vtune": list(vtunes),
              "vvb": read_bias(os.path.join(folder, f"bias_{k}.txt"))}

    c_var, c_off = [], None
    for j, vtune in enumerate(vtunes):
        f, y = read_blocks(os.path.join(folder, f"blk_{k}_v{j}.txt"))
        c_var.append(fit.at(f, fit.capacitance(f, y["varactor"]), F_BLOCK))
        if math.isclose(vtune, vmid, abs_tol=1e-9):
            c_off = fit.at(f, fit.capacitance(f, y["bank"]), F_BLOCK)
            result["L"] = fit.inductance(F_BLOCK, fit.at(f, y["coil"], F_BLOCK))
            result["c_buf"] = fit.at(f, fit.capacitance(f, y["buffer"]), F_BLOCK)
            result["ccpl"] = fit.at(f, fit.capacitance(f, y["ccpl"]), F_BLOCK)
            c_core = fit.capacitance(f, y["core"])
    if c_off is None:
        raise BenchError("the tuning sweep has no point at mid-supply")
    result["c_var"] = c_var
    result["c_off"] = c_off
    f_col, y_col = read_collector(os.path.join(folder, f"col_{k}.txt"))
    if not np.allclose(f_col, f):
        raise BenchError("collector run is on another sweep")
    result["core"] = fit.core(f, c_core, fit.at(f, fit.capacitance(f, y_col), F_BLOCK))

    steps = []
    for bit in range(BITS):
        f, y = read_blocks(os.path.join(folder, f"blk_{k}_b{bit}.txt"))
        steps.append(fit.at(f, fit.capacitance(f, y["bank"]), F_BLOCK) - c_off)
    result["dc"] = steps
    return result


def resonance(f, y_core, y_tank):
    """Small-signal resonance: the root of Im(Y_core + Y_tank) near its first rise."""
    keep = resonance_window(f, y_core + y_tank)
    return single_root(f[keep], (y_core + y_tank)[keep])


def static(result):
    return result["c_buf"] + result["core"]["c_bc"]


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def loaded_q(f, y_core, y_tank):
    """omega / (2 G) dB/domega of the tank at the root of Im(Y_core + Y_tank)."""
    keep = resonance_window(f, y_core + y_tank)
    f, y_core, y_tank = f[keep], y_core[keep], y_tank[keep]
    f0 = single_root(f, y_core + y_tank)
    slope = np.interp(f0, 0.5 * (f[1:] + f[:-1]), np.diff((y_core + y_tank).imag) / np.diff(f))
    g = np.interp(f0, f, y_tank.real)
    if g <= 0 or slope <= 0:
        raise BenchError(f"tank at {f0:.4g} Hz has G {g:.3g} S and dB/df {slope:.3g}")
    return f0, f0 * slope / (2 * g)


def noise_factor(s_v, y_total, g_tank, temp):
    """Noise current across the tank over the thermal noise of its loss."""
    if s_v <= 0 or g_tank <= 0:
        raise BenchError(f"noise density {s_v:.3g} V^2/Hz or tank loss {g_tank:.3g} S is not positive")
    return s_v * abs(y_total) ** 2 / (4 * BOLTZMANN * (temp + 273.15) * g_tank)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def fitted(env):
    """Block runs at this corner and the model fitted to them."""
    folder, vdd, temp = env["dir"], env["vdd"], env["temp"]
    vmid = vdd / 2
    vtunes = [float(v) for v in np.linspace(0.2, vdd - 0.2, VTUNES)]
    vdd2 = vdd + 0.1 if vdd < 1.9 else vdd - 0.1
    # The wire loads ride with each block through its branch of the wiring
    c_wire = 0.0

    # block runs at three temperatures, then the second supply last, since
    # alterparam of vdd holds for the rest of the deck
    lines = ["save " + " ".join(f"v({p}) v({n}) i({sp}) i({sn})" for p, n, sp, sn in PAIRS.values())
             + " v(mp) i(vmp) v(vvb) v(vb) v(rn) i(vcc)"]
    for k, t in enumerate(TEMPS):
        lines.append(bias_run(t, f"bias_{k}.txt"))
        lines.append(collector_run(t, f"col_{k}.txt"))
        lines += [block_run(0, v, t, f"blk_{k}_v{j}.txt") for j, v in enumerate(vtunes)]
        lines += [block_run(2**bit, vmid, t, f"blk_{k}_b{bit}.txt") for bit in range(BITS)]
    lines += ["reset", f"option temp = {temp}", "op", "print v(rn) > rppd_op.txt",
              "noise v(rn) irnoise lin 1 1g 1g", "wrdata rppd_noise.txt onoise_spectrum", "destroy all"]
    lines += [f"alterparam vdd = {vdd2}", bias_run(temp, "bias_s.txt"),
              block_run(0, vmid, temp, "blk_s.txt"), collector_run(temp, "col_s.txt")]
    run_deck(env, "blocks", "benches/blocks.inc", "\n".join(lines))

    blocks = {t: blocks_at(env, k, t, vtunes, c_wire) for k, t in enumerate(TEMPS)}
    near = min(TEMPS, key=lambda t: abs(t - temp))
    f, y = read_blocks(os.path.join(folder, "blk_s.txt"))
    f_col, y_col = read_collector(os.path.join(folder, "col_s.txt"))
    supply = {"vdd": vdd, "vdd2": vdd2, "static": static(blocks[near]),
              "static2": fit.at(f, fit.capacitance(f, y["buffer"]), F_BLOCK)
              + fit.at(f_col, fit.capacitance(f_col, y_col), F_BLOCK),
              "vvb": blocks[near]["vvb"], "vvb2": read_bias(os.path.join(folder, "bias_s.txt"))}
    source = (f"generated by the model bench (python3 -m howlo.sims model, run by "
              f"signoff sim signoff/howlo.toml model --corner {env['corner']}) from block runs "
              f"at {vdd} V and -40, 27 and 125 C")
    params, quality = fit.parameters(blocks, supply, source)
    with open(os.path.join(folder, "params.json"), "w") as handle:
        handle.write(json.dumps(params, indent=2) + "\n")
    return Model(params), blocks[near], quality


def compare(fitted_model, measured, env, out, label):
    """Scaled model against measured frequencies at mid-supply tuning, written to out."""
    error, raw = fit.errors(fitted_model, measured, env["vdd"] / 2, env["temp"], env["vdd"])
    worst = max(error, key=lambda code: abs(error[code]))
    with open(os.path.join(env["dir"], out), "w") as handle:
        handle.write(f"code {label} f_model_ghz\n")
        for code in range(2**BITS):
            handle.write(f"{code} {measured[code] / 1e9:.5f} {(measured[code] + error[code]) / 1e9:.5f}\n")
    return error, raw, worst


def model(env):
    """Model fitted from the blocks at this corner, and its error on the macro."""
    folder, vdd, temp = env["dir"], env["vdd"], env["temp"]
    vmid = vdd / 2
    fitted_model, mid, quality = fitted(env)
    params = fitted_model.params

    # macro's small-signal resonance at every code, mid-supply tuning
    ends = [(code, vtune) for code in (0, 2**BITS - 1) for vtune in (0.2, vdd - 0.2)]
    lines = ["save v(tp) v(tn) i(vip) i(vin)"]
    for code in range(2**BITS):
        lines += [f"alterparam code = {code}", f"alterparam vtune = {vmid}", "reset",
                  admittance("ac lin 141 50g 120g", f"res_{code}.txt")]
    for k, (code, vtune) in enumerate(ends):
        lines += [f"alterparam code = {code}", f"alterparam vtune = {vtune}", "reset",
                  admittance("ac lin 141 50g 120g", f"end_{k}.txt")]
    run_deck(env, "resonance", "benches/split.inc", "\n".join(lines))
    measured, sweeps = {}, {}
    for code in range(2**BITS):
        sweeps[code] = read_admittance(os.path.join(folder, f"res_{code}.txt"))
        measured[code] = resonance(*sweeps[code])
    error, raw, worst = compare(fitted_model, measured, env, "model_codes.txt", "f_macro_ghz")

    # the scaled model across the tuning range, against the macro at its ends
    scaled = fit.scaled_to(fitted_model, measured[0], measured[2**BITS - 1], vmid, temp, vdd)
    end_error = []
    with open(os.path.join(folder, "model_ends.txt"), "w") as handle:
        handle.write("code vtune f_macro_ghz f_model_ghz\n")
        for k, (code, vtune) in enumerate(ends):
            f_macro = resonance(*read_admittance(os.path.join(folder, f"end_{k}.txt")))
            f_model = scaled.frequency(code, vtune, temp, vdd)
            end_error.append(f_model - f_macro)
            handle.write(f"{code} {vtune:.3f} {f_macro / 1e9:.5f} {f_model / 1e9:.5f}\n")
    with open(os.path.join(folder, "model_curve.txt"), "w") as handle:
        handle.write("vtune " + " ".join(f"f_c{code}_ghz" for code in CURVE_CODES) + "\n")
        for vtune in np.linspace(0.2, vdd - 0.2, 15):
            handle.write(f"{vtune:.4f} " + " ".join(
                f"{scaled.frequency(code, float(vtune), temp, vdd) / 1e9:.5f}" for code in CURVE_CODES) + "\n")

    # phase noise at the operating point of one code
    f0, q = loaded_q(*sweeps[PN_CODE])
    lines = ["save v(tp) v(tn) v(ep) v(en) i(vip) i(vin)",
             f"alterparam code = {PN_CODE}", f"alterparam vtune = {vmid}", "reset",
             admittance(f"ac lin 1 {f0:.6e} {f0:.6e}", "pn_y.txt"),
             f"noise v(tp, tn) iacp lin 1 {f0:.6e} {f0:.6e}",
             "wrdata pn_noise.txt onoise_spectrum", "destroy all",
             transient(PN_CODE, vmid, vmid, 1, PN_STOP, "pn_tran.txt")]
    run_deck(env, "noise", "benches/split.inc", "\n".join(lines))
    _, y_core, y_tank = read_admittance(os.path.join(folder, "pn_y.txt"))
    _, (density,) = read_wrdata(os.path.join(folder, "pn_noise.txt"), 1)
    factor = noise_factor(float(density[0]) ** 2, complex(y_core[0] + y_tank[0]),
                          float(y_tank[0].real), temp)
    t, (vd,) = read_wrdata(os.path.join(folder, "pn_tran.txt"), 1)
    f_large = frequency(t, vd, PN_CYCLES)
    amplitude, _ = fundamental(t, vd, f_large, PN_CYCLES)
    p_signal = amplitude**2 / 2 * float(y_tank[0].real)
    pn = phase_noise_dbc(PN_OFFSET, f_large, q, factor, p_signal, temp)

    # the kit's rppd must make thermal noise, or the noise factor reads low
    resistance = read_print(os.path.join(folder, "rppd_op.txt"), "rn") / RPPD_CURRENT
    _, (rppd_noise,) = read_wrdata(os.path.join(folder, "rppd_noise.txt"), 1)
    rppd_ratio = float(rppd_noise[0]) ** 2 / (4 * BOLTZMANN * (temp + 273.15) * resistance)
    return [("max_err_ghz", abs(error[worst]) / 1e9), ("worst_code", worst),
            ("raw_err_ghz", raw / 1e9), ("end_err_ghz", max(abs(e) for e in end_error) / 1e9),
            ("f_c0_ghz", measured[0] / 1e9), ("f_c15_ghz", measured[2**BITS - 1] / 1e9),
            ("l_ph", params["L"] * 1e12), ("c_lsb_ff", params["dc0"] * 1e15),
            ("c_var_span_ff", (mid["c_var"][0] - mid["c_var"][-1]) * 1e15),
            ("cbc_ff", mid["core"]["c_bc"] * 1e15), ("cs_ff", mid["core"]["c_s"] * 1e15),
            ("fg_ghz", mid["core"]["f_g"] / 1e9), ("vvb_v", mid["vvb"]),
            ("varactor_fit_ff", quality["varactor_rms"] * 1e15),
            ("pn_1mhz_dbc", pn), ("q_loaded", q), ("noise_factor", factor),
            ("psig_dbm", 10 * math.log10(p_signal / 1e-3)),
            ("drop_pct", 100 * (1 - f_large / measured[PN_CODE])),
            ("rppd_noise_ratio", rppd_ratio)]


# -----------------------------------------------------------------------------
# Model against transients, outside CI
# -----------------------------------------------------------------------------

TRAN_STOP   = 1.5e-9
TRAN_CYCLES = 40


def modeltran(env):
    """The fitted model scaled to transients at codes 0 and 15, against transients at every code."""
    folder, vmid = env["dir"], env["vdd"] / 2
    fitted_model, _, _ = fitted(env)
    lines = ["save v(tp) v(tn) v(ep) v(en)"]
    lines += [transient(code, vmid, vmid, 1, TRAN_STOP, f"tr_{code}.txt") for code in range(2**BITS)]
    run_deck(env, "transients", "benches/split.inc", "\n".join(lines))
    measured = {}
    for code in range(2**BITS):
        t, (vd,) = read_wrdata(os.path.join(folder, f"tr_{code}.txt"), 1)
        measured[code] = frequency(t, vd, TRAN_CYCLES)
    error, raw, worst = compare(fitted_model, measured, env, "modeltran_codes.txt", "f_tran_ghz")
    return [("max_err_ghz", abs(error[worst]) / 1e9), ("worst_code", worst), ("raw_err_ghz", raw / 1e9),
            ("f_c0_ghz", measured[0] / 1e9), ("f_c15_ghz", measured[2**BITS - 1] / 1e9)]
