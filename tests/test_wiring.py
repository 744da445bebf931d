"""The wiring inductance model (orla/wiring.py) on a drawn L-shaped wire
with a report in kpex's format: the route, its width, its resistance and
its inductance against the closed forms, the netlist edit, plates left out,
and every garbled or missing input an error."""
import math

import numpy as np
import pytest

from orla import partial_l, process, wiring
from orla.signoff import SignoffError

OHM = "\\316\\251"          # kpex's report writes the ohm sign as escaped UTF-8
ARROW = "\\342\\206\\224\\357\\270\\216"


def box(x1, y1, x2, y2):
    return f"polygon: ({x1},{y1};{x1},{y2};{x2},{y2};{x2},{y1})"


def report(nodes, elems) -> str:
    """A report in kpex's layout: nodes [(net, kind, name, layer, box)],
    elements [(net, a, b, layer, value text)] ("0.4", or "401.5 m" for
    milliohm, written as kpex does: "401.5 mOhm")."""
    items = []
    for net, kind, name, layer, b in nodes:
        port = f"net {net}" if kind == "Pin" else f"net {net}.{name}"
        items.append(f"  <item>\n   <category>'[R] Extraction Result'.Networks.'Net {net}'.Nodes.'[{kind}] {name}, "
                     f"port {port}, layer {layer}'</category>\n   <values>\n    <value>{box(*b)}</value>\n"
                     "   </values>\n  </item>")
    for net, a, b, layer, ohm in elems:
        items.append(f"  <item>\n   <category>'[R] Extraction Result'.Networks.'Net {net}'.Elements.'{a} ({layer}) "
                     f"{ARROW} {b} ({layer}): {ohm if ' ' in ohm else ohm + ' '}{OHM}'</category>\n   <values>\n    <value>{box(0, 0, 0, 0)}"
                     "</value>\n   </values>\n  </item>")
    return "<report-database>\n <items>\n" + "\n".join(items) + "\n </items>\n</report-database>\n"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """An L of TopMetal2 4 um wide: 100 um along x, then 50 um up; a 40 x 40
    um plate of TopMetal1 elsewhere."""
    import klayout.db as db
    d = tmp_path_factory.mktemp("wiring")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    tm2 = ly.layer(*wiring.GDS_LAYERS["TopMetal2"])
    tm1 = ly.layer(*wiring.GDS_LAYERS["TopMetal1"])
    top.shapes(tm2).insert(db.DBox(0, 0, 100, 4))
    top.shapes(tm2).insert(db.DBox(96, 0, 100, 54))
    top.shapes(tm1).insert(db.DBox(200, 0, 240, 40))
    gds = d / "c.gds"
    ly.write(str(gds))
    return d, gds


RSH = {k: v["rsh_ohm"] for k, v in process.stack()["conductors"].items()}
R_L = RSH["TopMetal2"] * (96 + 50) / 4          # the route (2, 2) -> (98, 2) -> (98, 52)
NODES = [("VSS", "Pin", "VSS", "TopMetal2", (1.9, 1.9, 2.1, 2.1)),
         ("VSS", "Wire Junction", "$2.TopMetal2", "TopMetal2", (97.9, 51.9, 98.1, 52.1)),
         ("VDD", "Wire Junction", "$5.TopMetal1", "TopMetal1", (201, 20, 202, 21)),
         ("VDD", "Wire Junction", "$6.TopMetal1", "TopMetal1", (238, 20, 239, 21))]
NETLIST = (".SUBCKT c VSS VDD\nRext_1 VSS VSS._2.TopMetal2 {r}\nRext_2 VDD._5.TopMetal1 VDD._6.TopMetal1 0.4\n"
           "Cext_1 VSS VDD 1f\n.ENDS c\n")


def run(drawn, elems, netlist=None, nets=("VSS", "VDD")):
    d, gds = drawn
    rdb = d / "r.rdb"
    rdb.write_text(report(NODES, elems))
    return wiring.model(netlist or NETLIST.format(r=f"{R_L:.6g}"), rdb, gds, "c", nets)


def test_route_width_resistance_and_inductance_of_a_drawn_l(drawn):
    text, rec = run(drawn, [("VSS", "VSS", "$2.TopMetal2", "TopMetal2", f"{R_L:.4g}"),
                            ("VDD", "$5.TopMetal1", "$6.TopMetal1", "TopMetal1", "0.4")])
    assert len(rec["elements"]) == 1                      # the plate's 0.4 ohm is 80x a straight route's: left out
    assert rec["left_out"]["plates"] == 1
    el = rec["elements"][0]
    assert el["length_um"] == pytest.approx(146.0, abs=1e-6)
    assert el["width_um"] == pytest.approx([4.0, 4.0])
    assert el["r_drawn_ohm"] == pytest.approx(R_L, rel=1e-4)
    t = process.stack()["conductors"]["TopMetal2"]["t_um"] * 1e-6
    # two perpendicular bars: no mutual term, the sum of Grover's self-inductances
    want = (partial_l.bar_self_h(96e-6, 4e-6, t) + partial_l.bar_self_h(50e-6, 4e-6, t)) * 1e12
    assert el["l_ph"] == pytest.approx(want, rel=1e-3)
    assert 80 < want < 150                                 # about 1 nH per mm
    lines = text.splitlines()
    assert "Rext_1 VSS VSS._2.TopMetal2__lw0 " + f"{R_L:.6g}" in lines
    lw = [l for l in lines if l.startswith("LW0 ")]
    assert lw and lw[0].split()[1:3] == ["VSS._2.TopMetal2__lw0", "VSS._2.TopMetal2"]
    assert float(lw[0].split()[3]) == pytest.approx(want * 1e-12, rel=1e-3)
    assert "Rext_2 VDD._5.TopMetal1 VDD._6.TopMetal1 0.4" in lines      # the plate's resistor untouched


def test_units_of_the_report_are_read(drawn):
    """kpex writes small values in milliohm: 'x mOhm' is x / 1000 ohm."""
    _, rec = run(drawn, [("VSS", "VSS", "$2.TopMetal2", "TopMetal2", f"{R_L * 1e3:.4g} m")])
    assert rec["elements"][0]["r_kpex_ohm"] == pytest.approx(R_L, rel=1e-5)


@pytest.mark.parametrize("case,why", [
    ("no report", "is missing"),
    ("empty report", "holds no resistor network"),
    ("unplaced node", "does not place"),
    ("not in the netlist", "no resistor of"),
    ("off its layer", "no drawn route"),
])
def test_a_garbled_input_is_an_error(drawn, case, why):
    d, gds = drawn
    rdb = d / f"{case.replace(' ', '_')}.rdb"
    good = [("VSS", "VSS", "$2.TopMetal2", "TopMetal2", f"{R_L:.4g}")]
    if case == "empty report":
        rdb.write_text("<report-database>\n</report-database>\n")
    elif case == "unplaced node":
        rdb.write_text(report(NODES, good + [("VSS", "VSS", "$9.TopMetal2", "TopMetal2", "0.3")]))
    elif case == "off its layer":
        rdb.write_text(report(NODES + [("VSS", "Wire Junction", "$9.TopMetal2", "TopMetal2", (150, 150, 151, 151))],
                              good + [("VSS", "VSS", "$9.TopMetal2", "TopMetal2", "0.3")]))
    elif case != "no report":
        rdb.write_text(report(NODES, good))
    net = NETLIST.format(r=f"{R_L:.6g}")
    if case == "off its layer":
        net = net.replace(".ENDS c", "Rext_9 VSS VSS._9.TopMetal2 0.3\n.ENDS c")
    if case == "not in the netlist":
        net = net.replace(f"Rext_1 VSS VSS._2.TopMetal2 {R_L:.6g}", "Rext_1 VSS VSS._2.TopMetal2 0.9")
    with pytest.raises(SignoffError, match=why):
        wiring.model(net, rdb, gds, "c", ("VSS",))


def test_a_matrix_that_is_not_passive_is_refused(drawn, monkeypatch):
    """A partial inductance matrix with a negative eigenvalue is not a
    physical set of wires: the model refuses it."""
    real = partial_l.mutual_matrix

    def broken(a, b, w, t, exact_gmd=True):
        m = real(a, b, w, t, exact_gmd)
        return -m
    monkeypatch.setattr(partial_l, "mutual_matrix", broken)
    with pytest.raises(SignoffError, match="not positive definite|not passive"):
        run(drawn, [("VSS", "VSS", "$2.TopMetal2", "TopMetal2", f"{R_L:.4g}")])


def test_zero_ohm_groups_take_the_netlists_name():
    """kpex's netlist joins nodes its report links by zero-ohm resistors:
    the name is the member of the group the netlist holds."""
    text = "Rext_1 VSS.$3.TopMetal2 VSS.$7.TopMetal2 0.2\n"
    elems = [("VSS", "$3.TopMetal2", "TopMetal2", "$4.TopMetal2", "TopMetal2", 0.0),
             ("VSS", "$4.TopMetal2", "TopMetal2", "$9.TopMetal2", "TopMetal2", 0.0)]
    name = wiring.netlist_names(text.replace("$", "_"), elems)
    assert name("VSS", "$9.TopMetal2") == "VSS._3.TopMetal2"
    assert name("VSS", "$7.TopMetal2") == "VSS._7.TopMetal2"
    with pytest.raises(SignoffError, match="disagree"):
        name("VSS", "$8.TopMetal2")


def test_coupling_sign_follows_the_netlist_not_the_reports_order(tmp_path):
    """Two parallel TopMetal2 wires (nets A and B) 6 um apart, both
    resistors written left to right in the netlist: their coupling is
    positive, and stays so when the report lists one of them right to left
    (kpex's report does not keep the netlist's order)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    tm2 = ly.layer(*wiring.GDS_LAYERS["TopMetal2"])
    top.shapes(tm2).insert(db.DBox(0, 0, 200, 4))
    top.shapes(tm2).insert(db.DBox(0, 10, 200, 14))
    gds = tmp_path / "p.gds"
    ly.write(str(gds))
    nodes = [("A", "Wire Junction", "$1.TopMetal2", "TopMetal2", (1, 1, 2, 3)),
             ("A", "Wire Junction", "$2.TopMetal2", "TopMetal2", (198, 1, 199, 3)),
             ("B", "Wire Junction", "$3.TopMetal2", "TopMetal2", (1, 11, 2, 13)),
             ("B", "Wire Junction", "$4.TopMetal2", "TopMetal2", (198, 11, 199, 13))]
    r = RSH["TopMetal2"] * 197 / 4
    net = (".SUBCKT c A B\n" + f"Rext_1 A._1.TopMetal2 A._2.TopMetal2 {r:.6g}\n"
           f"Rext_2 B._3.TopMetal2 B._4.TopMetal2 {r:.6g}\n.ENDS c\n")
    ks = []
    for b_order in (("$3.TopMetal2", "$4.TopMetal2"), ("$4.TopMetal2", "$3.TopMetal2")):
        rdb = tmp_path / "p.rdb"
        rdb.write_text(report(nodes, [("A", "$1.TopMetal2", "$2.TopMetal2", "TopMetal2", f"{r:.4g}"),
                                      ("B", *b_order, "TopMetal2", f"{r:.4g}")]))
        text, rec = wiring.model(net, rdb, gds, "c", ("A", "B"))
        assert len(rec["couplings"]) == 1
        ks.append(rec["couplings"][0]["k"])
        assert "LW1 B._4.TopMetal2__lw1 B._4.TopMetal2" in text
    assert ks[0] > 0.1 and ks[1] == pytest.approx(ks[0], rel=1e-9)
