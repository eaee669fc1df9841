# =============================================================================
# plots.py
# Datasheet plots from a sign-off run's bench files
# =============================================================================

import os
import sys

from howlo.bench import BenchError, read_admittance, read_codes, read_wrdata, zact_runs

RUN = "build/signoff/howlo/spec"
OUT = "doc/plots"


def folder(bench, corner):
    path = os.path.join(RUN, bench, corner)
    if not os.path.isdir(path):
        raise BenchError(f"{path} is missing; run signoff first")
    return path


def tuning(plt, source):
    """f_ss at both tuning ends against code."""
    codes = read_codes(os.path.join(source, "zact_codes.txt"))
    edges = {end: [] for end in (0, 1)}
    for _, end, _, _, _, f_ss, _ in zact_runs(source):
        edges[end].append(f_ss / 1e9)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.fill_between(codes, edges[0], edges[1], alpha=0.3, label="vtune 0.2 V to VDD - 0.2 V")
    axes.plot(codes, edges[0], "o-", markersize=3)
    axes.plot(codes, edges[1], "o-", markersize=3)
    axes.axhline(77, color="k", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("f_ss (GHz)")
    axes.set_title("Small-signal band per code, cells extracted, tt, 1.62 V", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def impedance(plt, source, code=15):
    """Re and Im of Z_core against f at one code, low tuning end."""
    f, y_core, _ = read_admittance(os.path.join(source, f"zact_{code}_0.txt"))
    z_core = 1 / y_core
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(f / 1e9, z_core.real, label="Re Z_core")
    axes.plot(f / 1e9, z_core.imag, label="Im Z_core")
    axes.set_xlabel("f (GHz)")
    axes.set_ylabel("ohm (differential)")
    axes.set_title(f"Core impedance, code {code}, vtune 0.2 V, cells extracted, tt, 1.62 V",
                   fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def startup(plt, source, code=0):
    """Differential tank voltage from the 1 mV start."""
    t, (vd, *_rest) = read_wrdata(os.path.join(source, f"tran_{code}.txt"), 5)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(t * 1e9, vd, linewidth=0.4)
    axes.set_xlabel("t (ns)")
    axes.set_ylabel("v(tp) - v(tn) (V)")
    axes.set_title(f"Start-up at code {code}, cells extracted, tt", fontsize=9)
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
        plots = {"tuning_tt.png": tuning(plt, folder("zact", "tt_vdd_1.62")),
                 "zcore_tt.png": impedance(plt, folder("zact", "tt_vdd_1.62")),
                 "startup_tt.png": startup(plt, folder("tran", "tt"))}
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
