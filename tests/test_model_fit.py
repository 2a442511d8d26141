# ============================================================================
# test_model_fit.py    model parameter fits on signals of known answer
# ============================================================================
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import extract
import fit
import records

KNOWN = {"gain": 32.0, "offset": 60e-6, "curve2": 0.3, "curve3": -20.0,
         "limit_high": 0.80, "limit_low": -0.76, "sharpness": 16.0}


def sweep(params=KNOWN, span=40e-3, step=0.25e-3):
    x = np.linspace(-span, span, int(round(2 * span / step)) + 1)
    return x, fit.transfer(x, params)


# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------

def test_table_is_read(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 1.0e-3  2.0\n 2.0e-3 -4.5e-1\n")
    assert fit.read_table(path, 2).tolist() == [[1e-3, 2.0], [2e-3, -0.45]]


def test_missing_output_fails(tmp_path):
    with pytest.raises(fit.FitError, match="not written"):
        fit.read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("case, message", [("model_garbled.txt", "not a number"),
                                           ("model_short_row.txt", "columns"),
                                           ("model_empty.txt", "empty")])
def test_bad_output_fails(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_table(CASES / case, 2)


def test_fit_of_an_empty_run_folder_fails(tmp_path):
    with pytest.raises(fit.FitError, match="channel_dc.txt"):
        extract.fit_channel(tmp_path, 27.0)


def test_extract_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert extract.main() == 1


# ----------------------------------------------------------------------------
# Gain and DC transfer
# ----------------------------------------------------------------------------

def test_full_scale_gain():
    x = np.array([-20e-3, -10e-3, 0.0, 10e-3, 20e-3])
    y = np.array([-0.5, -0.31, 0.01, 0.33, 0.6])
    assert fit.full_scale_gain(x, y) == pytest.approx(32.0)


def test_full_scale_gain_needs_both_points():
    x = np.array([-20e-3, 0.0, 10e-3])
    with pytest.raises(fit.FitError, match="-10 mV"):
        fit.full_scale_gain(x, np.zeros(3))


@pytest.mark.parametrize("gain", [32.0, 16.0])
def test_dc_fit_recovers_a_known_curve(gain):
    scale = gain / KNOWN["gain"]
    params = dict(KNOWN, gain=gain, limit_high=0.80 * scale, limit_low=-0.76 * scale)
    x, y = sweep(params)
    fitted = fit.fit_dc(x, y)
    assert fitted["gain"] == pytest.approx(gain, rel=1e-4)
    assert fitted["offset"] == pytest.approx(60e-6, abs=0.5e-6)
    assert fitted["curve3"] == pytest.approx(-20.0, rel=0.02)
    assert fitted["sharpness"] == pytest.approx(16.0)
    assert fitted["residual_fs_pct"] < 1e-3


@pytest.mark.parametrize("offset", [200e-6, -500e-6])
def test_offset_keeps_its_sign(offset):
    fitted = fit.fit_dc(*sweep(dict(KNOWN, offset=offset)))
    assert fitted["offset"] == pytest.approx(offset, abs=0.5e-6)


@pytest.mark.parametrize("high, low", [(0.80, -0.60), (0.60, -0.80)])
def test_limits_keep_their_side(high, low):
    fitted = fit.fit_dc(*sweep(dict(KNOWN, limit_high=high, limit_low=low)))
    assert fitted["limit_high"] == pytest.approx(high, rel=1e-3)
    assert fitted["limit_low"] == pytest.approx(low, rel=1e-3)


def test_inverted_transfer_fails():
    x, y = sweep()
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_dc(x, -y)


def test_unlimited_sweep_fails():
    x = np.linspace(-20e-3, 20e-3, 161)
    with pytest.raises(fit.FitError, match="limit"):
        fit.fit_dc(x, 32 * x)


def test_ramp_average_cancels_the_lag():
    lag = 3e-6
    time = np.linspace(0, 20e-3, 4001)
    x = np.where(time < 10e-3, -40e-3 + 8 * time, 40e-3 - 8 * (time - 10e-3))
    late = np.interp(time - lag, time, x)
    y = 32 * late
    grid = np.linspace(-30e-3, 30e-3, 61)
    assert np.max(np.abs(fit.ramp_average(time, x, y, grid) - 32 * grid)) < 1e-9


# ----------------------------------------------------------------------------
# Output and loop response
# ----------------------------------------------------------------------------

def test_output_resistance_and_capacitance():
    freq = np.logspace(0, 7, 141)
    ro, total = 200e3, 2.5e-12
    z = ro / (1 + 2j * np.pi * freq * ro * total)
    fitted_ro, co = fit.fit_output(freq, z, 2e-12)
    assert fitted_ro == pytest.approx(ro, rel=1e-6)
    assert co == pytest.approx(0.5e-12, rel=1e-3)


def test_output_capacitance_below_the_load_fails():
    freq = np.logspace(0, 7, 141)
    z = 200e3 / (1 + 2j * np.pi * freq * 200e3 * 1.5e-12)
    with pytest.raises(fit.FitError, match="below the load"):
        fit.fit_output(freq, z, 2e-12)


def response(freq, pole1, zero, natural, q, sign=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * natural
    return 32 * (1 + s / (2 * np.pi * zero)) / ((1 + sign * s / (2 * np.pi * pole1))
                                               * (1 + s / (q * w0) + (s / w0) ** 2))


def test_response_fit_recovers_poles():
    freq = np.logspace(0, 7, 141)
    fitted = fit.fit_response(freq, response(freq, 30e3, 120e3, 320e3, 0.6))
    poles = fitted["poles_hz"]
    assert abs(poles[0]) == pytest.approx(30e3, rel=1e-3)
    assert abs(poles[1]) == pytest.approx(320e3, rel=1e-3)
    assert fit.quadratic_q(poles[1], poles[2]) == pytest.approx(0.6, rel=1e-3)
    assert fitted["residual_pct"] < 0.01


def test_unstable_response_fails():
    freq = np.logspace(0, 7, 141)
    with pytest.raises(fit.FitError, match="unstable"):
        fit.fit_response(freq, response(freq, 30e3, 120e3, 320e3, 0.6, sign=-1.0))


def test_bandwidth_of_one_pole():
    freq = np.logspace(0, 7, 1401)
    assert fit.bandwidth(freq, 32 / (1 + 1j * freq / 25e3)) == pytest.approx(25e3, rel=1e-3)


def test_bandwidth_needs_a_crossing():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(fit.FitError, match="-3 dB"):
        fit.bandwidth(freq, 32 / (1 + 1j * freq / 25e3))


@pytest.mark.parametrize("first, second, q", [(1.0, 4.0, 0.4), (4.0, 1.0, 0.4),
                                              (complex(-1, 2), complex(-1, -2), math.sqrt(5) / 2)])
def test_quadratic_q(first, second, q):
    assert fit.quadratic_q(first, second) == pytest.approx(q)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def thermal(temp_c=27.0, ohms=5e3):
    return 4 * fit.BOLTZMANN * (temp_c + 273.15) * ohms


def test_noise_fit_recovers_white_and_flicker():
    freq = np.logspace(-1, 5, 61)
    white, corner, exponent = (80e-9) ** 2, 300.0, 0.9
    density = np.sqrt(white * (1 + (corner / freq) ** exponent) + thermal())
    fitted = fit.fit_noise(freq, density, 27.0, 5e3)
    assert fitted["white"] == pytest.approx(white, rel=1e-3)
    assert fitted["corner_hz"] == pytest.approx(corner, rel=1e-2)
    assert fitted["exponent"] == pytest.approx(exponent, abs=1e-6)


def test_noise_below_the_bridge_fails():
    freq = np.logspace(-1, 5, 61)
    density = np.full_like(freq, math.sqrt(thermal()) / 2)
    with pytest.raises(fit.FitError, match="thermal"):
        fit.fit_noise(freq, density, 27.0, 5e3)


def test_noise_rms_of_white_and_flicker():
    freq = np.logspace(0, 3, 31)
    assert fit.noise_rms(freq, np.full_like(freq, 1e-7)) == pytest.approx(1e-7 * math.sqrt(999), rel=1e-9)
    assert fit.noise_rms(freq, np.sqrt(1e-12 / freq)) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_noise_rms_needs_the_band():
    freq = np.logspace(1, 3, 21)
    with pytest.raises(fit.FitError, match="cover"):
        fit.noise_rms(freq, np.full_like(freq, 1e-7))


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

@pytest.mark.skipif(not shutil.which("openvaf"), reason="openvaf is not installed")
def test_model_follows_its_parameters(tmp_path):
    osdi = extract.compile_model(tmp_path)
    params = dict(KNOWN, gain=32.0, offset=100e-6, curve2=0.0, curve3=0.0, tscale=1e-6,
                  a=[0.0, 0.0, 0.0], b=[0.0, 0.0], ro=200e3, co=0.0,
                  noise_white=0.0, noise_flicker=0.0, flicker_exp=1.0)
    (tmp_path / "wb_fit.spice").write_text(extract.model_card(params))
    deck = extract.deck("model check", [], ".options reltol=1e-6\n.include wb_fit.spice\n"
                        "N1 INP INN OUT VREF wb_fit\n",
                        f"pre_osdi {osdi}\ndc vdiff -10m 10m 10m\nlet y = v(out) - v(vref)\n"
                        "wrdata check.txt y\n", "check")
    extract.run(tmp_path, "check", deck)
    table = fit.read_table(tmp_path / "check.txt", 2)
    expected = fit.transfer(table[:, 0], params)
    assert np.max(np.abs(table[:, 1] - expected)) < 1e-6
    assert fit.full_scale_gain(table[:, 0], table[:, 1]) == pytest.approx(
        fit.full_scale_gain(table[:, 0], expected), rel=1e-5)


# ----------------------------------------------------------------------------
# Linearity record
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bow", [2000.0, -2000.0])
def test_end_point_inl_of_a_cubic(bow):
    x = np.linspace(-12e-3, 12e-3, 2401)
    y = 32 * x + bow * x**3
    peak = 10e-3 / math.sqrt(3)
    expected = 100 * abs(bow) * peak * (1e-4 - peak**2) / 0.64
    end, best = records.inl(x, y, 10e-3)
    assert end == pytest.approx(expected, rel=1e-4)
    assert 0 < best < 1.5 * expected
