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
ITERATIONS = 50

# Parameter          unit    meaning
#   L                H       coil, odd mode, each side
#   c_wire           F       wire loads on each tank node
#   c_buf, tc_buf    F, 1/K  buffer input
#   c_bc, tc_bc      F, 1/K  core HBTs' base-collector capacitance
#   c_s, tc_s        F, 1/K  core C1 + Cbe in series with C2 + emitter load
#   f_g, tc_fg       Hz, 1/K core gm over the series path's sum, as a frequency
#   kv               1/V     supply slope of c_buf + c_bc
#   n                -       varactor units each side
#   ccpl, tc_ccpl    F, 1/K  coupling capacitor of one unit
#   cj0, tc_cj0      F, 1/K  junctions of one unit at zero bias
#   c_jfix           F       bias-independent part on the junction side
#   mc               -       grading coefficient
#   pc0, dpc_dT      V, V/K  built-in potential
#   vvb0             V       varactor base bias at 27 C and 1.8 V
#   dvvb_dT, dvvb_dV V/K, -  its slopes
#   c_off, tc_off    F, 1/K  bank with every bit off
#   dc0 to dc3       F       step of each bit from off to on
#   tc_step          1/K     temperature slope of the steps
NAMES = (
    "L", "c_wire", "c_buf", "tc_buf", "c_bc", "tc_bc", "c_s", "tc_s", "f_g", "tc_fg", "kv",
    "n", "ccpl", "tc_ccpl", "cj0", "tc_cj0", "c_jfix", "mc", "pc0", "dpc_dT",
    "vvb0", "dvvb_dT", "dvvb_dV",
    "c_off", "tc_off", "dc0", "dc1", "dc2", "dc3", "tc_step",
)
POSITIVE    = ("L", "c_s", "n", "ccpl", "cj0", "pc0", "c_off", "dc0", "dc1", "dc2", "dc3")
NONNEGATIVE = ("c_wire", "c_buf", "c_bc", "f_g", "c_jfix", "mc")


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
    """f = 1 / (2 pi sqrt(L C)) on each side of the differential tank.

    C = C_fixed(f, T, vdd) + C_var(vtune, T, vdd) + C_bank(code, T)

    The core's share of C_fixed falls with frequency, so f is found by
    iteration from 77 GHz.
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

    # Fixed part

    def core_capacitance(self, f, temp=T_NOMINAL):
        """The core's series path, whose share falls as gm / (2 pi f C) grows."""
        dt = _real(temp, "temp") - T_NOMINAL
        p = self.params
        c_s = p["c_s"] * (1 + p["tc_s"] * dt)
        f_g = p["f_g"] * (1 + p["tc_fg"] * dt)
        f = _real(f, "f")
        if f <= 0:
            raise ModelError(f"f must be positive, got {f}")
        return c_s / (1 + (f_g / f) ** 2)

    def fixed_capacitance(self, f, temp=T_NOMINAL, vdd=VDD_NOM):
        p = self.params
        dt = _real(temp, "temp") - T_NOMINAL
        dv = _real(vdd, "vdd") - VDD_NOM
        static = (p["c_buf"] * (1 + p["tc_buf"] * dt) + p["c_bc"] * (1 + p["tc_bc"] * dt)) * (1 + p["kv"] * dv)
        return p["c_wire"] + static + self.core_capacitance(f, temp) + self.c_offset

    # Varactor

    def base_bias(self, temp=T_NOMINAL, vdd=VDD_NOM):
        p = self.params
        return (p["vvb0"] + p["dvvb_dT"] * (_real(temp, "temp") - T_NOMINAL)
                + p["dvvb_dV"] * (_real(vdd, "vdd") - VDD_NOM))

    def junction_capacitance(self, v_reverse, temp=T_NOMINAL):
        p = self.params
        dt = _real(temp, "temp") - T_NOMINAL
        pc = p["pc0"] + p["dpc_dT"] * dt
        if pc <= 0:
            raise ModelError(f"built-in voltage {pc:.3g} V at {temp} C is not positive")
        cj0 = p["cj0"] * (1 + p["tc_cj0"] * dt)
        return cj0 * grading(_real(v_reverse, "v_reverse") / pc, p["mc"]) + p["c_jfix"]

    def varactor_capacitance(self, vtune, temp=T_NOMINAL, vdd=VDD_NOM):
        p = self.params
        ccpl = p["ccpl"] * (1 + p["tc_ccpl"] * (_real(temp, "temp") - T_NOMINAL))
        cj = self.junction_capacitance(_real(vtune, "vtune") - self.base_bias(temp, vdd), temp)
        return p["n"] * cj * ccpl / (cj + ccpl)

    # Bank

    def bank_capacitance(self, code, temp=T_NOMINAL):
        p = self.params
        code = _code(code)
        dt = _real(temp, "temp") - T_NOMINAL
        steps = sum(p[f"dc{i}"] for i in range(BITS) if code >> i & 1)
        return p["c_off"] * (1 + p["tc_off"] * dt) + steps * (1 + p["tc_step"] * dt)

    # Tank

    def capacitance(self, code, vtune, temp=T_NOMINAL, vdd=VDD_NOM, f=None):
        """Tank capacitance at f, or at the tank's own frequency when f is None."""
        if f is None:
            f = self.frequency(code, vtune, temp, vdd)
        c = (self.fixed_capacitance(f, temp, vdd)
             + self.bank_capacitance(code, temp)
             + self.varactor_capacitance(vtune, temp, vdd))
        if c <= 0:
            raise ModelError(f"tank capacitance {c:.3g} F is not positive")
        return c

    def frequency(self, code, vtune, temp=T_NOMINAL, vdd=VDD_NOM):
        inductance = self.params["L"]
        f = 77e9
        for _ in range(ITERATIONS):
            c = self.capacitance(code, vtune, temp, vdd, f)
            f_next = 1 / (2 * math.pi * math.sqrt(inductance * c))
            if abs(f_next - f) < 1.0:
                return f_next
            f = f_next
        raise ModelError(f"frequency did not settle at code {code}, vtune {vtune} V")


def grading(x, mc):
    """Junction capacitance over its zero-bias value at x = v_reverse / pc.

    Forward bias past fc pc follows the tangent, as in SPICE, and stops at 0.9 pc.
    """
    x = max(x, X_CLAMP)
    if x >= -FC:
        return 1 / (1 + x) ** mc
    return (1 + mc * (-x - FC) / (1 - FC)) / (1 - FC) ** mc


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
