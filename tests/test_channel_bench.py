# ============================================================================
# test_channel_bench.py    channel bench measurements on known waveforms
# ============================================================================
import re
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "channel_stub.spice"


def run_bench(tmp_path, **params):
    return conftest.run_bench("channel", STUB, tmp_path, **params)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("known"))


def test_wake_time(known):
    assert known["t_wake_us"] == pytest.approx(29.85, abs=0.05)


def test_gain_at_ready(known):
    assert known["gain_ready"] == pytest.approx(32.0, rel=1e-3)


def test_ready_time_takes_longest(known):
    assert known["t_ready_us"] == pytest.approx(35.0, abs=0.01)


def test_ready_error_takes_worst(known):
    assert known["ready_err_pct"] == pytest.approx(20.0, rel=1e-2)


def test_clamp_after_ready(known):
    assert known["clamp_lag_us"] == pytest.approx(1.0, abs=0.01)


def test_clamp_before_ready_is_negative(tmp_path):
    early = run_bench(tmp_path, clamp_back="74u")
    assert early["clamp_lag_us"] == pytest.approx(-1.0, abs=0.01)


def test_bias_error_at_release(known):
    assert known["bias_err_pct"] == pytest.approx(0.5, rel=2e-2)


def test_worst_in_the_other_order(tmp_path):
    swapped = run_bench(tmp_path, ready_a="30u", ready_b="110u", ready_c="266u")
    assert swapped["ready_err_pct"] == pytest.approx(100 * (0.32 - 0.32 * 25 / 30) / 0.32, rel=1e-2)
    assert swapped["t_ready_us"] == pytest.approx(36.0, abs=0.01)


def test_missing_ready_gives_no_figure(tmp_path):
    broken = run_bench(tmp_path, ready_c="300u")
    assert "t_ready_us" not in broken
    assert "ready_err_pct" not in broken
