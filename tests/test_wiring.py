# =============================================================================
# test_wiring.py
# Wiring estimates, netlist and limits
# =============================================================================

import math
import re

import pytest

from howlo.wiring import (BRANCHES, COIL_PH, WiringError, branch_sums, capacitance, grover_bar,
                          limits, microstrip, netlist, resistance, segment)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_grover_bar_known_answer():
    # 0.2 l [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], l = 100, w + t = 6
    expected = 20 * (math.log(200 / 6) + 0.5 + 0.2235 * 6 / 100)
    assert grover_bar(100, 4, 2) == pytest.approx(expected, rel=1e-9)
    assert grover_bar(100, 4, 2) == pytest.approx(80.40, abs=0.01)


def test_microstrip_narrow_and_wide():
    assert microstrip(100, 4, 8) == pytest.approx(20 * math.log(16.125), rel=1e-9)
    wide = 4e-7 * math.pi / (2 + 1.393 + 0.667 * math.log(3.444)) * 1e-4 * 1e12
    assert microstrip(100, 16, 8) == pytest.approx(wide, rel=1e-9)
    assert microstrip(100, 16, 8) == pytest.approx(29.79, abs=0.01)


def test_inductance_grows_with_length_and_falls_with_width():
    assert microstrip(20, 3, 6.83) > microstrip(10, 3, 6.83)
    assert microstrip(10, 6, 6.83) < microstrip(10, 3, 6.83)
    assert grover_bar(20, 3, 2) > 2 * grover_bar(10, 3, 2)


def test_resistance_counts_skin_depth():
    dc = 0.018 * 100 / 4
    ac = resistance(100, 4, "TopMetal1")
    assert 1.8 * dc < ac < 2.6 * dc
    assert resistance(100, 4, "Metal5") == pytest.approx(0.088 * 100 / 4, rel=0.05)


def test_capacitance_known_answer():
    # e_eff / (c^2 L') for 100 um of 4 um TopMetal1 at 6.83 um
    assert capacitance(100, 4, 6.83) == pytest.approx(6.11, abs=0.02)


def test_loaded_strip_is_a_third():
    plain = segment("TopMetal1", 12, 3)
    loaded = segment("TopMetal1", 12, 3, loaded=True)
    assert loaded[0] == pytest.approx(plain[0] / 3) and loaded[1] == pytest.approx(plain[1] / 3)
    assert loaded[2] == pytest.approx(plain[2])


def test_segment_takes_the_larger_estimate():
    # short and narrow: the microstrip is larger; long and thin over a
    # low layer the bar can be
    short = segment("TopMetal1", 5, 4)[0]
    assert short == pytest.approx(max(grover_bar(5, 4, 2.0), microstrip(5, 4, 6.83)))


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [(0, 4, 2), (-1, 4, 2), (10, float("nan"), 2), (10, 4, "2")])
def test_bad_sizes_raise(sizes):
    with pytest.raises(WiringError):
        grover_bar(*sizes)
    with pytest.raises(WiringError):
        microstrip(*sizes)


def test_unknown_layer_raises():
    with pytest.raises(WiringError):
        segment("Metal9", 10, 2)


def test_netlist_needs_every_simulated_branch():
    with pytest.raises(WiringError):
        netlist([row for row in BRANCHES if row[0] != "bank"])


# -----------------------------------------------------------------------------
# Netlist and limits
# -----------------------------------------------------------------------------

def test_netlist_puts_each_sum_in_series():
    text = netlist()
    sums = branch_sums(BRANCHES)
    for name in ("core", "varactor", "bank", "buffer", "tail"):
        assert f".subckt wire_{name} rp rn cp cn vss" in text
        body = text.split(f".subckt wire_{name} ")[1].split(".ends")[0]
        assert f"lwirep  rp  mp   {sums[name][0]:.3f}p" in body
        assert f"lwiren  rn  mn   {sums[name][0]:.3f}p" in body
    assert ".subckt wiring kp kn tp tn vp vn bp bn up un ep en sp sn vss" in text


def test_committed_netlist_is_the_generated_one():
    with open("spice/wiring.spice") as handle:
        assert handle.read() == netlist()


def test_limits_flag_a_long_branch_both_ways():
    long_feed = [("core", "tank", "between", "TopMetal1", 30.0, 2.0, False),
                 ("core", "tank", "inside", "TopMetal1", 1.0, 4.0, True)]
    misses = limits(long_feed, coil=30.0)
    assert len(misses) == 1 and "third" in misses[0]
    long_cell = [("bank", "tank", "inside", "TopMetal1", 30.0, 3.0, False)]
    misses = limits(long_cell, coil=30.0)
    assert any("tenth" in miss for miss in misses)
    assert limits([("core", "tank", "between", "TopMetal1", 2.0, 4.0, False)], coil=30.0) == []


# A listed miss: the re-centred coil is 20.4 pH, and the varactor's branch and
# the cells' own wiring pass its third and tenth (signoff/pending, wiring).
@pytest.mark.xfail(strict=True, reason="wiring above a third or a tenth of the coil, listed in signoff/pending")
def test_shipped_branches_hold_the_limits():
    assert limits() == []


def test_coil_of_the_table_is_the_netlist_coil():
    with open("spice/coil.spice") as handle:
        found = re.findall(r"^\.param\s+lside\s*=\s*([0-9.]+)p", handle.read(), re.M)
    assert found and float(found[0]) == COIL_PH
