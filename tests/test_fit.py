# =============================================================================
# test_fit.py
# Parameter fit and model bench helper tests
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from howlo import fit
from howlo.bench import BenchError
from howlo.fit import FitError
from howlo.measure import MeasureError
from howlo.model import BOLTZMANN, Model
from howlo.modelbench import loaded_q, noise_factor, read_bias

CASE  = Path(__file__).parent / "cases" / "params_case.json"
TEMPS = (-40.0, 27.0, 125.0)
SWEEP = np.arange(63e9, 91e9 + 1, 2e9)


@pytest.fixture(scope="module")
def case():
    return Model.from_file(CASE)


# -----------------------------------------------------------------------------
# Admittances
# -----------------------------------------------------------------------------

def test_capacitance_of_pure_capacitor():
    y = 1j * 2 * math.pi * SWEEP * 47e-15
    c = fit.capacitance(SWEEP, y)
    assert c == pytest.approx(np.full(SWEEP.size, 47e-15), rel=1e-12, abs=0)

    # A conductance in parallel leaves C alone
    assert fit.capacitance(SWEEP, y + 2e-3) == pytest.approx(c, rel=1e-12, abs=0)


def test_inductive_admittance_reads_negative():
    y = 1 / (1j * 2 * math.pi * SWEEP * 9.6e-12)
    assert np.all(fit.capacitance(SWEEP, y) < 0)


@pytest.mark.parametrize("f, y", [
    (SWEEP, np.ones(SWEEP.size - 1) * 1j), ([], []), ([0.0, 77e9], [1j, 1j]), ([-77e9], [1j]),
])
def test_capacitance_bad_sweep_raises(f, y):
    with pytest.raises(FitError):
        fit.capacitance(f, y)


def test_inductance_of_lossy_coil():
    # y = 1 / (j w L + R) reads as L (1 + 1 / Q^2) with Q = w L / R
    inductance, resistance, f = 9.6e-12, 0.3, 77e9
    q = 2 * math.pi * f * inductance / resistance
    y = 1 / (1j * 2 * math.pi * f * inductance + resistance)
    assert fit.inductance(f, y) == pytest.approx(inductance * (1 + 1 / q**2), rel=1e-12, abs=0)
    assert fit.inductance(f, 1 / (1j * 2 * math.pi * f * inductance)) == pytest.approx(inductance, rel=1e-12, abs=0)


@pytest.mark.parametrize("f, y", [(77e9, 1j * 4.8e-2), (77e9, 0.01 + 0j), (0.0, -1j * 0.2), (-77e9, -1j * 0.2)])
def test_inductance_bad_input_raises(f, y):
    with pytest.raises(FitError):
        fit.inductance(f, y)


def test_at_picks_the_point():
    values = SWEEP / 1e9
    assert fit.at(SWEEP, values, 77e9) == 77.0
    assert fit.at(SWEEP, values, 63e9) == 63.0
    assert fit.at(SWEEP, values, 91e9) == 91.0


@pytest.mark.parametrize("f_point", [76e9, 77.001e9, 93e9, 0.0])
def test_at_missing_point_raises(f_point):
    with pytest.raises(FitError):
        fit.at(SWEEP, SWEEP / 1e9, f_point)


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("c_bc, c_s, f_g", [
    (38e-15, 210e-15, 70e9),
    (25e-15, 150e-15, 95e9),
    (50e-15, 300e-15, 45e9),
])
def test_core_recovers_its_terms(c_bc, c_s, f_g):
    c = c_bc + c_s / (1 + (f_g / SWEEP) ** 2)
    result = fit.core(SWEEP, c, c_bc)
    assert result["c_bc"] == c_bc
    assert result["c_s"] == pytest.approx(c_s, rel=1e-3, abs=0)
    assert result["f_g"] == pytest.approx(f_g, rel=1e-3, abs=0)
    assert result["rms"] < 1e-3 * c_bc


def test_core_with_doubled_base_collector_misfits():
    c = 38e-15 + 210e-15 / (1 + (70e9 / SWEEP) ** 2)
    result = fit.core(SWEEP, c, 76e-15)
    assert result["c_s"] != pytest.approx(210e-15, rel=0.02, abs=0)
    assert result["rms"] > 0.1e-15


def test_core_too_few_points_raises():
    with pytest.raises(FitError):
        fit.core(SWEEP[:2], np.full(2, 100e-15), 38e-15)
    with pytest.raises(FitError):
        fit.core(SWEEP, np.full(SWEEP.size - 1, 100e-15), 38e-15)


def test_core_bad_terms_raise():
    # C that falls with f has no positive series part
    with pytest.raises(FitError):
        fit.core(SWEEP, 38e-15 - 100e-15 / (1 + (70e9 / SWEEP) ** 2), 38e-15)
    with pytest.raises(FitError):
        fit.core(SWEEP, -38e-15 + 210e-15 / (1 + (70e9 / SWEEP) ** 2), -38e-15)


# -----------------------------------------------------------------------------
# Varactor
# -----------------------------------------------------------------------------

def varactor_runs(mc=0.14, cj0=6.6e-15, c_jfix=18e-15, tc_cj0=6e-4, n=8):
    vtunes = np.linspace(0.2, 1.6, 9)
    runs = []
    for temp in TEMPS:
        dt = temp - 27.0
        pc = 0.56 - 0.0021 * dt
        ccpl = 180e-15 * (1 + 2e-5 * dt)
        v_reverse = vtunes - (0.64 - 0.0013 * dt)
        cj = cj0 * (1 + tc_cj0 * dt) * fit.shape(v_reverse, pc, mc) + c_jfix
        runs.append((temp, ccpl, v_reverse, n * cj * ccpl / (cj + ccpl)))
    return runs


def test_shape_by_hand():
    assert fit.shape(0.5, 0.56, 0.14) == pytest.approx((1 + 0.5 / 0.56) ** -0.14, rel=1e-12, abs=0)
    edge = 0.2 ** -0.14
    assert fit.shape(-0.85 * 0.56, 0.56, 0.14) == pytest.approx(edge * (1 + 0.14 * 0.05 / 0.2), rel=1e-12, abs=0)
    assert fit.shape(-3.0, 0.56, 0.14) == pytest.approx(edge * (1 + 0.14 * 0.1 / 0.2), rel=1e-12, abs=0)


@pytest.mark.parametrize("mc, cj0, c_jfix", [(0.14, 6.6e-15, 18e-15), (0.3, 9e-15, 4e-15)])
def test_junction_recovers_units(mc, cj0, c_jfix):
    result = fit.junction(varactor_runs(mc, cj0, c_jfix), 8)
    assert result["mc"] == pytest.approx(mc, abs=1e-6)
    assert result["c_jfix"] == pytest.approx(c_jfix, rel=1e-6, abs=0)
    expected = [cj0 * (1 + 6e-4 * (temp - 27.0)) for temp in TEMPS]
    assert result["cj0"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert result["rms"] < 1e-21


def test_junction_with_wrong_unit_count_misfits():
    # Read as 16 units, each unit holds half the charge and the fit is off
    result = fit.junction(varactor_runs(), 16)
    assert result["cj0"][1] != pytest.approx(6.6e-15, rel=0.05, abs=0)


def test_junction_bad_runs_raise():
    with pytest.raises(FitError):
        fit.junction([], 8)
    temp, ccpl, v_reverse, c_var = varactor_runs()[0]
    with pytest.raises(FitError):
        fit.junction([(temp, ccpl, v_reverse, c_var * 0 + 8 * ccpl)], 8)
    with pytest.raises(FitError):
        fit.junction([(temp, ccpl, v_reverse, -c_var)], 8)


# -----------------------------------------------------------------------------
# Temperature laws
# -----------------------------------------------------------------------------

def test_law_through_three_points():
    temps = [-40.0, 27.0, 125.0]
    value, slope = fit.law(temps, [10 * (1 + 2e-3 * (t - 27.0)) for t in temps])
    assert value == pytest.approx(10.0, rel=1e-12, abs=0)
    assert slope == pytest.approx(2e-3, rel=1e-9, abs=0)

    value, slope = fit.law(temps, [10 * (1 - 2e-3 * (t - 27.0)) for t in temps])
    assert value == pytest.approx(10.0, rel=1e-12, abs=0)
    assert slope == pytest.approx(-2e-3, rel=1e-9, abs=0)


def test_law_off_nominal_points():
    # No point at 27 C, so the value there comes from the line alone
    value, slope = fit.law([-40.0, 85.0], [4.0 * (1 + 5e-4 * -67), 4.0 * (1 + 5e-4 * 58)])
    assert value == pytest.approx(4.0, rel=1e-12, abs=0)
    assert slope == pytest.approx(5e-4, rel=1e-9, abs=0)


@pytest.mark.parametrize("temps, values", [
    ([27.0], [1.0]), ([], []), ([27.0, 27.0], [1.0, 2.0]), ([-40.0, 27.0], [1.0]),
    ([-40.0, 27.0, 125.0], [-1.0, 0.0, 1.0 * 98 / 67]),
])
def test_law_bad_points_raise(temps, values):
    with pytest.raises(FitError):
        fit.law(temps, values)


# -----------------------------------------------------------------------------
# Whole parameter set
# -----------------------------------------------------------------------------

def synthetic_blocks(model, vdd):
    """Block results that a perfect bench would give for model at vdd."""
    p = model.params
    vtunes = list(np.linspace(0.2, vdd - 0.2, 9))
    blocks = {}
    for temp in TEMPS:
        dt = temp - 27.0
        to_supply = 1 + p["kv"] * (vdd - 1.8)
        blocks[temp] = {
            "L":      p["L"],
            "c_wire": p["c_wire"],
            "c_buf":  p["c_buf"] * (1 + p["tc_buf"] * dt) * to_supply,
            "core":   {"c_bc": p["c_bc"] * (1 + p["tc_bc"] * dt) * to_supply,
                       "c_s":  p["c_s"] * (1 + p["tc_s"] * dt),
                       "f_g":  p["f_g"] * (1 + p["tc_fg"] * dt)},
            "vvb":    model.base_bias(temp, vdd),
            "ccpl":   p["ccpl"] * (1 + p["tc_ccpl"] * dt),
            "vtune":  vtunes,
            "c_var":  [model.varactor_capacitance(v, temp, vdd) for v in vtunes],
            "c_off":  model.bank_capacitance(0, temp),
            "dc":     [model.bank_capacitance(2**bit, temp) - model.bank_capacitance(0, temp)
                       for bit in range(4)],
            "n":      p["n"],
        }

    vdd2 = vdd + 0.1
    static = lambda v: (p["c_buf"] + p["c_bc"]) * (1 + p["kv"] * (v - 1.8))
    supply = {"vdd": vdd, "vdd2": vdd2, "static": static(vdd), "static2": static(vdd2),
              "vvb": model.base_bias(27.0, vdd), "vvb2": model.base_bias(27.0, vdd2)}
    return blocks, supply


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_parameters_reproduce_the_model(case, vdd):
    blocks, supply = synthetic_blocks(case, vdd)
    params, quality = fit.parameters(blocks, supply, "synthetic blocks")
    fitted = Model(params)
    assert params["source"] == "synthetic blocks"
    assert quality["varactor_rms"] < 1e-20

    for temp in TEMPS:
        for code in range(16):
            for vtune in (0.2, vdd / 2, vdd - 0.2):
                assert fitted.frequency(code, vtune, temp, vdd) == pytest.approx(
                    case.frequency(code, vtune, temp, vdd), abs=0.01e9)


def test_parameters_keep_signs_and_sizes(case):
    params, _ = fit.parameters(*synthetic_blocks(case, 1.8), "synthetic blocks")
    for name in ("L", "c_wire", "c_buf", "c_bc", "c_s", "f_g", "ccpl", "cj0", "c_off",
                 "dc0", "dc1", "dc2", "dc3", "vvb0"):
        assert params[name] == pytest.approx(case.params[name], rel=1e-6, abs=0), name
    for name in ("tc_buf", "tc_bc", "tc_s", "tc_fg", "tc_ccpl", "tc_cj0", "tc_off", "tc_step",
                 "dvvb_dT", "dvvb_dV", "kv"):
        assert params[name] == pytest.approx(case.params[name], rel=1e-4, abs=0), name
    assert params["mc"] == pytest.approx(0.14, abs=1e-6)
    assert params["c_jfix"] == pytest.approx(18e-15, rel=1e-6, abs=0)


def test_parameters_referred_to_nominal_supply(case):
    # Blocks run at 1.62 V must give the 1.8 V values
    params, _ = fit.parameters(*synthetic_blocks(case, 1.62), "synthetic blocks")
    for name in ("vvb0", "dvvb_dT", "dvvb_dV", "c_buf", "c_bc", "tc_buf", "tc_bc"):
        assert params[name] == pytest.approx(case.params[name], rel=1e-4, abs=0), name
    assert params["kv"] == pytest.approx(0.03, rel=1e-2, abs=0)


def test_parameters_missing_step_raises(case):
    blocks, supply = synthetic_blocks(case, 1.8)
    for temp in TEMPS:
        blocks[temp]["dc"] = blocks[temp]["dc"][:3]
    with pytest.raises(FitError):
        fit.parameters(blocks, supply, "synthetic blocks")


# -----------------------------------------------------------------------------
# Model against the macro
# -----------------------------------------------------------------------------

def frequencies(model, vtune=0.9, temp=27.0, vdd=1.8):
    return {code: model.frequency(code, vtune, temp, vdd) for code in range(16)}


def test_errors_of_model_against_itself(case):
    error, raw = fit.errors(case, frequencies(case), 0.9, 27.0, 1.8)
    assert sorted(error) == list(range(16))
    assert max(abs(value) for value in error.values()) < 1e3
    assert raw < 1e3


def test_errors_scale_out_a_device(case):
    device = case.scaled(1.05, 3e-15)
    error, raw = fit.errors(case, frequencies(device, temp=85.0), 0.9, 85.0, 1.8)
    assert max(abs(value) for value in error.values()) < 1e3
    assert raw == pytest.approx(max(abs(case.frequency(code, 0.9, 85.0) - device.frequency(code, 0.9, 85.0))
                                    for code in range(16)), abs=1e3)
    assert raw > 1e9


@pytest.mark.parametrize("code, shift", [(6, +0.5e9), (9, -0.5e9)])
def test_errors_name_the_moved_code(case, code, shift):
    measured = frequencies(case)
    measured[code] += shift
    error, raw = fit.errors(case, measured, 0.9, 27.0, 1.8)
    worst = max(error, key=lambda k: abs(error[k]))
    assert worst == code
    assert error[code] == pytest.approx(-shift, abs=1e6)
    assert raw == pytest.approx(0.5e9, abs=1e6)
    assert all(abs(error[k]) < 1e3 for k in error if k != code)


@pytest.mark.parametrize("drop", [0, 7, 15])
def test_errors_missing_code_raises(case, drop):
    measured = frequencies(case)
    del measured[drop]
    with pytest.raises(FitError):
        fit.errors(case, measured, 0.9, 27.0, 1.8)


# -----------------------------------------------------------------------------
# Model bench helpers
# -----------------------------------------------------------------------------

def test_read_bias(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("v(vvb) = 6.39e-01\nv(vb) = 1.70e+00\n")
    assert read_bias(str(path)) == pytest.approx(0.639, rel=1e-12, abs=0)

    path.write_text("v(vb) = 1.70e+00\nv(vvb) = 6.39e-01\n")
    assert read_bias(str(path)) == pytest.approx(0.639, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "v(vb) = 1.70e+00\n", "v(vvb) = low\nv(vb) = 1.70e+00\n"])
def test_read_bias_garbled_raises(tmp_path, text):
    path = tmp_path / "bias.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_bias(str(path))


def test_read_bias_missing_raises(tmp_path):
    with pytest.raises(BenchError):
        read_bias(str(tmp_path / "bias.txt"))


def parallel_rlc(inductance=9.6e-12, c=440e-15, g=2e-3):
    # Y = G + j (w C - 1 / (w L)), with the core's -0.6 G split off
    f = np.linspace(50e9, 120e9, 141)
    w = 2 * math.pi * f
    y_tank = g + 1j * (w * c - 1 / (w * inductance))
    y_core = np.full(f.size, -0.6 * g + 0j)
    return f, y_core, y_tank


@pytest.mark.parametrize("c, g", [(440e-15, 2e-3), (360e-15, 4e-3)])
def test_loaded_q_of_parallel_rlc(c, g):
    # f0 = 1 / (2 pi sqrt(L C)) and Q = w0 C / G
    f0 = 1 / (2 * math.pi * math.sqrt(9.6e-12 * c))
    q = 2 * math.pi * f0 * c / g
    f_found, q_found = loaded_q(*parallel_rlc(c=c, g=g))
    assert f_found == pytest.approx(f0, rel=1e-3, abs=0)
    assert q_found == pytest.approx(q, rel=1e-3, abs=0)


def test_loaded_q_without_loss_raises():
    f, y_core, y_tank = parallel_rlc()
    with pytest.raises(BenchError):
        loaded_q(f, y_core, y_tank - 3e-3)


def test_loaded_q_without_resonance_raises():
    f, y_core, _ = parallel_rlc()
    with pytest.raises(MeasureError):
        loaded_q(f, y_core, 2e-3 + 1j * 2 * math.pi * f * 440e-15)


def test_noise_factor_by_hand():
    y = 3e-3 + 4e-3j
    expected = 1e-17 * 25e-6 / (4 * BOLTZMANN * 300.15 * 2e-3)
    assert noise_factor(1e-17, y, 2e-3, 27.0) == pytest.approx(expected, rel=1e-12, abs=0)
    assert expected == pytest.approx(7.5410, rel=1e-4, abs=0)
    assert noise_factor(1e-17, y, 2e-3, 125.0) == pytest.approx(expected * 300.15 / 398.15, rel=1e-12, abs=0)


@pytest.mark.parametrize("s_v, g", [(0.0, 2e-3), (-1e-17, 2e-3), (1e-17, 0.0), (1e-17, -2e-3)])
def test_noise_factor_nonpositive_raises(s_v, g):
    with pytest.raises(BenchError):
        noise_factor(s_v, 3e-3 + 4e-3j, g, 27.0)
