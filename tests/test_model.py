# =============================================================================
# test_model.py
# Frequency model and phase-noise estimate tests
# =============================================================================

import json
import math
from pathlib import Path

import pytest

from howlo.model import Model, ModelError, load_params, phase_noise_dbc

CASE = Path(__file__).parent / "cases" / "params_case.json"
CODES = range(16)


@pytest.fixture(scope="module")
def typical():
    return Model.from_file()


@pytest.fixture(scope="module")
def case():
    return Model.from_file(CASE)


# -----------------------------------------------------------------------------
# Shape
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_frequency_rises_with_vtune(typical, temp):
    for code in CODES:
        f = [typical.frequency(code, vtune, temp, 1.62) for vtune in (0.2, 0.5, 0.81, 1.1, 1.42)]
        assert all(low < high for low, high in zip(f, f[1:]))


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_frequency_falls_with_code(typical, temp):
    f = [typical.frequency(code, 0.9, temp) for code in CODES]
    assert all(high > low for high, low in zip(f, f[1:]))


def test_shipped_set_matches_schematic(typical):
    # f_ss at typical and 1.8 V with core, varactor and bank extracted (zact
    # bench), among the figures that the shipped set was fitted to
    assert typical.frequency(0, 0.2) == pytest.approx(79.44e9, abs=0.3e9)
    assert typical.frequency(0, 1.6) == pytest.approx(80.76e9, abs=0.3e9)
    assert typical.frequency(15, 0.2) == pytest.approx(77.58e9, abs=0.3e9)
    assert typical.frequency(15, 1.6) == pytest.approx(78.82e9, abs=0.3e9)


def test_capacitance_is_sum_of_terms(case):
    total = case.capacitance(11, 0.7, 60.0, 1.9)
    parts = (case.fixed_capacitance(60.0, 1.9)
             + case.bank_capacitance(11, 60.0)
             + case.varactor_capacitance(0.7, 60.0))
    assert total == pytest.approx(parts, rel=1e-12, abs=0)


# -----------------------------------------------------------------------------
# Hand computation
# -----------------------------------------------------------------------------

def test_frequency_by_hand(case):
    # Code 5, vtune 1.2 V, 85 C, 1.7 V with the test set
    c_fixed = 45e-15 * (1 + 2e-4 * 58) * (1 - 0.02 * 0.1)
    pc = 0.56 - 2.1e-3 * 58
    vvb = 0.50 - 1.8e-3 * 58
    cj = 1.25e-15 / (1 + (1.2 - vvb) / pc) ** 0.12 + 0.6e-15
    c_var = 25 * cj * 30e-15 / (cj + 30e-15)
    c_bank = (21e-15 + 1.8e-15 + 4 * 1.8e-15) * (1 + 1e-4 * 58)
    f = 1 / (2 * math.pi * math.sqrt(34e-12 * (c_fixed + c_var + c_bank)))
    assert case.frequency(5, 1.2, 85.0, 1.7) == pytest.approx(f, rel=1e-9)


def test_forward_bias_follows_tangent(case):
    pc = 0.56 + 2.1e-3 * 67
    edge = 1.25e-15 / 0.2 ** 0.12
    slope = 0.12 * edge / 0.2

    # Value and slope carry on past fc pc
    x = -0.85
    assert case.junction_capacitance(x * pc, -40.0) == pytest.approx(
        edge + slope * 0.05 + 0.6e-15, rel=1e-9, abs=0)
    below = case.junction_capacitance(-0.8 * pc * (1 - 1e-9), -40.0)
    above = case.junction_capacitance(-0.8 * pc * (1 + 1e-9), -40.0)
    assert below == pytest.approx(above, rel=1e-8, abs=0)

    # Held at 0.9 pc beyond that
    clamp = edge + slope * 0.1 + 0.6e-15
    assert case.junction_capacitance(-0.9 * pc, -40.0) == pytest.approx(clamp, rel=1e-9, abs=0)
    assert case.junction_capacitance(-2.0 * pc, -40.0) == pytest.approx(clamp, rel=1e-9, abs=0)


def test_supply_moves_fixed_part(case, typical):
    assert case.fixed_capacitance(27.0, 1.98) == pytest.approx(45e-15 * (1 + 0.02 * 0.18), rel=1e-12, abs=0)
    assert typical.fixed_capacitance(27.0, 1.98) == typical.fixed_capacitance(27.0, 1.62)


# -----------------------------------------------------------------------------
# Scaling
# -----------------------------------------------------------------------------

def test_scaled_inductance(case):
    scaled = case.scaled(1.21, 0.0)
    assert scaled.frequency(3, 0.9) == pytest.approx(case.frequency(3, 0.9) / 1.1, rel=1e-12)


def test_scaled_offset(case):
    scaled = case.scaled(1.0, 3e-15)
    assert scaled.capacitance(9, 1.3, 100.0) == pytest.approx(case.capacitance(9, 1.3, 100.0) + 3e-15,
                                                               rel=1e-12, abs=0)
    assert case.c_offset == 0.0
    assert case.params["L"] == 34e-12


def test_scaled_twice_compounds(case):
    twice = case.scaled(1.02, 1e-15).scaled(1.03, 2e-15)
    once = case.scaled(1.02 * 1.03, 3e-15)
    assert twice.frequency(7, 0.9) == pytest.approx(once.frequency(7, 0.9), rel=1e-12)


@pytest.mark.parametrize("l_factor, c_offset", [(0.0, 0.0), (-1.0, 0.0), ("1", 0.0), (1.0, None)])
def test_bad_scaling_raises(case, l_factor, c_offset):
    with pytest.raises(ModelError):
        case.scaled(l_factor, c_offset)


@pytest.mark.parametrize("code", [-1, 16, 2.0, "3", True, None])
def test_bad_code_raises(case, code):
    with pytest.raises(ModelError):
        case.frequency(code, 0.9)


@pytest.mark.parametrize("vtune, temp, vdd", [
    (float("nan"), 27.0, 1.8), ("0.9", 27.0, 1.8), (0.9, None, 1.8), (0.9, 27.0, float("inf")),
    (0.9, 400.0, 1.8),
])
def test_bad_operating_point_raises(case, vtune, temp, vdd):
    with pytest.raises(ModelError):
        case.frequency(4, vtune, temp, vdd)


def test_offset_that_empties_tank_raises(case):
    with pytest.raises(ModelError):
        case.scaled(1.0, -1e-12).frequency(0, 0.9)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def test_shipped_parameters_load():
    params = load_params()
    assert isinstance(params["source"], str)
    assert params["L"] > 0


def edited(change):
    params = json.loads(CASE.read_text())
    change(params)
    return json.dumps(params)


GARBLED = {
    "empty":        "",
    "not json":     "L = 34e-12",
    "truncated":    CASE.read_text()[:200],
    "list":         "[34e-12, 45e-15]",
    "no source":    edited(lambda p: p.pop("source")),
    "source number": edited(lambda p: p.update(source=1)),
    "missing":      edited(lambda p: p.pop("Cj0")),
    "unknown":      edited(lambda p: p.update(Cj1=1e-15)),
    "text value":   edited(lambda p: p.update(L="34p")),
    "bool value":   edited(lambda p: p.update(n=True)),
    "null value":   edited(lambda p: p.update(mc=None)),
    "nan value":    edited(lambda p: p.update(pc0=float("nan"))),
    "negative L":   edited(lambda p: p.update(L=-34e-12)),
    "zero coupling": edited(lambda p: p.update(Ccpl=0.0)),
    "negative mc":  edited(lambda p: p.update(mc=-0.12)),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_parameter_file_raises(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        Model.from_file(path)


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ModelError):
        Model.from_file(tmp_path / "none.json")


def test_errors_are_value_errors():
    assert issubclass(ModelError, ValueError)


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def test_leeson_by_hand():
    floor = 2 * 10 * 1.380649e-23 * 300.15 / 1e-3
    shaping = 1 + (77e9 / (2 * 6 * 1e6)) ** 2
    expected = 10 * math.log10(floor * shaping)
    assert phase_noise_dbc(1e6, 77e9, 6, 10, 1e-3, 27.0) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-84.67, abs=0.01)


def test_leeson_slopes():
    base = phase_noise_dbc(1e6, 77e9, 6, 10, 1e-3, 27.0)
    assert phase_noise_dbc(1e7, 77e9, 6, 10, 1e-3, 27.0) == pytest.approx(base - 20, abs=0.01)
    assert phase_noise_dbc(1e6, 77e9, 12, 10, 1e-3, 27.0) == pytest.approx(base - 6.02, abs=0.01)
    assert phase_noise_dbc(1e6, 77e9, 6, 10, 2e-3, 27.0) == pytest.approx(base - 3.01, abs=0.01)
    assert phase_noise_dbc(1e12, 77e9, 6, 10, 1e-3, 27.0) == pytest.approx(
        10 * math.log10(2 * 10 * 1.380649e-23 * 300.15 / 1e-3), abs=0.01)


@pytest.mark.parametrize("args", [
    (0.0, 77e9, 6, 10, 1e-3, 27.0), (1e6, -77e9, 6, 10, 1e-3, 27.0), (1e6, 77e9, 0, 10, 1e-3, 27.0),
    (1e6, 77e9, 6, 10, 0.0, 27.0), (1e6, 77e9, 6, 10, 1e-3, -300.0), ("1e6", 77e9, 6, 10, 1e-3, 27.0),
    (1e6, 77e9, 6, float("nan"), 1e-3, 27.0), (None, 77e9, 6, 10, 1e-3, 27.0),
])
def test_leeson_bad_input_raises(args):
    with pytest.raises(ModelError):
        phase_noise_dbc(*args)
