# =============================================================================
# test_bench.py
# Bench figures from synthetic deck output
# =============================================================================

import math

import numpy as np
import pytest

from howlo.bench import (BenchError, even_mode_margin, push, read_codes, read_even_mode,
                         read_steps, read_wrdata, tailsweep, tran, zact)
from howlo.measure import MeasureError
from howlo.sims import crossed_header, devices, peak, rectified_shift


# -----------------------------------------------------------------------------
# Writers of wrdata-style files
# -----------------------------------------------------------------------------

def write(path, sweep, *vectors):
    columns = []
    for vector in vectors:
        columns += [sweep, vector]
    np.savetxt(path, np.column_stack(columns))


def tank(f, f0, g_core, g_tank, c=100e-15):
    """Parallel tank admittances: the core holds -g_core, the tank the rest."""
    w = 2 * math.pi * f
    w0 = 2 * math.pi * f0
    l = 1 / (w0**2 * c)
    y_core = -g_core + 1j * w * c / 2
    y_tank = g_tank + 1j * (w * c / 2 - 1 / (w * l))
    return y_core, y_tank


def write_admittance(path, f, y_core, y_tank):
    write(path, f, y_core.real, y_core.imag, y_tank.real, y_tank.imag)


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_wrdata_round_trip(tmp_path):
    sweep = np.linspace(0, 1, 5)
    write(tmp_path / "a.txt", sweep, sweep * 2, sweep + 1)
    x, (a, b) = read_wrdata(tmp_path / "a.txt", 2)
    assert np.allclose(x, sweep) and np.allclose(a, 2 * sweep) and np.allclose(b, sweep + 1)


def test_wrdata_wrong_count(tmp_path):
    sweep = np.linspace(0, 1, 5)
    write(tmp_path / "a.txt", sweep, sweep)
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "a.txt", 2)


def test_wrdata_other_sweep(tmp_path):
    sweep = np.linspace(0, 1, 5)
    np.savetxt(tmp_path / "a.txt", np.column_stack([sweep, sweep, sweep + 1, sweep]))
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "a.txt", 2)


@pytest.mark.parametrize("text", ["", "1 2\n3 nan\n", "1 2\nthree 4\n"])
def test_wrdata_garbled(tmp_path, text):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "a.txt", 1)


def test_wrdata_missing(tmp_path):
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "none.txt", 1)


def test_codes(tmp_path):
    (tmp_path / "c.txt").write_text("15 0\n")
    assert read_codes(tmp_path / "c.txt") == [0, 15]
    (tmp_path / "c.txt").write_text("9.000000e+00\n")
    assert read_codes(tmp_path / "c.txt") == [9]


@pytest.mark.parametrize("text", ["", "seven", "16", "-1"])
def test_codes_garbled(tmp_path, text):
    (tmp_path / "c.txt").write_text(text)
    with pytest.raises(BenchError):
        read_codes(tmp_path / "c.txt")


def test_codes_missing(tmp_path):
    with pytest.raises(BenchError):
        read_codes(tmp_path / "c.txt")


# -----------------------------------------------------------------------------
# zact
# -----------------------------------------------------------------------------

def zact_folder(path, margins, cm_ratio=0.1):
    """Codes with (lo, hi) margins, a parallel tank each, and even-mode files."""
    (path / "zact_codes.txt").write_text(" ".join(str(code) for code in margins))
    f = np.linspace(70e9, 90e9, 201)
    for code, pair in margins.items():
        for end, margin in enumerate(pair):
            y_core, y_tank = tank(f, 80e9 - code * 0.1e9, margin * 5e-3, 5e-3)
            write_admittance(path / f"zact_{code}_{end}.txt", f, y_core, y_tank)
    wide = np.linspace(1e9, 300e9, 300)
    ratios = cm_ratio if isinstance(cm_ratio, tuple) else (cm_ratio, cm_ratio)
    for code, ratio in zip((0, 15), ratios):
        y_core = -ratio * 5e-3 + 1j * 2 * math.pi * wide * 50e-15
        y_tank = 5e-3 + 1j * 2 * math.pi * wide * 50e-15
        write_even_mode(path, code, wide, diagonal(y_core / 2), diagonal(y_tank / 2))


def diagonal(y):
    matrix = np.zeros((len(y), 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = y
    return matrix


def write_even_mode(path, code, f, y_core, y_tank):
    """Runs that drive each side alone, from the two-ports at each frequency."""
    y = y_core + y_tank
    for k, side in enumerate("pn"):
        drive = np.zeros((len(f), 2, 1))
        drive[:, k, 0] = 1
        v = np.linalg.solve(y, drive)[..., 0]
        i = np.einsum("fij,fj->fi", y_core, v)
        write(path / f"zact_cm_{code}_{side}.txt", f, v[:, 0].real, v[:, 0].imag,
              v[:, 1].real, v[:, 1].imag, i[:, 0].real, i[:, 0].imag, i[:, 1].real, i[:, 1].imag)


def test_even_mode_from_unequal_sides(tmp_path):
    f = np.linspace(1e9, 300e9, 300)
    w = 2 * math.pi * f
    y_core = np.zeros((len(f), 2, 2), dtype=complex)
    y_core[:, 0, 0], y_core[:, 1, 1] = -2e-3 + 1j * w * 40e-15, -1e-3 + 1j * w * 60e-15
    y_core[:, 0, 1] = y_core[:, 1, 0] = 0.5e-3
    y_tank = np.zeros((len(f), 2, 2), dtype=complex)
    y_tank[:, 0, 0], y_tank[:, 1, 1] = 3e-3 + 1j * w * 30e-15, 6e-3 - 1j / (w * 20e-12)
    y_tank[:, 0, 1] = y_tank[:, 1, 0] = -1e-3 - 1j * w * 5e-15
    write_even_mode(tmp_path, 0, f, y_core, y_tank)
    _, core, tank_even = read_even_mode(tmp_path, 0)
    assert np.allclose(core, y_core.sum(axis=(1, 2)), rtol=1e-6, atol=1e-12)
    assert np.allclose(tank_even, y_tank.sum(axis=(1, 2)), rtol=1e-6, atol=1e-12)
    assert np.allclose(tank_even.real, 7e-3, rtol=1e-6)


def test_even_mode_missing_side(tmp_path):
    zact_folder(tmp_path, {3: (2.0, 1.5)})
    (tmp_path / "zact_cm_15_n.txt").unlink()
    with pytest.raises(BenchError):
        zact(tmp_path)


@pytest.mark.parametrize("ratios", [(0.1, 0.3), (0.3, 0.1)])
def test_even_mode_worst_code_in_both_orders(tmp_path, ratios):
    zact_folder(tmp_path, {3: (2.0, 1.5)}, cm_ratio=ratios)
    assert dict(zact(tmp_path))["cm_margin"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("margins", [{3: (2.0, 1.5), 9: (1.7, 1.9)},
                                     {3: (1.9, 1.7), 9: (1.5, 2.0)}])
def test_zact_worst_in_both_orders(tmp_path, margins):
    zact_folder(tmp_path, margins)
    figures = dict(zact(tmp_path))
    assert figures["margin"] == pytest.approx(1.5, rel=1e-3)
    assert figures["cm_margin"] == pytest.approx(0.1, rel=1e-6)


def test_zact_root_frequency(tmp_path):
    zact_folder(tmp_path, {0: (2.0, 2.0), 15: (2.0, 2.0)})
    figures = dict(zact(tmp_path))
    assert figures["fss_c0_lo_ghz"] == pytest.approx(80.0, rel=1e-3)
    assert figures["fss_c15_hi_ghz"] == pytest.approx(78.5, rel=1e-3)


def test_zact_missing_end(tmp_path):
    zact_folder(tmp_path, {3: (2.0, 1.5)})
    (tmp_path / "zact_3_1.txt").unlink()
    with pytest.raises(BenchError):
        zact(tmp_path)


def test_zact_no_root_fails(tmp_path):
    zact_folder(tmp_path, {3: (2.0, 1.5)})
    f = np.linspace(70e9, 90e9, 201)
    y_core, y_tank = tank(f, 95e9, 10e-3, 5e-3)
    write_admittance(tmp_path / "zact_3_0.txt", f, y_core, y_tank)
    with pytest.raises(MeasureError):
        zact(tmp_path)


# -----------------------------------------------------------------------------
# tailsweep
# -----------------------------------------------------------------------------

def tailsweep_folder(path, conductances, g_tank=5e-3):
    """Steps in mA with the core conductance of each, the high end 10 % better."""
    (path / "tailsweep_steps.txt").write_text(" ".join(str(step) for step in conductances))
    f = np.linspace(70e9, 90e9, 201)
    for step, g_core in conductances.items():
        for end, scale in ((0, 1.0), (1, 1.1)):
            y_core, y_tank = tank(f, 80e9, g_core * scale, g_tank)
            write_admittance(path / f"tailsweep_{step}_{end}.txt", f, y_core, y_tank)


@pytest.mark.parametrize("conductances", [{0: 6e-3, 4: 8e-3, 8: 7e-3},
                                          {8: 7e-3, 4: 8e-3, 0: 6e-3}])
def test_tailsweep_peak_in_both_orders(tmp_path, conductances):
    tailsweep_folder(tmp_path, conductances)
    figures = dict(tailsweep(tmp_path))
    assert figures["margin_4ma"] == pytest.approx(1.6, rel=1e-3)
    assert figures["margin_0ma"] == pytest.approx(1.2, rel=1e-3)
    assert figures["gcore_8ma_ms"] == pytest.approx(7.0, rel=1e-3)
    assert figures["fss_0ma_ghz"] == pytest.approx(80.0, rel=1e-3)
    assert figures["peak_extra_ma"] == 4


def test_tailsweep_missing_end(tmp_path):
    tailsweep_folder(tmp_path, {0: 6e-3, 4: 8e-3})
    (tmp_path / "tailsweep_4_1.txt").unlink()
    with pytest.raises(BenchError):
        tailsweep(tmp_path)


@pytest.mark.parametrize("text", ["", "0 two 4", "0 -2", "0 4 4"])
def test_tailsweep_steps_garbled(tmp_path, text):
    (tmp_path / "tailsweep_steps.txt").write_text(text)
    with pytest.raises(BenchError):
        read_steps(tmp_path / "tailsweep_steps.txt")


def test_even_mode_at_root():
    f = np.linspace(10e9, 200e9, 191)
    y_core, y_tank = tank(f, 120e9, 3e-3, 5e-3)
    assert even_mode_margin(f, y_core, y_tank) == pytest.approx(0.6, rel=1e-6)


def test_even_mode_without_root_takes_least_susceptance():
    f = np.linspace(10e9, 200e9, 191)
    g_core = np.where(f < 50e9, 4e-3, 1e-3)
    y_core = -g_core + 1j * 2 * math.pi * f * 50e-15
    y_tank = 5e-3 + 1j * 2 * math.pi * f * 50e-15
    assert even_mode_margin(f, y_core, y_tank) == pytest.approx(0.8, rel=1e-6)


def test_even_mode_active_tank_fails():
    f = np.linspace(10e9, 200e9, 191)
    y_core, y_tank = tank(f, 120e9, 3e-3, -5e-3)
    with pytest.raises(BenchError):
        even_mode_margin(f, y_core, y_tank)


# -----------------------------------------------------------------------------
# tran
# -----------------------------------------------------------------------------

def oscillation(path, f, amplitude, out_amplitude, current, vdd=1.8, tau=0.2e-9):
    t = np.arange(0, 3e-9, 0.2e-12)
    envelope = amplitude / (1 + (amplitude / 1e-3 - 1) * np.exp(-t / tau))
    vd = envelope * np.sin(2 * math.pi * f * t)
    out = out_amplitude / amplitude * vd
    write(path, t, vd, out, -out, np.full_like(t, current), np.full_like(t, vdd))


TRAN_RUNS = {"c0": "tran_0.txt", "c15": "tran_15.txt", "c15_low": "tran_low_15.txt"}


@pytest.mark.parametrize("weak", list(TRAN_RUNS))
def test_tran_worst_of_three_runs(tmp_path, weak):
    (tmp_path / "tran_codes.txt").write_text("0 15")
    (tmp_path / "tran_low_codes.txt").write_text("15")
    for name, file in TRAN_RUNS.items():
        if name == weak:
            oscillation(tmp_path / file, 77e9, 0.8, 0.1, 20e-3)
        else:
            oscillation(tmp_path / file, 74e9, 0.8, 0.2, 30e-3)
    t = np.arange(0, 0.5e-9, 0.2e-12)
    vc = 1e-3 * np.exp(-t / 20e-12)
    write(tmp_path / "tran_cm.txt", t, vc, 0 * t)
    figures = dict(tran(tmp_path))
    assert figures[f"f_{weak}_ghz"] == pytest.approx(77.0, rel=1e-4)
    for name in TRAN_RUNS:
        if name != weak:
            assert figures[f"f_{name}_ghz"] == pytest.approx(74.0, rel=1e-4)
    assert figures["pout_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx((30e-3 + 200e-6) * 1.8 * 1e3, rel=1e-6)
    assert figures["swing_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["cm_decay"] < 0.01


def single_code(tmp_path):
    (tmp_path / "tran_codes.txt").write_text("0")
    (tmp_path / "tran_low_codes.txt").write_text("0")
    oscillation(tmp_path / "tran_0.txt", 77e9, 0.8, 0.1, 20e-3)
    oscillation(tmp_path / "tran_low_0.txt", 76e9, 0.8, 0.1, 20e-3)


@pytest.mark.parametrize("missing", ["tran_low_codes.txt", "tran_low_0.txt"])
def test_tran_missing_low_end(tmp_path, missing):
    single_code(tmp_path)
    t = np.arange(0, 0.5e-9, 0.2e-12)
    write(tmp_path / "tran_cm.txt", t, 1e-3 * np.exp(-t / 20e-12), 0 * t)
    (tmp_path / missing).unlink()
    with pytest.raises(BenchError):
        tran(tmp_path)


def test_tran_missing_even_mode(tmp_path):
    single_code(tmp_path)
    with pytest.raises(BenchError):
        tran(tmp_path)


def test_tran_growing_even_mode(tmp_path):
    single_code(tmp_path)
    t = np.arange(0, 0.5e-9, 0.2e-12)
    vc = 1e-3 * np.exp(t / 0.2e-9) * np.sin(2 * math.pi * 150e9 * t)
    write(tmp_path / "tran_cm.txt", t, vc, 0 * t)
    assert dict(tran(tmp_path))["cm_decay"] > 1


def test_even_mode_judged_before_the_odd_mode_grows(tmp_path):
    single_code(tmp_path)
    t = np.arange(0, 0.5e-9, 0.2e-12)
    vd = 1e-5 * np.exp(t / 20e-12) * np.sin(2 * math.pi * 80e9 * t)
    vd = np.clip(vd, -0.4, 0.4)
    vc = 1e-3 * np.exp(-t / 10e-12) + 0.1 * vd**2
    write(tmp_path / "tran_cm.txt", t, vc, vd)
    assert dict(tran(tmp_path))["cm_decay"] < 0.1


def test_even_mode_growing_before_the_odd_mode(tmp_path):
    single_code(tmp_path)
    t = np.arange(0, 0.5e-9, 0.2e-12)
    vd = 1e-5 * np.exp(t / 30e-12) * np.sin(2 * math.pi * 80e9 * t)
    vc = 1e-3 * np.exp(t / 50e-12) * np.sin(2 * math.pi * 150e9 * t)
    write(tmp_path / "tran_cm.txt", t, vc, vd)
    assert dict(tran(tmp_path))["cm_decay"] > 1


def test_even_mode_odd_mode_too_soon(tmp_path):
    single_code(tmp_path)
    t = np.arange(0, 0.5e-9, 0.2e-12)
    vd = 2e-3 * np.sin(2 * math.pi * 80e9 * t)
    write(tmp_path / "tran_cm.txt", t, 1e-3 * np.exp(-t / 10e-12), vd)
    with pytest.raises(BenchError):
        tran(tmp_path)


# -----------------------------------------------------------------------------
# push
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("f_low, f_high", [(77.0e9, 77.2e9), (77.2e9, 77.0e9)])
def test_push_magnitude(tmp_path, f_low, f_high):
    f = np.linspace(70e9, 85e9, 151)
    for supply, f0 in ((1.62, f_low), (1.98, f_high)):
        y_core, y_tank = tank(f, f0, 10e-3, 5e-3)
        write_admittance(tmp_path / f"push_{supply}.txt", f, y_core, y_tank)
    figures = dict(push(tmp_path))
    assert figures["ghz_per_v"] == pytest.approx(0.2 / 0.36, rel=1e-2)


# -----------------------------------------------------------------------------
# crossing
# -----------------------------------------------------------------------------

HEADER = """\
* run at ss, 1.62 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_{res}
.lib /kit/models/cornerCAP.lib cap_{cap}
.lib /kit/models/cornerHBT.lib hbt_wcs
.temp -40
"""


@pytest.mark.parametrize("res, cap", [("wcs", "wcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("bcs", "bcs")])
def test_crossed_header_turns_only_the_passives(res, cap):
    other = {"wcs": "bcs", "bcs": "wcs"}
    crossed = crossed_header(HEADER.format(res=res, cap=cap))
    assert crossed == HEADER.format(res=other[res], cap=other[cap])
    assert "hbt_wcs" in crossed and "mos_ss" in crossed


@pytest.mark.parametrize("text", [
    HEADER.format(res="typ", cap="wcs"),
    HEADER.format(res="wcs", cap="wcs").replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""),
    HEADER.format(res="wcs", cap="wcs") + ".lib /kit/models/cornerRES.lib res_bcs\n",
    "",
])
def test_crossed_header_fails_without_one_extreme_each(text):
    with pytest.raises(BenchError):
        crossed_header(text)


# -----------------------------------------------------------------------------
# stress
# -----------------------------------------------------------------------------

LISTING = """\
  1384 : q.xdut.xcore.xqp1.qnpn13g2 vdd xdut.tp xdut.ep xdut.xcore.xqp1.s1 xdut.xcore.xqp1.t xdut.xcore.xqp1:npn13g2_nx_vbic dtemp=0 m=1
  1211 : n.xdut.xring.xcoil.xrct.nr1 xdut.xring.xcoil.ct xdut.xring.vb xdut.xring.vb xdut.xring.xcoil.xrct.dt xdut.xring.xcoil.xrct:res_rppd l=1.2e-06
   290 : n.xdut.xring.xbank.xsw0.nsg13_lv_nmos xdut.xring.xbank.platep0 xdut.xring.xbank.gate0 xdut.xring.xbank.platen0 0 xdut.xring.xbank.xsw0:sg13g2_lv_nmos_psp w=8.5e-06
   267 : .model xdut.xring.xbank.xpull0:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60
"""


def test_devices_from_listing():
    npn, mos = devices(LISTING)
    assert npn == {"q.xdut.xcore.xqp1.qnpn13g2": ("vdd", "xdut.ep")}
    assert mos == {"n.xdut.xring.xbank.xsw0.nsg13_lv_nmos":
                   ("xdut.xring.xbank.platep0", "xdut.xring.xbank.gate0",
                    "xdut.xring.xbank.platen0", "0")}


def test_peak_both_signs_and_ground():
    data = {"v(a)": np.array([0.0, 1.5, -0.2]), "v(b)": np.array([0.1, 0.1, 0.1])}
    assert peak(data, "a", "b") == pytest.approx(1.4)
    assert peak(data, "b", "a") == pytest.approx(1.4)
    assert peak(data, "a", "0") == pytest.approx(1.5)
    with pytest.raises(KeyError):
        peak(data, "a", "c")


# -----------------------------------------------------------------------------
# Impedance table
# -----------------------------------------------------------------------------

def test_impedance_table_known_point(tmp_path):
    from howlo.bench import impedance_table
    (tmp_path / "zact_codes.txt").write_text("4")
    f = np.linspace(70e9, 90e9, 201)
    y_core, y_tank = tank(f, 80e9, 2e-3, 1e-3)
    for end in (0, 1):
        write_admittance(tmp_path / f"zact_4_{end}.txt", f, y_core, y_tank)
    lines = impedance_table(tmp_path, step=100)
    first = lines[2].split()
    z = 1 / y_core[0]
    assert float(first[0]) == pytest.approx(70.0)
    assert float(first[1]) == pytest.approx(z.real, abs=0.01)
    assert float(first[2]) == pytest.approx(z.imag, abs=0.01)
    assert z.real < 0
    assert lines[-1].endswith("= 2.000")


# -----------------------------------------------------------------------------
# Rectified shift
# -----------------------------------------------------------------------------

def biased_sine(shift, t, tstep=2e-9):
    """0.5 V bias, a 77 GHz swing, and a mean that moves by shift before tstep."""
    settle = np.clip(t / 0.5e-9, 0, 1)
    return 0.5 + shift * settle + 0.3 * np.sin(2 * math.pi * 77e9 * t)


@pytest.mark.parametrize("shifts", [(-0.012, -0.004), (-0.004, -0.012)])
def test_rectified_shift_worst_in_both_orders(shifts):
    t = np.arange(0, 2.5e-9, 0.2e-12)
    data = {"time": t, "v(a)": biased_sine(shifts[0], t), "v(b)": biased_sine(shifts[1], t)}
    assert rectified_shift(data, ["a", "b"], 2e-9) == pytest.approx(0.012, abs=0.4e-3)


def test_rectified_shift_missing_node():
    t = np.arange(0, 2.5e-9, 0.2e-12)
    with pytest.raises(BenchError):
        rectified_shift({"time": t, "v(a)": biased_sine(0.0, t)}, ["a", "b"], 2e-9)


def test_rectified_shift_step_before_data():
    t = np.arange(0, 2.5e-9, 0.2e-12)
    with pytest.raises(BenchError):
        rectified_shift({"time": t, "v(a)": biased_sine(0.0, t)}, ["a"], 0.0)
