# ============================================================================
# test_gain_bench.py    gain bench measurements on known transfer curves
# ============================================================================
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "gain_stub.spice"


def run_bench(tmp_path, **params):
    return conftest.run_bench("gain", STUB, tmp_path, **params)


def curve(x, g=32.0, q=0.0, k=0.0, offset=0.0):
    x = x + offset
    return g * x + q * x**2 - k * x**3


def slope(x, h=0.5e-3, **parts):
    return (curve(x + h, **parts) - curve(x - h, **parts)) / (2 * h)


def test_linear_gain_and_no_offset(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["gain"] == pytest.approx(32.0, rel=1e-4)
    assert figures["offset_uv"] == pytest.approx(0.0, abs=0.01)
    assert figures["end_slope_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offset", [300e-6, -700e-6])
def test_offset_keeps_its_sign(tmp_path, offset):
    figures = run_bench(tmp_path, offset=f"{offset}")
    assert figures["offset_uv"] == pytest.approx(offset * 1e6, rel=1e-3)


def test_compressed_ends(tmp_path):
    parts = {"k": 5000.0}
    figures = run_bench(tmp_path, k="5000")
    expected = 100 * (1 - slope(10e-3, **parts) / slope(0.0, **parts))
    assert figures["end_slope_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["gain"] == pytest.approx((curve(10e-3, **parts) - curve(-10e-3, **parts)) / 0.02, rel=1e-4)


@pytest.mark.parametrize("q", [40.0, -40.0])
def test_worse_end_is_taken_in_either_order(tmp_path, q):
    # q bends one end down and the other up, so the lower slope is 2 q h less
    parts = {"q": q, "k": 2000.0}
    figures = run_bench(tmp_path, q=f"{q}", k="2000")
    worst = min(slope(10e-3, **parts), slope(-10e-3, **parts))
    expected = 100 * (1 - worst / slope(0.0, **parts))
    assert figures["end_slope_pct"] == pytest.approx(expected, rel=1e-3)


def test_dead_output_gives_no_offset(tmp_path):
    figures = run_bench(tmp_path, g="0")
    assert "offset_uv" not in figures
    assert "end_slope_pct" not in figures
