import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).parent))
os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def lna_signoff(tmp_path_factory):
    """The LNA's sign-off flow (layout, DRC, LVS, RC extraction, post-layout
    benches, MC 8) run once: tests/test_signoff_lna.py checks it, and the
    whole block's post-layout view (tests/test_rx.py) uses its extraction."""
    import json
    import subprocess
    import time
    from timing import TIMES
    wd = tmp_path_factory.mktemp("signoff")
    t0 = time.time()
    p = subprocess.run([sys.executable, "-m", "lna.signoff_flow", "--out", str(wd / "s"), "--mc", "8"],
                       cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True,
                       timeout=3000)
    print(p.stdout[-4000:], p.stderr[-3000:])
    r = json.loads((wd / "s" / "signoff.json").read_text())
    for k, v in r["timing_s"].items():
        TIMES.append((f"sign-off: {k}", v))
    TIMES.append(("sign-off: total", time.time() - t0))
    return {"rc": p.returncode, "r": r, "wd": wd, "dir": wd / "s"}


def pytest_terminal_summary(terminalreporter):
    from timing import TIMES
    if TIMES:
        terminalreporter.write_line("\n| bench (CI) | seconds |")
        terminalreporter.write_line("|---|---|")
        for name, t in TIMES:
            terminalreporter.write_line(f"| {name} | {t:.1f} |")
