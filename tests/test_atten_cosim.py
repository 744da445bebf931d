"""Co-simulation of the attenuator register in ngspice (d_cosim + Verilator):
serial writes of codes 1, 2, 3, 0 from ideal PWL sources at the serial
timing of orla/conditions.yaml; the decoded control levels come back as
0 / 1.2 V analog nodes and change only on the load edge.  The decks of the
co-simulation (the register alone, and the chain's as the co-simulated
bench writes it) run what the conditions file says (orla/conformance.py)."""
import json
import time
from pathlib import Path

import numpy as np
import pytest

from atten import cosim
from orla import conditions, conformance, env, ngspice
import planted
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]

CODES = [1, 2, 3, 0]
HI, LO = 1.1, 0.1


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    try:
        env.require("ngspice", "verilator")
        cosim.vlnggen_script()
    except env.SetupError as e:
        pytest.fail(str(e))
    t0 = time.time()
    r = cosim.run(CODES, workdir=tmp_path_factory.mktemp("cosim_run"),
                  period=conditions.serial()["clock_period_ns"] * 1e-9)
    TIMES.append(("atten register co-sim (4 writes, + Verilator build if RTL changed)", time.time() - t0))
    return r


def _check_levels(levels, code, what):
    for node, exp in cosim.expected_levels(code).items():
        v = levels[node]
        ok = v > HI if exp > 0 else v < LO
        assert ok, f"{what}: {node} = {v:.3f} V for code {code}"


def test_port_order_from_verilator(result):
    ins, outs = cosim.ports(cosim.build())
    assert ins == ["clk", "rst_n", "sdata", "load"]
    assert outs == ["gain_sel1", "gain_sel0", "sw6_on", "sw6_off", "sw12_on", "sw12_off"]


def test_levels_after_each_write(result):
    assert [w.code for w in result.writes] == CODES
    prev = 0                                   # reset state: 0 dB, both bypasses on
    for w in result.writes:
        _check_levels(w.before, prev, f"before load at {w.t_load * 1e9:.1f} ns")
        _check_levels(w.after, w.code, f"after load at {w.t_load * 1e9:.1f} ns")
        prev = w.code


def test_change_only_after_load(result):
    """Over each write (2 shift cycles + load cycle) the controls hold the old
    setting up to the load edge; from load edge + 3 ns they hold the new one."""
    T = result.sequence.period
    t = result.vectors["time"]
    prev = 0
    for w in result.writes:
        hold = (t > w.t_load - 2.5 * T) & (t <= w.t_load)
        new = (t >= w.t_load + 3e-9) & (t <= w.t_load + 2.4 * T)
        for node, exp in cosim.expected_levels(prev).items():
            v = result.vectors[node][hold]
            assert (np.all(v > HI) if exp else np.all(v < LO)), f"{node} moved before load at {w.t_load}"
        for node, exp in cosim.expected_levels(w.code).items():
            v = result.vectors[node][new]
            assert (np.all(v > HI) if exp else np.all(v < LO)), f"{node} not settled after load at {w.t_load}"
        # gain_sel comes back too, MSB first
        assert round(result.at("gain_sel1", w.t_load + 5e-9) / 1.2) == w.code >> 1
        assert round(result.at("gain_sel0", w.t_load + 5e-9) / 1.2) == w.code & 1
        prev = w.code


def test_missing_verilator_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(env.SetupError, match="'verilator' is not on PATH"):
        cosim.build(tmp_path / "b")


def test_failed_build_is_an_error(result, tmp_path):
    bad = tmp_path / "src" / "atten_reg.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text("module atten_reg(input clk); this is not verilog\nendmodule\n")
    with pytest.raises(env.SetupError, match="did not produce atten_reg.so"):
        cosim.build(tmp_path / "bad", rtl=bad)
    assert not list((tmp_path / "bad").glob("*/atten_reg.so")), "a failed build left a library in the cache"


def test_caller_netlist_and_vectors(result, tmp_path):
    """The hook the RF bench will use: extra analog netlist on the control
    nodes plus extra saved vectors (here a divider loading sw12_on)."""
    r = cosim.run([2, 0], workdir=tmp_path,
                  extra_netlist="R_a sw12_on mid 1k\nR_b mid 0 1k\n", extra_save=["mid"])
    assert r.at("mid", r.sequence.t_after[0]) == pytest.approx(0.6, abs=0.01)
    assert r.at("mid", r.sequence.t_after[1]) == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------ conformance
def test_the_register_cosim_deck_runs_what_the_conditions_file_says(result):
    """The register's co-simulation alone (no kit model: recognised by its
    d_cosim model and no transistor) has the file's serial timing (period,
    setup, hold, edges, reset and settle cycles) and logic level."""
    r = conformance.check_tree(result.workdir)
    assert r["errors"] == []
    assert r["decks"] == r["kinds"]["digital"] == r["kinds"]["serial"] == 1


class _Written(Exception):
    """ngspice.run stopped after writing its deck (the deck is what is judged)."""


def _write_only(deck, workdir, name="deck"):
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{name}.cir").write_text(ngspice.with_limits(deck))
    raise _Written(name)


def test_the_chain_cosim_deck_runs_what_the_conditions_file_says(result, tmp_path, monkeypatch):
    """The co-simulated chain's deck exactly as atten/cosim_bench.py writes it
    for CI (the chain's netlists, the register built above; written, not
    run: its run is tests/test_atten_cosim_gain.py's): kit models, supply,
    reference and logic level of tt, the file's serial timing."""
    from atten import bench, cosim_bench
    env.require("xschem")
    nl = bench.prepare(tmp_path, json.loads((ROOT / "atten" / "sizes.json").read_text()))
    monkeypatch.setattr(ngspice, "run", _write_only)
    with pytest.raises(_Written):
        cosim_bench.transient(nl, tmp_path / "tt" / "tran", cosim_bench.CODES, "tt", so=cosim.build())
    r = conformance.check_tree(tmp_path)
    assert r["errors"] == []
    assert r["decks"] == r["kinds"]["condition"] == r["kinds"]["serial"] == 1


def test_a_cosim_deck_at_another_clock_period_fails(result, tmp_path):
    """The register's deck with its clock period 1 % off (the writer keeps
    setup and hold at their fractions of it): conformance names the period."""
    T = conditions.serial()["clock_period_ns"] * 1e-9
    seq = cosim.write_sequence(CODES, period=1.01 * T)
    planted.write_copy(tmp_path / "period" / "cosim.cir",
                       ngspice.with_limits(cosim.deck(seq, cosim.build(), tmp_path / "period")),
                       "the register's clock period 1 % long")
    r = conformance.check_tree(tmp_path / "period")
    assert any("clock period 10.1 ns" in e and "the file says 10 ns" in e for e in r["errors"]), r["errors"]
    good = cosim.write_sequence(CODES, period=T)
    (tmp_path / "good").mkdir()
    (tmp_path / "good" / "cosim.cir").write_text(ngspice.with_limits(cosim.deck(good, cosim.build(), tmp_path / "good")))
    assert conformance.check_tree(tmp_path / "good")["errors"] == []
