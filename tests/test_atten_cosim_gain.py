"""Co-simulated gain of the chain LNA + attenuator (atten/cosim_bench.py):
one transient in which the Verilator-built register is written serially
(codes 1, 2, 3, 0) and its outputs switch the attenuator while a 5.25 GHz
sine runs through the chain.  Each window's measured gain and step must agree
with the small-signal S21 of the same setting within cosim_bench.TOL_DB, and
each step must be within +-1 dB of 6k dB.  A planted register fault (the
sw12_on decode inverted) must make that check fail."""
import time

import pytest

from atten import cosim, cosim_bench
from orla import env
import planted
from timing import TIMES

RTL = cosim.RTL


@pytest.fixture(scope="module")
def tools():
    try:
        env.require("ngspice", "xschem", "verilator")
        cosim.vlnggen_script()
    except env.SetupError as e:
        pytest.fail(str(e))


@pytest.fixture(scope="module")
def good(tools, tmp_path_factory):
    t0 = time.time()
    out = tmp_path_factory.mktemp("cosim_gain")
    r = cosim_bench.run(out, codes=(1, 2, 3, 0), corner="tt", plot=False)
    TIMES.append(("atten co-sim chain gain (4 writes, tt)", time.time() - t0))
    r["out_dir"] = out
    return r


def test_the_cosim_decks_run_what_the_conditions_file_says(good):
    """The co-simulation's decks (the chain with the register, the
    small-signal reference) against orla/conditions.yaml: corners,
    temperature, supply, band, and the serial timing of the register's
    inputs (orla/conformance.py)."""
    from orla import conformance
    r = conformance.check_tree(good["out_dir"])
    assert r["decks"] >= 2 and r["errors"] == [], r["errors"][:20]


def test_windows_cover_reset_and_every_write(good):
    assert [r["code"] for r in good["rows"]] == [0, 1, 2, 3, 0]
    assert good["control_levels_ok"] and good["failures"] == []
    assert [lv["code"] for lv in good["control_levels"]] == [1, 2, 3, 0]          # every write's levels judged
    for r in good["rows"]:
        assert r["dt_max_s"] <= cosim_bench.T_RF / 20 * 1.001           # step <= T_RF/20 in the window
        assert r["t1_s"] - r["t0_s"] == pytest.approx(cosim_bench.WIN_CYCLES * cosim_bench.T_RF)
        if r["t_load_s"] is not None:
            assert r["t0_s"] - r["t_load_s"] >= cosim_bench.T_MIN_SETTLE
        # settled: both halves of the window give the same gain
        assert abs(r["half_window_diff_db"]) < 0.02, r


def test_cosim_gain_agrees_with_small_signal(good):
    tol = cosim_bench.TOL_DB
    assert tol == 0.3
    for r in good["rows"]:
        assert abs(r["gain_db"] - r["s21_db"]) <= tol, r
        assert abs(r["step_db"] - r["s21_step_db"]) <= tol, r
        assert abs(r["step_db"] - 6 * r["code"]) <= 1.0, r
        assert r["pass"]
    assert good["pass"]


def test_register_fault_fails_the_gain_check(tools, tmp_path):
    """sw12_on <= ~sr[1]: after reset (correct) a write of code 1 leaves
    sw12_on AND sw12_off high -- the 12 dB section half on."""
    src = RTL.read_text()
    old, new = "sw12_on  <=  sr[1];", "sw12_on  <= ~sr[1];"
    assert src.count(old) == 1
    bad = planted.write_copy(tmp_path / "rtl" / "atten_reg.v",          # top module = file stem
                             src.replace(old, new), "sw12_on decode inverted (sw12_on <= ~sr[1])")
    t0 = time.time()
    r = cosim_bench.run(tmp_path / "b", codes=(1,), corner="tt", rtl=bad, plot=False)
    TIMES.append(("atten co-sim planted fault sw12 inverted (1 write)", time.time() - t0))
    assert r["rows"][0]["pass"]                           # reset state is still right
    w = r["rows"][1]
    assert w["code"] == 1 and not w["pass"]
    assert abs(w["gain_db"] - w["s21_db"]) > cosim_bench.TOL_DB, w
    assert not r["pass"] and not r["control_levels_ok"]
    # the register's own levels are in the verdict, named
    assert any(f.startswith("write 1 (code 1): sw12_on") for f in r["failures"]), r["failures"]


def test_committed_cosim_table_is_this_run(good):
    import json
    from pathlib import Path
    ds = json.loads((Path(__file__).resolve().parents[1] / "atten/datasheet_results.json").read_text())["cosim"]
    rows = good["rows"] if isinstance(good, dict) else good.rows
    assert len(rows) == len(ds["rows"])
    for r, ref in zip(rows, ds["rows"]):
        assert r["code"] == ref["code"] and r["gain_db"] == pytest.approx(ref["gain_db"], abs=0.02)
