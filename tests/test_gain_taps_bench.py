# ============================================================================
# test_gain_taps_bench.py    gain and output resistance benches at 64 and 128
# ============================================================================
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parent.parent
GAIN_STUB = ROOT / "tests" / "cases" / "gain_taps_stub.spice"
ROUT_STUB = ROOT / "tests" / "cases" / "rout_stub.spice"
FULL_SCALE = {64: 4.7e-3, 128: 1.8e-3}


def curve(x, m, g=32.0, q=0.0, k=0.0, offset=0.0):
    x = x + offset
    return m * (g * x + q * x**2 - k * x**3)


def slope(x, h, m, **parts):
    return (curve(x + h, m, **parts) - curve(x - h, m, **parts)) / (2 * h)


# ----------------------------------------------------------------------------
# Gain at 64 and 128
# ----------------------------------------------------------------------------

def test_each_gain_reads_its_own_tap(tmp_path):
    figures = conftest.run_bench("gain_taps", GAIN_STUB, tmp_path)
    assert figures["gain_64"] == pytest.approx(64.0, rel=1e-4)
    assert figures["gain_128"] == pytest.approx(128.0, rel=1e-4)
    assert figures["offset_64_uv"] == pytest.approx(0.0, abs=0.01)
    assert figures["end_slope_128_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offset", [200e-6, -600e-6])
def test_offset_keeps_its_sign(tmp_path, offset):
    figures = conftest.run_bench("gain_taps", GAIN_STUB, tmp_path, offset=f"{offset}")
    assert figures["offset_64_uv"] == pytest.approx(offset * 1e6, rel=1e-3)
    assert figures["offset_128_uv"] == pytest.approx(offset * 1e6, rel=1e-3)


@pytest.mark.parametrize("gain, m", [(64, 2), (128, 4)])
def test_compressed_ends(tmp_path, gain, m):
    figures = conftest.run_bench("gain_taps", GAIN_STUB, tmp_path, k="20000")
    full, h = FULL_SCALE[gain], FULL_SCALE[gain] / 20
    expected = 100 * (1 - slope(full, h, m, k=20000.0) / slope(0.0, h, m, k=20000.0))
    # readings are carried as six-digit text, about 1 uV at 0.3 V
    assert figures[f"end_slope_{gain}_pct"] == pytest.approx(expected, abs=2e-3)
    ends = [curve(s * (full + d), m, k=20000.0) for s in (1, -1) for d in (h, -h)]
    assert figures[f"gain_{gain}"] == pytest.approx((ends[0] + ends[1] - ends[2] - ends[3]) / (4 * full),
                                                    rel=1e-5)


@pytest.mark.parametrize("q", [300.0, -300.0])
def test_worse_end_is_taken_in_either_order(tmp_path, q):
    figures = conftest.run_bench("gain_taps", GAIN_STUB, tmp_path, q=f"{q}", k="20000")
    full, h = FULL_SCALE[128], FULL_SCALE[128] / 20
    parts = {"q": q, "k": 20000.0}
    worst = min(slope(full, h, 4, **parts), slope(-full, h, 4, **parts))
    expected = 100 * (1 - worst / slope(0.0, h, 4, **parts))
    assert figures["end_slope_128_pct"] == pytest.approx(expected, abs=2e-3)


def test_dead_output_gives_no_offset(tmp_path):
    figures = conftest.run_bench("gain_taps", GAIN_STUB, tmp_path, g="0")
    assert "offset_64_uv" not in figures
    assert "end_slope_128_pct" not in figures


# ----------------------------------------------------------------------------
# Output resistance at 128
# ----------------------------------------------------------------------------

def test_string_and_output_resistance(tmp_path):
    figures = conftest.run_bench("rout", ROUT_STUB, tmp_path, rpos="300meg", rneg="500meg")
    assert figures["string_kohm"] == pytest.approx(800.0, rel=1e-4)
    assert figures["rout_128_mohm"] == pytest.approx(300.0, rel=1e-3)


def test_lower_end_is_taken_in_either_order(tmp_path):
    figures = conftest.run_bench("rout", ROUT_STUB, tmp_path, rpos="900meg", rneg="200meg")
    assert figures["rout_128_mohm"] == pytest.approx(200.0, rel=1e-3)


def test_output_that_ignores_vref_gives_no_figure(tmp_path):
    figures = conftest.run_bench("rout", ROUT_STUB, tmp_path, rpos="1e30", rneg="1e30")
    assert "rout_128_mohm" not in figures
