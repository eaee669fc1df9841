# =============================================================================
# test_trim.py
# Band selection tests against a synthetic device
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from howlo.measure import band_margin
from howlo.model import Model
from howlo.trim import NoBandError, TrimError, main, select

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "params_case.json"
PLAN = Path(__file__).parent / "cases" / "params_plan.json"
A_TRUE = 1.03
B_TRUE = 3e-15


@pytest.fixture(scope="module")
def model():
    return Model.from_file(PLAN)


@pytest.fixture(scope="module")
def device(model):
    return model.scaled(A_TRUE, B_TRUE)


def readings(device, temp=27.0, vdd=1.8):
    return (device.frequency(0, vdd / 2, temp, vdd),
            device.frequency(15, vdd / 2, temp, vdd))


def best_code(device, temp=27.0, vdd=1.8):
    """Brute-force choice on the device itself."""
    margins = [band_margin(device.frequency(code, 0.2, temp, vdd),
                           device.frequency(code, vdd - 0.2, temp, vdd)) for code in range(16)]
    best = max(margins)
    return margins.index(best), best


# -----------------------------------------------------------------------------
# Selection
# -----------------------------------------------------------------------------

def test_recovers_scale_and_code(model, device):
    result = select(*readings(device), model=model)
    assert result["l_factor"] == pytest.approx(A_TRUE, rel=1e-9)
    assert result["c_offset"] == pytest.approx(B_TRUE, rel=1e-6, abs=0)

    code, margin = best_code(device)
    assert result["code"] == code
    assert result["margin_hz"] == pytest.approx(margin, abs=1e3)
    assert abs(result["check_hz"] - device.frequency(code, 0.9)) < 1e6
    assert result["f_lo_hz"] == pytest.approx(device.frequency(code, 0.2), abs=1e3)
    assert result["f_hi_hz"] == pytest.approx(device.frequency(code, 1.6), abs=1e3)
    assert result["f_lo_hz"] < 77e9 < result["f_hi_hz"]


@pytest.mark.parametrize("a, b", [(0.97, 0.0), (1.0, -6e-15), (1.05, 9e-15), (0.95, -3e-15)])
def test_other_devices(model, a, b):
    device = model.scaled(a, b)
    result = select(*readings(device), model=model)
    assert result["code"] == best_code(device)[0]
    assert abs(result["check_hz"] - device.frequency(result["code"], 0.9)) < 1e6


def test_default_model_is_shipped_file():
    shipped = Model.from_file()
    device = shipped.scaled(A_TRUE, B_TRUE)
    assert select(*readings(device)) == select(*readings(device), model=shipped)


def test_temperature_moves_the_choice(model, device):
    f0, f15 = readings(device, temp=125.0)
    hot = select(f0, f15, temp=125.0, model=model)
    assert hot["code"] == best_code(device, temp=125.0)[0]
    assert hot["f_lo_hz"] == pytest.approx(device.frequency(hot["code"], 0.2, 125.0), abs=1e3)
    assert hot["f_hi_hz"] == pytest.approx(device.frequency(hot["code"], 1.6, 125.0), abs=1e3)

    # Read as if taken at 27 C, the same numbers pick another code
    assert select(f0, f15, model=model)["code"] != hot["code"]


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_supply_sets_the_edges(model, device, vdd):
    result = select(*readings(device, vdd=vdd), vdd=vdd, model=model)
    code = result["code"]
    assert code == best_code(device, vdd=vdd)[0]
    assert result["f_lo_hz"] == pytest.approx(device.frequency(code, 0.2, vdd=vdd), abs=1e3)
    assert result["f_hi_hz"] == pytest.approx(device.frequency(code, vdd - 0.2, vdd=vdd), abs=1e3)
    assert abs(result["check_hz"] - device.frequency(code, vdd / 2, vdd=vdd)) < 1e6


def test_supply_moves_the_choice(model, device):
    low = select(*readings(device, vdd=1.62), vdd=1.62, model=model)
    high = select(*readings(device, vdd=1.98), vdd=1.98, model=model)
    assert (high["f_hi_hz"] - high["f_lo_hz"]) - (low["f_hi_hz"] - low["f_lo_hz"]) > 0.1e9
    assert high["code"] != low["code"]


def test_supply_term_of_fixed_part(device):
    case = Model.from_file(CASE)
    true = case.scaled(A_TRUE, B_TRUE)
    f0, f15 = readings(true, vdd=1.98)
    result = select(f0, f15, vdd=1.98, model=case)
    assert result["c_offset"] == pytest.approx(B_TRUE, rel=1e-6, abs=0)
    assert select(f0, f15, vdd=1.8, model=case)["c_offset"] != pytest.approx(B_TRUE, rel=1e-2, abs=0)


# -----------------------------------------------------------------------------
# Impossible readings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("f0, f15", [
    (74e9, 83e9), (80e9, 80e9), (-83e9, 74e9), (83e9, 0.0), (float("nan"), 74e9),
    (float("inf"), 74e9), ("83e9", 74e9), (None, 74e9), (True, 74e9),
    (60e9, 50e9), (110e9, 95e9),
])
def test_impossible_readings_raise(model, f0, f15):
    with pytest.raises(TrimError):
        select(f0, f15, model=model)


def test_band_that_misses_target_raises(model):
    with pytest.raises(TrimError, match="no code"):
        select(90e9, 89e9, model=model)


def shifted_to(model, f_lo_15):
    """Device whose code 15 band starts at f_lo_15."""
    c = 1 / ((2 * math.pi * f_lo_15) ** 2 * model.params["L"])
    return model.scaled(1.0, c - model.capacitance(15, 0.2))


def test_band_just_inside_target(model):
    device = shifted_to(model, 76.7e9)
    result = select(*readings(device), model=model)
    assert result["code"] == 15
    assert result["margin_hz"] == pytest.approx(0.3e9, abs=1e3)


def test_band_just_short_of_target_raises(model):
    device = shifted_to(model, 77.3e9)
    with pytest.raises(TrimError, match="no code"):
        select(*readings(device), model=model)


def test_refusal_above_names_code_15(model):
    with pytest.raises(NoBandError) as refusal:
        select(*readings(shifted_to(model, 77.3e9)), model=model)
    assert refusal.value.code == 15


def test_refusal_below_names_code_0(model):
    with pytest.raises(NoBandError) as refusal:
        select(*readings(model.scaled(1.25, 0.0)), model=model)
    assert refusal.value.code == 0


@pytest.mark.parametrize("temp, vdd", [(float("nan"), 1.8), (27.0, 0.3), (27.0, "1.8"), (600.0, 1.8)])
def test_bad_conditions_raise(model, device, temp, vdd):
    with pytest.raises(TrimError):
        select(*readings(device), temp=temp, vdd=vdd, model=model)


def test_errors_are_value_errors():
    assert issubclass(TrimError, ValueError)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "howlo.trim", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_figures(device):
    f0, f15 = readings(device)
    result = run("--f0", repr(f0), "--f15", repr(f15))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["code", "check_hz", "f_lo_hz", "f_hi_hz", "margin_hz"]

    expected = select(f0, f15)
    assert int(lines["code"]) == expected["code"]
    for name in ("check_hz", "f_lo_hz", "f_hi_hz", "margin_hz"):
        assert float(lines[name]) == pytest.approx(expected[name], abs=1.0)


def test_cli_takes_conditions_and_params(device):
    f0, f15 = readings(device, temp=125.0, vdd=1.62)
    result = run("--f0", repr(f0), "--f15", repr(f15), "--temp", "125", "--vdd", "1.62",
                 "--params", str(CASE))
    assert result.returncode == 0, result.stderr
    expected = select(f0, f15, temp=125.0, vdd=1.62, model=Model.from_file(CASE))
    assert f"code = {expected['code']}" in result.stdout.splitlines()


def test_main_returns_zero(device, capsys):
    f0, f15 = readings(device)
    assert main(["--f0", repr(f0), "--f15", repr(f15)]) == 0
    assert capsys.readouterr().out.startswith("code = ")


@pytest.mark.parametrize("args", [
    ["--f0", "71.8e9", "--f15", "83.9e9"],
    ["--f0", "80e9", "--f15", "80e9"],
    ["--f0", "fast", "--f15", "71.8e9"],
    ["--f0", "83.9e9", "--f15", "71.8GHz"],
    ["--f15", "71.8e9"],
    ["--f0", "83.9e9"],
    [],
    ["--f0", "-83.9e9", "--f15", "71.8e9"],
    ["--f0=-83.9e9", "--f15=-71.8e9"],
    ["--f0", "60e9", "--f15", "50e9"],
    ["--f0", "83.9e9", "--f15", "71.8e9", "--temp", "hot"],
    ["--f0", "83.9e9", "--f15", "71.8e9", "--params", "missing.json"],
])
def test_cli_rejects(args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message.startswith("howlo.trim: ")
    assert "\n" not in message
