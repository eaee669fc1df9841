# =============================================================================
# test_model.py
# Frequency model and phase-noise estimate tests
# =============================================================================

import json
import math
from pathlib import Path

import pytest

from howlo.model import Model, ModelError, load_params, phase_noise_dbc

CASE  = Path(__file__).parent / "cases" / "params_case.json"
CODES = range(16)
TEMPS = (-40.0, 27.0, 125.0)


@pytest.fixture(scope="module")
def case():
    return Model.from_file(CASE)


def changed(**values):
    params = json.loads(CASE.read_text())
    params.update(values)
    return Model(params)


def resonance(inductance, c):
    return 1 / (2 * math.pi * math.sqrt(inductance * c))


# -----------------------------------------------------------------------------
# Shape
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_frequency_rises_with_vtune(case, temp, vdd):
    vtunes = [0.2 + k * (vdd - 0.4) / 4 for k in range(5)]
    for code in CODES:
        f = [case.frequency(code, vtune, temp, vdd) for vtune in vtunes]
        assert all(low < high for low, high in zip(f, f[1:]))


@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("vtune", [0.2, 0.9, 1.6])
def test_frequency_falls_with_code(case, temp, vtune):
    f = [case.frequency(code, vtune, temp) for code in CODES]
    assert all(high > low for high, low in zip(f, f[1:]))


def test_frequency_falls_with_temperature(case):
    for code in (0, 8, 15):
        f = [case.frequency(code, 0.9, temp) for temp in TEMPS]
        assert f[0] > f[1] > f[2]


def test_capacitance_is_sum_of_terms(case):
    total = case.capacitance(11, 0.7, 60.0, 1.9, 76e9)
    parts = (case.fixed_capacitance(76e9, 60.0, 1.9)
             + case.bank_capacitance(11, 60.0)
             + case.varactor_capacitance(0.7, 60.0, 1.9))
    assert total == pytest.approx(parts, rel=1e-12, abs=0)


def test_capacitance_defaults_to_own_frequency(case):
    f = case.frequency(11, 0.7, 60.0, 1.9)
    assert case.capacitance(11, 0.7, 60.0, 1.9) == pytest.approx(
        case.capacitance(11, 0.7, 60.0, 1.9, f), rel=1e-12, abs=0)
    assert case.capacitance(11, 0.7, 60.0, 1.9, 60e9) < case.capacitance(11, 0.7, 60.0, 1.9, 90e9)


def test_core_falls_with_frequency_by_hand(case):
    # c_s / (1 + (f_g / f)^2), so half of c_s at f = f_g
    assert case.core_capacitance(70e9) == pytest.approx(105e-15, rel=1e-12, abs=0)
    assert case.core_capacitance(140e9) == pytest.approx(210e-15 / 1.25, rel=1e-12, abs=0)
    assert case.core_capacitance(35e9) == pytest.approx(210e-15 / 5, rel=1e-12, abs=0)


# -----------------------------------------------------------------------------
# Hand computation
# -----------------------------------------------------------------------------

def test_frequency_by_hand(case):
    # Code 5 (bits 0 and 2), vtune 1.2 V, 85 C, 1.7 V with the test set
    dt, dv = 58.0, -0.1
    c_wire   = 9e-15
    c_static = (9e-15 * (1 + 1e-4 * dt) + 38e-15 * (1 + 4e-4 * dt)) * (1 + 0.03 * dv)
    c_s      = 210e-15 * (1 + 3e-4 * dt)
    f_g      = 70e9 * (1 - 1.5e-3 * dt)

    pc   = 0.56 - 0.0021 * dt
    vvb  = 0.64 - 0.0013 * dt - 0.001 * dv
    cj   = 6.6e-15 * (1 + 6e-4 * dt) / (1 + (1.2 - vvb) / pc) ** 0.14 + 18e-15
    ccpl = 180e-15 * (1 + 2e-5 * dt)
    c_var = 8 * cj * ccpl / (cj + ccpl)

    c_bank = 58e-15 * (1 + 5e-5 * dt) + (1.5e-15 + 6e-15) * (1 + 2e-4 * dt)

    # f = 1 / (2 pi sqrt(L C(f))) with C(f) = c_wire + c_static + c_s / (1 + (f_g / f)^2)
    #     + c_var + c_bank, solved by repeated substitution from 77 GHz
    def c_total(f):
        return c_wire + c_static + c_s / (1 + (f_g / f) ** 2) + c_var + c_bank

    f = 77e9
    for _ in range(100):
        f = resonance(9.6e-12, c_total(f))

    result = case.frequency(5, 1.2, 85.0, 1.7)
    assert result == pytest.approx(resonance(9.6e-12, c_total(result)), rel=1e-9)
    assert result == pytest.approx(resonance(9.6e-12, case.capacitance(5, 1.2, 85.0, 1.7, result)),
                                   rel=1e-9)
    assert result == pytest.approx(f, rel=1e-9)
    assert result == pytest.approx(79.1261e9, abs=1e6)


def test_frequency_solves_its_own_equation(case):
    for code, vtune, temp, vdd in [(0, 0.2, -40.0, 1.62), (15, 1.6, 125.0, 1.98), (9, 0.9, 27.0, 1.8)]:
        f = case.frequency(code, vtune, temp, vdd)
        assert f == pytest.approx(resonance(9.6e-12, case.capacitance(code, vtune, temp, vdd, f)),
                                  rel=1e-9)


def test_unbiased_junction_by_hand(case):
    assert case.junction_capacitance(0.5) == pytest.approx(
        6.6e-15 / (1 + 0.5 / 0.56) ** 0.14 + 18e-15, rel=1e-12, abs=0)
    assert case.junction_capacitance(0.0) == pytest.approx(24.6e-15, rel=1e-12, abs=0)


def test_forward_bias_follows_tangent(case):
    # -40 C: pc and cj0 at their cold values
    pc = 0.56 + 0.0021 * 67
    cj0 = 6.6e-15 * (1 - 6e-4 * 67)
    edge = cj0 / 0.2 ** 0.14
    slope = 0.14 * edge / 0.2

    # Value and slope carry on past fc pc
    assert case.junction_capacitance(-0.85 * pc, -40.0) == pytest.approx(
        edge + slope * 0.05 + 18e-15, rel=1e-9, abs=0)
    below = case.junction_capacitance(-0.8 * pc * (1 - 1e-9), -40.0)
    above = case.junction_capacitance(-0.8 * pc * (1 + 1e-9), -40.0)
    assert below == pytest.approx(above, rel=1e-8, abs=0)

    # Held at 0.9 pc beyond that
    clamp = edge + slope * 0.1 + 18e-15
    assert case.junction_capacitance(-0.9 * pc, -40.0) == pytest.approx(clamp, rel=1e-9, abs=0)
    assert case.junction_capacitance(-2.0 * pc, -40.0) == pytest.approx(clamp, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Supply
# -----------------------------------------------------------------------------

def test_supply_moves_buffer_and_base_collector_only(case):
    nominal = case.fixed_capacitance(77e9, 27.0, 1.8)
    assert nominal == pytest.approx(9e-15 + 47e-15 + case.core_capacitance(77e9), rel=1e-12, abs=0)
    assert case.fixed_capacitance(77e9, 27.0, 1.98) == pytest.approx(
        nominal + 47e-15 * 0.03 * 0.18, rel=1e-12, abs=0)
    assert case.fixed_capacitance(77e9, 27.0, 1.62) == pytest.approx(
        nominal - 47e-15 * 0.03 * 0.18, rel=1e-12, abs=0)

    # kv acts on the static part at its own temperature
    hot = 9e-15 * (1 + 1e-4 * 58) + 38e-15 * (1 + 4e-4 * 58)
    assert (case.fixed_capacitance(77e9, 85.0, 1.98) - case.fixed_capacitance(77e9, 85.0, 1.8)
            == pytest.approx(hot * 0.03 * 0.18, rel=1e-9, abs=0))

    flat = changed(kv=0.0)
    assert flat.fixed_capacitance(77e9, 27.0, 1.98) == flat.fixed_capacitance(77e9, 27.0, 1.62)


def test_supply_moves_varactor_through_its_bias(case):
    assert case.base_bias(27.0, 1.98) == pytest.approx(0.64 - 0.001 * 0.18, rel=1e-12)
    assert case.base_bias(27.0, 1.62) == pytest.approx(0.64 + 0.001 * 0.18, rel=1e-12)

    # vvb falls as vdd rises, so the same vtune reverse-biases the junction further
    for vtune in (0.2, 0.9, 1.6):
        high = case.varactor_capacitance(vtune, 27.0, 1.98)
        assert high == pytest.approx(case.varactor_capacitance(vtune + 0.00018, 27.0, 1.8), rel=1e-12, abs=0)
        assert high < case.varactor_capacitance(vtune, 27.0, 1.8)

    flat = changed(dvvb_dV=0.0)
    assert flat.varactor_capacitance(0.9, 27.0, 1.98) == flat.varactor_capacitance(0.9, 27.0, 1.62)


# -----------------------------------------------------------------------------
# Temperature
# -----------------------------------------------------------------------------

def terms(model, temp):
    static = model.fixed_capacitance(77e9, temp) - model.core_capacitance(77e9, temp)
    return {
        "static":   static,
        "core":     model.core_capacitance(77e9, temp),
        "varactor": model.varactor_capacitance(0.9, temp),
        "bank":     model.bank_capacitance(0, temp),
        "steps":    model.bank_capacitance(15, temp) - model.bank_capacitance(0, temp),
    }


# name, the term it moves, sign of that move when hot
TEMPERATURE_TERMS = [
    ("tc_buf",  "static",   +1),
    ("tc_bc",   "static",   +1),
    ("tc_s",    "core",     +1),
    ("tc_fg",   "core",     +1),
    ("tc_ccpl", "varactor", +1),
    ("tc_cj0",  "varactor", +1),
    ("dpc_dT",  "varactor", -1),
    ("dvvb_dT", "varactor", -1),
    ("tc_off",  "bank",     +1),
    ("tc_step", "steps",    +1),
]


@pytest.mark.parametrize("name, term, sign", TEMPERATURE_TERMS, ids=[row[0] for row in TEMPERATURE_TERMS])
def test_each_temperature_law_moves_its_own_term(case, name, term, sign):
    flat = changed(**{name: 0.0})
    assert terms(case, 27.0) == terms(flat, 27.0)
    for temp, hot in ((85.0, 1), (-40.0, -1)):
        full, without = terms(case, temp), terms(flat, temp)
        for other in full:
            if other == term:
                assert math.copysign(1, full[other] - without[other]) == sign * hot
                assert abs(full[other] - without[other]) > 1e-4 * full[other]
            else:
                assert full[other] == pytest.approx(without[other], rel=1e-12, abs=0)


def test_temperature_laws_by_hand(case):
    hot = terms(case, 85.0)
    assert hot["static"] == pytest.approx(9e-15 + 9e-15 * (1 + 1e-4 * 58) + 38e-15 * (1 + 4e-4 * 58),
                                          rel=1e-12, abs=0)
    f_g = 70e9 * (1 - 1.5e-3 * 58)
    assert hot["core"] == pytest.approx(210e-15 * (1 + 3e-4 * 58) / (1 + (f_g / 77e9) ** 2), rel=1e-12, abs=0)
    assert hot["bank"] == pytest.approx(58e-15 * (1 + 5e-5 * 58), rel=1e-12, abs=0)
    assert hot["steps"] == pytest.approx(22.5e-15 * (1 + 2e-4 * 58), rel=1e-12, abs=0)
    assert case.base_bias(85.0) == pytest.approx(0.64 - 0.0013 * 58, rel=1e-12)


# -----------------------------------------------------------------------------
# Scaling
# -----------------------------------------------------------------------------

def test_scaled_inductance(case):
    scaled = case.scaled(1.21, 0.0)
    f = scaled.frequency(3, 0.9)
    assert f == pytest.approx(resonance(1.21 * 9.6e-12, case.capacitance(3, 0.9, f=f)), rel=1e-9)

    # The core's share falls with the lower frequency, so f drops by less than 1.1
    assert f > case.frequency(3, 0.9) / 1.1 * 1.005
    assert f == pytest.approx(73.8264e9, abs=1e6)


def test_scaled_offset(case):
    scaled = case.scaled(1.0, 3e-15)
    assert scaled.capacitance(9, 1.3, 100.0, 1.8, 77e9) == pytest.approx(
        case.capacitance(9, 1.3, 100.0, 1.8, 77e9) + 3e-15, rel=1e-12, abs=0)
    assert scaled.frequency(9, 1.3) < case.frequency(9, 1.3)
    assert case.c_offset == 0.0
    assert case.params["L"] == 9.6e-12


def test_scaled_twice_compounds(case):
    twice = case.scaled(1.02, 1e-15).scaled(1.03, 2e-15)
    once = case.scaled(1.02 * 1.03, 3e-15)
    assert twice.frequency(7, 0.9) == pytest.approx(once.frequency(7, 0.9), rel=1e-12)


@pytest.mark.parametrize("l_factor, c_offset", [(0.0, 0.0), (-1.0, 0.0), ("1", 0.0), (1.0, None),
                                                (float("nan"), 0.0), (1.0, float("inf"))])
def test_bad_scaling_raises(case, l_factor, c_offset):
    with pytest.raises(ModelError):
        case.scaled(l_factor, c_offset)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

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


@pytest.mark.parametrize("f", [0.0, -77e9, float("nan"), "77e9"])
def test_bad_frequency_raises(case, f):
    with pytest.raises(ModelError):
        case.capacitance(4, 0.9, 27.0, 1.8, f)


def test_offset_that_empties_tank_raises(case):
    with pytest.raises(ModelError):
        case.scaled(1.0, -1e-12).frequency(0, 0.9)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def test_shipped_parameters_load():
    params = load_params()
    assert "howlo.sims model" in params["source"]


def test_case_file_loads(case):
    assert case.params["source"].startswith("fixed test set")
    assert case.params["dc3"] == 12e-15


def edited(change):
    params = json.loads(CASE.read_text())
    change(params)
    return json.dumps(params)


OLD_SET = json.dumps({
    "source": "first-cut names", "L": 34e-12, "c_fixed0": 45e-15, "tc_fixed": 2e-4, "kv": 0.02,
    "n": 25, "Cj0": 1.25e-15, "Cfix_junction": 0.6e-15, "mc": 0.12, "pc0": 0.56, "dpc_dT": -2.1e-3,
    "Ccpl": 30e-15, "vvb0": 0.50, "dvvb_dT": -1.8e-3, "dC_lsb": 1.8e-15, "c_bank_off": 21e-15,
    "tc_bank": 1e-4,
})

GARBLED = {
    "empty":          "",
    "not json":       "L = 9.6e-12",
    "truncated":      CASE.read_text()[:200],
    "list":           "[9.6e-12, 9e-15]",
    "old names":      OLD_SET,
    "no source":      edited(lambda p: p.pop("source")),
    "source number":  edited(lambda p: p.update(source=1)),
    "blank source":   edited(lambda p: p.update(source="  ")),
    "missing cj0":    edited(lambda p: p.pop("cj0")),
    "missing tc_fg":  edited(lambda p: p.pop("tc_fg")),
    "unknown":        edited(lambda p: p.update(Cj0=6.6e-15)),
    "text value":     edited(lambda p: p.update(L="9.6p")),
    "bool value":     edited(lambda p: p.update(n=True)),
    "null value":     edited(lambda p: p.update(mc=None)),
    "nan value":      edited(lambda p: p.update(pc0=float("nan"))),
    "negative L":     edited(lambda p: p.update(L=-9.6e-12)),
    "zero coupling":  edited(lambda p: p.update(ccpl=0.0)),
    "zero step":      edited(lambda p: p.update(dc2=0.0)),
    "negative mc":    edited(lambda p: p.update(mc=-0.14)),
    "negative wire":  edited(lambda p: p.update(c_wire=-9e-15)),
    "negative f_g":   edited(lambda p: p.update(f_g=-70e9)),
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
