"""Faults planted in generated copies of the design (never in lna/), for the
tests that prove the checks can fail."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

HERE = Path(__file__).parent


def copy_design(dst: Path) -> Path:
    """Copy the committed schematic and its spiral symbol to dst; return the .sch."""
    dst.mkdir(parents=True, exist_ok=True)
    for f in ("lna.sch", "spiral.sym"):
        shutil.copy(HERE / "xschem" / f, dst / f)
    return dst / "lna.sch"


def m1_width_halved(sch: Path) -> Path:
    """M1's total width halved (finger count halved, same finger width)."""
    text = sch.read_text()

    def half(m):
        line = m.group(0)
        w = float(re.search(r" w=([0-9.e+-]+)", line).group(1))
        ng = int(re.search(r" ng=(\d+)", line).group(1))
        line = re.sub(r" w=[0-9.e+-]+", f" w={w / 2:.8g}", line, count=1)
        return re.sub(r" ng=\d+", f" ng={ng // 2}", line, count=1)
    new, n = re.subn(r"^C \{sg13g2_pr/sg13_lv_nmos\.sym\}.*\{name=M1 .*$", half, text, flags=re.M)
    if n != 1:
        raise ValueError("m1_width_halved: M1 not found exactly once in the schematic")
    sch.write_text(new)
    return sch
