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


def pytest_terminal_summary(terminalreporter):
    from timing import TIMES
    if TIMES:
        terminalreporter.write_line("\n| bench (CI) | seconds |")
        terminalreporter.write_line("|---|---|")
        for name, t in TIMES:
            terminalreporter.write_line(f"| {name} | {t:.1f} |")
