"""Planted fault: M1's width halved in a copy of the committed design.  The
specification check must report S11 and NF failing."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

import planted
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
ENV = dict(os.environ, PYTHONPATH=str(ROOT))


@pytest.mark.covers("fault:m1_width_halved")
def test_m1_width_halved_is_caught(tmp_path):
    t0 = time.time()
    sch = planted.m1_width_halved(planted.copy_design(tmp_path / "design"))
    assert "name=M1 " in sch.read_text() and " ng=36 " in sch.read_text()
    assert " ng=72 " in (ROOT / "lna/xschem/lna.sch").read_text()          # committed design untouched
    p = subprocess.run([sys.executable, "-m", "lna.benches", "--job", "primary", "--no-mc", "--no-p1db",
                        "--sizes", str(ROOT / "lna/sizes.json"), "--sch", str(sch), "--out", str(tmp_path / "b")],
                       cwd=tmp_path, env=ENV, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    (tmp_path / "area.json").write_text(json.dumps({"mm2": 0.02}))
    c = subprocess.run([sys.executable, "-m", "lna.check", "--results", str(tmp_path / "b/results.json"),
                        "--area", str(tmp_path / "area.json"), "--out", str(tmp_path / "ev.json")],
                       cwd=tmp_path, env=ENV, capture_output=True, text=True)
    print(c.stdout)
    TIMES.append(("planted fault: M1 width halved", time.time() - t0))
    assert c.returncode == 1
    failed = {r["row"] for r in json.loads((tmp_path / "ev.json").read_text())["rows"] if not r["pass"]}
    assert {"s11", "nf"} <= failed
