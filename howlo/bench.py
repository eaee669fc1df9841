# =============================================================================
# bench.py
# Figures from the bench decks' output files
# =============================================================================

import os
import sys

import numpy as np

from howlo.measure import (MeasureError, cycle_peaks, frequency, margin_at_root,
                           margin_in_window, pout_dbm, startup_time)


class BenchError(ValueError):
    pass


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def read_wrdata(path, count):
    """Sweep and `count` real vectors from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise BenchError(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a numeric table ({error})") from None
    if table.size == 0:
        raise BenchError(f"{path} is empty")
    if table.shape[1] != 2 * count:
        raise BenchError(f"{path} has {table.shape[1]} columns, expected {2 * count}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds NaN or infinite values")
    sweep = table[:, 0]
    for k in range(1, count):
        if not np.array_equal(table[:, 2 * k], sweep):
            raise BenchError(f"{path}: vector {k} is on another sweep")
    return sweep, [table[:, 2 * k + 1] for k in range(count)]


def read_codes(path):
    """Codes that a deck ran, as it listed them."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    words = open(path).read().split()
    try:
        codes = sorted({int(float(word)) for word in words})
    except ValueError:
        raise BenchError(f"{path} holds a word that is not a code") from None
    if not codes or any(code < 0 or code > 15 for code in codes):
        raise BenchError(f"{path} lists no code or one outside 0 to 15")
    return codes


def read_admittance(path):
    """Frequency, Y_core and Y_tank from a zact-style file."""
    f, (gc, bc, gt, bt) = read_wrdata(path, 4)
    return f, gc + 1j * bc, gt + 1j * bt


def read_even_mode(folder, code):
    """Even-mode Y_core and Y_tank from the two runs that drive one side each.

    Both two-ports are built from the runs, and the even mode's admittance
    is the sum of each matrix's entries, the current that equal voltages on
    both sides draw.
    """
    columns = []
    for side in ("p", "n"):
        f, (vpr, vpi, vnr, vni, ipr, ipi, inr, ini) = read_wrdata(
            os.path.join(folder, f"zact_cm_{code}_{side}.txt"), 8)
        columns.append((f, vpr + 1j * vpi, vnr + 1j * vni, ipr + 1j * ipi, inr + 1j * ini))
    f = columns[0][0]
    if not np.array_equal(f, columns[1][0]):
        raise BenchError(f"the even-mode runs of code {code} are on different sweeps")
    volts = np.stack([np.stack([c[1], c[2]], axis=-1) for c in columns], axis=-1)
    core = np.stack([np.stack([c[3], c[4]], axis=-1) for c in columns], axis=-1)
    if np.any(np.abs(np.linalg.det(volts)) == 0):
        raise BenchError(f"the even-mode runs of code {code} do not span both sides")
    inverse = np.linalg.inv(volts)
    y_core = core @ inverse
    y_tank = (np.eye(2) - core) @ inverse
    return f, y_core.sum(axis=(1, 2)), y_tank.sum(axis=(1, 2))


def zact_runs(folder):
    """(code, end, f, Y_core, Y_tank, f_ss, margin) of every file a zact run listed."""
    for code in read_codes(os.path.join(folder, "zact_codes.txt")):
        for end in (0, 1):
            f, y_core, y_tank = read_admittance(os.path.join(folder, f"zact_{code}_{end}.txt"))
            yield (code, end, f, y_core, y_tank) + margin_in_window(f, y_core, y_tank)


# -----------------------------------------------------------------------------
# zact
# -----------------------------------------------------------------------------

def even_mode_margin(f, y_core, y_tank):
    """Largest -Re Y_core / Re Y_tank at every root of Im(Y) and at its least |Im(Y)|."""
    f = np.asarray(f, dtype=float)
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise BenchError("even-mode sweep is too short or not ascending")
    if np.any(y_tank.real <= 0):
        raise BenchError("even-mode tank conductance is not a loss")
    ratio = -y_core.real / y_tank.real
    b = (y_core + y_tank).imag
    points = list(np.nonzero(np.sign(b[:-1]) != np.sign(b[1:]))[0])
    points += list(np.nonzero(np.sign(b[:-1]) != np.sign(b[1:]))[0] + 1)
    points.append(int(np.argmin(np.abs(b))))
    return float(max(ratio[points]))


# -----------------------------------------------------------------------------
# zact (bench)
# -----------------------------------------------------------------------------

def zact(folder):
    """Worst odd-mode margin over codes and tuning ends, and the even-mode margin."""
    figures = []
    margins = []
    for code, end, _, _, _, f_ss, margin in zact_runs(folder):
        margins.append(margin)
        if code in (0, 15):
            figures.append((f"fss_c{code}_{('lo', 'hi')[end]}_ghz", f_ss / 1e9))
    figures.append(("margin", min(margins)))

    # The even mode is judged where its susceptance is smallest: at a root
    # where one exists, else where the tank comes closest to resonance.
    cm = []
    for code in (0, 15):
        cm.append(even_mode_margin(*read_even_mode(folder, code)))
    figures.append(("cm_margin", max(cm)))
    return figures


# -----------------------------------------------------------------------------
# tran
# -----------------------------------------------------------------------------

IREF = 200e-6
TAIL_CYCLES = 50


def oscillation(path):
    """Figures of one transient file: vd, outp, outn, supply current, vdd."""
    t, (vd, outp, outn, isup, vdd) = read_wrdata(path, 5)
    f = frequency(t, vd, cycles=TAIL_CYCLES)
    peaks = cycle_peaks(t, vd)[1]
    swing = float(np.mean(peaks[-20:])) / 2
    start = startup_time(t, vd)
    pout = min(pout_dbm(t, outp, f), pout_dbm(t, outn, f))
    last = t >= t[-1] - TAIL_CYCLES / f
    power = float(np.mean(isup[last] * vdd[last]) + IREF * np.mean(vdd[last]))
    return {"f": f, "swing": swing, "start": start, "pout": pout, "power": power}


EVEN_START = 1e-3
EVEN_POINTS = 20


def even_mode_decay(path, start=EVEN_START):
    """Largest even-mode deviation in the last half over that of the first tenth.

    The window ends where the odd mode, seeded by the start through the
    layout's asymmetry, first reaches the size of the start, because its
    harmonics then show in the common mode too.
    """
    t, (vc, vd) = read_wrdata(path, 2)
    grown = np.nonzero(np.abs(vd) >= start)[0]
    end = t[grown[0]] if grown.size else t[-1]
    if np.count_nonzero(t <= 0.1 * end) < EVEN_POINTS:
        raise BenchError(f"the odd mode reaches {start:g} V after {end:.3g} s, too soon to judge")
    inside = t <= end
    t, vc = t[inside], vc[inside]
    settled = vc[t >= 0.9 * end].mean()
    deviation = np.abs(vc - settled)
    first = deviation[t <= 0.1 * end].max()
    if first <= 0:
        raise BenchError("the even-mode start left no deviation")
    return float(deviation[t >= 0.5 * end].max() / first)


def tran(folder):
    """Per-run figures at mid tuning and at the low end, then the worst of each row's figure."""
    runs = {}
    for end, listing, prefix in (("", "tran_codes.txt", "tran"),
                                 ("_low", "tran_low_codes.txt", "tran_low")):
        for code in read_codes(os.path.join(folder, listing)):
            runs[f"c{code}{end}"] = oscillation(os.path.join(folder, f"{prefix}_{code}.txt"))
    figures = []
    for name, run in runs.items():
        figures += [(f"f_{name}_ghz", run["f"] / 1e9),
                    (f"swing_{name}_v", run["swing"]),
                    (f"startup_{name}_ns", run["start"] * 1e9),
                    (f"pout_{name}_dbm", run["pout"])]
    figures += [("startup_ns", max(run["start"] for run in runs.values()) * 1e9),
                ("pout_dbm", min(run["pout"] for run in runs.values())),
                ("power_mw", max(run["power"] for run in runs.values()) * 1e3),
                ("swing_v", max(run["swing"] for run in runs.values()))]
    figures.append(("cm_decay", even_mode_decay(os.path.join(folder, "tran_cm.txt"))))
    return figures


# -----------------------------------------------------------------------------
# push
# -----------------------------------------------------------------------------

PUSH_SUPPLIES = (1.62, 1.98)


def push(folder):
    """Magnitude of df/dVDD between the supply ends, from f_ss."""
    f_ss = []
    for supply in PUSH_SUPPLIES:
        f, y_core, y_tank = read_admittance(os.path.join(folder, f"push_{supply}.txt"))
        f_ss.append(margin_at_root(f, y_core, y_tank)[0])
    slope = (f_ss[1] - f_ss[0]) / (PUSH_SUPPLIES[1] - PUSH_SUPPLIES[0])
    return [("ghz_per_v", abs(slope) / 1e9), ("f_low_ghz", f_ss[0] / 1e9),
            ("f_high_ghz", f_ss[1] / 1e9)]


# -----------------------------------------------------------------------------
# tailsweep
# -----------------------------------------------------------------------------

def read_steps(path):
    """Extra tail currents (mA) that a sweep ran, in its order."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    words = open(path).read().split()
    try:
        steps = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path} holds a word that is not a current") from None
    if not steps or any(step < 0 for step in steps) or len(set(steps)) != len(steps):
        raise BenchError(f"{path} lists no step, a negative one or a repeat")
    return words, steps


def tailsweep(folder):
    """Margin and -Re Y_core at f_ss for each extra tail current, both tuning ends."""
    words, steps = read_steps(os.path.join(folder, "tailsweep_steps.txt"))
    figures = []
    conductance = []
    for word, step in zip(words, steps):
        worst = None
        for end in (0, 1):
            f, y_core, y_tank = read_admittance(os.path.join(folder, f"tailsweep_{word}_{end}.txt"))
            f_ss, margin = margin_in_window(f, y_core, y_tank)
            g_core = -float(np.interp(f_ss, f, y_core.real))
            if worst is None or margin < worst[0]:
                worst = (margin, g_core, f_ss)
        margin, g_core, f_ss = worst
        conductance.append(g_core)
        label = f"{step:g}".replace(".", "p")
        figures += [(f"margin_{label}ma", margin), (f"gcore_{label}ma_ms", g_core * 1e3),
                    (f"fss_{label}ma_ghz", f_ss / 1e9)]
    figures.append(("peak_extra_ma", steps[int(np.argmax(conductance))]))
    return figures


# -----------------------------------------------------------------------------
# tuneslope
# -----------------------------------------------------------------------------

def read_value(path):
    """The one number an ngspice echo wrote to a file."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    words = open(path).read().split()
    try:
        (value,) = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path} does not hold exactly one number") from None
    return value


def tuning_slope(vtune, f_ss):
    """Slope df/dvtune at the midpoints, and the least over the largest.

    The tuning voltage must rise along the sweep. A slope that changes sign
    gives a ratio at or below zero.
    """
    vtune = np.asarray(vtune, dtype=float)
    f_ss = np.asarray(f_ss, dtype=float)
    if vtune.size < 3 or vtune.size != f_ss.size or np.any(np.diff(vtune) <= 0):
        raise BenchError("tuning sweep is too short, uneven or not ascending in vtune")
    slope = np.diff(f_ss) / np.diff(vtune)
    largest = np.max(np.abs(slope))
    if largest == 0:
        raise BenchError("tuning sweep has no slope")
    middle = 0.5 * (vtune[1:] + vtune[:-1])
    return middle, slope, float(np.min(slope) / largest)


def tuneslope(folder):
    """f_ss at each vtune point of the sweep, with its slope figures."""
    vtune, f_ss = [], []
    for k in read_steps(os.path.join(folder, "tuneslope_points.txt"))[0]:
        vtune.append(read_value(os.path.join(folder, f"tuneslope_vtune_{k}.txt")))
        f, y_core, y_tank = read_admittance(os.path.join(folder, f"tuneslope_{k}.txt"))
        f_ss.append(margin_in_window(f, y_core, y_tank)[0])
    middle, slope, ratio = tuning_slope(vtune, f_ss)
    figures = [(f"f_{k}_ghz", f / 1e9) for k, f in enumerate(f_ss)]
    figures += [(f"slope_{k}_ghz_per_v", s / 1e9) for k, s in enumerate(slope)]
    figures += [("slope_min_ghz_per_v", float(np.min(slope)) / 1e9),
                ("slope_max_ghz_per_v", float(np.max(slope)) / 1e9), ("slope_ratio", ratio),
                ("range_ghz", (f_ss[-1] - f_ss[0]) / 1e9)]
    return figures


# -----------------------------------------------------------------------------
# Core impedance table
# -----------------------------------------------------------------------------

def impedance_table(folder, step=5):
    """Lines of Z_core against f for each code and end a zact run wrote, with the margin."""
    lines = []
    for code, end, f, y_core, _, f_ss, margin in zact_runs(folder):
        z_core = 1 / y_core
        lines.append(f"code {code}, vtune {('0.2 V', 'VDD - 0.2 V')[end]}")
        lines.append(f"  {'f (GHz)':>9}  {'Re Z_core (ohm)':>16}  {'Im Z_core (ohm)':>16}")
        for k in range(0, f.size, step):
            lines.append(f"  {f[k] / 1e9:9.2f}  {z_core[k].real:16.2f}  {z_core[k].imag:16.2f}")
        lines.append(f"  f_ss = {f_ss / 1e9:.3f} GHz, -Re Y_core / Re Y_tank = {margin:.3f}")
    return lines


def table(argv):
    """Print the impedance table of every zact run folder under a folder."""
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        raise BenchError("usage: python -m howlo.bench table FOLDER")
    folders = sorted(root for root, _, names in os.walk(argv[0]) if "zact_codes.txt" in names)
    if not folders:
        raise BenchError(f"no zact run under {argv[0]}")
    for folder in folders:
        print(f"== {os.path.relpath(folder, argv[0])}")
        print("\n".join(impedance_table(folder)))


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

BENCHES = {"zact": zact, "tran": tran, "push": push, "tailsweep": tailsweep,
           "tuneslope": tuneslope}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["table"]:
        try:
            table(argv[1:])
        except (BenchError, MeasureError) as error:
            print(f"table: {error}", file=sys.stderr)
            return 1
        return 0
    return dispatch("howlo.bench", BENCHES, argv, lambda: os.environ.get("SIGNOFF_DIR", "."))


def dispatch(module, benches, argv, argument, errors=(BenchError, MeasureError)):
    """Run the bench named in argv on argument() and print its figures."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]](argument())
    except errors as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
