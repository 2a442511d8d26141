# ============================================================================
# conftest.py    import path of the sizing scripts and a bench runner
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))


def run_bench(bench, stub, tmp_path, **params):
    """Run benches/BENCH.sp on a stub circuit and return its printed figures.

    The bench's includes of project cells are dropped and the stub, with
    PARAM = VALUE lines replaced from params, stands in for them.
    """
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = re.sub(r"^\.include \$ROOT/cells/\S+\n", "", deck, flags=re.M)
    text = Path(stub).read_text()
    for name, value in params.items():
        text = re.sub(rf"\b{name} = \S+", f"{name} = {value}", text)
    title, body = deck.split("\n", 1)
    path = tmp_path / f"{bench}.sp"
    path.write_text(f"{title}\n.param vdd=1.8 vaon=1.8\n{text}\n{body}")
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in proc.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
