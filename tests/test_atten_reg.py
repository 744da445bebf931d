"""atten/rtl/atten_reg.v: Icarus self-checking testbench, and planted faults
that the testbench must catch (vvp non-zero exit, FAIL line)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from atten import reg_cells
from orla.env import SetupError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "atten" / "rtl"
N_CHECKS = 15          # the numbered checks in tb_atten_reg.v


@pytest.fixture(scope="module")
def icarus():
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    if missing:
        pytest.fail(f"required tool '{missing[0]}' is not on PATH: install Icarus Verilog "
                    "to run the atten_reg testbench.")


def simulate(rtl: Path, wd: Path) -> subprocess.CompletedProcess:
    try:
        return reg_cells.icarus(wd, [RTL / "tb_atten_reg.v", rtl], flags=("-Wall",))
    except SetupError as e:
        pytest.fail(str(e))


def test_testbench_passes(icarus, tmp_path):
    p = simulate(RTL / "atten_reg.v", tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    m = re.search(r"^PASS: (\d+) checks$", p.stdout, re.M)
    assert m, p.stdout
    assert int(m.group(1)) == N_CHECKS
    assert "FAIL" not in p.stdout


# (name, exact text in atten_reg.v, replacement): each a single plausible bug
FAULTS = [
    ("sw12_inverted", "sw12_on  <=  sr[1];", "sw12_on  <= ~sr[1];"),
    ("load_ignored", "if (load) begin", "if (1'b1) begin"),
    ("lsb_first", "sr <= {sr[0], sdata};", "sr <= {sdata, sr[1]};"),
    ("reset_to_max_atten", "gain_sel <= 2'b00;", "gain_sel <= 2'b11;"),
    ("sync_reset", "always @(posedge clk or negedge rst_n)", "always @(posedge clk)"),
]


@pytest.mark.parametrize("name,old,new", FAULTS, ids=[f[0] for f in FAULTS])
def test_planted_fault_fails(icarus, name, old, new, tmp_path):
    src = (RTL / "atten_reg.v").read_text()
    assert src.count(old) == 1, f"fault '{name}': anchor text not found once in atten_reg.v"
    wd = tmp_path
    bad = wd / "atten_reg.v"
    bad.write_text(f"// Deliberate test bug: {name}\n" + src.replace(old, new))
    p = simulate(bad, wd)
    assert p.returncode != 0, f"planted fault '{name}' not caught:\n{p.stdout}"
    assert re.search(r"^FAIL: \d+ failures in \d+ checks$", p.stdout, re.M), p.stdout
    assert "PASS" not in p.stdout
