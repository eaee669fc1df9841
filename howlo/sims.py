# =============================================================================
# sims.py
# Command benches: coverage, band selection, stress and crossing
# =============================================================================

import os
import re
import subprocess
import sys

import numpy as np

from howlo.bench import BenchError, dispatch, oscillation, read_admittance, read_wrdata
from howlo.measure import (MeasureError, best_band_margin, crossings, frequency,
                           margin_in_window)
from howlo.fit import FitError
from howlo.model import ModelError
from howlo.raw import RawError, read_raw
from howlo.trim import NoBandError, TrimError, select

TARGET = 77e9
STEP = "0.2p"
CYCLES = 50


# -----------------------------------------------------------------------------
# Deck assembly and runs
# -----------------------------------------------------------------------------

def environment():
    try:
        return {"dir": os.environ["SIGNOFF_DIR"],
                "corner": os.environ["SIGNOFF_CORNER"],
                "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"],
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete ({error})") from None


def run_deck(env, name, fixture, control):
    """Write NAME.sp around the fixture, run ngspice there, fail on any error."""
    deck = "\n".join([f"{name}", f".include {env['header']}", f".include {env['netlist']}",
                      f".include {fixture}", ".options method=trap", ".control", control,
                      ".endc", ".end", ""])
    path = os.path.join(env["dir"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=env["dir"],
                            capture_output=True, text=True)
    with open(os.path.join(env["dir"], f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {(errors or ['exit %d' % result.returncode])[0]}")


def start(node_p, node_n):
    """Set the 1 mV differential start from the operating point."""
    return "\n".join(["op",
                      f"let xp = v({node_p})", f"let xn = v({node_n})",
                      'set xps = "$&xp"', 'set xns = "$&xn"',
                      "alterparam vep = $xps", "alterparam ven = $xns", "reset"])


def transient(code, vtune, vtune_end, tstep, tstop, out, prefix=""):
    """Control lines for one transient at a code, vtune stepped at tstep."""
    return "\n".join([f"alterparam code = {code}", f"alterparam vtune = {vtune}",
                      f"alterparam vtune_end = {vtune_end}", f"alterparam tstep = {tstep}",
                      "reset", start(f"{prefix}ep", f"{prefix}en"),
                      f"tran {STEP} {tstop} 0 {STEP}",
                      f"let vd = v({prefix}tp) - v({prefix}tn)",
                      f"wrdata {out} vd", "destroy all"])


def admittance(sweep, out):
    """Control lines that write Y_core and Y_tank, each across the tank, of split.inc."""
    return "\n".join([sweep,
                      "let vd = v(tp) - v(tn)", "let ic = (i(vip) - i(vin)) / 2",
                      "let yc = ic / vd", "let yt = (0.5 - ic) / vd",
                      "let ycr = real(yc)", "let yci = imag(yc)",
                      "let ytr = real(yt)", "let yti = imag(yt)",
                      f"wrdata {out} ycr yci ytr yti", "destroy all"])


def read_edges(path, tstep):
    """Frequencies of the 50 cycles before the vtune step and the 50 at the end."""
    t, (vd,) = read_wrdata(path, 1)
    before = t < tstep
    return frequency(t[before], vd[before], CYCLES), frequency(t, vd, CYCLES)


# -----------------------------------------------------------------------------
# coverage
# -----------------------------------------------------------------------------

EDGE_STEP = 2.8e-9
EDGE_STOP = 5.0e-9


def coverage(env):
    """Small-signal band edges of all codes, scaled to transients at 0 and 15."""
    vhi = env["vdd"] - 0.2
    lines = ["save v(tp) v(tn) v(ep) v(en) i(vip) i(vin)"]
    for code in range(16):
        for end, vtune in ((0, 0.2), (1, vhi)):
            lines += [f"alterparam code = {code}", f"alterparam vtune = {vtune}",
                      f"alterparam vtune_end = {vtune}", "reset",
                      admittance("ac lin 141 50g 120g", f"cov_{code}_{end}.txt")]
    for code in (0, 15):
        lines.append(transient(code, 0.2, vhi, EDGE_STEP, EDGE_STOP, f"edge_{code}.txt"))
    run_deck(env, "coverage", "benches/split.inc", "\n".join(lines))

    small = {}
    for code in range(16):
        for end in (0, 1):
            f, y_core, y_tank = read_admittance(os.path.join(env["dir"], f"cov_{code}_{end}.txt"))
            small[code, end] = margin_in_window(f, y_core, y_tank)[0]

    # Large-signal over small-signal ratio at each tuning end, linear in code
    ratio = {}
    for code in (0, 15):
        f_lo, f_hi = read_edges(os.path.join(env["dir"], f"edge_{code}.txt"), EDGE_STEP)
        ratio[code] = (f_lo / small[code, 0], f_hi / small[code, 1])
    edges = []
    for code in range(16):
        share = code / 15
        r_lo = ratio[0][0] * (1 - share) + ratio[15][0] * share
        r_hi = ratio[0][1] * (1 - share) + ratio[15][1] * share
        edges.append((code, small[code, 0] * r_lo, small[code, 1] * r_hi))
    best, margin = best_band_margin(edges, TARGET)
    figures = [("margin_ghz", margin / 1e9), ("best_code", best)]
    for code in (0, 15):
        figures += [(f"f_c{code}_lo_ghz", edges[code][1] / 1e9),
                    (f"f_c{code}_hi_ghz", edges[code][2] / 1e9),
                    (f"ratio_c{code}_lo", ratio[code][0])]
    return figures


# -----------------------------------------------------------------------------
# bandsel
# -----------------------------------------------------------------------------

READ_STOP = 3.0e-9


def bandsel(env):
    """Readings at codes 0 and 15, the trim's code, and that code's band."""
    vmid = env["vdd"] / 2
    vhi = env["vdd"] - 0.2
    lines = ["save v(xdut.tp) v(xdut.tn) v(xdut.ep) v(xdut.en)"]
    for code in (0, 15):
        lines.append(transient(code, vmid, vmid, 1, READ_STOP, f"read_{code}.txt", "xdut."))
    run_deck(env, "readings", "benches/macro.inc", "\n".join(lines))
    readings = {}
    for code in (0, 15):
        t, (vd,) = read_wrdata(os.path.join(env["dir"], f"read_{code}.txt"), 1)
        readings[code] = frequency(t, vd, CYCLES)

    # Where the trim refuses because no code holds 77 GHz, the code it found
    # nearest is measured all the same, so the row reads the real shortfall.
    try:
        pick = select(readings[0], readings[15], temp=env["temp"], vdd=env["vdd"])
        code, refused = pick["code"], 0
    except NoBandError as error:
        pick = None
        code, refused = error.code, 1
    run_deck(env, "picked", "benches/macro.inc",
             "save v(xdut.tp) v(xdut.tn) v(xdut.ep) v(xdut.en)\n"
             + transient(code, 0.2, vhi, EDGE_STEP, EDGE_STOP, "picked.txt", "xdut."))
    f_lo, f_hi = read_edges(os.path.join(env["dir"], "picked.txt"), EDGE_STEP)
    margin = best_band_margin([(code, f_lo, f_hi)], TARGET)[1]
    figures = [("margin_ghz", margin / 1e9), ("code", code), ("trim_refused", refused),
               ("f0_ghz", readings[0] / 1e9), ("f15_ghz", readings[15] / 1e9),
               ("f_lo_ghz", f_lo / 1e9), ("f_hi_ghz", f_hi / 1e9)]
    if pick:
        figures.append(("check_ghz", pick["check_hz"] / 1e9))
    return figures


# -----------------------------------------------------------------------------
# stress
# -----------------------------------------------------------------------------

STRESS_CODES = (0, 1, 15)
STRESS_STEP = 2.5e-9
STRESS_STOP = 4.5e-9


def devices(listing):
    """npn13G2 (collector, emitter) and sg13_lv (d, g, s, b) nodes of an expanded listing."""
    npn, mos = {}, {}
    for line in listing.splitlines():
        words = line.split(" : ", 1)[-1].split()
        if len(words) < 6:
            continue
        name = words[0].lower()
        if name.startswith("q.") and len(words) > 6 and model(words[6]).startswith("npn13g2"):
            npn[name] = (words[1].lower(), words[3].lower())
        elif name.startswith("n.") and model(words[5]).startswith("sg13g2_lv_nmos"):
            mos[name] = tuple(word.lower() for word in words[1:5])
    return npn, mos


def model(word):
    """Model name of a listing word such as xdut.xcore.xq1:npn13g2_nx_vbic."""
    return word.lower().split(":")[-1]


def peak(data, a, b):
    va = data[f"v({a})"] if a != "0" else 0.0
    vb = data[f"v({b})"] if b != "0" else 0.0
    return float(np.max(np.abs(va - vb)))


VVB_NODE = "xdut.xring.vvb"
VARACTOR_PREFIX = "q.xdut.xring.xvar."
SHIFT_WINDOW = 0.5e-9


def rectified_shift(data, nodes, tstep):
    """Largest move of a node's mean, over the window before tstep, from its start value.

    The transient starts at the operating point, so the start value is the
    bias without swing and the mean before the vtune step holds the shift
    that the forward-biased junctions rectify at vtune = 0.2 V.
    """
    if "time" not in data:
        raise BenchError("transient has no time vector")
    t = data["time"]
    window = (t >= tstep - SHIFT_WINDOW) & (t < tstep)
    if np.count_nonzero(window) < 2:
        raise BenchError("transient has no points before the vtune step")
    moves = []
    for node in nodes:
        key = f"v({node})"
        if key not in data:
            raise BenchError(f"transient did not save {key}")
        v = data[key]
        moves.append(abs(period_mean(t[window], v[window]) - float(v[0])))
    return max(moves)


def period_mean(t, v):
    """Mean of v over the whole periods between its first and last rising crossing."""
    times = crossings(t, v - np.mean(v))
    if times.size < 2:
        return float(np.mean(v))
    inside = (t > times[0]) & (t < times[-1])
    tw = np.concatenate(([times[0]], t[inside], [times[-1]]))
    vw = np.interp(tw, t, v)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def stress(env):
    """Peak Vce of every npn13G2 and peak voltage across every sg13_lv pair."""
    run_deck(env, "listing", "benches/macro.inc", "op\nlisting e > listing.txt")
    with open(os.path.join(env["dir"], "listing.txt")) as handle:
        npn, mos = devices(handle.read())
    if not npn or not mos:
        raise BenchError(f"listing holds {len(npn)} npn13G2 and {len(mos)} sg13_lv devices")
    nodes = sorted({node for pair in npn.values() for node in pair}
                   | {node for quad in mos.values() for node in quad} - {"0"})

    vhi = env["vdd"] - 0.2
    bases = sorted({emitter for name, (_, emitter) in npn.items()
                    if name.startswith(VARACTOR_PREFIX)})
    if not bases:
        raise BenchError("listing holds no varactor device")
    lines = ["save " + " ".join(f"v({node})" for node in nodes)
             + f" v(xdut.ep) v(xdut.en) v({VVB_NODE})"]
    for code in STRESS_CODES:
        lines.append(transient(code, 0.2, vhi, STRESS_STEP, STRESS_STOP, f"stress_{code}.txt",
                               "xdut.").replace(f"wrdata stress_{code}.txt vd",
                                                f"write stress_{code}.raw"))
    run_deck(env, "stress", "benches/macro.inc", "\n".join(lines))

    vce, lv, shift = [], [], []
    for code in STRESS_CODES:
        data = read_raw(os.path.join(env["dir"], f"stress_{code}.raw"))
        shift.append(rectified_shift(data, [VVB_NODE], STRESS_STEP))
        shift.append(rectified_shift(data, bases, STRESS_STEP))
        for name, (collector, emitter) in npn.items():
            vce.append((peak(data, collector, emitter), name, code))
        for name, quad in mos.items():
            pairs = [(quad[i], quad[j]) for i in range(4) for j in range(i + 1, 4)]
            lv.append((max(peak(data, a, b) for a, b in pairs), name, code))
    worst_vce, worst_lv = max(vce), max(lv)
    print(f"worst npn13G2 {worst_vce[1]} at code {worst_vce[2]}; "
          f"worst sg13_lv {worst_lv[1]} at code {worst_lv[2]}", file=sys.stderr)
    return [("vce_max_v", worst_vce[0]), ("lv_max_v", worst_lv[0]),
            ("vvb_shift_mv", max(shift[0::2]) * 1e3), ("var_base_shift_mv", max(shift[1::2]) * 1e3),
            ("npn_count", len(npn)), ("lv_count", len(mos))]


# -----------------------------------------------------------------------------
# crossing
# -----------------------------------------------------------------------------

# The corner keeps its transistors, HBTs, supply and temperature, and its
# resistor and capacitor sections turn to the other extreme.
CROSSED = {"res_wcs": "res_bcs", "res_bcs": "res_wcs", "cap_wcs": "cap_bcs", "cap_bcs": "cap_wcs"}
CROSS_CODE = 15
CROSS_VTUNE = 0.2
CROSS_STOP = 3.0e-9
PASSIVE_LINE = re.compile(r"^(\.lib\s+\S*corner(RES|CAP)\.lib\s+)(\S+)\s*$", re.I)


def crossed_header(text):
    """The sign-off header with its resistor and capacitor sections crossed."""
    lines, found = [], []
    for line in text.splitlines():
        match = PASSIVE_LINE.match(line)
        if match:
            section = match.group(3).lower()
            if section not in CROSSED:
                raise BenchError(f"the header's section {section} has no crossing")
            found.append(match.group(2).upper())
            line = match.group(1) + CROSSED[section]
        lines.append(line)
    if sorted(found) != ["CAP", "RES"]:
        raise BenchError("the header names the resistor and capacitor sections "
                         f"{len(found)} times, not once each")
    return "\n".join(lines) + "\n"


def crossing(env):
    """Oscillation at the highest code and the low tuning end, passives crossed."""
    with open(env["header"]) as handle:
        text = crossed_header(handle.read())
    header = os.path.join(env["dir"], "crossed_header.spice")
    with open(header, "w") as handle:
        handle.write(text)
    lines = ["save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(vdd) i(vsupply) v(xdut.ep) v(xdut.en)",
             f"alterparam code = {CROSS_CODE}", f"alterparam vtune = {CROSS_VTUNE}",
             f"alterparam vtune_end = {CROSS_VTUNE}", "reset", start("xdut.ep", "xdut.en"),
             f"tran {STEP} {CROSS_STOP} 0 {STEP}",
             "let vd = v(xdut.tp) - v(xdut.tn)", "let isup = -i(vsupply)",
             "wrdata crossing.txt vd v(outp) v(outn) isup v(vdd)"]
    run_deck(dict(env, header=header), "crossing", "benches/macro.inc", "\n".join(lines))
    run = oscillation(os.path.join(env["dir"], "crossing.txt"))
    return [("f_ghz", run["f"] / 1e9), ("swing_v", run["swing"]),
            ("startup_ns", run["start"] * 1e9), ("pout_dbm", run["pout"]),
            ("power_mw", run["power"] * 1e3)]


# -----------------------------------------------------------------------------
# frontier
# -----------------------------------------------------------------------------

FRONTIER_EXTRA = (0, 1, 2, 3, 4)
GATE_LEVEL = 1.25
GATE_DIVIDER = 0.970


def frontier(env):
    """Block figures at the code 15 resonance, the margin against the bank's span."""
    from howlo.frontier import curve, margin, needed_ratio, on_frontier, ratio, shares
    from howlo.modelbench import PAIRS

    vhi = env["vdd"] - 0.2
    lines = ["save v(tp) v(tn) i(vip) i(vin)"]
    for end, vtune in ((0, 0.2), (1, vhi)):
        lines += ["alterparam code = 15", f"alterparam vtune = {vtune}", "reset",
                  admittance("ac lin 141 50g 120g", f"front_{end}.txt")]
    run_deck(env, "frontier_macro", "benches/split.inc", "\n".join(lines))
    ends = []
    for end, vtune in ((0, 0.2), (1, vhi)):
        f, y_core, y_tank = read_admittance(os.path.join(env["dir"], f"front_{end}.txt"))
        ends.append(margin_in_window(f, y_core, y_tank) + (vtune,))
    f_ss, zact_margin, vtune = min(ends, key=lambda item: item[1])

    # blocks at that resonance: code 15 against extra current, code 0, and
    # code 15 with the switch gates at the regulated level
    names = ["core", "varactor", "bank", "buffer", "coil"]
    point = f"ac lin 1 {f_ss:.6e} {f_ss:.6e}"
    runs = [(f"b15_{extra}", 15, extra, None) for extra in FRONTIER_EXTRA]
    runs += [("b0", 0, 0, None), ("gate", 15, 0, GATE_LEVEL / GATE_DIVIDER)]
    lines = ["save " + " ".join(f"v({p}) v({n}) i({sp}) i({sn})" for p, n, sp, sn in PAIRS.values())]
    for label, code, extra, vdig in runs:
        lines += [f"alterparam code = {code}", f"alterparam vtune = {vtune}",
                  f"alterparam extra = {extra}m"]
        if vdig is not None:
            lines.append(f"alterparam vdig = {vdig:.4f}")
        lines += ["reset", point]
        vectors = []
        for name in names:
            p, n, source_p, source_n = PAIRS[name]
            lines += [f"let y_{name} = (i({source_n}) - i({source_p})) / (v({p}) - v({n}))",
                      f"let r_{name} = real(y_{name})", f"let i_{name} = imag(y_{name})"]
            vectors += [f"r_{name}", f"i_{name}"]
        lines += [f"wrdata {label}.txt {' '.join(vectors)}", "destroy all"]
        if vdig is not None:
            lines.append(f"alterparam vdig = {env_vdig(env)}")
    run_deck(env, "frontier_blocks", "benches/frontier.inc", "\n".join(lines))

    omega = 2 * np.pi * f_ss
    read = {}
    for label, *_ in runs:
        _, columns = read_wrdata(os.path.join(env["dir"], f"{label}.txt"), 2 * len(names))
        read[label] = {name: (float(columns[2 * k][0]), float(columns[2 * k + 1][0]) / omega)
                       for k, name in enumerate(names)}

    def blocks(on, off):
        return {"core": on["core"], "varactor": on["varactor"], "buffer": on["buffer"],
                "coil": on["coil"], "bank_on": on["bank"], "bank_off": off["bank"]}

    built = blocks(read["b15_0"], read["b0"])
    lever = blocks(read["gate"], read["b0"])
    figures = [("f_ss_ghz", f_ss / 1e9), ("vtune_v", vtune), ("zact_margin", zact_margin),
               ("block_margin", margin(built)), ("ratio", ratio(built))]
    figures += list(shares(built, omega).items())
    for extra in FRONTIER_EXTRA:
        g, c = read[f"b15_{extra}"]["core"]
        figures.append((f"k_core_{extra}ma", -g / (omega * c)))
    figures.append(("floor", FRONTIER_FLOOR))
    if NEEDED in os.environ:
        try:
            edges = [float(word) * 1e9 for word in os.environ[NEEDED].split(",")]
        except ValueError:
            edges = []
        if len(edges) != 2:
            raise BenchError(f"{NEEDED} must hold two band edges in GHz, got {os.environ[NEEDED]!r}")
        figures.append(("needed_ratio", needed_ratio(*edges)))
    figures.append(("gate_margin", margin(lever)))
    figures.append(("gate_q_bank", omega * lever["bank_on"][1] / lever["bank_on"][0]))
    for floor in (1.2, FRONTIER_FLOOR):
        label = f"{floor:g}".replace(".", "p")
        scale, held_ratio = on_frontier(built, floor)
        figures += [(f"scale_at_{label}", scale), (f"ratio_at_{label}", held_ratio),
                    (f"gate_ratio_at_{label}", on_frontier(lever, floor)[1])]
    with open(os.path.join(env["dir"], "frontier_curve.txt"), "w") as handle:
        handle.write("scale share ratio margin gate_share gate_ratio gate_margin\n")
        scales = np.linspace(0.25, 3.0, 56)
        for scale, row, gate in zip(scales, curve(built, scales), curve(lever, scales)):
            handle.write(f"{scale:.3f} " + " ".join(f"{value:.5f}" for value in row + gate) + "\n")
    return figures


# Code 0 band edges in GHz of the fastest corner at vtune = 0.2 V and the
# slowest at VDD - 0.2 V, from a coverage run, as "f_lo,f_hi"
NEEDED = "HOWLO_CODE0_EDGES"

# Nominal margin that holds 1.2 over 30 mismatch samples: the negres row at
# ss fell 0.16 below the nominal margin (1.466 to 1.306)
FRONTIER_FLOOR = 1.36


def env_vdig(env):
    """The corner's vdig, as the sign-off header sets it."""
    with open(env["header"]) as handle:
        found = re.findall(r"^\.param\s+vdig\s*=\s*(\S+)", handle.read(), re.M | re.I)
    if len(found) != 1:
        raise BenchError("the sign-off header sets vdig not exactly once")
    return found[0]


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

# The model benches import this module, so they are loaded on call
def model_bench(env):
    from howlo.modelbench import model as bench
    return bench(env)


def modeltran_bench(env):
    from howlo.modelbench import modeltran as bench
    return bench(env)


BENCHES = {"coverage": coverage, "bandsel": bandsel, "stress": stress, "crossing": crossing,
           "model": model_bench, "modeltran": modeltran_bench, "frontier": frontier}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return dispatch("howlo.sims", BENCHES, argv, environment,
                    (BenchError, MeasureError, TrimError, RawError, FitError, ModelError))


if __name__ == "__main__":
    sys.exit(main())
