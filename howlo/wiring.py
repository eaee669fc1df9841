# =============================================================================
# wiring.py
# Series inductance and resistance of the tank wiring
# =============================================================================

import math
import sys

MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
FREQUENCY = 77e9
PERMITTIVITY = 4.1

# -----------------------------------------------------------------------------
# Metal stack
# -----------------------------------------------------------------------------
# Typical stack of the kit's interconnect technology file (parasitics
# folder): thickness and height of the bottom above the substrate in um,
# sheet resistance in ohm per square.
STACK = {
    "Metal3":    {"thickness": 0.49, "height": 3.43, "sheet": 0.088},
    "Metal4":    {"thickness": 0.49, "height": 4.47, "sheet": 0.088},
    "Metal5":    {"thickness": 0.49, "height": 5.49, "sheet": 0.088},
    "TopMetal1": {"thickness": 2.00, "height": 6.83, "sheet": 0.018},
    "TopMetal2": {"thickness": 3.00, "height": 11.63, "sheet": 0.011},
}


class WiringError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Estimates
# -----------------------------------------------------------------------------

def grover_bar(length, width, thickness):
    """Partial self-inductance in pH of a straight bar (Grover), sizes in um.

    L = 0.2 l [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], in pH for l in um.
    """
    check(length, width, thickness)
    perimeter = width + thickness
    return 0.2 * length * (math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


def microstrip(length, width, height):
    """Quasi-static microstrip inductance in pH (Hammerstad), sizes in um.

    The substrate is taken as the return plane at the layer's height h:
    L' = mu0 / (2 pi) ln(8 h / w + w / (4 h)) for w <= h, and
    L' = mu0 / (w / h + 1.393 + 0.667 ln(w / h + 1.444)) above it.
    """
    check(length, width, height)
    ratio = width / height
    if ratio <= 1:
        per_metre = MU0 / (2 * math.pi) * math.log(8 / ratio + ratio / 4)
    else:
        per_metre = MU0 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))
    return per_metre * length * 1e-6 * 1e12


def capacitance(length, width, height, permittivity=PERMITTIVITY):
    """Microstrip capacitance to the substrate in fF, sizes in um.

    C' = e_eff / (c^2 L'), with L' the microstrip inductance per length and
    e_eff = (er + 1) / 2 + (er - 1) / 2 (1 + 12 h / w)^(-1/2).
    """
    check(length, width, height)
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 / math.sqrt(1 + 12 * height / width)
    inductance = microstrip(length, width, height) * 1e-12
    return effective * (length * 1e-6) ** 2 / (LIGHT**2 * inductance) * 1e15


def resistance(length, width, layer, frequency=FREQUENCY):
    """Series resistance in ohm at the frequency, the skin depth counted."""
    metal = stack(layer)
    check(length, width, metal["thickness"])
    thickness = metal["thickness"]
    resistivity = metal["sheet"] * thickness * 1e-6
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6
    area = width * thickness
    if depth < thickness / 2 and depth < width / 2:
        area = 2 * (width + thickness) * depth - 4 * depth**2
    return metal["sheet"] * thickness * length / area


def check(*sizes):
    if any(not isinstance(size, (int, float)) or not math.isfinite(size) or size <= 0
           for size in sizes):
        raise WiringError(f"sizes must be positive numbers, got {sizes}")


def stack(layer):
    if layer not in STACK:
        raise WiringError(f"no layer {layer!r} in the stack")
    return STACK[layer]


def segment(layer, length, width, loaded=False):
    """(pH, ohm, fF) of one strip: the larger of the two inductance estimates.

    A strip that carries current to devices spread along it counts a third
    of its end-to-end value, the loaded-line rule for a uniform tap.
    """
    metal = stack(layer)
    inductance = max(grover_bar(length, width, metal["thickness"]),
                     microstrip(length, width, metal["height"]))
    ohm = resistance(length, width, layer)
    farad = capacitance(length, width, metal["height"])
    if loaded:
        return inductance / 3, ohm / 3, farad
    return inductance, ohm, farad


# -----------------------------------------------------------------------------
# Branches of the drawn tank
# -----------------------------------------------------------------------------
# Lengths in um per side. "inside" is a cell's own wiring from its port to its
# farthest device, measured on the drawing. "between" is the macro's wire on
# the floorplan around the coil's port, and "across" a route that crosses a
# drawn cell, whose capacitance the cell's extraction already holds. Each
# simulated branch's sum goes in series at the cell's port in
# spice/wiring.spice. The core's emitter paths to C1 and C2 and the
# varactor's collector strap to the axis lie inside the extracted cells and
# are bounded, not put in series.
#
# Floorplan: the coil's feed lines on TopMetal2 end at the port, the seam
# between the core (below) and the bank (above, turned so that its tank pads
# face down). The varactor lies above the bank, also turned, and is reached
# from the port by TopMetal2 strips over the bank. The buffer taps the core's
# tank strip, and the tail legs lie below the core's emitter sheet.

COIL_PH = 20.4

BRANCHES = [
    # name, node pair, part, layer, length, width, loaded
    ("core",       "tank",    "between", "TopMetal1", 2.0,    4.0,   False),
    ("core",       "tank",    "inside",  "TopMetal1", 3.9,    4.68,  False),
    ("core",       "tank",    "inside",  "TopMetal1", 5.975,  4.68,  True),
    ("varactor",   "tank",    "between", "TopMetal2", 16.7,   14.0,  False),
    ("varactor",   "tank",    "inside",  "TopMetal1", 24.51,  25.13, True),
    ("bank",       "tank",    "between", "TopMetal1", 2.0,    4.0,   False),
    ("bank",       "tank",    "inside",  "TopMetal1", 12.95,  7.1,   True),
    ("buffer",     "tank",    "between", "TopMetal1", 8.0,    2.0,   False),
    ("tail",       "emitter", "between", "TopMetal1", 4.0,    10.0,  False),
    ("tail",       "emitter", "across",  "TopMetal1", 9.02,   23.65, False),
    ("emitter_c1", "emitter", "inside",  "Metal5",    5.4,    1.555, True),
    ("emitter_c2", "emitter", "inside",  "TopMetal1", 4.9,    1.72,  True),
    ("collector",  "vtune",   "inside",  "Metal3",    28.125, 23.0,  True),
]

# The second sign-off design's cells, traced from their GDS (about 9.58 pH
# coil), for the record of what its wiring does
BASELINE_COIL_PH = 9.58
BASELINE = [
    ("core",     "tank", "inside",  "TopMetal1", 43.0, 8.0, False),
    ("varactor", "tank", "inside",  "TopMetal1", 157.0, 4.0, True),
    ("bank",     "tank", "inside",  "TopMetal1", 50.0, 3.9, True),
    ("buffer",   "tank", "between", "TopMetal1", 10.0, 2.0, False),
    ("tail",     "emitter", "between", "Metal5", 20.0, 2.0, False),
    ("emitter",  "emitter", "inside", "Metal5", 70.0, 2.5, True),
]

SIMULATED = ("core", "varactor", "bank", "buffer", "tail")


def branch_sums(branches):
    """{name: (pH, ohm, inside pH, between fF)} summed over each branch's strips.

    Only the wire between the cells adds capacitance here, because the
    extraction of a drawn cell already holds its own.
    """
    sums = {}
    for name, _, part, layer, length, width, loaded in branches:
        inductance, ohm, farad = segment(layer, length, width, loaded)
        total, total_r, inside, wire = sums.get(name, (0.0, 0.0, 0.0, 0.0))
        sums[name] = (total + inductance, total_r + ohm,
                      inside + (inductance if part == "inside" else 0.0),
                      wire + (farad if part == "between" else 0.0))
    return sums


# -----------------------------------------------------------------------------
# Netlist and table
# -----------------------------------------------------------------------------

PORTS = {"core": ("tp", "tn"), "varactor": ("vp", "vn"), "bank": ("bp", "bn"),
         "buffer": ("up", "un"), "tail": ("sp", "sn")}
ROOTS = {"core": ("kp", "kn"), "varactor": ("kp", "kn"), "bank": ("kp", "kn"),
         "buffer": ("kp", "kn"), "tail": ("ep", "en")}


def netlist(branches=BRANCHES, source="python3 -m howlo.wiring spice"):
    """spice/wiring.spice: one subcircuit a branch, series L and R a side with
    the wire's capacitance at both ends, and the macro's wiring of them all."""
    sums = branch_sums(branches)
    rule = "* " + "=" * 76
    lines = [rule, "* wiring.spice", "* Series wiring of the tank branches, per side", rule,
             f"* Generated by `{source}` from the branch table",
             "* of howlo/wiring.py. Do not edit by hand."]
    for name in SIMULATED:
        if name not in sums:
            raise WiringError(f"branch {name} has no strip")
        inductance, ohm, _, wire = sums[name]
        lines += ["", f"* {name}: {inductance:.2f} pH, {ohm:.3f} ohm, {wire:.2f} fF a side",
                  f".subckt wire_{name} rp rn cp cn vss"]
        for side in ("p", "n"):
            lines.append(f"lwire{side}  r{side}  m{side}   {inductance:.3f}p")
            lines.append(f"rwire{side}  m{side}  c{side}   {ohm * 1e3:.1f}m")
            if wire > 0:
                lines.append(f"croot{side}  r{side}  vss  {wire / 2:.3f}f")
                lines.append(f"ccell{side}  c{side}  vss  {wire / 2:.3f}f")
        lines.append(f".ends wire_{name}")
    lines += ["", ".subckt wiring kp kn tp tn vp vn bp bn up un ep en sp sn vss"]
    for name in SIMULATED:
        (rp, rn), (cp, cn) = ROOTS[name], PORTS[name]
        lines.append(f"x{name:<9} {rp} {rn} {cp} {cn} vss  wire_{name}")
    lines += [".ends wiring", ""]
    return "\n".join(lines)


def table(branches=BRANCHES, coil=COIL_PH):
    """Markdown rows: branch, part, layer, length, width, pH, ohm."""
    rows = ["| branch | part | layer | length (um) | width (um) | L (pH) | R (ohm) |",
            "|--------|------|-------|-------------|------------|--------|---------|"]
    for name, _, part, layer, length, width, loaded in branches:
        inductance, ohm, _ = segment(layer, length, width, loaded)
        note = ", loaded" if loaded else ""
        rows.append(f"| {name} | {part}{note} | {layer} | {length:g} | {width:g} | "
                    f"{inductance:.2f} | {ohm:.3f} |")
    rows.append("")
    rows.append("| branch | sum (pH) | of the coil | inside the cell (pH) | of the coil |")
    rows.append("|--------|----------|-------------|----------------------|-------------|")
    for name, (inductance, _, inside, _) in branch_sums(branches).items():
        rows.append(f"| {name} | {inductance:.2f} | {inductance / coil:.3f} | "
                    f"{inside:.2f} | {inside / coil:.3f} |")
    return "\n".join(rows)


def limits(branches=BRANCHES, coil=COIL_PH):
    """Branches whose sum passes a third of the coil or whose cell part a tenth."""
    misses = []
    for name, (inductance, _, inside, _) in branch_sums(branches).items():
        if inductance > coil / 3:
            misses.append(f"{name}: {inductance:.2f} pH, above a third of {coil:g} pH")
        if inside > coil / 10:
            misses.append(f"{name}: {inside:.2f} pH inside its cell, above a tenth of {coil:g} pH")
    return misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["spice"]:
        print(netlist(), end="")
    elif argv == ["baseline"]:
        print(netlist(BASELINE, "python3 -m howlo.wiring baseline"), end="")
    elif argv == ["table"]:
        print(table())
    elif argv == ["check"]:
        misses = limits()
        for miss in misses:
            print(miss)
        return 1 if misses else 0
    else:
        print("usage: python -m howlo.wiring {spice,baseline,table,check}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
