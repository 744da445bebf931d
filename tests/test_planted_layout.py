"""Planted layout, size, port and spacing faults on copies of the signed-off
views, each caught by LVS, DRC or the guard-ring check alone, with its
just-inside twin that passes.

The layouts are the sign-off's own generators run on the committed sizes
(lna/signoff_flow.write_layout, rx/layout.write, atten/signoff.write_layout);
the LVS netlists are the sign-off's (xschem, lvs=True).  Every faulty copy
is written by tests/planted.py and says in its first line (netlists,
schematics) or its GDS library name (layouts) that it is a deliberate test
bug.  The committed files are never touched.

LNA layout faults: M1's guard ring deleted, g1 bridged to VDD, L_D's lead
cut (GDS copies), M1 two fingers short (a patched copy of the generator).

LVS, what the kit's deck accepts (tests/layout_cases.py reads it; the deck
values are asserted here):
  * MOS (sg13_lv_nmos, built-in mos4 class), rppd (DeviceCustomRes: w, l
    primary) and cmim (DeviceCustomMIM: A, P primary, from w and l): no
    tolerance is set, so KLayout compares the primary parameters exactly
    (relative 1e-6).  Just inside is the drawn value itself (the unchanged
    copy); just past is one step of the deck's 5 nm grid, above and below,
    on W and L of M1, w and l of R_D, w and l of C_in.
  * Spirals (DeviceCustomInd): w, s and d within 5 % relative to the mean
    of both values, |x_sch - x_lay| <= 0.05 (x_sch + x_lay) / 2.  For L_D's
    w, s and d, the schematic value at 4.9 % (matches) and 5.1 % (fails),
    above and below the layout's extracted value.
  * Port order: LVS of a top cell pairs its pins by name, so two ports
    swapped in the block's own `.subckt` line pass the block's LVS.  The
    block is checked as it is instantiated, in rx_in's hierarchical netlist
    (each block placed by position): RFIN/RFOUT of the LNA, the attenuator's
    sw6_on/sw12_on and the register's sdata/load, each swapped in its
    `.subckt` line, fail rx_in's LVS.
  * The attenuator's schematic with one device two-fold off (the seven
    faults of a random draw that pass every spec row of the chain at
    tt/ff/ss) fails its LVS against the layout the sizing drew.
  The layout under every LVS case is unchanged; the DRC cases below run on
  the same GDS (clean with their boxes at the rules), rx_in's and the
  attenuator's DRC on the same generators' output run in their sign-off
  tests.

DRC: one box on Metal1, Metal2 or TopMetal1 of a copy of the LNA's layout,
placed to the right of the layer's rightmost edge with a parallel run of
0.3-0.5 um (no wide-metal rule applies): at the rule's space (M1.b 0.18,
M2.b 0.21, TM1.b 1.64 um, read from the deck) all three together are clean;
5 nm (one grid step) closer, each alone fails its rule and nothing else.
"""
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import layout_cases as lc
import planted
from atten import signoff as att_so
from lna import layout as lna_layout, layout_checks, signoff_flow as sf
from orla import signoff
from rx import layout as rx_layout, schematic as rx_schematic
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
LNA_SZ = json.loads((ROOT / "lna/sizes.json").read_text())
ATT_SZ = json.loads((ROOT / "atten/sizes.json").read_text())
LNA_SCH = ROOT / "lna/xschem/lna.sch"
ATT_SCH = ROOT / "atten/xschem/atten.sch"
GRID_M = 5e-9                 # the deck's grid (3_1_offgrid.drc), asserted below
IND_TOL = 0.05                # DeviceCustomInd w/s/d, asserted below
IND_STEP = 0.001              # 0.1 % inside / past the tolerance
SPIRAL = "LLd"                # L_D in the LVS netlist
POOL = 2


def _timed(name, fn, *a):
    t0 = time.time()
    r = fn(*a)
    TIMES.append((f"planted layout: {name}", time.time() - t0))
    return r


def _param(cdl: Path, device: str, p: str) -> float:
    """Value (SI) of `p=` on one device line of a netlist."""
    for line in cdl.read_text().splitlines():
        tok = line.split()
        if tok and tok[0] == device:
            for t in tok:
                if t.startswith(f"{p}="):
                    return float(t.split("=", 1)[1])
    raise AssertionError(f"{device} {p} not in {cdl}")


def test_deck_values_used_here():
    assert lc.drc_grid_um() * 1e-6 == pytest.approx(GRID_M)
    tol = lc.lvs_tolerances()
    assert {p: tol["DeviceCustomInd"][p] for p in "wsd"} == {p: (0.0, IND_TOL) for p in "wsd"}
    assert {p: lc.lvs_inductor_tolerance()[p] for p in "wsd"} == {p: (0.0, IND_TOL) for p in "wsd"}
    # no tolerance for any other class but the diode's: MOS (mos4), rppd and cmim compared exactly
    assert lc.lvs_nmos_extractor() == "mos4"
    assert set(tol) == {"DeviceCustomInd", "EnDiode"}, tol


# =============================================================== LNA sizes
# (name, device, parameter, sign): one grid step above (+1) or below (-1)
STEP_CASES = [(f"{dev}_{p}_{'up' if s > 0 else 'down'}", dev, p, s)
              for dev, ps in (("MM1", "wl"), ("RRD", "wl"), ("CCin", "wl")) for p in ps for s in (1, -1)]
IND_CASES = [(f"{SPIRAL}_{p}_{side}_{where}", p, side, where)
             for p in "wsd" for side in ("upper", "lower") for where in ("inside", "past")]


@pytest.fixture(scope="module")
def lna(tmp_path_factory):
    """The LNA's layout and LVS netlist as the sign-off makes them, the
    unchanged copy's LVS, and every planted copy's LVS (two at a time)."""
    wd = tmp_path_factory.mktemp("planted_lna")
    gds = sf.write_layout(LNA_SZ, wd / "layout")
    info = lna_layout.build(LNA_SZ)[1]             # the same build's anchors (placing the GDS patches)
    nominal = _timed("LNA LVS, unchanged copy", sf.lvs, gds, LNA_SCH, wd / "nominal")
    assert nominal["match"], nominal["details"][:10]
    cdl = Path(nominal["cdl"])
    ext = lc.extracted_inductors(Path(nominal["extracted"]))
    d_sch = _param(cdl, SPIRAL, "d") * 1e6
    lay = min(ext, key=lambda e: abs(e["d"] - d_sch))
    assert abs(lay["d"] / d_sch - 1) < 2e-3, (lay, d_sch)       # L_D, not another spiral
    copies, values = {}, {}
    for name, dev, p, s in STEP_CASES:
        v = _param(cdl, dev, p) + s * GRID_M
        values[name] = v
        copies[name] = planted.netlist_param(cdl, wd / "copies" / f"{name}.spice", dev, p, f"{v:.12g}")
    for name, p, side, where in IND_CASES:
        rel = IND_TOL - IND_STEP if where == "inside" else IND_TOL + IND_STEP
        lo, hi = lc.ind_match_bounds(lay[p], rel)
        v_um = hi if side == "upper" else lo
        values[name] = v_um
        copies[name] = planted.netlist_param(cdl, wd / "copies" / f"{name}.spice", SPIRAL, p, f"{v_um * 1e-6:.12g}")
    with ThreadPoolExecutor(POOL) as ex:
        futs = {k: ex.submit(_timed, f"LNA LVS {k}", signoff.run_lvs, gds, c, "lna", wd / "lvs" / k)
                for k, c in copies.items()}
        runs = {k: f.result() for k, f in futs.items()}
    return {"gds": gds, "info": info, "cdl": cdl, "nominal": nominal, "layout_spiral": lay, "values": values,
            "copies": copies, "runs": runs}


def test_lna_unchanged_copy_matches(lna):
    """The layout every LNA fault is planted into passes the checks that catch them."""
    assert lna["nominal"]["match"]
    assert layout_checks.guard_ring(lna["gds"], "lna", LNA_SZ["m1"])["pass"]
    for c in lna["copies"].values():                  # each copy says what it is
        assert c.read_text().startswith("* DELIBERATE TEST BUG: ")


# =============================================================== LNA layout
def planted_lna(fault, tmp_path, lna):
    """A copy of the LNA's GDS with one fault: the missized M1 from a copy of
    lna/layout.py with tests/cases/faults/lna_m1_missized.patch (the
    generator draws the device and its wiring at another size); the others
    patched into a copy of the GDS (tests/planted.py)."""
    if fault == "m1_missized":
        out = planted.layout("lna_m1_missized", tmp_path, "lna.layout", "--sizes", str(ROOT / "lna/sizes.json"))
    else:
        out = getattr(planted, f"lna_{fault}")(lna["gds"], tmp_path / f"lna_{fault}.gds", lna["info"])
    assert "DELIBERATE TEST BUG" in planted.gds_libname(out)
    return out


@pytest.mark.parametrize("fault", [pytest.param("m1_missized", marks=pytest.mark.covers("fault:key_device_missized")),
                                   pytest.param("short", marks=pytest.mark.covers("fault:net_shorted")),
                                   pytest.param("open", marks=pytest.mark.covers("fault:net_opened"))])
def test_lvs_catches(fault, tmp_path, lna):
    t0 = time.time()
    gds = planted_lna(fault, tmp_path, lna)
    r = sf.lvs(gds, LNA_SCH, tmp_path / "lvs")
    TIMES.append((f"planted fault {fault}: LVS", time.time() - t0))
    assert r["match"] is False
    if fault == "m1_missized":
        assert any("W=140" in d and "W=144" in d for d in r["details"]), r["details"][:10]


@pytest.mark.covers("fault:guard_ring_deleted")
def test_guard_ring_check_catches_deleted_ring(tmp_path, lna):
    gds = planted_lna("no_guard_ring", tmp_path, lna)
    r = layout_checks.guard_ring(gds, "lna", LNA_SZ["m1"])
    assert r["pass"] is False and "no closed p+ ring" in r["reason"]


@pytest.mark.parametrize("name,dev,p,sign", STEP_CASES)
def test_lvs_fails_one_grid_step(lna, name, dev, p, sign):
    """W/L of M1, w/l of R_D and C_in one 5 nm step off the drawn value:
    LVS alone fails and names the device with the schematic's value."""
    r = lna["runs"][name]
    assert r["match"] is False, name
    v = lna["values"][name] * 1e6
    dev_lines = [d for d in r["details"] if d.startswith("device ")]
    if dev == "CCin":      # the MIM class compares A and P, made from w and l
        w, l = (_param(lna["cdl"], dev, x) * 1e6 for x in "wl")
        w, l = (v, l) if p == "w" else (w, v)
        want = f"A={w * l:.6g} P={2 * (w + l):.6g}"
    else:
        want = f"{p.upper() if dev == 'MM1' else p}={v:.6g}"
    assert any(want in d and f"SCHEMATIC [{dev[1:].upper()} " in d.upper() for d in dev_lines), (want, r["details"][:6])
    assert len(dev_lines) == 1, dev_lines             # that device alone


@pytest.mark.parametrize("name,p,side,where", IND_CASES)
def test_lvs_spiral_w_s_d_inside_passes_past_fails(lna, name, p, side, where):
    lay = lna["layout_spiral"][p]
    v = lna["values"][name]
    rel = abs(v - lay) / ((v + lay) / 2)
    assert rel == pytest.approx(IND_TOL - IND_STEP if where == "inside" else IND_TOL + IND_STEP)
    assert (v > lay) == (side == "upper")
    r = lna["runs"][name]
    if where == "inside":
        assert r["match"], (name, r["details"][:6])
    else:
        assert r["match"] is False, name
        dev_lines = [d for d in r["details"] if d.startswith("device ")]
        assert len(dev_lines) == 1 and "inductor" in dev_lines[0].lower() and \
            f"{p}={v:.6g}" in dev_lines[0], (name, r["details"][:6])


# =============================================================== port order
# two ports of each design; the blocks' are swapped inside rx_in too
OWN_SWAPS = {"lna": ("RFIN", "RFOUT"), "atten": ("sw6_on", "sw12_on"), "atten_reg": ("sdata", "load"),
             "rx_in": ("RFIN", "RFOUT")}
SWAPS = [(s, *OWN_SWAPS[s]) for s in ("lna", "atten", "atten_reg")]


@pytest.fixture(scope="module")
def rx(tmp_path_factory):
    wd = tmp_path_factory.mktemp("planted_rx")
    gds = rx_layout.write(LNA_SZ, ATT_SZ, wd / "layout" / f"{rx_layout.CELL}.gds")
    cdl = rx_schematic.netlist(rx_schematic.SCH, wd / "netlist" / "rx_in_lvs.spice", lvs=True)
    copies = {s: planted.swap_ports(cdl, wd / "copies" / f"{s}_{a}_{b}.spice", s, a, b) for s, a, b in SWAPS}
    copies["unchanged"] = cdl
    with ThreadPoolExecutor(POOL) as ex:
        futs = {k: ex.submit(_timed, f"rx_in LVS {k}", signoff.run_lvs, gds, c, rx_layout.CELL, wd / "lvs" / k)
                for k, c in copies.items()}
        return {"gds": gds, "cdl": cdl, "copies": copies, "runs": {k: f.result() for k, f in futs.items()}}


def test_rx_in_unchanged_copy_matches(rx):
    assert rx["runs"]["unchanged"]["match"], rx["runs"]["unchanged"]["details"][:10]


def test_swapped_copies_change_only_the_subckt_line(rx):
    base = rx["cdl"].read_text().splitlines()
    for s, a, b in SWAPS:
        text = rx["copies"][s].read_text().splitlines()
        assert text[0].startswith("* DELIBERATE TEST BUG: ")
        diff = [(x, y) for x, y in zip(base, text[1:]) if x != y]
        assert len(text) == len(base) + 1 and len(diff) == 1, diff
        assert diff[0][0].split()[:2] == [".subckt", s]
        assert sorted(diff[0][0].split()) == sorted(diff[0][1].split())


def test_rx_in_holds_each_block_with_its_own_port_order(rx, tmp_path):
    """The `.subckt` line of each block inside rx_in's netlist is the block's
    own LVS netlist's (the order an integrator of the block alone
    instantiates), so rx_in's LVS holds that order."""
    from atten import reg_cells, schematic as att_schematic
    from lna import schematic as lna_schematic
    own = {"lna": lna_schematic.netlist(LNA_SCH, tmp_path / "lna" / "lna_lvs.spice", lvs=True),
           "atten": att_schematic.netlist(ATT_SCH, tmp_path / "atten" / "atten_lvs.spice", lvs=True),
           "atten_reg": reg_cells.netlist(reg_cells.SCH, tmp_path / "reg" / "atten_reg_lvs.spice", lvs=True)}

    def head(path, name):
        return next(l.split() for l in Path(path).read_text().splitlines() if l.split()[:2] == [".subckt", name])
    for name, path in own.items():
        assert head(rx["cdl"], name) == head(path, name), name
    assert {s for s, _, _ in SWAPS} == set(own)


@pytest.mark.parametrize("sub,a,b", SWAPS)
def test_lvs_fails_two_ports_swapped_in_the_subckt_line(rx, sub, a, b):
    """Each block's ports swapped in its `.subckt` line: rx_in's LVS, which
    instantiates the block by position, fails and names the nets."""
    r = rx["runs"][sub]
    assert r["match"] is False, sub
    named = " ".join(d for d in r["details"] if d.startswith(("net ", "port net ", "device ")))
    if sub == "atten_reg":
        # the register's ports are symmetric in the flat netlist: KLayout
        # pairs the nets by topology and the strict port mode fails their names
        assert f"layout {a} vs schematic {b.upper()}" in named and f"layout {b} vs schematic {a.upper()}" in named
    elif sub == "lna":
        assert "RFIN" in named and "LNA_OUT" in named, r["details"][:10]
    else:
        assert "ATTEN.R1_6" in named and "ATTEN.R1_12" in named, r["details"][:10]


# =============================================================== own .subckt line
# each design's own LVS netlist with two ports swapped in its `.subckt` line:
# its top cell's LVS passes (pins paired by name); the block placed by
# position in its declared port order (orla/signoff.run_lvs_instance, part of
# every sign-off's LVS) fails
@pytest.fixture(scope="module")
def own(lna, rx, atten, tmp_path_factory):
    from atten import reg_cells, reg_layout, schematic as att_schematic
    from lna import schematic as lna_schematic
    wd = tmp_path_factory.mktemp("planted_own")
    views = {"lna": (lna["gds"], lna["cdl"], [p for _, p in lna_schematic.PINS_ORDER]),
             "atten": (atten["gds"], att_schematic.netlist(ATT_SCH, wd / "atten" / "atten_lvs.spice", lvs=True),
                       att_schematic.SUBCKT_PINS),
             "atten_reg": (reg_layout.write(wd / "reg" / f"{reg_layout.CELL}.gds"),
                           reg_cells.netlist(reg_cells.SCH, wd / "reg" / "atten_reg_lvs.spice", lvs=True),
                           reg_cells.PORTS),
             "rx_in": (rx["gds"], rx["cdl"], rx_schematic.SUBCKT_PINS)}
    jobs = {}
    for cell, (gds, cdl, ports) in views.items():
        a, b = OWN_SWAPS[cell]
        bad = planted.swap_ports(cdl, wd / "copies" / f"{cell}_{a}_{b}.spice", cell, a, b)
        jobs[(cell, "top")] = (signoff.run_lvs, gds, bad, cell, wd / "lvs" / cell / "top")
        jobs[(cell, "instance")] = (signoff.run_lvs_instance, gds, bad, cell, ports, wd / "lvs" / cell / "instance")
    with ThreadPoolExecutor(POOL) as ex:
        futs = {k: ex.submit(_timed, f"{k[0]} own ports swapped, LVS {k[1]}", *j) for k, j in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("cell", list(OWN_SWAPS))
def test_own_subckt_line_swap_passes_the_top_cell_and_fails_as_instance(own, cell):
    a, b = OWN_SWAPS[cell]
    assert own[(cell, "top")]["match"], own[(cell, "top")]["details"][:6]      # why the instance run is there
    r = own[(cell, "instance")]
    assert r["match"] is False
    named = " ".join(r["details"])
    assert f"layout {a} vs schematic {b.upper()}" in named and f"layout {b} vs schematic {a.upper()}" in named, \
        r["details"][:8]


def test_lvs_as_instance_refuses_a_port_without_a_label(tmp_path):
    c = lc.Cell("blk")
    c.box(lc.METAL1, 0.0, 0.0, 0.5, 0.5)
    c.text(lc.METAL1_TXT, "A", 0.25, 0.25)
    gds = c.write(tmp_path / "blk.gds")
    cdl = tmp_path / "blk.spice"
    cdl.write_text(".subckt blk A B\n.ends\n")
    with pytest.raises(signoff.SignoffError, match=r"no pin label for \['B'\]"):
        signoff.run_lvs_instance(gds, cdl, "blk", ["A", "B"], tmp_path / "run")
    with pytest.raises(signoff.SignoffError, match="no cell nope"):
        signoff.run_lvs_instance(gds, cdl, "nope", ["A"], tmp_path / "run")


# =============================================================== attenuator
# the seven two-fold device errors of a random draw (seed 20261218) that
# pass every spec row of the chain at tt/ff/ss
SURVIVORS = [("R0a12", "w", 2), ("R0a12", "l", 2), ("MSER12", "w", 2), ("MSER6", "l", 2), ("MSH6", "l", 2),
             ("RGS12", "l", 0.5), ("RGS6", "w", 0.5)]


@pytest.fixture(scope="module")
def atten(tmp_path_factory):
    wd = tmp_path_factory.mktemp("planted_atten")
    gds = att_so.write_layout(ATT_SZ, wd / "layout")
    schs = {f"{d}_{p}x{f:g}": planted.sch_param(ATT_SCH, wd / "copies" / f"{d}_{p}x{f:g}" / "atten.sch", d, p, f)
            for d, p, f in SURVIVORS}
    schs["unchanged"] = ATT_SCH
    with ThreadPoolExecutor(POOL) as ex:
        futs = {k: ex.submit(_timed, f"atten LVS {k}", att_so.lvs, gds, s, wd / "lvs" / k) for k, s in schs.items()}
        return {"gds": gds, "schs": schs, "runs": {k: f.result() for k, f in futs.items()}}


def test_atten_unchanged_copy_matches(atten):
    assert atten["runs"]["unchanged"]["match"], atten["runs"]["unchanged"]["details"][:10]


@pytest.mark.parametrize("dev,p,f", SURVIVORS)
def test_atten_two_fold_device_error_fails_lvs(atten, dev, p, f):
    name = f"{dev}_{p}x{f:g}"
    assert "deliberate test bug" in atten["schs"][name].read_text().splitlines()[1].lower()
    r = atten["runs"][name]
    assert r["match"] is False, name
    dev_lines = [d for d in r["details"] if d.startswith("device ")]
    assert any(f"SCHEMATIC [{dev.upper()} " in d.upper() for d in dev_lines), (name, r["details"][:6])


# =============================================================== DRC spacing
SPACE_CASES = {"M1.b": ((8, 0), 0.5, 0.3), "M2.b": ((10, 0), 0.5, 0.3), "TM1.b": ((126, 0), 2.0, 0.5)}


@pytest.fixture(scope="module")
def drc(lna, tmp_path_factory):
    wd = tmp_path_factory.mktemp("planted_drc")
    rules = lc.metal_rules()
    for r, (_, size, _) in SPACE_CASES.items():
        assert size >= rules[r.replace(".b", ".a")]            # the box obeys the layer's width rule

    def copy(name, spaces):
        g = lna["gds"]
        boxes = {}
        for i, (r, (layer, size, run)) in enumerate(SPACE_CASES.items()):
            out = wd / f"{name}_{i}.gds"
            boxes[r] = planted.gds_spacing_box(g, out, "lna", layer, spaces[r], size, run)
            g = out
        return g, boxes
    at_rule = {r: rules[r] for r in SPACE_CASES}
    gds = {"at_rule": copy("at_rule", at_rule)}
    for r in SPACE_CASES:
        gds[f"{r}_inside"] = copy(f"{r}_inside", dict(at_rule, **{r: round(rules[r] - GRID_M * 1e6, 6)}))
    with ThreadPoolExecutor(POOL) as ex:
        futs = {k: ex.submit(_timed, f"LNA DRC {k}", sf.drc, g, wd / "drc" / k) for k, (g, _) in gds.items()}
        return {"rules": rules, "gds": gds, "runs": {k: f.result() for k, f in futs.items()}}


def test_drc_boxes_at_the_rules_are_clean(drc):
    g, boxes = drc["gds"]["at_rule"]
    assert "DELIBERATE TEST BUG" in planted.gds_libname(g)
    for r, b in boxes.items():
        assert b["box_um"][0] - b["target_edge_um"][0] == pytest.approx(drc["rules"][r], abs=1e-6)
    d = drc["runs"]["at_rule"]
    assert d["pass"] and d["main"] == {} and d["slit"] == {}, (d["main"], d["slit"])


@pytest.mark.covers("fault:spacing_cut")
@pytest.mark.parametrize("rule", list(SPACE_CASES))
def test_drc_fails_one_box_one_grid_step_inside_its_rule(drc, rule):
    g, boxes = drc["gds"][f"{rule}_inside"]
    b = boxes[rule]
    assert b["box_um"][0] - b["target_edge_um"][0] == pytest.approx(drc["rules"][rule] - 0.005, abs=1e-6)
    d = drc["runs"][f"{rule}_inside"]
    assert d["pass"] is False
    assert set(d["main"]) == {rule} and d["main"][rule] >= 1 and d["slit"] == {}, (d["main"], d["slit"])


# =============================================================== broken input
def test_a_patch_that_cannot_find_its_target_is_an_error(tmp_path):
    """A planted copy whose target is missing (cell, layer, device,
    parameter, subcircuit, port) raises PlantError: the test that asked
    for it fails instead of running on an unbroken copy."""
    c = lc.Cell("top")
    c.box(lc.METAL1, 0.0, 0.0, 0.5, 0.5)
    gds = c.write(tmp_path / "top.gds")
    cdl = tmp_path / "x.spice"
    cdl.write_text(".subckt top A B\nMM1 A B B B sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1\n.ends\n")
    bad = [lambda: planted.gds_spacing_box(gds, tmp_path / "a.gds", "nope", (8, 0), 0.18, 0.5, 0.3),
           lambda: planted.gds_spacing_box(gds, tmp_path / "b.gds", "top", (126, 0), 1.64, 2.0, 0.5),
           lambda: planted.gds_spacing_box(gds, tmp_path / "c.gds", "top", (8, 0), 0.18, 0.5, 0.6),
           lambda: planted.netlist_param(cdl, tmp_path / "d.spice", "MM2", "w", "1e-6"),
           lambda: planted.netlist_param(cdl, tmp_path / "e.spice", "MM1", "d", "1e-6"),
           lambda: planted.netlist_param(cdl, tmp_path / "f.spice", "MM1", "w", "2e-6"),
           lambda: planted.swap_ports(cdl, tmp_path / "g.spice", "lna", "A", "B"),
           lambda: planted.swap_ports(cdl, tmp_path / "h.spice", "top", "A", "C"),
           lambda: planted.sch_param(ATT_SCH, tmp_path / "i" / "atten.sch", "MNOPE", "w", 2)]
    for i, f in enumerate(bad):
        with pytest.raises(planted.PlantError):
            f()
        assert not list(tmp_path.glob(f"{'abcdefghi'[i]}.*")), i          # nothing written
    ok = planted.gds_spacing_box(gds, tmp_path / "ok.gds", "top", (8, 0), 0.18, 0.5, 0.3)
    assert ok["box_um"] == pytest.approx([0.68, 0.2, 1.18, 0.7])
    assert planted.gds_libname(ok["gds"]).startswith("DELIBERATE TEST BUG: ")


def test_block_lvs_needs_both_runs(monkeypatch, tmp_path):
    """lvs_block matches only when the top cell's LVS and the block's as
    instantiated both match: each failing alone fails it, in either order."""
    def fake(top_ok, inst_ok):
        monkeypatch.setattr(signoff, "run_lvs", lambda *a, **k: {"match": top_ok, "details": ["t"]})
        monkeypatch.setattr(signoff, "run_lvs_instance", lambda *a, **k: {"match": inst_ok, "details": ["i"]})
        return signoff.lvs_block(tmp_path / "x.gds", tmp_path / "x.spice", "x", ["A"], tmp_path / "run")
    assert fake(True, True)["match"] is True
    for top_ok, inst_ok in ((True, False), (False, True), (False, False)):
        r = fake(top_ok, inst_ok)
        assert r["match"] is False and r["top_match"] is top_ok and r["instance"]["match"] is inst_ok
        assert r["details"] == ["t", "as instance: i"]


def test_layouts_are_read_as_stored_never_rebuilt(tmp_path):
    """orla.pcells.read_stored: a GDS with a kit PCell, read where the PCell
    library is registered, keeps the file's geometry in plain cells (a plain
    read rebinds it to the library and rebuilds it); a truncated file is an
    error."""
    from orla.pcells import klayout_db, read_stored
    db = klayout_db()
    c = lc.Cell("top")
    c.pcell("nmos", {"w": "2u", "l": "0.13u", "ng": "2"})
    gds = c.write(tmp_path / "top.gds")
    plain = db.Layout()
    plain.read(str(gds))
    assert any(x.is_library_cell() for x in plain.each_cell())             # what read_stored avoids
    ly = read_stored(gds)
    assert not any(x.is_proxy() or x.is_library_cell() for x in ly.each_cell())
    assert {x.name for x in ly.each_cell()} == {x.name for x in plain.each_cell()}
    for li in plain.layer_indexes():
        inf = plain.get_info(li)
        a = db.Region(plain.cell("top").begin_shapes_rec(li))
        b = db.Region(ly.cell("top").begin_shapes_rec(ly.find_layer(inf.layer, inf.datatype)))
        assert (a ^ b).is_empty(), inf
    bad = tmp_path / "cut.gds"
    bad.write_bytes(gds.read_bytes()[:-7])
    with pytest.raises(ValueError, match="GDS record"):
        read_stored(bad)
