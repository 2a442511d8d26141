# ============================================================================
# test_cmstep_bench.py    common-mode step measurements on known waveforms
# ============================================================================
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "cmstep_stub.spice"


def run_bench(tmp_path, **params):
    return conftest.run_bench("cmstep", STUB, tmp_path, **params)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("known"))


def test_peak(known):
    assert known["cm_step_mv"] == pytest.approx(5.0, rel=1e-2)


def test_recovery(known):
    # 5 mV falls to the 1.6 mV band after 68% of the 8 us return
    assert known["cm_recover_us"] == pytest.approx(1 + 8 * (1 - 1.6 / 5), abs=0.05)


def test_ready_margin(known):
    assert known["ready_margin_us"] == pytest.approx(25.0, abs=0.01)


def test_dip_counts_as_peak(tmp_path):
    dip = run_bench(tmp_path, bump="-3m")
    assert dip["cm_step_mv"] == pytest.approx(3.0, rel=1e-2)


def test_recovery_to_a_shifted_reading(tmp_path):
    # settles 1 mV above the old reading, so the band is centred there
    shifted = run_bench(tmp_path, shift="1m")
    assert shifted["cm_recover_us"] == pytest.approx(1 + 8 * (1 - 1.6 / 4), abs=0.1)


def test_no_excursion_recovers_at_once(tmp_path):
    flat = run_bench(tmp_path, bump="0")
    assert flat["cm_step_mv"] == pytest.approx(0.0, abs=1e-3)
    assert flat["cm_recover_us"] == pytest.approx(0.0, abs=1e-3)


def test_step_before_ready_gives_no_figure(tmp_path):
    early = run_bench(tmp_path, ready_at="80u")
    assert "cm_step_mv" not in early
    assert "cm_recover_us" not in early


def test_missing_ready_gives_no_figure(tmp_path):
    missing = run_bench(tmp_path, ready_at="200u")
    assert not {"cm_step_mv", "cm_recover_us", "ready_margin_us"} & set(missing)
