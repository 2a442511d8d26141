# ============================================================================
# test_flow_figures.py    reading DRC markers and slack from flow reports
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

TIMING = CASES / "flow_timing.log"


def flow_folder(tmp_path, drc="", timing=None):
    (tmp_path / "drc.rpt").write_text(drc)
    for corner in figures.CORNERS:
        shutil.copy(timing or TIMING, tmp_path / f"timing_{corner}.log")
    return tmp_path


# ----------------------------------------------------------------------------
# DRC report
# ----------------------------------------------------------------------------

def test_markers_are_counted():
    assert figures.drc_violations((CASES / "flow_drc_markers.rpt").read_text()) == 4


def test_clean_report_gives_zero():
    assert figures.drc_violations("") == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path / "drc.rpt")


def test_garbled_report_fails():
    with pytest.raises(figures.FigureError):
        figures.drc_violations("Segmentation fault (core dumped)\n")


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

def test_worst_slack_of_every_group():
    text = TIMING.read_text()
    assert figures.worst_slack(figures.section(text, "setup"), "setup") == pytest.approx(9.3768)
    assert figures.worst_slack(figures.section(text, "hold"), "hold") == pytest.approx(0.3256)


def test_violated_slack_is_negative():
    report = "           -0.1250   slack (VIOLATED)\n           3.0000   slack (MET)\n"
    assert figures.worst_slack(report, "hold") == pytest.approx(-0.125)


def test_empty_group_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_slack("No paths found.\n", "hold")


def test_report_without_slack_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_slack("Startpoint: RST_N (input port clocked by clk)\n", "setup")


def test_cut_log_fails(tmp_path):
    text = TIMING.read_text()
    cut = tmp_path / "cut.log"
    cut.write_text(text[: text.index("== hold")])
    with pytest.raises(figures.FigureError):
        figures.figures(flow_folder(tmp_path, timing=cut))


# ----------------------------------------------------------------------------
# Whole folder
# ----------------------------------------------------------------------------

def test_folder_gives_every_figure(tmp_path):
    values = figures.figures(flow_folder(tmp_path))
    assert values == {
        "drc_violations": 0,
        "setup_slack_slow_ns": pytest.approx(9.3768),
        "hold_slack_slow_ns": pytest.approx(0.3256),
        "setup_slack_fast_ns": pytest.approx(9.3768),
        "hold_slack_fast_ns": pytest.approx(0.3256),
    }


def test_folder_without_drc_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "drc.rpt").unlink()
    with pytest.raises(figures.FigureError):
        figures.figures(folder)
