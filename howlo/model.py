# =============================================================================
# model.py
# Tank frequency model and phase-noise estimate
# =============================================================================

import copy
import json
import math
import numbers
from pathlib import Path

PARAMS_TYP = Path(__file__).with_name("params_typ.json")

BITS      = 4
T_NOMINAL = 27.0
VDD_NOM   = 1.8
FC        = 0.8
X_CLAMP   = -0.9
BOLTZMANN = 1.380649e-23

NAMES = (
    "L", "c_fixed0", "tc_fixed", "kv",
    "n", "Cj0", "Cfix_junction", "mc", "pc0", "dpc_dT", "Ccpl", "vvb0", "dvvb_dT",
    "dC_lsb", "c_bank_off", "tc_bank",
)
POSITIVE    = ("L", "c_fixed0", "n", "Cj0", "Ccpl", "pc0", "dC_lsb")
NONNEGATIVE = ("Cfix_junction", "mc", "c_bank_off")


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, got {value}")
    return value


def check_params(params):
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be a JSON object, got {type(params).__name__}")
    if not isinstance(params.get("source"), str) or not params["source"].strip():
        raise ModelError("parameters have no 'source' string")

    missing = [name for name in NAMES if name not in params]
    unknown = [name for name in params if name not in NAMES and name != "source"]
    if missing:
        raise ModelError(f"parameters miss {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameters {', '.join(unknown)}")

    checked = {"source": params["source"]}
    for name in NAMES:
        checked[name] = _real(params[name], name)
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ModelError(f"{name} must be positive, got {checked[name]}")
    for name in NONNEGATIVE:
        if checked[name] < 0:
            raise ModelError(f"{name} must not be negative, got {checked[name]}")
    return checked


def load_params(path=None):
    path = Path(path) if path is not None else PARAMS_TYP
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    try:
        return check_params(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

class Model:
    """f = 1 / (2 pi sqrt(L C)) per side of the differential tank.

    C = C_fixed(T, vdd) + C_bank_off(T) + C_var(vtune, T) + sum of dC_i(T)
    over the set bits of the code.
    """

    def __init__(self, params, c_offset=0.0):
        self.params = check_params(params)
        self.c_offset = _real(c_offset, "c_offset")

    @classmethod
    def from_file(cls, path=None):
        return cls(load_params(path))

    def scaled(self, l_factor, c_offset):
        """Copy with L multiplied by l_factor and c_offset added to C_fixed."""
        l_factor = _real(l_factor, "l_factor")
        if l_factor <= 0:
            raise ModelError(f"l_factor must be positive, got {l_factor}")
        params = copy.deepcopy(self.params)
        params["L"] *= l_factor
        return Model(params, self.c_offset + _real(c_offset, "c_offset"))

    # Capacitance terms

    def fixed_capacitance(self, temp=T_NOMINAL, vdd=VDD_NOM):
        p = self.params
        dt = _real(temp, "temp") - T_NOMINAL
        dv = _real(vdd, "vdd") - VDD_NOM
        return p["c_fixed0"] * (1 + p["tc_fixed"] * dt) * (1 + p["kv"] * dv) + self.c_offset

    def junction_capacitance(self, v_reverse, temp=T_NOMINAL):
        p = self.params
        dt = _real(temp, "temp") - T_NOMINAL
        pc = p["pc0"] + p["dpc_dT"] * dt
        if pc <= 0:
            raise ModelError(f"built-in voltage {pc:.3g} V at {temp} C is not positive")

        # Forward bias past fc pc follows the tangent, as in SPICE, and stops at 0.9 pc
        x = max(_real(v_reverse, "v_reverse") / pc, X_CLAMP)
        if x >= -FC:
            cj = p["Cj0"] / (1 + x) ** p["mc"]
        else:
            cj = p["Cj0"] / (1 - FC) ** p["mc"] * (1 + p["mc"] * (-x - FC) / (1 - FC))
        return cj + p["Cfix_junction"]

    def varactor_capacitance(self, vtune, temp=T_NOMINAL):
        p = self.params
        dt = _real(temp, "temp") - T_NOMINAL
        vvb = p["vvb0"] + p["dvvb_dT"] * dt
        cj = self.junction_capacitance(_real(vtune, "vtune") - vvb, temp)
        return p["n"] * (cj * p["Ccpl"] / (cj + p["Ccpl"]))

    def bank_capacitance(self, code, temp=T_NOMINAL):
        p = self.params
        code = _code(code)
        scale = 1 + p["tc_bank"] * (_real(temp, "temp") - T_NOMINAL)
        steps = sum(2**i * p["dC_lsb"] for i in range(BITS) if code >> i & 1)
        return (p["c_bank_off"] + steps) * scale

    # Tank

    def capacitance(self, code, vtune, temp=T_NOMINAL, vdd=VDD_NOM):
        c = (self.fixed_capacitance(temp, vdd)
             + self.bank_capacitance(code, temp)
             + self.varactor_capacitance(vtune, temp))
        if c <= 0:
            raise ModelError(f"tank capacitance {c:.3g} F is not positive")
        return c

    def frequency(self, code, vtune, temp=T_NOMINAL, vdd=VDD_NOM):
        c = self.capacitance(code, vtune, temp, vdd)
        return 1 / (2 * math.pi * math.sqrt(self.params["L"] * c))


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ModelError(f"code must be an integer, got {code!r}")
    if not 0 <= code < 2**BITS:
        raise ModelError(f"code must lie in 0 to {2**BITS - 1}, got {code}")
    return int(code)


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def phase_noise_dbc(offset_hz, f0, q_loaded, noise_factor, p_signal_w, temp_c):
    """Leeson estimate of the single-sideband phase noise in dBc/Hz.

    This is an estimate from small-signal values (loaded Q, noise factor and
    signal power at the operating point), not a simulation of the oscillator's
    noise. The flicker corner is omitted.
    """
    values = {
        "offset_hz": offset_hz, "f0": f0, "q_loaded": q_loaded,
        "noise_factor": noise_factor, "p_signal_w": p_signal_w,
    }
    for name, value in values.items():
        if _real(value, name) <= 0:
            raise ModelError(f"{name} must be positive, got {value}")
    kelvin = _real(temp_c, "temp_c") + 273.15
    if kelvin <= 0:
        raise ModelError(f"temp_c {temp_c} is below absolute zero")

    floor = 2 * noise_factor * BOLTZMANN * kelvin / p_signal_w
    shaping = 1 + (f0 / (2 * q_loaded * offset_hz)) ** 2
    return 10 * math.log10(floor * shaping)
