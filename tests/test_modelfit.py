import math
import sys
from pathlib import Path

import numpy as np
import pytest

from casefiles import write_table, write_text

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import modelfit  # noqa: E402
from measure import Failure  # noqa: E402

# the testbench sweeps: ac dec 40 1k 30g, noise dec 40 1meg 1.75g
AC_GRID = 10 ** np.arange(3, 10.4771 + 1e-9, 1 / 40)
NOISE_GRID = 10 ** np.arange(6, math.log10(1.75e9) + 1e-9, 1 / 40)

KNOWN = {
    "ZT_OHM": 950.0,
    "POLE1_HZ": 1.9e9,
    "POLE1_Q": 0.9,
    "POLE2_HZ": 3.5e9,
    "POLE2_Q": 1.1,
    "ZERO_S": 5e-12,
    "DELAY_STEPS": 3,
    "LOOP_HZ": 120e3,
    "LOOP_Q": 0.45,
    "SHELF_ZERO_HZ": 1.3e6,
    "SHELF_POLE_HZ": 1.0e6,
}

LEAK = {
    "LEAK_GAIN": -0.012,
    "LEAK_A_N1": -1e-11,
    "LEAK_A_N2": 8e-21,
    "LEAK_A_D1": 6e-11,
    "LEAK_A_D2": 9e-21,
    "LEAK_B_N1": 4e-9,
    "LEAK_B_N2": -5e-18,
    "LEAK_B_D1": 8e-9,
    "LEAK_B_D2": 5e-18,
    "LEAK_C_N1": 0.0,
    "LEAK_C_N2": 0.0,
    "LEAK_C_D1": 0.0,
    "LEAK_C_D2": 0.0,
    "LEAK_POLE_HZ": 1.1e9,
    "LEAK_DELAY_STEPS": 11,
}

SHAPE = ("ZT_OHM", "POLE1_HZ", "POLE1_Q", "POLE2_HZ", "POLE2_Q", "LOOP_HZ", "SHELF_ZERO_HZ", "SHELF_POLE_HZ")


def transimpedance(f, p):
    return modelfit.band_shape(f, p) * modelfit.loop_shape(f, p)


def agrees(fitted, known, names, tolerance):
    return all(abs(fitted[n] - known[n]) <= tolerance * abs(known[n]) for n in names)


def fitted_known():
    h = transimpedance(AC_GRID, KNOWN)
    path = write_table("model_known_poles", "ac.txt", {"frequency": AC_GRID, "zt_re": h.real, "zt_im": h.imag}, digits=10)
    f, zt = modelfit.read_complex(path, "zt_re", "zt_im")
    return modelfit.fit_transimpedance(f, zt)


# transimpedance

def test_known_poles_recovered():
    params, errors = fitted_known()
    assert agrees(params, KNOWN, SHAPE, 0.02), params
    assert params["DELAY_STEPS"] == KNOWN["DELAY_STEPS"]
    assert errors["zt_fit_error_db"] < 0.05


def test_check_rejects_a_fit_off_by_20_percent():
    params, _ = fitted_known()
    for name in SHAPE:
        wrong = dict(params, **{name: params[name] * 1.2})
        assert not agrees(wrong, KNOWN, SHAPE, 0.02), name


def test_known_bandwidth():
    params, _ = fitted_known()
    _, known = modelfit.bandwidth(AC_GRID, np.abs(transimpedance(AC_GRID, KNOWN)))
    _, fitted = modelfit.bandwidth(AC_GRID, np.abs(transimpedance(AC_GRID, params)))
    assert abs(fitted - known) < 0.01 * known
    _, wrong = modelfit.bandwidth(AC_GRID, np.abs(transimpedance(AC_GRID, dict(params, POLE1_HZ=params["POLE1_HZ"] * 1.2))))
    assert abs(wrong - known) > 0.05 * known


def test_single_pole_bandwidth():
    pole = 2e9
    _, bw = modelfit.bandwidth(AC_GRID, 1000 / np.abs(1 + 1j * AC_GRID / pole))
    assert bw == pytest.approx(pole * math.sqrt(1 + (100e6 / pole) ** 2) * 0.99999, rel=0.01)


def test_flat_response_has_no_band():
    path = write_table("model_flat", "ac.txt", {"frequency": AC_GRID, "zt_re": np.full_like(AC_GRID, 900.0), "zt_im": np.zeros_like(AC_GRID)}, digits=10)
    f, zt = modelfit.read_complex(path, "zt_re", "zt_im")
    with pytest.raises(modelfit.FitFailure, match="never falls 20 dB"):
        modelfit.fit_transimpedance(f, zt)


def test_noisy_curve_fails_tolerance():
    rng = np.random.default_rng(7)
    h = transimpedance(AC_GRID, KNOWN) * (1 + 0.3 * rng.standard_normal(AC_GRID.size))
    path = write_table("model_ragged", "ac.txt", {"frequency": AC_GRID, "zt_re": h.real, "zt_im": h.imag}, digits=10)
    f, zt = modelfit.read_complex(path, "zt_re", "zt_im")
    with pytest.raises(modelfit.FitFailure, match="fit off by|no stable fit"):
        modelfit.fit_transimpedance(f, zt)


# supply leak

def test_known_leak_recovered():
    params = {**KNOWN, **LEAK}
    h = modelfit.leak_shape(AC_GRID, params)
    path = write_table("model_known_leak", "psrr.txt", {"frequency": AC_GRID, "leak_re": h.real, "leak_im": h.imag}, digits=10)
    f, leak = modelfit.read_complex(path, "leak_re", "leak_im")
    fitted, error = modelfit.fit_leak(f, leak, KNOWN)
    assert error < 0.05
    band = (f >= 1e6) & (f <= 1e9)
    model = modelfit.leak_shape(f, {**KNOWN, **fitted})
    assert modelfit.db_error(model[band], h[band]).max() < 0.05
    wrong = modelfit.leak_shape(f, {**KNOWN, **fitted, "LEAK_GAIN": fitted["LEAK_GAIN"] * 1.2})
    assert modelfit.db_error(wrong[band], h[band]).max() > 1.0


# noise

def test_known_noise_recovered():
    white, corner, flicker = 14e-12, 2.8e9, 1.5e-15
    density = np.sqrt(white**2 * (1 + (NOISE_GRID / corner) ** 2) + flicker / NOISE_GRID)
    params, figures = modelfit.fit_noise(NOISE_GRID, density)
    assert params["NOISE_WHITE"] == pytest.approx(white, rel=0.02)
    assert params["NOISE_CORNER_HZ"] == pytest.approx(corner, rel=0.02)
    assert params["NOISE_FLICKER"] == pytest.approx(flicker, rel=0.02)
    assert figures["model_irn_uarms"] == pytest.approx(figures["irn_uarms"], rel=0.001)
    assert params["NOISE_CORNER_HZ"] * 1.2 != pytest.approx(corner, rel=0.02)


def test_noise_negative_density():
    with pytest.raises(modelfit.FitFailure, match="must be positive"):
        modelfit.fit_noise(NOISE_GRID, -np.ones_like(NOISE_GRID))


# swing

def test_swing_limits():
    t = np.linspace(0, 8e-9, 801)
    vdiff = np.clip(2 * np.sin(2 * np.pi * 250e6 * t), -0.39, 0.32)
    params = modelfit.fit_swing(t, vdiff, np.full_like(t, 0.43), 4e-9)
    assert params == pytest.approx({"SWING_HIGH": 0.32, "SWING_LOW": -0.39, "OUTPUT_CM": 0.43})


def test_swing_without_limit():
    t = np.linspace(0, 8e-9, 801)
    with pytest.raises(modelfit.FitFailure, match="not a limit"):
        modelfit.fit_swing(t, 0.01 * np.sin(2 * np.pi * 250e6 * t), np.zeros_like(t), 4e-9)


# garbled tables

def test_garbled_table():
    path = write_text("model_garbled", "ac.txt", " frequency zt_re zt_im\n 1.0e3 9.1e2 1.0e0\n 1.1e3 9.1e2 ###\n 1.2e3 9.1e2 1.0e0\n")
    with pytest.raises(Failure, match="not a number on line 3"):
        modelfit.read_complex(path, "zt_re", "zt_im")


def test_missing_imaginary_part():
    path = write_text("model_magnitude_only", "ac.txt", " frequency zt\n 1.0e3 9.1e2\n 1.1e3 9.1e2\n")
    with pytest.raises(Failure, match="missing column 'zt_re'"):
        modelfit.read_complex(path, "zt_re", "zt_im")


def test_truncated_table():
    path = write_text("model_truncated", "psrr.txt", " frequency leak_re leak_im\n 1.0e3 1.0e-3 1.0e-4\n 1.1e3 1.0e-3")
    with pytest.raises(Failure, match="truncated"):
        modelfit.read_complex(path, "leak_re", "leak_im")


# parameter list for the model

def test_parameter_list():
    text = modelfit.parameter_list({"ZT_OHM": 950.0, "DELAY_STEPS": 3}, "a test")
    assert text.splitlines() == ["// generated by a test", "  .DELAY_STEPS(3)", ", .ZT_OHM(9.500000000000e+02)"]


# model tone table

def test_leak_tone():
    import model

    path = write_text("model_leak_tone", "leak.txt", "frequency leak\n1.000000000e+08 9.0e-03\n")
    assert model.read_leak(path) == pytest.approx(9e-3)


def test_leak_tone_garbled():
    import model

    path = write_text("model_leak_garbled", "leak.txt", "frequency leak\n1.000000000e+08 nine\n")
    with pytest.raises(Failure, match="not a number: 'nine'"):
        model.read_leak(path)
