# ============================================================================
# test_logic_bench.py    figures of the logic bench from known logs
# ============================================================================
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Stand-ins for Icarus: the compiler only creates its output, and the
# simulator prints the case log named after the compiled bench.
IVERILOG = """#!/usr/bin/env bash
while [ $# -gt 0 ]; do
  if [ "$1" = -o ]; then : > "$2"; fi
  shift
done
"""
VVP = """#!/usr/bin/env bash
case=LOGIC_CASE_${2%.vvp}
cat "${!case}"
exit "${LOGIC_STATUS:-0}"
"""


def run_logic(tmp_path, bench="logic_bench.log", reset="logic_reset.log", status=0):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("iverilog", IVERILOG), ("vvp", VVP)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    env = dict(os.environ,
               PATH=f"{tools}:{os.environ['PATH']}",
               SIGNOFF_DIR=str(tmp_path / "out"),
               LOGIC_STATUS=str(status))
    env["LOGIC_CASE_wb_seq_tb"] = str(CASES / bench)
    env["LOGIC_CASE_wb_seq_reset_tb"] = str(CASES / reset)
    return subprocess.run(["bash", str(ROOT / "benches" / "logic.sh")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_figures_are_printed(tmp_path):
    run = run_logic(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[:4] == [
        "checks = 11298", "failures = 1", "reset_samples = 306", "unknown_outputs = 0"]
    assert "FAIL wake-up" in run.stderr


def test_no_checks_gives_no_figure(tmp_path):
    run = run_logic(tmp_path, bench="logic_bench_no_checks.log")
    assert run.returncode != 0
    assert "made no check" in run.stderr
    assert "failures" not in run.stdout


def test_cut_log_gives_no_figure(tmp_path):
    run = run_logic(tmp_path, bench="logic_bench_cut.log")
    assert run.returncode != 0
    assert "does not give failures" in run.stderr
    assert "failures" not in run.stdout


def test_stopped_simulation_gives_no_figure(tmp_path):
    run = run_logic(tmp_path, status=1)
    assert run.returncode != 0
    assert "stopped with status 1" in run.stderr
    assert run.stdout == ""
