"""Operating-point sanity (orla/opcheck.py): every node within the rails
+- op_rail_excursion_v and the supply current within op_supply_ratio of its
reference, or the run is an error naming the condition.  Synthetic cases
just inside and just past each gate on each side, a planted non-physical
point (1e11 V, 30 mA) given to the check the LNA bench uses, real ngspice
runs of the LNA bench and of the attenuator bench with a fault planted in a
copy of the netlist, and the raw file's variable types."""
import json
import re
from pathlib import Path

import pytest

from orla import ngspice, opcheck, rawfile
from orla.ngspice import SimulationError
from orla.spec import gate
from lna import bench, netlist
from atten import bench as att_bench
import planted

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna" / "sizes.json").read_text())
RAILS = (0.0, 1.2)
GOOD = {"vdd": 1.2, "xdut.g1": 0.63, "xdut.nc": 0.58, "rfin": 0.0}


# ------------------------------------------------------------------ the gates, synthetic
def test_the_op_gates_are_the_files():
    r, q = gate("op_rail_excursion_v"), gate("op_supply_ratio")
    assert (r.kind, r.bound, r.limit) == ("max", "inclusive", 0.1)
    assert (q.kind, q.bound, q.limit) == ("window", "inclusive", (0.6667, 1.5))


@pytest.mark.parametrize("v,ok", [(1.2 + 0.099, True), (1.2 + 0.101, False),     # above the top rail
                                  (-0.099, True), (-0.101, False)])             # below VSS
def test_rail_excursion_each_side(v, ok):
    nodes = {**GOOD, "xdut.nd": v}
    if ok:
        r = opcheck.check(nodes, RAILS, "LNA schematic tt 27 C 1.2 V")
        assert r["pass"] and r["worst_node"] == "xdut.nd" and r["excursion_v"] == pytest.approx(0.099)
    else:
        with pytest.raises(SimulationError) as e:
            opcheck.check(nodes, RAILS, "LNA schematic tt 27 C 1.2 V")
        msg = str(e.value)
        assert "LNA schematic tt 27 C 1.2 V" in msg and "xdut.nd" in msg and f"{v:.6g}" in msg


@pytest.mark.parametrize("ratio,ok", [(1.5, True), (1.51, False), (0.6667, True), (0.66, False)])
def test_supply_ratio_each_side(ratio, ok):
    ref = 4.0
    if ok:
        r = opcheck.check(GOOD, RAILS, "LNA post-layout ss 27 C 1.2 V", ratio * ref, ref)
        assert r["pass"] and r["supply_ratio"] == pytest.approx(ratio)
    else:
        with pytest.raises(SimulationError) as e:
            opcheck.check(GOOD, RAILS, "LNA post-layout ss 27 C 1.2 V", ratio * ref, ref)
        msg = str(e.value)
        assert "LNA post-layout ss 27 C 1.2 V" in msg and f"{ratio * ref:.6g} mA" in msg and "4 mA" in msg


def test_nan_node_and_empty_op_are_errors():
    with pytest.raises(SimulationError, match="xdut.nd = nan V"):
        opcheck.check({**GOOD, "xdut.nd": float("nan")}, RAILS, "c")
    with pytest.raises(SimulationError, match="c: operating point holds no node voltage"):
        opcheck.check({}, RAILS, "c")
    with pytest.raises(SimulationError, match="both are needed"):
        opcheck.check(GOOD, RAILS, "c", None, 4.0)


def test_supply_without_reference_is_an_error():
    """A supply current with no reference is never recorded as a pass by
    default: ref_ma None with a supply current is an error naming the
    condition; only an explicit Unreferenced(reason) records it, with the
    reason, unjudged."""
    with pytest.raises(SimulationError, match=r"^LNA schematic tt 27 C 1.2 V: supply current 30 mA without a "
                                              r"reference"):
        opcheck.check(GOOD, RAILS, "LNA schematic tt 27 C 1.2 V", 30.0, None)
    r = opcheck.check(GOOD, RAILS, "c", 30.0, opcheck.Unreferenced("the drain current is the measurand"))
    assert r["pass"] and r["supply_ma"] == 30.0 and r["ref_ma"] is None and r["supply_ratio"] is None
    assert r["supply_not_compared"] == "the drain current is the measurand"
    for reason in ("", "  ", None):
        with pytest.raises(ValueError, match="reason"):
            opcheck.Unreferenced(reason)
    # a block without supply current (rails only) says nothing of one
    r = opcheck.check(GOOD, RAILS, "c")
    assert r["pass"] and r["supply_ma"] is None and "supply_not_compared" not in r


@pytest.mark.parametrize("ref", [4.0, opcheck.Unreferenced("no reference here")])
@pytest.mark.parametrize("sup", [float("nan"), float("inf"), -float("inf")])
def test_nonfinite_supply_current_is_an_error(sup, ref):
    with pytest.raises(SimulationError, match=r"^LNA post-layout ss 27 C 1.2 V: non-physical operating point: "
                                              r"supply current"):
        opcheck.check(GOOD, RAILS, "LNA post-layout ss 27 C 1.2 V", sup, ref)


@pytest.mark.parametrize("ref", [float("nan"), float("inf"), 0.0, -4.0])
def test_broken_reference_is_an_error(ref):
    with pytest.raises(SimulationError, match=r"^c: supply current 4.0 mA against reference .* both are needed"):
        opcheck.check(GOOD, RAILS, "c", 4.0, ref)


@pytest.mark.parametrize("v", [float("inf"), -float("inf")])
def test_infinite_node_is_an_error(v):
    with pytest.raises(SimulationError, match=r"^c: non-physical operating point: node xdut.nd = -?inf V"):
        opcheck.check({**GOOD, "xdut.nd": v}, RAILS, "c")


@pytest.mark.parametrize("first", [True, False])
def test_the_farthest_node_is_named_in_either_order(first):
    """excursion(): the node farthest outside the rails, whether it comes
    first or last among the nodes (one just past, one far past)."""
    items = [("xdut.na", 1.35), ("xdut.nb", 1.2), ("xdut.nc", -0.2)]
    nodes = dict(items if first else items[::-1])
    node, v, e = opcheck.excursion(nodes, RAILS)
    assert (node, v) == ("xdut.nc", -0.2) and e == pytest.approx(0.2)
    nodes = dict([("xdut.na", -0.05), ("xdut.nb", 0.6)] if first else [("xdut.nb", 0.6), ("xdut.na", -0.05)])
    assert opcheck.excursion(nodes, RAILS)[:2] == ("xdut.na", -0.05)      # inside: the nearest the rails


def test_raw_supply_without_its_branch_is_an_error(tmp_path):
    vals = {"v(vdd)": 1.2, "v(rfin)": 0.0, "i(vdd)": -4e-3}
    raw = _ascii_raw(tmp_path / "op.raw", vals, {k: "current" if k.startswith("i(") else "voltage" for k in vals})
    with pytest.raises(SimulationError, match=r"^c: operating point: no branch current of \['vref'\]"):
        opcheck.check_raw(raw, RAILS, "c", bench.SUPPLIES, 4.0)
    with pytest.raises(SimulationError, match="^c: supply current 4 mA without a reference"):
        opcheck.check_raw(raw, RAILS, "c", ("vdd",))


# ------------------------------------------------------------------ raw files
def _ascii_raw(path: Path, values: dict, types: dict) -> Path:
    """An ngspice ASCII raw file of one op point (names as ngspice writes them)."""
    lines = ["Title: planted operating point", "Date: -", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{n}\t{types[n]}" for i, n in enumerate(values)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{v:.17g}" for v in values.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def _planted(path, node_v=1e11, i_vdd_a=-30e-3):
    vals = {"v(vdd)": 1.2, "v(vref)": 1.2, "v(rfin)": 0.0, "v(xdut.nd)": node_v, "v(xdut.g1)": 0.63,
            "i(vdd)": i_vdd_a, "i(vref)": -0.239e-3, "m1_vds": 0.58, "n.xdut.xrd.nr1#flow(b_re1)": 5.0}
    types = {k: ("current" if k.startswith("i(") else "notype" if k == "m1_vds" else "voltage") for k in vals}
    return _ascii_raw(path, vals, types)


def test_raw_reader_keeps_types(tmp_path):
    p = rawfile.read(_planted(tmp_path / "op.raw"))[-1]
    assert p["types"]["vdd"] == "voltage" and p["types"]["vdd#branch"] == "current"
    assert p["types"]["m1_vds"] == "notype"
    assert set(p["vectors"]) == set(p["types"])
    nv = opcheck.node_voltages(tmp_path / "op.raw")
    # branch currents, device-parameter lets and the OSDI models' branch unknowns are not nodes
    assert set(nv) == {"vdd", "vref", "rfin", "xdut.nd", "xdut.g1"}
    assert opcheck.supply_ma(opcheck.branch_currents(tmp_path / "op.raw"), bench.SUPPLIES) == pytest.approx(30.239)


def test_raw_types_from_ngspice(tmp_path):
    """A real op: nodes are typed voltage, branches current, a `let` of a
    device parameter notype, a `let` of a branch current current."""
    deck = ("* types\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet rr = @r1[resistance]\n"
            "let ia = -v1#branch\nwrite t.raw\nquit\n.endc\n.end\n")
    ngspice.run(deck, tmp_path, "types")
    t = rawfile.read(tmp_path / "t.raw")[-1]["types"]
    assert t["a"] == t["b"] == "voltage" and t["v1#branch"] == "current" and t["ia#branch"] == "current"
    assert t["rr"] == "notype"
    assert opcheck.node_voltages(tmp_path / "t.raw") == pytest.approx({"a": 1.0, "b": 0.5})


def test_planted_nonphysical_point_in_the_lna_check(tmp_path):
    """1e11 V on a node and 30 mA, as ngspice can end an op of an extracted
    netlist, given to the LNA bench's check: an error naming the condition
    (post-layout: the reference is the schematic view's op at ss)."""
    with pytest.raises(SimulationError) as e:
        bench.op_check(_planted(tmp_path / "op.raw"), SZ, tmp_path, "ss", 1.2, 27.0, post_layout=True)
    msg = str(e.value)
    assert msg.startswith("LNA post-layout ss 27 C 1.2 V:") and "xdut.nd = 1e+11 V" in msg
    # the nodes alone sane: the 30 mA against the schematic design current
    with pytest.raises(SimulationError) as e:
        bench.op_check(_planted(tmp_path / "op2.raw", node_v=0.6), SZ, tmp_path, "tt", 1.2, 27.0)
    msg = str(e.value)
    design_ma = bench.design_current_ma(SZ)                  # the sized I(VDD) + I(IBIAS)
    assert msg.startswith("LNA schematic tt 27 C 1.2 V:") and "30.239 mA" in msg and f"{design_ma:g} mA" in msg
    ok = bench.op_check(_planted(tmp_path / "op3.raw", node_v=0.6, i_vdd_a=-4.0e-3), SZ, tmp_path, "tt")
    assert ok["pass"] and ok["supply_ratio"] == pytest.approx(4.239 / design_ma, rel=1e-4)


# ------------------------------------------------------------------ real benches
@pytest.fixture(scope="module")
def lna_tt(tmp_path_factory):
    wd = tmp_path_factory.mktemp("lna_tt")
    return wd, bench.sp(SZ, wd / "sp", "tt", n=3)


def test_lna_bench_checks_its_op(lna_tt):
    wd, r = lna_tt
    c = r["op_check"]
    assert c["pass"] and c["where"] == "LNA schematic tt 27 C 1.2 V" and c["n_nodes"] > 30
    assert c["excursion_v"] <= 1e-9 and 0.9 < c["supply_ratio"] < 1.1
    raw = rawfile.read(wd / "sp" / "op.raw")[-1]
    assert any("#flow(" in k and t == "voltage" for k, t in raw["types"].items())   # typed voltage, not a node
    assert not any("#flow(" in k for k in opcheck.node_voltages(wd / "sp" / "op.raw"))


def test_extracted_view_starts_at_the_design_gate_voltage(lna_tt, tmp_path):
    """An extracted view's deck sets M1's gate node to the sizes' V_GS as
    the op's starting point (.nodeset), the schematic view's none; the
    start changes no answer: the schematic netlist run as if extracted
    ends at the schematic view's own op (g1 and nc within 1 uV, I(VDD)
    within ngspice's reltol of 0.1 %),
    and the planted gate fault below still ends ~10 V above VDD."""
    wd, r = lna_tt
    sim = wd / "sp" / "xs" / "lna_sim_est.spice"
    h_ext = netlist.harness(SZ, tmp_path / "h1", "tt", netlist=sim)
    h_sch = netlist.harness(SZ, tmp_path / "h2", "tt")
    lines = [l for l in h_ext.splitlines() if l.lower().startswith(".nodeset")]
    assert lines == [f".nodeset v({netlist.NODESET_NODE})={SZ['m1']['vgs_v']:.4f}"]
    assert 0.3 < SZ["m1"]["vgs_v"] < 0.9 and ".nodeset" not in h_sch.lower()
    as_ext = bench.sp(SZ, tmp_path / "sp", "tt", n=3, netlist_file=sim, post_layout=False)
    a = opcheck.node_voltages(wd / "sp" / "op.raw")
    b = opcheck.node_voltages(tmp_path / "sp" / "op.raw")
    for node in ("xdut.g1", "xdut.nc"):
        assert b[node] == pytest.approx(a[node], abs=1e-6)
    assert as_ext["op"]["ivdd"] == pytest.approx(r["op"]["ivdd"], rel=1e-3)      # ngspice's reltol


def _with_fault(sim: Path, out: Path, line: str) -> Path:
    """Copy of a netlist with `line` added inside its first subcircuit,
    saying in its first lines that it is a deliberate test bug
    (tests/planted.py write_copy)."""
    text = sim.read_text()
    new, n = re.subn(r"^\.ends", line + "\n.ends", text, count=1, flags=re.M | re.I)
    assert n == 1
    return planted.write_copy(out, new, f"{line} added")


def test_planted_fault_out_of_the_rails_is_an_error(lna_tt, tmp_path):
    """1 mA forced into M1's gate (through the 10 kohm bias resistor): the
    gate sits ~10 V above VDD.  The LNA bench on that netlist (as an
    extracted view: the reference is the schematic op) stops before any
    figure, naming the condition and the node."""
    wd, _ = lna_tt
    bad = _with_fault(wd / "sp" / "xs" / "lna_sim_est.spice", tmp_path / "lna_fault.spice", "Ifault VSS g1 dc 1m")
    with pytest.raises(SimulationError) as e:
        bench.sp(SZ, tmp_path / "sp", "tt", n=3, netlist_file=bad)
    msg = str(e.value)
    assert msg.startswith("LNA post-layout tt 27 C 1.2 V: non-physical operating point: node xdut.")
    assert "outside the rails [0, 1.2] V" in msg and "no figure taken" in msg


def test_planted_short_supply_current_is_an_error(lna_tt, tmp_path):
    """A 100 ohm short from VDD to VSS inside the block: ~12 mA more than
    the design current."""
    wd, _ = lna_tt
    bad = _with_fault(wd / "sp" / "xs" / "lna_sim_est.spice", tmp_path / "lna_short.spice", "Rfault VDD VSS 100")
    with pytest.raises(SimulationError) as e:
        bench.sp(SZ, tmp_path / "sp", "ss", n=3, netlist_file=bad, post_layout=False)
    msg = str(e.value)
    assert msg.startswith("LNA schematic ss 27 C 1.2 V: non-physical operating point: supply current")
    assert f"reference {bench.design_current_ma(SZ):g} mA" in msg and "op_supply_ratio" in msg


def test_planted_fault_in_the_attenuator_alone(tmp_path):
    """The attenuator alone (no supply current: rails only): 1 mA forced
    into a bypass switch's gate node is an error naming the setting."""
    nl = att_bench.prepare(tmp_path, json.loads((ROOT / "atten" / "sizes.json").read_text()))
    nl = {**nl, "atten": _with_fault(nl["atten"], tmp_path / "atten_fault.spice", "Ifault VSS gser6 dc 1m")}
    with pytest.raises(SimulationError) as e:
        att_bench.run_atten(nl, tmp_path / "a", "tt", settings=(0, 1))
    msg = str(e.value)
    assert msg.startswith("attenuator alone tt 27 C 1.2 V, setting 0: non-physical operating point: node xatt.gser6")


def test_another_schematic_has_no_design_current(tmp_path):
    """A schematic that is not the one written from the sizes (here the
    planted M1-width fault, a physical operating point at about half the
    current) is checked against the rails only; its supply current is
    recorded as not compared, saying why."""
    sch = planted.m1_width_halved(planted.copy_design(tmp_path / "design"))
    r = bench.sp(SZ, tmp_path / "sp", "tt", n=3, sch=sch)["op_check"]
    assert r["pass"] and r["ref_ma"] is None and 1.5 < r["supply_ma"] < 3.0
    assert r["supply_not_compared"] == bench.OTHER_SCHEMATIC and "other than the one written" in r["supply_not_compared"]
    assert bench.is_sized_schematic(SZ, ROOT / "lna" / "xschem" / "lna.sch", tmp_path)
