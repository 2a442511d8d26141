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
    with pytest.raises(fit.FitError, match="channel_32_dc.txt"):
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


def test_full_scale_gain_at_128():
    x = np.array([-3.6e-3, -1.8e-3, 0.0, 1.8e-3, 3.6e-3])
    y = np.array([-0.4, -0.2304, 0.01, 0.2304, 0.45])
    assert fit.full_scale_gain(x, y, fit.FULL_SCALE_V[128]) == pytest.approx(128.0)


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


@pytest.mark.parametrize("setting", [64, 128])
def test_dc_fit_at_a_higher_gain(setting):
    scale = 32 / setting
    params = dict(KNOWN, gain=float(setting), offset=5e-6, curve2=0.3 / scale, curve3=-20.0 / scale**2)
    x, y = sweep(params, span=40e-3 * scale, step=0.25e-3 * scale)
    fitted = fit.fit_dc(x, y, setting)
    assert fitted["gain"] == pytest.approx(setting, rel=1e-4)
    assert fitted["offset"] == pytest.approx(5e-6, abs=0.5e-6 * scale)
    assert fitted["limit_high"] == pytest.approx(0.80, rel=1e-3)
    assert fitted["residual_fs_pct"] < 1e-3


def test_offset_beyond_the_full_scale_of_128_fails():
    x, y = sweep(dict(KNOWN, gain=128.0, offset=2.5e-3, curve2=0.0, curve3=0.0), span=10e-3, step=62.5e-6)
    with pytest.raises(fit.FitError, match="beyond full scale"):
        fit.fit_dc(x, y, 128)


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


def test_unlimited_sweep_at_128_fails():
    x = np.linspace(-5e-3, 5e-3, 161)
    with pytest.raises(fit.FitError, match="limit"):
        fit.fit_dc(x, 128 * x, 128)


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

def known_mode(setting, ro, co, offset=60e-6):
    scale = 32 / setting
    return dict(KNOWN, gain=float(setting), offset=offset, curve2=0.3 / scale, curve3=-20.0 / scale**2,
                ro=ro, co=co)


MODES = {32: known_mode(32, 200e3, 0.5e-12), 64: known_mode(64, 400e3, 0.45e-12),
         128: known_mode(128, 800e3, 0.4e-12, offset=-40e-6)}


# bits on a 1.62 V logic supply, read against 0.81 V
@pytest.mark.skipif(not shutil.which("openvaf"), reason="openvaf is not installed")
@pytest.mark.parametrize("sel1, sel0, setting", [(0.0, 0.0, 32), (0.0, 1.62, 64), (1.62, 0.0, 128),
                                                 (1.62, 1.62, 128), (0.7, 0.9, 64)])
def test_model_follows_its_parameters_at_each_gain(tmp_path, sel1, sel0, setting):
    osdi = extract.compile_model(tmp_path)
    params = {"modes": {str(key): dict(mode, curve2=0.0, curve3=0.0) for key, mode in MODES.items()},
              "tscale": 1e-6, "a": [0.0, 0.0, 0.0], "b": [0.0, 0.0], "noise_white": 0.0,
              "noise_flicker": 0.0, "flicker_exp": 1.0, "temp_c": 27.0, "vlogic": 1.62}
    (tmp_path / "wb_fit.spice").write_text(extract.model_card(params))
    full_scale = fit.FULL_SCALE_V[setting]
    circuit = (f"N1 INP INN OUT VREF GAIN_SEL1 GAIN_SEL0 wb_fit\n"
               f"Vgs1 GAIN_SEL1 0 {sel1}\nVgs0 GAIN_SEL0 0 {sel0}\n")
    deck = extract.deck("model check", [], extract.model_preamble(params) + circuit,
                        f"pre_osdi {osdi}\ndc vdiff {-full_scale} {full_scale} {full_scale}\n"
                        "let y = v(out) - v(vref)\nwrdata check.txt y\n", "check", setting)
    extract.run(tmp_path, "check", deck)
    table = fit.read_table(tmp_path / "check.txt", 2)
    expected = fit.transfer(table[:, 0], params["modes"][str(setting)])
    assert np.max(np.abs(table[:, 1] - expected)) < 1e-6
    assert fit.full_scale_gain(table[:, 0], table[:, 1], full_scale) == pytest.approx(
        fit.full_scale_gain(table[:, 0], expected, full_scale), rel=1e-5)


# ----------------------------------------------------------------------------
# Fit of a whole run folder
# ----------------------------------------------------------------------------

def write_table(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_runs(folder):
    """Run outputs at every gain, as the transistor decks write them, from MODES."""
    freq = np.logspace(0, 7, 141)
    loop = response(freq, 30e3, 120e3, 320e3, 0.6) / 32
    for setting, mode in MODES.items():
        prefix = folder / f"channel_{setting}"
        full_scale = fit.FULL_SCALE_V[setting]
        sweep = extract.SWEEP_V * extract.sweep_scale(setting)

        x = np.linspace(-2 * full_scale, 2 * full_scale, 5)
        write_table(f"{prefix}_dc.txt", x, fit.transfer(x, mode))
        time = np.linspace(0, 21e-3, 4201)
        ramp = np.interp(time, [0, 1e-3, 11e-3, 21e-3], [-sweep, -sweep, sweep, -sweep])
        write_table(f"{prefix}_ramp.txt", time, ramp, time, fit.transfer(ramp, mode))

        impedance = mode["ro"] / (1 + 2j * np.pi * freq * mode["ro"] * (mode["co"] + extract.CLOAD))
        gain = setting * loop * impedance / mode["ro"]
        write_table(f"{prefix}_gain.txt", freq, gain.real, freq, gain.imag)
        write_table(f"{prefix}_output.txt", freq, impedance.real, freq, impedance.imag)

    noise_freq = np.logspace(-1, 5, 61)
    density = np.sqrt((80e-9) ** 2 * (1 + 300.0 / noise_freq) + thermal())
    write_table(folder / "channel_32_noise.txt", noise_freq, density)


def test_run_folder_gives_every_gain(tmp_path):
    write_runs(tmp_path)
    params = extract.fit_channel(tmp_path, 27.0)
    for setting, mode in MODES.items():
        fitted = params["modes"][str(setting)]
        assert fitted["gain"] == pytest.approx(setting, rel=1e-4)
        assert fitted["offset"] == pytest.approx(mode["offset"], abs=0.5e-6)
        assert fitted["ro"] == pytest.approx(mode["ro"], rel=1e-4)
        assert fitted["co"] == pytest.approx(mode["co"], rel=1e-2)
    assert abs(complex(*params["poles"][0])) == pytest.approx(30e3, rel=1e-3)
    assert params["noise_white"] == pytest.approx((80e-9) ** 2, rel=1e-3)


@pytest.mark.parametrize("name", ["channel_64_dc.txt", "channel_128_ramp.txt", "channel_128_output.txt"])
def test_run_folder_missing_a_gain_fails(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(fit.FitError, match=name):
        extract.fit_channel(tmp_path, 27.0)


def test_garbled_ramp_at_64_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "channel_64_ramp.txt"
    path.write_text(path.read_text().replace("e-03", "e-O3", 1))
    with pytest.raises(fit.FitError, match=r"channel_64_ramp.txt line \d+: not a number"):
        extract.fit_channel(tmp_path, 27.0)


def test_every_gain_is_reported(tmp_path):
    write_runs(tmp_path)
    params = extract.fit_channel(tmp_path, 27.0)
    figures = {setting: {"gain_error_pct": 0.01 * setting, "channel_gain_vv": setting,
                         "model_full_scale_gain_vv": setting, "bandwidth_error_pct": 0.5}
               for setting in MODES}
    figures["noise_error_pct"] = 0.1
    printed = extract.report_lines(params, figures)
    assert list(printed)[:3] == ["gain_error_pct", "gain_error_64_pct", "gain_error_128_pct"]
    assert printed["gain_error_128_pct"] == pytest.approx(1.28)
    assert printed["gain_64_vv"] == pytest.approx(64.0, rel=1e-4)
    assert printed["gain_128_vv"] == pytest.approx(128.0, rel=1e-4)
    assert printed["ro_kohm"] == pytest.approx(200.0, rel=1e-4)
    assert printed["ro_128_kohm"] == pytest.approx(800.0, rel=1e-4)
    assert "pole1_khz" in printed and "noise_uvrms" in printed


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


def test_inl_at_128_in_its_own_span():
    x = np.linspace(-2.16e-3, 2.16e-3, 2401)
    bow = 1e5
    y = 128 * x + bow * x**3
    peak = 1.8e-3 / math.sqrt(3)
    span = 2 * fit.full_scale_out(128)
    end, _ = records.inl(x, y, 1.8e-3, span)
    assert end == pytest.approx(100 * bow * peak * (1.8e-3**2 - peak**2) / span, rel=1e-4)


def test_records_need_a_fit_with_every_gain(tmp_path):
    fit_path = tmp_path / "fit.json"
    fit_path.write_text('{"corner": "tt_027C_1v80", "gain": 32.0}')
    assert records.main(["--fit", str(fit_path), "--osdi", "absent.osdi", "--out", str(tmp_path)]) == 1
