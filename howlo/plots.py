# =============================================================================
# plots.py
# Datasheet plots from a sign-off run's bench files
# =============================================================================

import os
import re
import sys

from howlo.bench import BenchError, read_value, read_wrdata
from howlo.bench import tuning_slope as bench_slope

RUN = "build/signoff/howlo/spec"
OUT = "doc/plots"


def folder(bench, corner):
    path = os.path.join(RUN, bench, corner)
    if not os.path.isdir(path):
        raise BenchError(f"{path} is missing; run signoff first")
    return path


CORNERS = ("tt", "ss", "ff", "ss_cold")


def table(path):
    """Header names and float columns of a bench's text table."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing; run signoff first")
    lines = open(path).read().split("\n")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} is empty or ragged")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def tuning(plt):
    """The scaled model over the tuning range at every corner, with the macro's resonances."""
    figure, grid = plt.subplots(2, 2, figsize=(7, 5), sharex=False)
    for axes, corner in zip(grid.flat, CORNERS):
        source = folder("model", corner)
        curve = table(os.path.join(source, "model_curve.txt"))
        ends = table(os.path.join(source, "model_ends.txt"))
        codes = table(os.path.join(source, "model_codes.txt"))
        for name in list(curve)[1:]:
            axes.plot(curve["vtune"], curve[name], linewidth=1, label=f"model, code {name[3:-4]}")
        vmid = 0.5 * (curve["vtune"][0] + curve["vtune"][-1])
        axes.plot(ends["vtune"], ends["f_macro_ghz"], "ko", markersize=3, label="macro")
        axes.plot([vmid] * len(codes["code"]), codes["f_macro_ghz"], "k.", markersize=3)
        axes.axhline(77, color="k", linewidth=0.6)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vtune (V)", fontsize=8)
        axes.set_ylabel("f (GHz)", fontsize=8)
        axes.tick_params(labelsize=7)
    grid.flat[0].legend(fontsize=6)
    figure.suptitle("Small-signal tuning, scaled model and macro, cells extracted (model bench)",
                    fontsize=9)
    figure.tight_layout()
    return figure


def model_error(plt):
    """Scaled model minus macro resonance at vtune = VDD/2, every code and corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        codes = table(os.path.join(folder("model", corner), "model_codes.txt"))
        error = [1e3 * (model - macro) for model, macro in zip(codes["f_model_ghz"], codes["f_macro_ghz"])]
        axes.plot(codes["code"], error, "o-", markersize=3, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("model - macro (MHz)")
    axes.set_title("Model error per code, vtune = VDD/2, cells extracted (model bench)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def startup(plt, corner="ss", code=0):
    """Differential tank voltage from the 1 mV start."""
    t, (vd, *_rest) = read_wrdata(os.path.join(folder("tran", corner), f"tran_{code}.txt"), 5)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(t * 1e9, vd, linewidth=0.4)
    axes.set_xlabel("t (ns)")
    axes.set_ylabel("v(tp) - v(tn) (V)")
    axes.set_title(f"Start-up at code {code}, {corner}, cells extracted (tran)", fontsize=9)
    figure.tight_layout()
    return figure


BUDGET = "build/budget"


def budget_folder(bench, corner):
    path = os.path.join(BUDGET, bench, "spec", bench, corner)
    if not os.path.isdir(path):
        raise BenchError(f"{path} is missing; run make budget first")
    return path


def figures(path):
    """name = value lines of a bench's post or command output."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing; run make budget first")
    values = {}
    for line in open(path).read().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{path}: {line!r} is not a figure") from None
    if not values:
        raise BenchError(f"{path} holds no figure")
    return values


def tuning_slope(plt):
    """df/dvtune at code 8 against vtune at every corner (tuneslope, make budget)."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        source = budget_folder("tuneslope", corner)
        values = figures(os.path.join(source, "post.log"))
        count = sum(1 for name in values if re.fullmatch(r"f_\d+_ghz", name))
        vtune = [read_value(os.path.join(source, f"tuneslope_vtune_{k}.txt")) for k in range(count)]
        middle, slope, _ = bench_slope(vtune, [values[f"f_{k}_ghz"] for k in range(count)])
        axes.plot(middle, slope, "o-", markersize=3, label=corner)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("df/dvtune (GHz/V)")
    axes.set_title("Tuning slope at code 8, cells extracted (tuneslope)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def frontier(plt, corner="ss"):
    """Margin at code 15, ss, 125 C against the bank's ratio, from block figures."""
    source = budget_folder("frontier", corner)
    curve = table(os.path.join(source, "frontier_curve.txt"))
    values = figures(os.path.join(source, "command.log"))
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(curve["ratio"], curve["margin"], label="as built")
    axes.plot(curve["gate_ratio"], curve["gate_margin"], "--", label="switch gates at 1.25 V")
    axes.plot([values["ratio"]], [values["block_margin"]], "ko", label="design")
    axes.axhline(1.2, color="k", linewidth=0.6)
    axes.axhline(values["floor"], color="k", linewidth=0.6, linestyle=":",
                 label="1.2 in 30 samples")
    if "needed_ratio" in values:
        axes.axvline(values["needed_ratio"], color="r", linewidth=0.8, label="corners need")
    axes.set_xlabel("f(code 0) / f(code 15)")
    axes.set_ylabel("margin, code 15")
    axes.set_title("Coverage frontier, ss, 1.62 V, 125 C, cells extracted (frontier)",
                   fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def layout(folder="build/gds", out=os.path.join(OUT, "layout.png")):
    """The three drawn cells side by side, rendered with the kit's layer colours."""
    import klayout.db as db
    import klayout.lay as lay

    properties = os.path.join(os.environ.get("PDK_ROOT", ""),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        raise BenchError(f"{properties} is missing")
    board = db.Layout()
    top = board.create_cell("howlo_cells")
    x = 0.0
    for name in ("core", "varactor", "bank"):
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing; run make gds first")
        cell_layout = db.Layout()
        cell_layout.read(path)
        source = cell_layout.top_cell()
        cell = board.create_cell(name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    scratch = os.path.join("build", "layout_plot.gds")
    os.makedirs("build", exist_ok=True)
    board.write(scratch)

    view = lay.LayoutView()
    view.load_layout(scratch)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1400, 700)
    return out


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        plots = {"tuning.png": tuning(plt),
                 "model_error.png": model_error(plt),
                 "startup_ss.png": startup(plt),
                 "tuning_slope.png": tuning_slope(plt),
                 "frontier.png": frontier(plt)}
    except BenchError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    os.makedirs(OUT, exist_ok=True)
    for name, figure in plots.items():
        figure.savefig(os.path.join(OUT, name), dpi=110)
        print(os.path.join(OUT, name))
    try:
        print(layout())
    except BenchError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
