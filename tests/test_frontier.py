# =============================================================================
# test_frontier.py
# Coverage frontier from block figures, and the tuning slope
# =============================================================================

import math

import numpy as np
import pytest

from howlo.bench import BenchError, tuning_slope
from howlo.frontier import (FrontierError, curve, margin, needed_ratio, on_frontier, ratio,
                            shares)

OMEGA = 2 * math.pi * 70e9


def tank(g_core=-6e-3):
    """Per-side G (S) and C (F) of a tank that the figures below work out by hand."""
    return {"core": (g_core, 50e-15), "varactor": (1e-3, 40e-15), "buffer": (0.5e-3, 10e-15),
            "bank_on": (1.5e-3, 40e-15), "bank_off": (0.2e-3, 30e-15), "coil": (2e-3, -140e-15)}


def test_margin_known_answer():
    # 6 mS over 2 + 1 + 0.5 + 1.5 mS
    assert margin(tank()) == pytest.approx(1.2, rel=1e-12)


def test_margin_with_a_larger_bank():
    # bank doubled: the coil re-centred on 180 fF from 140 fF
    coil = 2e-3 * 180 / 140
    assert margin(tank(), 2.0) == pytest.approx(6e-3 / (coil + 1e-3 + 0.5e-3 + 3e-3), rel=1e-12)
    assert margin(tank(), 2.0) < margin(tank()) < margin(tank(), 0.5)


def test_ratio_known_answer():
    assert ratio(tank()) == pytest.approx(math.sqrt(140 / 130), rel=1e-12)
    assert ratio(tank(), 2.0) == pytest.approx(math.sqrt(180 / 160), rel=1e-12)


def test_shares_and_k():
    figures = shares(tank(), OMEGA)
    assert figures["x_bank_on"] == pytest.approx(40 / 140)
    assert figures["k_core"] == pytest.approx(6e-3 / (OMEGA * 50e-15))
    assert figures["q_coil"] == pytest.approx(OMEGA * 140e-15 / 2e-3)
    assert sum(figures[f"x_{name}"] for name in ("core", "varactor", "bank_on", "buffer")) == pytest.approx(1)


def test_curve_rises_in_ratio_and_falls_in_margin():
    rows = curve(tank(), [0.5, 1.0, 2.0])
    assert [row[1] for row in rows] == sorted(row[1] for row in rows)
    assert [row[2] for row in rows] == sorted((row[2] for row in rows), reverse=True)


def test_on_frontier_takes_the_largest_bank_that_holds():
    scale, held_ratio = on_frontier(tank(), 1.2, scales=[0.5, 0.8, 1.0, 1.2, 2.0])
    assert scale == 1.0 and held_ratio == pytest.approx(ratio(tank()))
    scale, _ = on_frontier(tank(), 1.2, scales=[2.0, 1.2, 1.0, 0.8, 0.5])
    assert scale == 1.0
    with pytest.raises(FrontierError):
        on_frontier(tank(g_core=-1e-3), 1.2, scales=[0.5, 1.0])


def test_needed_ratio_orders_its_edges():
    assert needed_ratio(80e9, 75e9) == pytest.approx(77.5 / 76.5 * 80 / 75)
    assert needed_ratio(75e9, 80e9) < 1.0 < needed_ratio(80e9, 75e9)
    with pytest.raises(FrontierError):
        needed_ratio(-80e9, 75e9)


@pytest.mark.parametrize("edit", [
    lambda t: t.pop("coil"),
    lambda t: t.update(core=(6e-3, 50e-15)),
    lambda t: t.update(bank_on=(1.5e-3, 20e-15)),
    lambda t: t.update(varactor=(-1e-3, 40e-15)),
    lambda t: t.update(buffer=(float("nan"), 10e-15)),
])
def test_bad_blocks_raise(edit):
    blocks = tank()
    edit(blocks)
    with pytest.raises(FrontierError):
        margin(blocks)


# -----------------------------------------------------------------------------
# Tuning slope
# -----------------------------------------------------------------------------

def test_tuning_slope_known_answer():
    vtune = np.linspace(0.2, 1.6, 8)
    f_ss = 70e9 + 2e9 * np.sqrt(vtune)
    middle, slope, worst = tuning_slope(vtune, f_ss)
    assert middle == pytest.approx(0.5 * (vtune[1:] + vtune[:-1]))
    assert slope[0] == pytest.approx(2e9 * (math.sqrt(0.4) - math.sqrt(0.2)) / 0.2)
    assert worst == pytest.approx(slope[-1] / slope[0])


def test_tuning_slope_sign_change_reads_at_or_below_zero():
    vtune = np.array([0.2, 0.6, 1.0, 1.4])
    assert tuning_slope(vtune, np.array([70e9, 71e9, 71.5e9, 71.2e9]))[2] < 0
    assert tuning_slope(vtune, np.array([71.2e9, 71.5e9, 71e9, 70e9]))[2] < 0


@pytest.mark.parametrize("vtune,f_ss", [
    ([0.2, 0.6], [70e9, 71e9]),
    ([0.2, 0.6, 0.4], [70e9, 71e9, 72e9]),
    ([0.2, 0.6, 1.0], [70e9, 71e9]),
    ([0.2, 0.6, 1.0], [70e9, 70e9, 70e9]),
])
def test_tuning_slope_bad_sweep_raises(vtune, f_ss):
    with pytest.raises(BenchError):
        tuning_slope(vtune, f_ss)
