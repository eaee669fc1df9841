# =============================================================================
# frontier.py
# Margin against bank span from block figures
# =============================================================================

import math

import numpy as np

COVERAGE_SPAN = 77.5 / 76.5


class FrontierError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Tank shares
# -----------------------------------------------------------------------------
# Every block is read at the code 15 resonance as a conductance G and a
# capacitance C per side. The coil carries no capacitance, so its loss is
# held at its own Q when the coil is re-centred for a larger bank:
# G_coil = omega C_total / Q_coil.

def check_blocks(blocks):
    for name in ("core", "varactor", "bank_on", "bank_off", "buffer", "coil"):
        if name not in blocks:
            raise FrontierError(f"block figures have no {name}")
        g, c = blocks[name]
        if not (math.isfinite(g) and math.isfinite(c)):
            raise FrontierError(f"{name} figures are not numbers")
    if blocks["core"][0] >= 0:
        raise FrontierError("the core shows no negative conductance")
    if blocks["bank_on"][1] <= blocks["bank_off"][1]:
        raise FrontierError("the bank holds no more capacitance on than off")
    for name in ("varactor", "bank_on", "bank_off", "buffer", "coil"):
        if blocks[name][0] <= 0:
            raise FrontierError(f"{name} shows no loss")


def shares(blocks, omega):
    """Each capacitive block's share of the code 15 tank, its Q, the coil's Q and k."""
    check_blocks(blocks)
    parts = ("core", "varactor", "bank_on", "buffer")
    total = sum(blocks[name][1] for name in parts)
    if total <= 0:
        raise FrontierError("the tank holds no capacitance")
    figures = {f"x_{name}": blocks[name][1] / total for name in parts}
    for name in ("varactor", "bank_on", "buffer"):
        g, c = blocks[name]
        figures[f"q_{name}"] = omega * c / g
    figures["q_coil"] = omega * total / blocks["coil"][0]
    g_core, c_core = blocks["core"]
    figures["k_core"] = -g_core / (omega * c_core)
    return figures


def margin(blocks, scale=1.0):
    """-G_core over the tank's loss with the bank scaled, the coil re-centred."""
    check_blocks(blocks)
    if scale <= 0:
        raise FrontierError("the bank scale must be positive")
    fixed = blocks["core"][1] + blocks["varactor"][1] + blocks["buffer"][1]
    total = fixed + blocks["bank_on"][1]
    coil = blocks["coil"][0] * (fixed + scale * blocks["bank_on"][1]) / total
    loss = coil + blocks["varactor"][0] + blocks["buffer"][0] + scale * blocks["bank_on"][0]
    return -blocks["core"][0] / loss


def ratio(blocks, scale=1.0):
    """f(code 0) / f(code 15) = sqrt(C_15 / C_0) with the bank scaled."""
    check_blocks(blocks)
    if scale <= 0:
        raise FrontierError("the bank scale must be positive")
    fixed = blocks["core"][1] + blocks["varactor"][1] + blocks["buffer"][1]
    return math.sqrt((fixed + scale * blocks["bank_on"][1]) / (fixed + scale * blocks["bank_off"][1]))


def curve(blocks, scales):
    """(bank share at code 15, ratio, margin) along the scales."""
    rows = []
    fixed = blocks["core"][1] + blocks["varactor"][1] + blocks["buffer"][1]
    for scale in scales:
        on = scale * blocks["bank_on"][1]
        rows.append((on / (fixed + on), ratio(blocks, scale), margin(blocks, scale)))
    return rows


def needed_ratio(f0_lo_fast, f0_hi_slow):
    """Code 0 to 15 ratio that lets some code hold 77 GHz +- 0.5 GHz at both ends.

    With the coil centred, the fastest corner's code 15 must reach down to
    76.5 GHz from its code 0 band at vtune = 0.2 V, while the slowest corner's
    code 0 must reach 77.5 GHz at vtune = VDD - 0.2 V.
    """
    for value in (f0_lo_fast, f0_hi_slow):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FrontierError("band edges must be positive numbers")
    return COVERAGE_SPAN * f0_lo_fast / f0_hi_slow


def on_frontier(blocks, floor, scales=None):
    """Largest bank scale whose margin still holds the floor, and its ratio."""
    scales = np.linspace(0.25, 4.0, 376) if scales is None else np.asarray(scales, dtype=float)
    held = [s for s in scales if margin(blocks, s) >= floor]
    if not held:
        raise FrontierError(f"no bank scale holds a margin of {floor}")
    best = max(held)
    return best, ratio(blocks, best)
