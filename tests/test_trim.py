# =============================================================================
# test_trim.py
# Band selection tests against a synthetic device
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

import howlo.model
from howlo.model import Model
from howlo.trim import NoBandError, TrimError, fit_scale, main, select

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "params_case.json"
PLAN = Path(__file__).parent / "cases" / "params_plan.json"

# temp, L factor, C offset and the code that the device's own bands pick
DEVICES = [
    (-40.0, 1.12, -2e-15, 7),
    ( 27.0, 1.06,  2e-15, 9),
    (125.0, 1.02, -3e-15, 7),
]


@pytest.fixture(scope="module")
def model():
    return Model.from_file(PLAN)


@pytest.fixture(scope="module")
def device(model):
    return model.scaled(1.06, 2e-15)


def readings(device, temp=27.0, vdd=1.8):
    return (device.frequency(0, vdd / 2, temp, vdd),
            device.frequency(15, vdd / 2, temp, vdd))


def edges(device, code, temp=27.0, vdd=1.8):
    return device.frequency(code, 0.2, temp, vdd), device.frequency(code, vdd - 0.2, temp, vdd)


def best_code(device, temp=27.0, vdd=1.8):
    """Brute-force choice on the device itself."""
    margins = []
    for code in range(16):
        f_lo, f_hi = edges(device, code, temp, vdd)
        margins.append(min(f_hi - 77e9, 77e9 - f_lo))
    best = max(margins)
    return margins.index(best), best


def options(*args):
    return ["--params", str(PLAN), *args]


# -----------------------------------------------------------------------------
# Known devices
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temp, a, b, code", DEVICES)
def test_recovers_scale_and_code(model, temp, a, b, code):
    device = model.scaled(a, b)
    result = select(*readings(device, temp), temp=temp, model=model)
    assert result["l_factor"] == pytest.approx(a, rel=1e-9)
    assert result["c_offset"] == pytest.approx(b, rel=0, abs=1e-20)

    assert best_code(device, temp)[0] == code
    assert result["code"] == code
    assert result["margin_hz"] == pytest.approx(best_code(device, temp)[1], abs=1e3)
    assert result["margin_hz"] > 0.3e9

    f_lo, f_hi = edges(device, code, temp)
    assert result["f_lo_hz"] == pytest.approx(f_lo, abs=1e3)
    assert result["f_hi_hz"] == pytest.approx(f_hi, abs=1e3)
    assert result["f_lo_hz"] < 77e9 < result["f_hi_hz"]
    assert abs(result["check_hz"] - device.frequency(code, 0.9, temp)) < 1e6


@pytest.mark.parametrize("a, b", [(1.04, 0.0), (1.06, -5e-15), (1.08, -9e-15), (1.05, 4e-15)])
def test_other_devices(model, a, b):
    device = model.scaled(a, b)
    result = select(*readings(device), model=model)
    assert result["code"] == best_code(device)[0]
    assert abs(result["check_hz"] - device.frequency(result["code"], 0.9)) < 1e6


def test_fit_scale_at_given_tuning(model):
    device = model.scaled(1.06, 2e-15)
    f0, f15 = device.frequency(0, 0.5, 85.0, 1.7), device.frequency(15, 0.5, 85.0, 1.7)
    a, b = fit_scale(f0, f15, model, 85.0, 1.7, 0.5)
    assert a == pytest.approx(1.06, rel=1e-9)
    assert b == pytest.approx(2e-15, rel=0, abs=1e-20)

    # Taken as mid-supply readings, the varactor's change lands in the offset
    shift = model.varactor_capacitance(0.5, 85.0, 1.7) - model.varactor_capacitance(0.85, 85.0, 1.7)
    a, b = fit_scale(f0, f15, model, 85.0, 1.7)
    assert a == pytest.approx(1.06, rel=1e-9)
    assert b == pytest.approx(2e-15 + shift, rel=0, abs=1e-20)
    assert shift > 0.5e-15


def test_default_model_is_shipped_file(model, device, monkeypatch):
    monkeypatch.setattr(howlo.model, "PARAMS_TYP", PLAN)
    assert select(*readings(device)) == select(*readings(device), model=model)


# -----------------------------------------------------------------------------
# Unequal margins
# -----------------------------------------------------------------------------

def centred(model, code, f_centre):
    """Device with L factor 1.06 whose band at code sits centred on f_centre."""
    def error(b):
        f_lo, f_hi = edges(model.scaled(1.06, b), code)
        return 0.5 * (f_lo + f_hi) - f_centre

    b0, b1 = 0.0, 1e-15
    e0, e1 = error(b0), error(b1)
    for _ in range(20):
        if e1 == 0 or abs(b1 - b0) < 1e-24:
            break
        b0, b1, e0 = b1, b1 - e1 * (b1 - b0) / (e1 - e0), e1
        e1 = error(b1)
    return model.scaled(1.06, b1)


def test_margin_limited_by_low_edge(model):
    # Band centred 30 MHz above the target, so the low edge is the nearer one
    device = centred(model, 9, 77.03e9)
    f_lo, f_hi = edges(device, 9)
    assert 77e9 - f_lo < f_hi - 77e9

    result = select(*readings(device), model=model)
    assert result["code"] == 9
    assert best_code(device)[0] == 9
    assert result["margin_hz"] == pytest.approx(77e9 - f_lo, abs=1e3)


def test_margin_limited_by_high_edge(model):
    device = centred(model, 9, 76.97e9)
    f_lo, f_hi = edges(device, 9)
    assert f_hi - 77e9 < 77e9 - f_lo

    result = select(*readings(device), model=model)
    assert result["code"] == 9
    assert best_code(device)[0] == 9
    assert result["margin_hz"] == pytest.approx(f_hi - 77e9, abs=1e3)


@pytest.mark.parametrize("shift, code", [(+0.1e9, 10), (-0.1e9, 8)])
def test_neighbour_wins_when_band_moves(model, shift, code):
    # Code 9 set 100 MHz off centre loses to the neighbour on the other side
    device = centred(model, 9, 77e9 + shift)
    result = select(*readings(device), model=model)
    assert result["code"] == code
    assert best_code(device)[0] == code


# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

def test_temperature_moves_the_choice(model):
    device = model.scaled(1.02, -3e-15)
    f0, f15 = readings(device, temp=125.0)
    hot = select(f0, f15, temp=125.0, model=model)
    assert hot["code"] == best_code(device, temp=125.0)[0] == 7
    f_lo, f_hi = edges(device, 7, 125.0)
    assert hot["f_lo_hz"] == pytest.approx(f_lo, abs=1e3)
    assert hot["f_hi_hz"] == pytest.approx(f_hi, abs=1e3)

    # Read as if taken at 27 C, the same numbers pick another code
    assert select(f0, f15, model=model)["code"] == 9


@pytest.mark.parametrize("vdd, code", [(1.62, 9), (1.98, 10)])
def test_supply_sets_the_edges(model, vdd, code):
    device = model.scaled(1.06, 1.75e-15)
    result = select(*readings(device, vdd=vdd), vdd=vdd, model=model)
    assert result["code"] == best_code(device, vdd=vdd)[0] == code
    f_lo, f_hi = edges(device, code, vdd=vdd)
    assert result["f_lo_hz"] == pytest.approx(f_lo, abs=1e3)
    assert result["f_hi_hz"] == pytest.approx(f_hi, abs=1e3)
    assert abs(result["check_hz"] - device.frequency(code, vdd / 2, vdd=vdd)) < 1e6


def test_supply_widens_the_band(model, device):
    low = select(*readings(device, vdd=1.62), vdd=1.62, model=model)
    high = select(*readings(device, vdd=1.98), vdd=1.98, model=model)
    assert low["code"] == high["code"] == 9
    assert (high["f_hi_hz"] - high["f_lo_hz"]) - (low["f_hi_hz"] - low["f_lo_hz"]) > 0.05e9


def test_supply_term_of_fixed_part():
    case = Model.from_file(CASE)
    true = case.scaled(1.06, 2e-15)
    f0, f15 = readings(true, vdd=1.98)
    assert select(f0, f15, vdd=1.98, model=case)["c_offset"] == pytest.approx(2e-15, rel=0, abs=1e-20)
    assert select(f0, f15, vdd=1.8, model=case)["c_offset"] != pytest.approx(2e-15, rel=1e-2, abs=0)


# -----------------------------------------------------------------------------
# Impossible readings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("f0, f15", [
    (74e9, 79e9), (78e9, 78e9), (-79e9, 74e9), (79e9, 0.0), (float("nan"), 74e9),
    (float("inf"), 74e9), ("79e9", 74e9), (None, 74e9), (True, 74e9),
    (60e9, 50e9), (110e9, 95e9),
])
def test_impossible_readings_raise(model, f0, f15):
    with pytest.raises(TrimError):
        select(f0, f15, model=model)


def shifted_to(model, f_lo_15):
    """Device whose code 15 band starts at f_lo_15."""
    c = 1 / ((2 * math.pi * f_lo_15) ** 2 * model.params["L"])
    return model.scaled(1.0, c - model.capacitance(15, 0.2, f=f_lo_15))


def test_shifted_device_starts_where_asked(model):
    assert shifted_to(model, 76.7e9).frequency(15, 0.2) == pytest.approx(76.7e9, abs=1e3)


def test_band_just_inside_target(model):
    device = shifted_to(model, 76.7e9)
    result = select(*readings(device), model=model)
    assert result["code"] == 15
    assert result["margin_hz"] == pytest.approx(0.3e9, abs=1e3)


def test_refusal_above_names_code_15(model):
    with pytest.raises(NoBandError, match="no code") as refusal:
        select(*readings(shifted_to(model, 77.3e9)), model=model)
    assert refusal.value.code == 15


def test_refusal_below_names_code_0(model):
    with pytest.raises(NoBandError, match="no code") as refusal:
        select(*readings(model.scaled(1.25, 0.0)), model=model)
    assert refusal.value.code == 0


def test_refusal_through_main(model, capsys):
    f0, f15 = readings(shifted_to(model, 77.3e9))
    assert main(options("--f0", repr(f0), "--f15", repr(f15))) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    message = captured.err.strip()
    assert message.startswith("howlo.trim: no code holds 77 GHz")
    assert "code 15" in message
    assert "\n" not in message and "Traceback" not in message


@pytest.mark.parametrize("temp, vdd", [(float("nan"), 1.8), (27.0, 0.3), (27.0, "1.8"), (600.0, 1.8)])
def test_bad_conditions_raise(model, device, temp, vdd):
    with pytest.raises(TrimError):
        select(*readings(device), temp=temp, vdd=vdd, model=model)


def test_errors_are_value_errors():
    assert issubclass(TrimError, ValueError)
    assert issubclass(NoBandError, TrimError)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "howlo.trim", *args], cwd=ROOT,
                          capture_output=True, text=True)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_cli_prints_figures(model, device):
    f0, f15 = readings(device)
    result = run(*options("--f0", repr(f0), "--f15", repr(f15)))
    assert result.returncode == 0, result.stderr
    lines = printed(result.stdout)
    assert list(lines) == ["code", "check_hz", "f_lo_hz", "f_hi_hz", "margin_hz"]

    expected = select(f0, f15, model=model)
    assert int(lines["code"]) == expected["code"] == 9
    for name in ("check_hz", "f_lo_hz", "f_hi_hz", "margin_hz"):
        assert float(lines[name]) == pytest.approx(expected[name], abs=1.0)


def test_main_uses_shipped_file_by_default(model, device, capsys, monkeypatch):
    monkeypatch.setattr(howlo.model, "PARAMS_TYP", PLAN)
    f0, f15 = readings(device)
    assert main(["--f0", repr(f0), "--f15", repr(f15)]) == 0
    assert printed(capsys.readouterr().out)["code"] == "9"


def test_cli_temperature_changes_code(model, capsys):
    f0, f15 = readings(model.scaled(1.02, -3e-15), temp=125.0)
    assert main(options("--f0", repr(f0), "--f15", repr(f15), "--temp", "125")) == 0
    hot = printed(capsys.readouterr().out)
    assert main(options("--f0", repr(f0), "--f15", repr(f15))) == 0
    room = printed(capsys.readouterr().out)
    assert (hot["code"], room["code"]) == ("7", "9")


def test_cli_supply_changes_code_and_edges(model, capsys):
    device = model.scaled(1.06, 1.75e-15)
    found = {}
    for vdd in ("1.62", "1.98"):
        f0, f15 = readings(device, vdd=float(vdd))
        assert main(options("--f0", repr(f0), "--f15", repr(f15), "--vdd", vdd)) == 0
        found[vdd] = printed(capsys.readouterr().out)
    assert (found["1.62"]["code"], found["1.98"]["code"]) == ("9", "10")
    f_lo, f_hi = edges(device, 10, vdd=1.98)
    assert float(found["1.98"]["f_hi_hz"]) == pytest.approx(f_hi, abs=1e3)
    assert float(found["1.98"]["f_lo_hz"]) == pytest.approx(f_lo, abs=1e3)


def test_cli_takes_conditions_and_params(device):
    f0, f15 = readings(device, temp=85.0, vdd=1.62)
    result = run("--f0", repr(f0), "--f15", repr(f15), "--temp", "85", "--vdd", "1.62",
                 "--params", str(CASE))
    assert result.returncode == 0, result.stderr
    expected = select(f0, f15, temp=85.0, vdd=1.62, model=Model.from_file(CASE))
    assert f"code = {expected['code']}" in result.stdout.splitlines()


@pytest.mark.parametrize("args", [
    ["--f0", "76.5e9", "--f15", "78.5e9"],
    ["--f0", "78e9", "--f15", "78e9"],
    ["--f0", "fast", "--f15", "76.5e9"],
    ["--f0", "78.5e9", "--f15", "76.5GHz"],
    ["--f0", "nan", "--f15", "76.5e9"],
    ["--f0", "78.5e9", "--f15", "inf"],
    ["--f15", "76.5e9"],
    ["--f0", "78.5e9"],
    ["--f0"],
    [],
    ["--f0", "-78.5e9", "--f15", "76.5e9"],
    ["--f0=-78.5e9", "--f15=-76.5e9"],
    ["--f0", "60e9", "--f15", "50e9"],
    ["--f0", "78.5e9", "--f15", "76.5e9", "--temp", "hot"],
    ["--f0", "78.5e9", "--f15", "76.5e9", "--vdd", ""],
])
def test_cli_rejects(args):
    result = run(*options(*args))
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message.startswith("howlo.trim: ")
    assert "\n" not in message


def test_cli_rejects_missing_params():
    result = run("--f0", "78.5e9", "--f15", "76.5e9", "--params", "missing.json")
    assert result.returncode != 0
    assert result.stderr.startswith("howlo.trim: ")


def test_readings_in_reject_list_are_sane(model):
    # The good pair behind the garbled ones must itself pass
    assert select(78.5e9, 76.5e9, model=model)["code"] in range(16)
