"""Co-simulation of the attenuator register in ngspice (d_cosim + Verilator):
serial writes of codes 1, 2, 3, 0 from ideal PWL sources; the decoded
control levels come back as 0 / 1.2 V analog nodes and change only on the
load edge."""
import time

import numpy as np
import pytest

from atten import cosim
from orla import env
from timing import TIMES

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
    r = cosim.run(CODES, workdir=tmp_path_factory.mktemp("cosim_run"), period=10e-9)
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
