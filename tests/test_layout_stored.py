"""Sign-off layout checks read the layout as the file stores it, and every
transistor is checked at its sized finger count, width and length.

Stored, not rebuilt: KLayout keeps the links of PCell cells in a structure
of its own ($$$CONTEXT_INFO$$$); a plain read in a process where the kit's
PCell library is registered rebuilds those cells from the library's code,
so a check would check the rebuild, not the file.  A copy of the LNA core's
GDS with one of M1's gate fingers (GatPoly BOUNDARY) deleted at the record
level inside the stored nmos cell, the context kept (tests/planted.py
gds_drop_boundary), reads with all 72 fingers by a plain read; the device
check, the guard-ring check and rx_in's same-LNA check, which read it as
stored, each find it changed.  The same on the attenuator's MSH6 switch.

Fingers: the kit's LVS compares a MOS's total W and L, never its fingers.
lna/layout_checks.devices measures every MOS PCell of the stored layout
(ng, W, L, each finger's width) and matches it one to one against the
sizes' transistors; check_netlist does the same for the LVS netlist's M
lines.  Each term alone fails (ng at the same W, W one 5 nm grid step
either side, L one step longer, fingers of unequal width at the same ng and
W, a gate drawn over a PCell's Activ, a transistor drawn outside a PCell,
an extra device, a missing one), the drawn value itself passes (the layout
is on the 1 nm database unit and the kit's 5 nm grid: nothing drawable lies
between); M1 drawn with 71 and 73 fingers at the W asked of the PCell (a
copy of the LNA's GDS) and the LVS netlist with MM1 at 71 and 73 fingers
of the same total W fail.  No file, a cut or garbled file, no cell, sizes
without a transistor or with a broken one, a netlist without the
subcircuit or with a value that is no number: SignoffError.

Cost: one LNA core build (spirals left out), one attenuator build and one
xschem netlist, about 5 CPU-seconds, and the checks (each under a second).
"""
import json
from pathlib import Path

import pytest

import layout_cases as lc
import planted
from atten import signoff as att_so
from lna import layout as lna_layout, layout_checks, schematic as lna_schematic, signoff_flow as sf
from orla.pcells import CONTEXT_CELL, klayout_db
from orla.signoff import SignoffError
from rx import postlayout

ROOT = Path(__file__).resolve().parents[1]
LNA_SZ = json.loads((ROOT / "lna/sizes.json").read_text())
ATT_SZ = json.loads((ROOT / "atten/sizes.json").read_text())
GRID_UM = 0.005


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The LNA core (the layout rx_in's same-LNA check compares, every
    transistor of the LNA in cell lna), the attenuator's layout and the
    LNA's LVS netlist, as the generators and the sign-off write them."""
    wd = tmp_path_factory.mktemp("stored")
    b, _ = lna_layout.build(LNA_SZ, spirals=False)
    core = wd / "lna_core.gds"
    b.ly.write(str(core))
    att = att_so.write_layout(ATT_SZ, wd / "atten")
    cdl = lna_schematic.netlist(ROOT / "lna/xschem/lna.sch", wd / "lna_lvs.spice", lvs=True)
    return {"core": core, "atten": att, "cdl": cdl}


def _plain(gds: Path, cell: str):
    """The layout read as a plain klayout read does it, where the PCell
    library is registered (the read the checks no longer make)."""
    db = klayout_db()
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def _context(gds: Path) -> bytes:
    """The bytes of the $$$CONTEXT_INFO$$$ structure of a GDS file (BGNSTR to ENDSTR)."""
    out, keep, start = b"", False, b""
    for _, rtype, rec in planted._gds_records(Path(gds).read_bytes()):
        if rtype == planted.GDS_BGNSTR:
            start = rec
            continue
        if rtype == planted.GDS_STRNAME:
            keep = rec[4:].rstrip(b"\0") == CONTEXT_CELL
            out += start + rec if keep else b""
            continue
        if keep:
            out += rec
            keep = rtype != planted.GDS_ENDSTR
    return out


def _table(r: dict) -> list:
    return [(d["name"], d["found"]) for d in r["devices"]]


# ======================================================== stored, not rebuilt
def test_lna_checks_see_a_finger_deleted_in_the_stored_cell(built, tmp_path):
    m1 = LNA_SZ["m1"]
    p = planted.gds_drop_boundary(built["core"], tmp_path / "m1_finger.gds", "nmos", lc.GATPOLY, m1["ng"],
                                  "one of M1's gate fingers deleted inside its stored nmos cell")
    assert _context(p["gds"]) == _context(built["core"]) != b""          # KLayout's PCell links kept as they were
    assert planted.gds_libname(p["gds"]).startswith("DELIBERATE TEST BUG: ")
    # a plain read rebuilds M1 from the library: all its fingers are there
    ly, top = _plain(p["gds"], "lna")
    plain = [d for d in layout_checks.mos_devices(ly, top) if d["ng"] == m1["ng"]]
    assert len(plain) == 1 and plain[0]["w_um"] == pytest.approx(m1["w_um"])
    # every check that reads it as stored sees the finger gone
    for gds, ok in ((built["core"], True), (p["gds"], False)):
        r = layout_checks.devices(gds, "lna", LNA_SZ)
        assert r["pass"] is ok and layout_checks.guard_ring(gds, "lna", m1)["pass"] is ok, r["reason"]
    # (the unchanged core passes it in rx_in's flow: tests/test_rx.py)
    assert postlayout.same_lna_layout(p["gds"], LNA_SZ) is False
    assert _table(r) == [("M1", False), ("M2", True), ("M3", True)]
    assert [(u["ng"], u["w_um"]) for u in r["unexpected"]] == [(m1["ng"] - 1, m1["w_um"] - m1["w_um"] / m1["ng"])]


def test_atten_device_check_sees_a_finger_deleted_in_the_stored_cell(built, tmp_path):
    sh = ATT_SZ["sections"]["a6"]["m_sh"]
    p = planted.gds_drop_boundary(built["atten"], tmp_path / "msh6_finger.gds", "nmos", lc.GATPOLY, sh["ng"],
                                  "one of MSH6's gate fingers deleted inside its stored nmos cell")
    ly, top = _plain(p["gds"], att_so.CELL)
    assert sh["ng"] in [d["ng"] for d in layout_checks.mos_devices(ly, top)]        # rebuilt by a plain read
    assert att_so.devices(built["atten"], ATT_SZ)["pass"]
    r = att_so.devices(p["gds"], ATT_SZ)
    assert r["pass"] is False and [s["name"] for s in r["switches"] if not s["found"]] == ["MSH6"]
    assert [u["ng"] for u in r["unexpected"]] == [sh["ng"] - 1]
    assert att_so.area(p["gds"])["mm2"] == pytest.approx(att_so.area(built["atten"])["mm2"])


def test_a_record_patch_without_its_target_is_an_error(built, tmp_path):
    for args in (("nmos", lc.GATPOLY, 73), ("pmos", lc.GATPOLY, 72), ("nmos", (5, 7), 72)):
        with pytest.raises(planted.PlantError, match="not one"):
            planted.gds_drop_boundary(built["core"], tmp_path / "x.gds", *args, "nothing")
    assert not (tmp_path / "x.gds").exists()


# ======================================================== the LNA's transistors
def test_lna_transistors_measured_as_sized(built):
    """The table the sign-off reports: every transistor of the sizes found
    at its ng, W, L (every finger W/ng wide), no other MOS and no gate
    outside a PCell."""
    r = layout_checks.devices(built["core"], "lna", LNA_SZ)
    assert r["pass"] and r["unexpected"] == [] and r["reason"] == "", r["reason"]
    got = {d["name"]: (d["measured"]["ng"], d["measured"]["w_um"], d["measured"]["l_um"], d["measured"]["wf_um"])
           for d in r["devices"]}
    assert got == {k.upper(): (m["ng"], m["w_um"], m["l_um"], m["w_um"] / m["ng"])
                   for k, m in LNA_SZ.items() if k in ("m1", "m2", "m3")}
    for d in r["devices"]:
        print(d["name"], {k: d["measured"][k] for k in ("cell", "ng", "w_um", "l_um", "wf_um")})


@pytest.mark.parametrize("ng", [LNA_SZ["m1"]["ng"] - 1, LNA_SZ["m1"]["ng"] + 1])
def test_lna_m1_one_finger_off_fails(built, tmp_path, ng):
    """M1 drawn by the kit's PCell with one finger less or more at the W
    asked (144 um: the PCell puts each finger on the 5 nm grid, so the
    copy holds 143.775 um in 71 fingers, 143.81 um in 73)."""
    m1 = LNA_SZ["m1"]
    gds = planted.lna_m1_fingers(built["core"], tmp_path / f"m1_ng{ng}.gds", LNA_SZ, ng)
    r = layout_checks.devices(gds, "lna", LNA_SZ)
    assert r["pass"] is False and _table(r) == [("M1", False), ("M2", True), ("M3", True)], r["reason"]
    (u,) = r["unexpected"]
    assert u["ng"] == ng and abs(u["w_um"] - m1["w_um"]) < m1["w_um"] / m1["ng"] / 2
    assert "not found: M1 (ng 72, W 144 um, L 0.13 um)" in r["reason"] and f"ng {ng}," in r["reason"]


# ---------------------------------------------------- each term alone (synthetic cells)
SZ2 = {"m1": {"w_um": 4.0, "ng": 2, "l_um": 0.13}, "m2": {"w_um": 1.0, "ng": 1, "l_um": 0.13}}


def _lna(tmp_path, devs, name="lna", extra=None) -> Path:
    """Cell `name` with nmos PCells (w_um, ng, l_um) 10 um apart; extra(cell)
    draws more."""
    c = lc.Cell(name)
    for i, (w, ng, l) in enumerate(devs):
        c.pcell("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x=10.0 * i)
    if extra:
        extra(c)
    return c.write(tmp_path / f"{name}.gds")


def _hand_nmos(c, fingers, x0=50.0):
    """A cell named 'nmos' drawn by hand: one Activ strip and a GatPoly
    finger of each (width, length) over it."""
    dev = c.ly.create_cell("nmos")
    x = 0.0
    for w, l in fingers:
        dev.shapes(c.ly.layer(*lc.ACTIV)).insert(c.db.DBox(x, 0.0, x + l + 0.6, w))
        dev.shapes(c.ly.layer(*lc.GATPOLY)).insert(c.db.DBox(x + 0.3, -0.2, x + 0.3 + l, w + 0.2))
        x += 2.0
    c.top.insert(c.db.DCellInstArray(dev.cell_index(), c.db.DTrans(c.db.DVector(x0, 0.0))))


def _gate_in_top(c):
    """A transistor drawn in the top cell itself (no PCell): GatPoly over Activ."""
    c.box(lc.ACTIV, 80.0, 0.0, 81.0, 1.0)
    c.box(lc.GATPOLY, 80.4, -0.2, 80.53, 1.2)


def _poly_over_m2(c):
    """A GatPoly finger drawn in the top cell across m2's Activ (one finger more)."""
    dev = next(i.cell for i in c.top.each_inst() if i.dbbox().left >= 10.0)
    act = c.db.Region(dev.begin_shapes_rec(c.ly.layer(*lc.ACTIV))).bbox().to_dtype(c.ly.dbu)
    c.box(lc.GATPOLY, 10.0 + act.left + 0.01, act.bottom - 0.2, 10.0 + act.left + 0.14, act.top + 0.2)


CASES = {   # name: (devices drawn, extra drawing, sized transistors not found, unexpected count)
    "as sized": (((4.0, 2, 0.13), (1.0, 1, 0.13)), None, [], 0),
    "ng, same W": (((4.0, 4, 0.13), (1.0, 1, 0.13)), None, ["M1"], 1),
    "W one step wide": (((4.0, 2, 0.13), (1.0 + GRID_UM, 1, 0.13)), None, ["M2"], 1),
    "W one step narrow": (((4.0, 2, 0.13), (1.0 - GRID_UM, 1, 0.13)), None, ["M2"], 1),
    "L one step long": (((4.0, 2, 0.13), (1.0, 1, 0.13 + GRID_UM)), None, ["M2"], 1),
    "extra device": (((4.0, 2, 0.13), (1.0, 1, 0.13), (1.0, 1, 0.13)), None, [], 1),
    "missing device": (((4.0, 2, 0.13),), None, ["M2"], 0),
    "unequal fingers, same ng and W": (((1.0, 1, 0.13),), lambda c: _hand_nmos(c, [(1.995, 0.13), (2.005, 0.13)]),
                                       ["M1"], 1),
    "equal fingers drawn by hand": (((1.0, 1, 0.13),), lambda c: _hand_nmos(c, [(2.0, 0.13), (2.0, 0.13)]), [], 0),
    "gate outside a PCell": (((4.0, 2, 0.13), (1.0, 1, 0.13)), _gate_in_top, [], 1),
    "GatPoly over a PCell's Activ": (((4.0, 2, 0.13), (1.0, 1, 0.13)), _poly_over_m2, ["M2"], 1),
}


@pytest.mark.parametrize("case", list(CASES))
def test_lna_device_check_each_term_alone(tmp_path, case):
    devs, extra, missing, unexpected = CASES[case]
    r = layout_checks.devices(_lna(tmp_path, devs, extra=extra), "lna", SZ2)
    assert r["pass"] is (not missing and not unexpected), (case, r["reason"])
    assert [d["name"] for d in r["devices"] if not d["found"]] == missing, r["reason"]
    assert len(r["unexpected"]) == unexpected, r["reason"]
    assert bool(r["reason"]) is not r["pass"]


def test_lna_device_check_broken_input_is_an_error(tmp_path):
    good = _lna(tmp_path, ((4.0, 2, 0.13), (1.0, 1, 0.13)))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:-7])
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout")
    for bad in (cut, junk, tmp_path / "missing.gds"):
        with pytest.raises(SignoffError, match=f"layout .*{bad.name}: not readable"):
            layout_checks.devices(bad, "lna", SZ2)
    with pytest.raises(SignoffError, match="no cell lna"):
        layout_checks.devices(_lna(tmp_path, ((4.0, 2, 0.13),), name="top"), "lna", SZ2)
    broken = [({}, "no transistor"), ({"rd": {"w_um": 2.0, "l_um": 5.0}}, "no transistor"), ([], "not a mapping"),
              ({"m1": {"w_um": 4.0, "l_um": 0.13}}, "m1 has no whole finger count"),
              ({"m1": {"w_um": 4.0, "ng": 0, "l_um": 0.13}}, "m1 has no whole finger count"),
              ({"m1": {"w_um": 4.0, "ng": 2.5, "l_um": 0.13}}, "m1 has no whole finger count"),
              ({"m1": {"w_um": -4.0, "ng": 2, "l_um": 0.13}}, "m1 has no positive w_um"),
              ({"m1": {"w_um": 4.0, "ng": 2, "l_um": float("nan")}}, "m1 has no positive l_um"),
              ({"m1": "4u"}, "m1 has no whole finger count")]
    for sz, msg in broken:
        with pytest.raises(SignoffError, match=msg):
            layout_checks.devices(good, "lna", sz)
        with pytest.raises(SignoffError, match=msg):
            layout_checks.netlist_devices(tmp_path / "never_read.spice", "lna", sz)


# ======================================================== the LVS netlist's transistors
def _netlist_cases(cdl: Path, wd: Path) -> dict:
    m1 = LNA_SZ["m1"]
    text = cdl.read_text()
    mm3 = next(l for l in text.splitlines() if l.startswith("MM3 "))
    out = {"unchanged": (cdl, [], 0)}
    for ng in (m1["ng"] - 1, m1["ng"] + 1):           # the same total W
        out[f"MM1 ng={ng}"] = (planted.netlist_param(cdl, wd / f"ng{ng}.spice", "MM1", "ng", str(ng)), ["M1"], 0)
    for name, p, v in (("W one step wide", "w", f"{(m1['w_um'] + GRID_UM) * 1e-6:.12g}"),
                       ("W one step narrow", "w", f"{(m1['w_um'] - GRID_UM) * 1e-6:.12g}"),
                       ("L one step long", "l", f"{(m1['l_um'] + GRID_UM) * 1e-6:.12g}"),
                       ("m=2", "m", "2")):
        out[f"MM1 {name}"] = (planted.netlist_param(cdl, wd / f"{name.replace(' ', '_')}.spice", "MM1", p, v),
                              ["M1"], 0)
    out["MM2 as pmos"] = (planted.write_copy(wd / "pmos.spice", text.replace(" sg13_lv_nmos w=288", " sg13_lv_pmos w=288"),
                                             "MM2 as sg13_lv_pmos"), ["M2"], 0)
    out["extra MOS line"] = (planted.write_copy(wd / "extra.spice", text.replace(mm3, mm3 + "\n" + "MM4" + mm3[3:]),
                                                "a MOS line MM4 added"), [], 1)
    out["missing MOS line"] = (planted.write_copy(wd / "missing.spice", text.replace(mm3 + "\n", ""),
                                                  "MM3's line removed"), ["M3"], 0)
    return out


def test_lvs_netlist_transistors_as_sized_and_each_term_alone(built, tmp_path):
    """The LVS netlist the sign-off writes: as sized it passes; MM1 at 71
    and 73 fingers of the same total W (which the kit's LVS accepts), W
    one grid step either side, L one step longer, m = 2, MM2 another
    model, a line more, a line less: each fails, naming the transistor."""
    for case, (cdl, missing, unexpected) in _netlist_cases(built["cdl"], tmp_path).items():
        if cdl != built["cdl"]:
            assert cdl.read_text().startswith("* DELIBERATE TEST BUG: ")
        r = layout_checks.netlist_devices(cdl, "lna", LNA_SZ)
        assert r["pass"] is (not missing and not unexpected), (case, r["reason"])
        assert [d["name"] for d in r["devices"] if not d["found"]] == missing, (case, r["reason"])
        assert len(r["unexpected"]) == unexpected, (case, r["reason"])
    r = layout_checks.netlist_devices(built["cdl"], "lna", LNA_SZ)
    assert {d["name"]: (d["netlist"]["name"], d["netlist"]["ng"], d["netlist"]["w_um"], d["netlist"]["l_um"])
            for d in r["devices"]} == {"M1": ("MM1", 72, 144.0, 0.13), "M2": ("MM2", 144, 288.0, 0.13),
                                       "M3": ("MM3", 4, 8.0, 0.13)}


def test_lvs_netlist_broken_input_is_an_error(built, tmp_path):
    text = built["cdl"].read_text()
    with pytest.raises(SignoffError, match="not readable"):
        layout_checks.netlist_devices(tmp_path / "missing.spice", "lna", LNA_SZ)
    with pytest.raises(SignoffError, match="no .subckt atten"):
        layout_checks.netlist_devices(built["cdl"], "atten", LNA_SZ)
    garbled = planted.write_copy(tmp_path / "garbled.spice", text.replace("w=144e-6", "w=1x44e-6"), "MM1 w garbled")
    with pytest.raises(SignoffError, match="MOS line MM1: not a number"):
        layout_checks.netlist_devices(garbled, "lna", LNA_SZ)
    short = planted.write_copy(tmp_path / "short.spice", text.replace("MM1 nc g1 ns VSS ", "MM1 nc g1 "),
                               "MM1 without two terminals")
    with pytest.raises(SignoffError, match="MM1 has no four terminals"):
        layout_checks.netlist_devices(short, "lna", LNA_SZ)
    # a continuation line is read as part of its device line
    cont = planted.write_copy(tmp_path / "cont.spice", text.replace(" ng=72 m=1", "\n+ ng=72 m=1"),
                              "MM1's ng on a continuation line")
    assert layout_checks.netlist_devices(cont, "lna", LNA_SZ)["pass"]


# ======================================================== the sign-off verdicts
def test_lna_signoff_verdict_lists_the_device_check():
    base = {"devices": {"pass": True}}
    assert not [f for f in sf.failures(base) if f.startswith("devices")]
    assert "devices: pass is False" in sf.failures({"devices": {"pass": False}})
    assert "devices: missing" in sf.failures({})
    assert "devices: missing" in sf.failures({"devices": {"layout": {"pass": True}}})


def test_rx_in_device_check_leaves_standard_cells_out_and_nothing_else(tmp_path):
    """rx_in's check (rx/flow.py devices) searches for gates outside a MOS
    PCell everywhere but in the register's standard cells (their own
    transistors): one drawn in a cell named like a standard cell is left
    out, the same drawn in the top cell is unexpected."""
    from atten import reg_cells

    def std(c):
        cell = c.ly.create_cell(reg_cells.PREFIX + "inv_1")
        cell.shapes(c.ly.layer(*lc.ACTIV)).insert(c.db.DBox(0.0, 0.0, 1.0, 1.0))
        cell.shapes(c.ly.layer(*lc.GATPOLY)).insert(c.db.DBox(0.4, -0.2, 0.53, 1.2))
        c.top.insert(c.db.DCellInstArray(cell.cell_index(), c.db.DTrans(c.db.DVector(60.0, 0.0))))
    want = layout_checks.sized_mos(SZ2)
    devs = ((4.0, 2, 0.13), (1.0, 1, 0.13))
    ok = _lna(tmp_path, devs, name="rx_in", extra=std)
    assert layout_checks.check_devices(ok, "rx_in", want, ignore=(reg_cells.PREFIX,))["pass"]
    assert not layout_checks.check_devices(ok, "rx_in", want)["pass"]                # not left out unasked
    bad = _lna(tmp_path / "b", devs, name="rx_in", extra=lambda c: (std(c), _gate_in_top(c)))
    r = layout_checks.check_devices(bad, "rx_in", want, ignore=(reg_cells.PREFIX,))
    assert r["pass"] is False and [u["kind"] for u in r["unexpected"]] == ["gate"]


@pytest.mark.parametrize("fingers", [[(1.995, 0.13), (2.005, 0.135)], [(2.005, 0.135), (1.995, 0.13)]])
def test_least_and_greatest_finger_in_either_order(tmp_path, fingers):
    """Two hand-drawn fingers of unequal width and length, in both orders:
    the measured least and greatest finger width and gate length are the
    smaller and the larger (a min taken for a max fails in one order)."""
    gds = _lna(tmp_path, (), extra=lambda c: _hand_nmos(c, fingers))
    ly, top = layout_checks.read_cell(gds, "lna")
    (d,) = [x for x in layout_checks.mos_devices(ly, top) if x["kind"] == "nmos"]
    assert (d["wf_min_um"], d["wf_max_um"]) == (1.995, 2.005)
    assert (d["l_um"], d["l_max_um"]) == (0.13, 0.135)
    assert d["ng"] == 2 and d["w_um"] == 4.0
