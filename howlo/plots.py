# =============================================================================
# plots.py
# Datasheet plots from a sign-off run's bench files
# =============================================================================

import os
import sys

from howlo.bench import BenchError, read_wrdata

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
                 "startup_ss.png": startup(plt)}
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
