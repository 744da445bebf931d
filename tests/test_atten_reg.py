"""atten/rtl/atten_reg.v: Icarus self-checking testbench at the serial
timing of orla/conditions.yaml (parameters set by atten/reg_cells.py), the
timing it ran with against the file (orla/conformance.py), and planted
faults that the testbench must catch (vvp non-zero exit, FAIL line)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from atten import reg_cells
from orla import conditions, conformance
from orla.env import SetupError
import planted

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "atten" / "rtl"
N_CHECKS = 15          # the numbered checks in tb_atten_reg.v


@pytest.fixture(scope="module")
def icarus():
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    if missing:
        pytest.fail(f"required tool '{missing[0]}' is not on PATH: install Icarus Verilog "
                    "to run the atten_reg testbench.")


def simulate(rtl: Path, wd: Path, timing=None) -> subprocess.CompletedProcess:
    """The bench on `rtl` at the conditions file's serial timing (timing:
    other iverilog -P flags instead, e.g. none)."""
    flags = reg_cells.tb_flags() if timing is None else timing
    try:
        return reg_cells.icarus(wd, [RTL / "tb_atten_reg.v", rtl], flags=("-Wall", *flags))
    except SetupError as e:
        pytest.fail(str(e))


def test_testbench_passes(icarus, tmp_path):
    p = simulate(RTL / "atten_reg.v", tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    m = re.search(r"^PASS: (\d+) checks$", p.stdout, re.M)
    assert m, p.stdout
    assert int(m.group(1)) == N_CHECKS
    assert "FAIL" not in p.stdout


def test_bench_runs_at_the_conditions_file_timing(icarus, tmp_path):
    """The bench's period, setup, hold and edge are the conditions file's
    serial_interface (iverilog -P), it states them in its log, and the log
    passes the conformance check; the bench has no timing of its own."""
    ser = conditions.serial()
    flags = reg_cells.tb_flags()
    assert flags == [f"-Ptb_atten_reg.{p}={float(ser[k])!r}" for p, k in reg_cells.TB_TIMING.items()]
    p = simulate(RTL / "atten_reg.v", tmp_path / "run")
    assert p.returncode == 0, p.stdout + p.stderr
    r = conformance.check_tree(tmp_path / "run")
    assert r["errors"] == [] and r["kinds"]["register_bench"] == 1
    src = (RTL / "tb_atten_reg.v").read_text()
    assert not re.search(r"#\s*\d", src), "a literal delay in the bench: its timing comes from the parameters"


def test_bench_without_its_timing_stops(icarus, tmp_path):
    """Run without the parameters (or with setup + hold other than the
    period) the bench stops before any check, and its log fails conformance."""
    p = simulate(RTL / "atten_reg.v", tmp_path / "none", timing=())
    assert p.returncode != 0 and "serial timing not set (atten/reg_cells.py tb_flags)" in p.stdout + p.stderr
    assert "PASS" not in p.stdout
    r = conformance.check_tree(tmp_path / "none")
    assert any("clock_period_ns 0, the file says" in e for e in r["errors"]), r["errors"]
    ser = conditions.serial()
    bad = [f if "T_HOLD" not in f else f"-Ptb_atten_reg.T_HOLD={ser['data_hold_ns'] * 1.2!r}"
           for f in reg_cells.tb_flags()]
    p = simulate(RTL / "atten_reg.v", tmp_path / "hold", timing=bad)
    assert p.returncode != 0 and "PASS" not in p.stdout


@pytest.mark.parametrize("key", conformance.TB_KEYS)
def test_bench_log_one_figure_off_fails_conformance(icarus, tmp_path, key):
    """One figure of the bench's timing 1 % off (the others the file's):
    the conformance check names it; the log of a good run passes."""
    p = simulate(RTL / "atten_reg.v", tmp_path / "good")
    log = (tmp_path / "good" / "vvp.log").read_text()
    assert conformance.check_register_log(log) == []
    v = conditions.serial()[key]
    bad = log.replace(f"{key}={v:g}", f"{key}={v * 1.01:g}")
    assert bad != log
    errs = conformance.check_register_log(bad)
    assert len(errs) == 1 and key in errs[0], errs
    assert conformance.check_register_log(log.replace(f"{key}={v:g} ", "").replace(f" {key}={v:g}", ""))
    assert conformance.check_register_log("PASS: 15 checks\n")          # no timing line: an error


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
    bad = planted.write_copy(wd / "atten_reg.v", src.replace(old, new), f"{name}: {old} -> {new}")
    p = simulate(bad, wd)
    assert p.returncode != 0, f"planted fault '{name}' not caught:\n{p.stdout}"
    assert re.search(r"^FAIL: \d+ failures in \d+ checks$", p.stdout, re.M), p.stdout
    assert "PASS" not in p.stdout
