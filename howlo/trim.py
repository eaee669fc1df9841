# =============================================================================
# trim.py
# Band selection from the code 0 and 15 readings
# =============================================================================

import argparse
import math
import numbers
import sys

from howlo.measure import MeasureError, best_band_margin
from howlo.model import BITS, Model, ModelError

F_TARGET   = 77e9
VTUNE_EDGE = 0.2
CODE_LOW   = 0
CODE_HIGH  = 2**BITS - 1


class TrimError(ValueError):
    pass


class NoBandError(TrimError):
    """No code holds the target; code is the one that comes nearest."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


# -----------------------------------------------------------------------------
# Scaling and selection
# -----------------------------------------------------------------------------

def _value(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} must be finite, got {value}")
    return value


def fit_scale(f0, f15, model, temp, vdd, vtune=None):
    """Inductance factor a and capacitance offset b that put the model on both readings.

    1 / (2 pi f)^2 = a L (C(code, f) + b) at codes 0 and 15 is linear in a
    and a b, with C taken at each reading's own frequency, so the pair is
    solved exactly.
    """
    vmid = vdd / 2 if vtune is None else vtune
    c0 = model.capacitance(CODE_LOW, vmid, temp, vdd, f0)
    c15 = model.capacitance(CODE_HIGH, vmid, temp, vdd, f15)
    inductance = model.params["L"]

    w0 = 1 / (2 * math.pi * f0) ** 2 / inductance
    w15 = 1 / (2 * math.pi * f15) ** 2 / inductance
    if c15 <= c0:
        raise TrimError("model capacitance does not grow from code 0 to code 15")

    a = (w15 - w0) / (c15 - c0)
    if a <= 0:
        raise TrimError(f"readings give an inductance factor of {a:.3g}")
    b = (w0 - a * c0) / a
    return a, b


def select(f0, f15, temp=27.0, vdd=1.8, model=None):
    """Code whose scaled tuning range centres 77 GHz best, with its check reading."""
    f0 = _value(f0, "f0")
    f15 = _value(f15, "f15")
    temp = _value(temp, "temp")
    vdd = _value(vdd, "vdd")
    if f0 <= 0 or f15 <= 0:
        raise TrimError(f"readings must be positive (f0 {f0:.6g} Hz, f15 {f15:.6g} Hz)")
    if f15 >= f0:
        raise TrimError(f"f15 {f15:.6g} Hz is not below f0 {f0:.6g} Hz")
    if vdd <= 2 * VTUNE_EDGE:
        raise TrimError(f"vdd {vdd} V leaves no tuning range")

    try:
        if model is None:
            model = Model.from_file()
        a, b = fit_scale(f0, f15, model, temp, vdd)
        device = model.scaled(a, b)

        edges = []
        for code in range(CODE_HIGH + 1):
            f_lo = device.frequency(code, VTUNE_EDGE, temp, vdd)
            f_hi = device.frequency(code, vdd - VTUNE_EDGE, temp, vdd)
            edges.append((code, f_lo, f_hi))
        code, margin = best_band_margin(edges, F_TARGET)
        check = device.frequency(code, vdd / 2, temp, vdd)
    except (ModelError, MeasureError) as error:
        raise TrimError(str(error)) from None

    if margin < 0:
        raise NoBandError(f"no code holds {F_TARGET / 1e9:g} GHz "
                          f"(best is code {code}, {margin / 1e9:.3f} GHz short)", code)

    _, f_lo, f_hi = edges[code]
    return {
        "code":      code,
        "check_hz":  check,
        "f_lo_hz":   f_lo,
        "f_hi_hz":   f_hi,
        "margin_hz": margin,
        "l_factor":  a,
        "c_offset":  b,
    }


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"howlo.trim: {message}\n")
        sys.exit(2)


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def main(argv=None):
    parser = _Parser(prog="python -m howlo.trim",
                     description="Pick the trim code from the code 0 and code 15 readings.")
    parser.add_argument("--f0", type=_number, required=True, help="reading at code 0 (Hz)")
    parser.add_argument("--f15", type=_number, required=True, help="reading at code 15 (Hz)")
    parser.add_argument("--temp", type=_number, default=27.0, help="temperature (C)")
    parser.add_argument("--vdd", type=_number, default=1.8, help="supply (V)")
    parser.add_argument("--params", help="parameter file (JSON)")
    args = parser.parse_args(argv)

    try:
        model = Model.from_file(args.params)
        result = select(args.f0, args.f15, args.temp, args.vdd, model)
    except (TrimError, ModelError) as error:
        sys.stderr.write(f"howlo.trim: {error}\n")
        return 1

    print(f"code = {result['code']}")
    print(f"check_hz = {result['check_hz']:.0f}")
    print(f"f_lo_hz = {result['f_lo_hz']:.0f}")
    print(f"f_hi_hz = {result['f_hi_hz']:.0f}")
    print(f"margin_hz = {result['margin_hz']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
