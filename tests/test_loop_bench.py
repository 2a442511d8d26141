# ============================================================================
# test_loop_bench.py    loop bench phase margins on known loops
# ============================================================================
import math
import re
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "loop_stub.spice"
FIGURES = ("pm_p_deg", "pm_n_deg", "pm_cm_deg", "pm_dm_deg")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PARTS = ("gm1", "r1", "c1", "gm2", "ro", "co", "rin")


def run_bench(tmp_path, **params):
    return conftest.run_bench("loop", STUB, tmp_path, **params)


# ----------------------------------------------------------------------------
# Analytic reference
# ----------------------------------------------------------------------------
def spice_value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def raw_params():
    values = {}
    for line in STUB.read_text().splitlines():
        if line.startswith(".param"):
            values.update(re.findall(r"(\w+) = (\S+)", line))
    return values


def stub_params(**params):
    values = {**raw_params(), **params}
    return {name: spice_value(value) for name, value in values.items()}


def ratios(side, **params):
    values = stub_params(**params)
    gm1, r1, c1, gm2, ro, co, rin = (values[f"{part}_{side}"] for part in PARTS)

    def forward(w):
        main = gm1 * r1 * gm2 / (1 + 1j * w * r1 * c1)
        if side != "p":
            return main
        tank = 1 / (1 / values["rt_p"] + 1j * w * values["ct_p"] + 1 / (1j * w * values["lt_p"]))
        return main + values["gmb_p"] * values["gmt_p"] * tank

    def output(w):
        return ro / (1 + 1j * w * ro * co)

    return {
        "t":  lambda w: forward(w) * output(w) * rin / (output(w) + rin),
        "tv": lambda w: output(w) * (forward(w) + 1 / rin),
        "ti": lambda w: rin * (forward(w) + 1 / output(w)),
    }


def crossing(ratio, low=1e3, high=1e10):
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(ratio(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def margin(side, **params):
    ratio = ratios(side, **params)["t"]
    value = ratio(crossing(ratio))
    lag = -math.degrees(math.atan2(value.imag, value.real)) % 360
    return 180 - lag


def crossings_margins(side, **params):
    """Margin at every unity crossing, from a fine sweep with unwrapped phase."""
    ratio = ratios(side, **params)["t"]
    points = [10 ** (exponent / 400) for exponent in range(-1200, 3201)]
    values = [ratio(2 * math.pi * f) for f in points]
    phase, last = [], 0.0
    for value in values:
        angle = math.degrees(math.atan2(value.imag, value.real))
        angle += 360 * round((last - angle) / 360)
        phase.append(angle)
        last = angle
    margins = []
    for k in range(1, len(values)):
        if (abs(values[k - 1]) - 1) * (abs(values[k]) - 1) < 0:
            wrapped = phase[k] - 360 * math.floor((phase[k] + 180) / 360)
            margins.append(180 + wrapped if not margins else 180 - abs(wrapped))
    return margins


SWAPPED = {f"{part}_{side}": raw_params()[f"{part}_{other}"]
           for part in PARTS for side, other in (("p", "n"), ("n", "p"))}


# ----------------------------------------------------------------------------
# Known loops
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("known"))


def test_stub_margins_are_apart():
    assert 45 < margin("p") < 55
    assert 70 < margin("n") < 80


def test_stub_separates_injections():
    # Either return ratio alone must miss the loop by far more than the tolerance.
    for side in ("p", "n"):
        ratio = ratios(side)
        w = crossing(ratio["t"])
        assert abs(ratio["tv"](w) / ratio["t"](w) - 1) > 0.2
        assert abs(ratio["ti"](w) / ratio["t"](w) - 1) > 0.2


def test_p_loop(known):
    assert known["pm_p_deg"] == pytest.approx(margin("p"), abs=1)


def test_n_loop(known):
    assert known["pm_n_deg"] == pytest.approx(margin("n"), abs=1)


def test_in_phase_takes_worst(known):
    # independent loops, so the joint figure is the P loop alone
    assert known["pm_cm_deg"] == pytest.approx(margin("p"), abs=1)


def test_antiphase_takes_worst(known):
    assert known["pm_dm_deg"] == pytest.approx(margin("p"), abs=1)


def test_worst_in_the_other_order(tmp_path):
    swapped = run_bench(tmp_path, **SWAPPED)
    assert swapped["pm_p_deg"] == pytest.approx(margin("p", **SWAPPED), abs=1)
    assert swapped["pm_n_deg"] == pytest.approx(margin("n", **SWAPPED), abs=1)
    assert swapped["pm_cm_deg"] == pytest.approx(margin("n", **SWAPPED), abs=1)
    assert swapped["pm_dm_deg"] == pytest.approx(margin("n", **SWAPPED), abs=1)


# ----------------------------------------------------------------------------
# DC loop gain and crossover
# ----------------------------------------------------------------------------
def dc_gain_db(side, **params):
    return 20 * math.log10(abs(ratios(side, **params)["t"](2 * math.pi * 1e-3)))


def crossover_hz(side, **params):
    return crossing(ratios(side, **params)["t"]) / (2 * math.pi)


def test_stub_loops_differ_in_gain_and_speed():
    assert abs(dc_gain_db("p") - dc_gain_db("n")) > 6
    assert crossover_hz("p") > 1.5 * crossover_hz("n")


def test_dc_gain(known):
    assert known["dc_gain_p_db"] == pytest.approx(dc_gain_db("p"), abs=0.2)
    assert known["dc_gain_n_db"] == pytest.approx(dc_gain_db("n"), abs=0.2)


def test_crossover(known):
    assert known["f_cross_p_hz"] == pytest.approx(crossover_hz("p"), rel=0.03)
    assert known["f_cross_n_hz"] == pytest.approx(crossover_hz("n"), rel=0.03)


def test_joint_crossover_takes_slowest(known):
    slowest = min(crossover_hz("p"), crossover_hz("n"))
    assert known["f_cross_cm_hz"] == pytest.approx(slowest, rel=0.03)
    assert known["f_cross_dm_hz"] == pytest.approx(slowest, rel=0.03)


def test_gain_and_crossover_in_the_other_order(tmp_path):
    swapped = run_bench(tmp_path, **SWAPPED)
    assert swapped["dc_gain_p_db"] == pytest.approx(dc_gain_db("p", **SWAPPED), abs=0.2)
    assert swapped["dc_gain_n_db"] == pytest.approx(dc_gain_db("n", **SWAPPED), abs=0.2)
    slowest = min(crossover_hz("p", **SWAPPED), crossover_hz("n", **SWAPPED))
    assert swapped["f_cross_cm_hz"] == pytest.approx(slowest, rel=0.03)
    assert swapped["f_cross_dm_hz"] == pytest.approx(slowest, rel=0.03)


# ----------------------------------------------------------------------------
# Gain back over 1 above the first crossing
# ----------------------------------------------------------------------------
RESONANT = {"gm1_p": "10u", "gmb_p": "0.2m"}


def test_resonant_stub_has_a_worse_later_crossing():
    margins = crossings_margins("p", **RESONANT)
    assert len(margins) == 3
    assert margins[0] > 80
    assert 40 < margins[2] < 50


def test_worst_of_every_crossing(tmp_path):
    resonant = run_bench(tmp_path, **RESONANT)
    assert resonant["pm_p_deg"] == pytest.approx(min(crossings_margins("p", **RESONANT)), abs=2)
    assert resonant["pm_cm_deg"] == pytest.approx(min(crossings_margins("p", **RESONANT)), abs=2)


# ----------------------------------------------------------------------------
# No unity crossing
# ----------------------------------------------------------------------------
def test_dead_p_loop_gives_no_figure(tmp_path):
    broken = run_bench(tmp_path, gm1_p="0.05u")
    assert not set(FIGURES) & set(broken)


def test_dead_n_loop_gives_no_figure(tmp_path):
    # pm_p_deg is measured before the N loop and may stand
    broken = run_bench(tmp_path, gm1_n="0.05u")
    assert not {"pm_n_deg", "pm_cm_deg", "pm_dm_deg"} & set(broken)


# ----------------------------------------------------------------------------
# Wrong loop sign
# ----------------------------------------------------------------------------
def test_positive_feedback_gives_negative_margin(tmp_path):
    # The return ratio then starts at 180 degrees, so the lag at the crossing
    # wraps past zero and the margin must come out below zero.
    inverted = run_bench(tmp_path, gm2_p="-1m")
    assert inverted["pm_p_deg"] < 0
    assert inverted["pm_cm_deg"] < 0
