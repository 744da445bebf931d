"""Broken input of the sign-off gates and the two-port files: each is an
error or a FAIL that names what is missing, never a pass or a zero.

* DRC (orla.signoff.parse_lyrdb, drc_log_check, run_drc): a report that is
  not XML, not a KLayout report database or lacks its <items>; a run of the
  main deck or of the density (Slt) deck that writes no report, stops with a
  traceback, ends without its verdict line, logs an error of its own (a
  part of the deck the merge left out) or names other rules than its report.
  The kit's script is replaced by a stand-in that writes what a real run
  writes (tests/test_gates_layout.py runs the real one); one real run on a
  cell the GDS lacks.
* LVS (lvs_verdict, run_lvs, run_lvs_instance, lvs_block): no log, a log
  without its Status line, a status that is no verdict, PASS with a failing
  exit, no .lvsdb, one that cannot be read or an empty one: each an error
  (faults planted on copies of real run folders: tests/test_lvs_db.py).
* Guard ring (lna.layout_checks.guard_ring): no cell, no M1, no pSD, an
  unreadable file.  Area (lna.layout_checks.area, atten.signoff.area) and
  the attenuator's device check: an empty cell, no cell, an unreadable file.
* Touchstone (orla.twoport): a file cut off, a row with too few numbers, a
  NaN, no option line; round_trip_error on a NaN; write_touchstone refusing
  a NaN.  Rollett K and mu on a NaN.  The spiral model's ladder gate
  (orla.spiral) on a NaN in the PEEC solution.
* Both orders: the least gate length of the attenuator's device check, the
  spiral ladder's worst relative error, kpex_python's choice, and K/mu per
  point (their least is taken by the callers).
"""
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import layout_cases as lc
import planted
from atten import signoff as att_so
from lna import layout_checks
from orla import signoff, twoport
from orla.signoff import SignoffError
from orla.spec import InputError

ROOT = Path(__file__).resolve().parents[1]
GUARD_M1 = {"w_um": 2.0, "ng": 2}


# ======================================================== DRC report
def _report(rules=(), items=True, tag="report-database") -> str:
    body = "".join(f"<item><tags/><category>'{r}'</category><cell>top</cell></item>" for r in rules)
    return (f"<?xml version='1.0' encoding='utf-8'?><{tag}><categories/><cells/>"
            + (f"<items>{body}</items>" if items else "") + f"</{tag}>")


def test_lyrdb_without_items_is_an_error_not_clean(tmp_path):
    db = tmp_path / "x.lyrdb"
    db.write_text(_report(items=False))
    with pytest.raises(SignoffError, match=r"x\.lyrdb: no <items> section"):
        signoff.parse_lyrdb(db)


@pytest.mark.parametrize("text,why", [("M1.a 2\n", "not readable as XML"),
                                      (_report(["M1.a"])[:-30], "not readable as XML"),
                                      ("", "not readable as XML"),
                                      (_report(["M1.a"], tag="netlist"), "not a KLayout report database")])
def test_lyrdb_not_a_report_is_an_error(tmp_path, text, why):
    db = tmp_path / "x.lyrdb"
    db.write_text(text)
    with pytest.raises(SignoffError, match=why):
        signoff.parse_lyrdb(db)


def test_lyrdb_missing_file_is_an_error(tmp_path):
    with pytest.raises(SignoffError, match="nope.lyrdb"):
        signoff.parse_lyrdb(tmp_path / "nope.lyrdb")


def test_lyrdb_one_item_in_one_category_and_an_empty_items_section(tmp_path):
    db = tmp_path / "x.lyrdb"
    db.write_text(_report(["Slt.i_M1"]))
    assert signoff.parse_lyrdb(db) == {"Slt.i_M1": 1}
    db.write_text(_report([]))
    assert signoff.parse_lyrdb(db) == {}                      # <items> present and empty: clean


# ======================================================== DRC run log (what run_drc.py prints)
PASSED = ("01-Jan-2027 00:00:00 | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the "
          "layout. --- ✅\n")
BAR = "01-Jan-2027 00:00:00 | ERROR   | " + "=" * 82 + "\n"


def _failed(rules) -> str:
    return (BAR + "01-Jan-2027 00:00:00 | ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the "
            "layout. --- ❌\n" + BAR + f"01-Jan-2027 00:00:00 | ERROR   | Violated rules are : {set(rules)!r}\n\n")


def _log(rules) -> str:
    return "Rule M1.a: 0 error(s)\n" + (_failed(rules) if rules else PASSED)


def test_drc_log_with_its_verdict_passes_the_check():
    signoff.drc_log_check(_log([]), 0, {}, "DRC")
    signoff.drc_log_check(_log(["M1.b"]), 1, {"M1.b": 1}, "DRC")
    signoff.drc_log_check(_log(["M1.j", "Slt.i_M1"]), 1, {"M1.j": 1, "Slt.i_M1": 1}, "DRC")


@pytest.mark.parametrize("log,code,counts,why", [
    ("Rule M1.a: 0 error(s)\n", 1, {}, "no verdict line"),                                   # stopped
    ("Traceback (most recent call last):\n  File x\nCalledProcessError\n", 1, {}, "traceback"),
    ("".join(l for l in _log(["M1.b"]).splitlines(True) if "Violated" not in l), 1, {"M1.b": 1},
     "'Violated rules are' lines"),
    (_log([]), 0, {"M1.b": 1}, "holds \\['M1.b'\\]"),                                     # clean log, items
    (_log([]), 1, {}, "exited 1"),
    (_log(["M1.b"]), 0, {"M1.b": 1}, "exit 0"),
    (_log(["M1.b"]), 1, {}, "the report holds \\[\\]"),                                   # report lost its items
    (_log(["M1.b", "M2.b"]), 1, {"M1.b": 1}, "names the rules \\['M1.b', 'M2.b'\\]"),
    ("01-Jan-2027 00:00:00 | ERROR   | Error parsing 'x_top_main.lyrdb': no element found.\n" + _log([]),
     0, {}, "logged an error: .*Error parsing"),                                          # merge left a part out
    (_log([]) + _log(["M1.b"]), 0, {}, "no verdict line"),                                # two verdicts
])
def test_drc_log_without_its_verdict_is_an_error(log, code, counts, why):
    with pytest.raises(SignoffError, match=why):
        signoff.drc_log_check(log, code, counts, "DRC (--no_density)")


@pytest.fixture
def fake_drc(monkeypatch):
    """run_drc with the kit's script replaced: each run writes the report
    and prints the log its scenario says ({"main": {...}, "density": {...}}:
    rules, report ('ok', 'none', 'no_items', 'not_xml'), log ('ok',
    'stopped', 'traceback'), exit)."""
    calls = []

    def use(**scen):
        def run(cmd, run_dir, log_name):
            cmd = [str(c) for c in cmd]
            d = Path(next(c for c in cmd if c.startswith("--run_dir="))[len("--run_dir="):])
            sub = "main" if "--no_density" in cmd else "density"
            s = {"rules": [], "report": "ok", "log": "ok", **scen.get(sub, {})}
            calls.append(sub)
            d.mkdir(parents=True, exist_ok=True)
            db = d / ("x_top_full.lyrdb" if sub == "main" else "x_top_density.lyrdb")
            if s["report"] == "ok":
                db.write_text(_report(s["rules"]))
            elif s["report"] == "no_items":
                db.write_text(_report(s["rules"], items=False))
            elif s["report"] == "not_xml":
                db.write_text("<report-database><items><item>")
            log = {"ok": _log(s["rules"]), "stopped": "Rule M1.a: 0 error(s)\n",
                   "traceback": "Traceback (most recent call last):\nsubprocess.CalledProcessError\n"}[s["log"]]
            code = s.get("exit", 1 if s["rules"] or s["log"] != "ok" else 0)
            return subprocess.CompletedProcess(cmd, code, log, None)
        monkeypatch.setattr(signoff, "_run", run)
        return calls
    return use


def _gds(tmp_path) -> Path:
    c = lc.Cell("top")
    c.box(lc.METAL1, 0.0, 0.0, 0.5, 0.5)
    return c.write(tmp_path / "x.gds")


def test_drc_runs_with_their_verdicts_give_the_counts(fake_drc, tmp_path):
    """The stand-in at work: the density run's one Slt hit alone is one
    error, beside the density rules that count as none."""
    calls = fake_drc(density={"rules": ["M1.j", "AFil.g", "Slt.i_M1"]})
    r = signoff.run_drc(_gds(tmp_path), "top", tmp_path / "drc")
    assert calls == ["main", "density"]
    assert r["main"] == {} and r["slit"] == {"Slt.i_M1": 1} and r["errors"] == 1, r
    assert r["density"] == {"M1.j": 1, "AFil.g": 1}
    fake_drc(main={"rules": ["M1.b"]}, density={"rules": ["M1.j"]})
    r = signoff.run_drc(_gds(tmp_path), "top", tmp_path / "drc")
    assert r["main"] == {"M1.b": 1} and r["slit"] == {} and r["errors"] == 1, r
    fake_drc(density={"rules": ["M1.j"]})
    r = signoff.run_drc(_gds(tmp_path), "top", tmp_path / "drc")
    assert r["errors"] == 0 and r["main"] == {} and r["slit"] == {}


@pytest.mark.parametrize("sub", ["main", "density"])
@pytest.mark.parametrize("case,why", [
    ({"report": "none"}, r"wrote no \*_(full|density)\.lyrdb"),
    ({"report": "no_items"}, r"no <items> section"),
    ({"report": "not_xml"}, r"not readable as XML"),
    ({"log": "stopped"}, r"no verdict line"),
    ({"log": "traceback"}, r"traceback"),
    ({"rules": ["Slt.i_M1"], "exit": 0}, r"exit 0"),
])
def test_drc_run_without_its_report_or_verdict_is_an_error(fake_drc, tmp_path, sub, case, why):
    """Either run (the main deck, the density deck with the Slt rules) with
    a broken report or output: an error naming the run, never a count."""
    other = {"main": {}, "density": {"rules": ["M1.j"]}}
    calls = fake_drc(**{**other, sub: {**other[sub], **case}})
    flag = "--no_density" if sub == "main" else "--density_only"
    with pytest.raises(SignoffError, match=why) as e:
        signoff.run_drc(_gds(tmp_path), "top", tmp_path / "drc")
    assert flag in str(e.value) or "lyrdb" in str(e.value)
    if case.get("report") == "none" or case.get("log") in ("stopped", "traceback"):
        assert calls.count(sub) == 1 + signoff.DRC_RETRIES            # retried, then an error


def test_drc_of_a_cell_the_gds_lacks_is_an_error(tmp_path, monkeypatch):
    """The kit's own script on a cell that is not in the file exits
    without a report: an error (one run of the kit's script; the retries
    are held by test_drc_run_without_its_report_or_verdict_is_an_error)."""
    monkeypatch.setattr(signoff, "DRC_RETRIES", 0)
    with pytest.raises(SignoffError, match=r"DRC \(--no_density\) wrote no \*_full\.lyrdb"):
        signoff.run_drc(_gds(tmp_path), "nope", tmp_path / "drc")


# ======================================================== LVS
STATUS = "01-Jan-2027 00:00:00 | INFO    | | Status           | {}                                  |\n"


@pytest.mark.parametrize("log,detail,code,match,why", [
    (STATUS.format("PASS"), "INFO : Congratulations! Netlists match.", 0, True, None),
    (STATUS.format("FAIL"), "ERROR : Netlists don't match", 0, False, None),
    (STATUS.format("PASS"), "ERROR : Netlists don't match", 0, False, None),
    ("| Important Summary\n", "INFO : Congratulations! Netlists match.", 0, False, "no Status line in lvs_run_x.log"),
    ("", "", 0, False, "no Status line"),
    (STATUS.format("UNKNOWN"), "", 0, False, "Status UNKNOWN in lvs_run_x.log"),
    (STATUS.format("PASS"), "INFO : Congratulations! Netlists match.", 1, False, "exited 1"),
])
def test_lvs_verdict_needs_its_status_line(log, detail, code, match, why):
    m, reasons = signoff.lvs_verdict(log, detail, code, "lvs_run_x.log")
    assert m is match
    if why:
        assert len(reasons) == 1 and why in reasons[0], reasons
    else:
        assert reasons == []


@pytest.fixture
def fake_lvs(monkeypatch):
    """run_lvs with the kit's script replaced: writes the summary log (or
    not), the deck's log and the .lvsdb (absent, text that is not one, or
    an empty file)."""
    def use(status="PASS", log=True, lvsdb="none", code=0):
        def run(cmd, run_dir, log_name):
            run_dir.mkdir(parents=True, exist_ok=True)
            if log:
                (run_dir / "lvs_run_x.log").write_text("| Important Summary\n" +
                                                       (STATUS.format(status) if status else ""))
            (run_dir / "top.log").write_text("INFO : Congratulations! Netlists match.\n" if status == "PASS" else "")
            if lvsdb == "garbage":
                (run_dir / "top.lvsdb").write_text("#%lvsdb-klayout\nthis is not a database (\n")
            elif lvsdb == "empty":
                (run_dir / "top.lvsdb").write_text("")
            return subprocess.CompletedProcess(cmd, code, "", None)
        monkeypatch.setattr(signoff, "_run", run)
    return use


def _lvs_inputs(tmp_path):
    c = lc.Cell("top")
    c.box(lc.METAL1, 0.0, 0.0, 0.5, 0.5)
    c.text(lc.METAL1_TXT, "A", 0.25, 0.25)
    gds = c.write(tmp_path / "top.gds")
    cdl = tmp_path / "top.spice"
    cdl.write_text(".subckt top A\n.ends\n")
    return gds, cdl


def test_lvs_run_without_a_log_is_an_error(fake_lvs, tmp_path):
    fake_lvs(log=False)
    with pytest.raises(SignoffError, match="LVS wrote no lvs_run_"):
        signoff.run_lvs(*_lvs_inputs(tmp_path), "top", tmp_path / "lvs")


@pytest.mark.parametrize("case,why", [
    ({"status": None, "lvsdb": "garbage"}, "no Status line in lvs_run_x.log"),
    ({"status": "UNKNOWN", "lvsdb": "garbage"}, "Status UNKNOWN in lvs_run_x.log"),
    ({"status": "PASS", "lvsdb": "none"}, "no .lvsdb: the run wrote no comparison database"),
    ({"status": "PASS", "lvsdb": "garbage"}, r"LVS database .*top\.lvsdb: not readable with the klayout module"),
    ({"status": "FAIL", "lvsdb": "garbage"}, r"LVS database .*top\.lvsdb: not readable with the klayout module"),
    ({"status": "PASS", "lvsdb": "empty"}, r"LVS database .*top\.lvsdb: no cross-reference"),
    ({"status": "PASS", "lvsdb": "garbage", "code": 1}, "exited 1"),
])
def test_lvs_run_without_its_verdict_or_database_is_an_error(fake_lvs, tmp_path, case, why):
    """No verdict in the log, no database, or one that cannot be read (not
    a database; an empty file, which the klayout module reads without
    complaint as one without a cross-reference): an error naming the file,
    whatever the log says (was a mismatch with a detail line)."""
    fake_lvs(**case)
    with pytest.raises(SignoffError, match=why):
        signoff.run_lvs(*_lvs_inputs(tmp_path), "top", tmp_path / "lvs")


def test_lvs_as_instance_without_its_database_is_an_error(fake_lvs, tmp_path):
    """The instance run (the block placed by position) is judged the same
    way, and the block's LVS that holds both runs raises the error."""
    gds, cdl = _lvs_inputs(tmp_path)
    fake_lvs(status="PASS", lvsdb="none")
    with pytest.raises(SignoffError, match=r"inst/lvs: no \.lvsdb"):
        signoff.run_lvs_instance(gds, cdl, "top", ["A"], tmp_path / "inst")
    with pytest.raises(SignoffError, match=r"block/top: no \.lvsdb"):
        signoff.lvs_block(gds, cdl, "top", ["A"], tmp_path / "block")


# ======================================================== guard ring, area
def test_guard_ring_of_a_missing_cell_or_device_fails_naming_it(tmp_path):
    gds = lc.guard_ring_cell(tmp_path / "gr.gds", w_um=GUARD_M1["w_um"], ng=GUARD_M1["ng"])
    assert layout_checks.guard_ring(gds, "top", GUARD_M1)["pass"]             # the layout itself passes
    r = layout_checks.guard_ring(gds, "lna", GUARD_M1)
    assert r["pass"] is False and r["reason"] == "no cell lna in gr.gds", r
    r = layout_checks.guard_ring(gds, "top", {"w_um": 3.0, "ng": 2})           # no M1 of that size
    assert r["pass"] is False and "M1 (nmos PCell with W 3.0 um, ng 2) not found in cell top" in r["reason"], r
    empty = lc.Cell("top").write(tmp_path / "empty.gds")
    r = layout_checks.guard_ring(empty, "top", GUARD_M1)
    assert r["pass"] is False and "not found" in r["reason"], r


def test_guard_ring_without_its_ring_layer_fails_naming_it(tmp_path):
    gds = lc.guard_ring_cell(tmp_path / "gr.gds", w_um=GUARD_M1["w_um"], ng=GUARD_M1["ng"], psd=False)
    r = layout_checks.guard_ring(gds, "top", GUARD_M1)
    assert r["pass"] is False and r["reason"] == "no pSD (14/0) in cell top: no p+ ring", r


def _truncated(src: Path, dst: Path) -> Path:
    dst.write_bytes(src.read_bytes()[:-7])
    return dst


def test_unreadable_layout_is_an_error(tmp_path):
    gds = lc.guard_ring_cell(tmp_path / "gr.gds", w_um=GUARD_M1["w_um"], ng=GUARD_M1["ng"])
    cut = _truncated(gds, tmp_path / "cut.gds")
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout")
    for bad in (cut, junk, tmp_path / "missing.gds"):
        with pytest.raises(SignoffError, match=f"layout .*{bad.name}: not readable"):
            layout_checks.guard_ring(bad, "top", GUARD_M1)
        with pytest.raises(SignoffError, match=f"layout .*{bad.name}: not readable"):
            layout_checks.area(bad, "top")


def test_area_of_an_empty_layout_is_an_error_not_zero(tmp_path):
    empty = lc.Cell("lna").write(tmp_path / "empty.gds")
    with pytest.raises(SignoffError, match=r"cell lna holds no device \(nmos, cmim, rppd PCell\): no area"):
        layout_checks.area(empty, "lna")
    with pytest.raises(SignoffError, match="no cell lna"):
        layout_checks.area(lc.Cell("top").write(tmp_path / "top.gds"), "lna")
    c = lc.Cell("lna")                           # guard-ring shapes alone are no device
    c.box(lc.PSD, 0.0, 0.0, 10.0, 10.0)
    with pytest.raises(SignoffError, match="holds no device"):
        layout_checks.area(c.write(tmp_path / "psd.gds"), "lna")


@pytest.mark.parametrize("kind,params", [("nmos", {"w": "2u", "l": "0.13u", "ng": "2"}),
                                         ("cmim", {"w": "7u", "l": "7u"}),
                                         ("rppd", {"w": "0.5u", "l": "2u", "b": "0"})])
def test_area_of_each_device_kind_alone(tmp_path, kind, params):
    """One device of each kind alone spans the area; another one 20 um
    away widens it by that."""
    c = lc.Cell("lna")
    dev = c.pcell(kind, params)
    bb = dev.dbbox()
    r = layout_checks.area(c.write(tmp_path / "one.gds"), "lna")
    assert r["mm2"] == pytest.approx(bb.width() * bb.height() * 1e-6, rel=1e-9) and r["mm2"] > 0
    c.pcell(kind, params, x=bb.width() + 20.0)
    r2 = layout_checks.area(c.write(tmp_path / "two.gds"), "lna")
    assert r2["mm2"] == pytest.approx((2 * bb.width() + 20.0) * bb.height() * 1e-6, rel=1e-9)


# ======================================================== attenuator: area and device check
SW = {"ng": 2, "w_um": 4.0, "l_um": 0.13}
ATT_SZ = {"sections": {"s6": {"m_ser": SW, "m_sh": {"ng": 1, "w_um": 1.0, "l_um": 0.13}}}}


def _att(tmp_path, name="atten", switches=((4.0, 2), (1.0, 1))) -> Path:
    c = lc.Cell(name)
    x = 0.0
    for w, ng in switches:
        c.pcell("nmos", {"w": f"{w}u", "l": "0.13u", "ng": str(ng)}, x=x)
        x += 10.0
    return c.write(tmp_path / f"{name}_{len(switches)}.gds")


def test_atten_area_and_devices_of_broken_layouts_are_errors(tmp_path):
    assert att_so.CELL == "atten"
    empty = lc.Cell("atten").write(tmp_path / "empty.gds")
    with pytest.raises(SignoffError, match=r"cell atten holds no device \(nmos, rppd, rhigh PCell\): no area"):
        att_so.area(empty)
    other = _att(tmp_path, name="top")
    for f in (att_so.area, lambda g: att_so.devices(g, ATT_SZ)):
        with pytest.raises(SignoffError, match="no cell atten"):
            f(other)
        with pytest.raises(SignoffError, match="not readable"):
            f(_truncated(_att(tmp_path), tmp_path / "cut.gds"))
    with pytest.raises(SignoffError, match="no section"):
        att_so.devices(_att(tmp_path), {"sections": {}})
    r = att_so.devices(empty, ATT_SZ)                             # no switch in the layout: FAIL naming both
    assert r["pass"] is False and [s["name"] for s in r["switches"] if not s["found"]] == ["MSER6", "MSH6"]
    assert att_so.area(_att(tmp_path))["mm2"] > 0


@pytest.mark.parametrize("switches,missing,unexpected", [
    (((4.0, 2), (1.0, 1)), [], 0),
    (((4.0, 2), (1.005, 1)), ["MSH6"], 1),           # one switch one grid step wide
    (((3.995, 2), (1.0, 1)), ["MSER6"], 1),
    (((4.0, 1), (1.0, 1)), ["MSER6"], 1),            # one finger short
    (((4.0, 2),), ["MSH6"], 0),                      # one switch missing
    (((4.0, 2), (1.0, 1), (1.0, 1)), [], 1),         # one too many
])
def test_atten_device_check_one_switch_alone(tmp_path, switches, missing, unexpected):
    r = att_so.devices(_att(tmp_path, switches=switches), ATT_SZ)
    assert r["pass"] is (not missing and not unexpected), r
    assert [s["name"] for s in r["switches"] if not s["found"]] == missing
    assert len(r["unexpected"]) == unexpected


@pytest.mark.parametrize("lengths", [(0.13, 0.20), (0.20, 0.13)])
def test_atten_device_gate_length_is_the_least_finger_either_order(tmp_path, lengths):
    """A drawn 'nmos' cell with two gates of different length, the shorter
    first and last: the check's L is the shorter one."""
    c = lc.Cell("atten")
    dev = c.ly.create_cell("nmos")
    x = 0.0
    for l in lengths:
        dev.shapes(c.ly.layer(*lc.ACTIV)).insert(c.db.DBox(x, 0.0, x + l + 0.6, 1.0))
        dev.shapes(c.ly.layer(*lc.GATPOLY)).insert(c.db.DBox(x + 0.3, -0.2, x + 0.3 + l, 1.2))
        x += 2.0
    c.top.insert(c.db.DCellInstArray(dev.cell_index(), c.db.DTrans()))
    r = att_so.devices(c.write(tmp_path / "l.gds"), ATT_SZ)
    assert [(u["ng"], u["w_um"], u["l_um"]) for u in r["unexpected"]] == [(2, 2.0, 0.13)]


# ======================================================== Touchstone
F = np.array([5.15e9, 5.25e9, 5.35e9])
S = np.zeros((3, 2, 2), complex)
S[:, 0, 0], S[:, 1, 0], S[:, 0, 1], S[:, 1, 1] = 0.1 + 0.05j, 4.0 - 1.0j, 0.01 + 0.002j, -0.3 + 0.2j
NZ = {"nfmin_db": [1.8, 1.9, 2.0], "rn_ohm": [10.0, 11.0, 12.0], "gamma_opt": [0.2 + 0.1j] * 3}


def _s2p(tmp_path) -> Path:
    return twoport.write_touchstone(tmp_path / "x.s2p", F, S, "case", NZ)


def _lines(path):
    return path.read_text().splitlines()


def _edit(path, fn) -> Path:
    lines = _lines(path)
    return planted.write_unmarked(path.with_name("bad.s2p"), "\n".join(fn(lines)) + "\n", "touchstone line numbers")


def _data_index(lines, k):
    """Index of the k-th data line (not a comment, not the option line)."""
    return [i for i, l in enumerate(lines) if l and l[0] not in "!#"][k]


def test_touchstone_round_trip_holds(tmp_path):
    p = _s2p(tmp_path)
    assert twoport.round_trip_error(p, F, S) == []
    back = twoport.read_touchstone(p)
    assert np.allclose(back["s"], S) and np.allclose(back["noise"]["rn_ohm"], NZ["rn_ohm"])


@pytest.mark.parametrize("edit,why", [
    (lambda l: l[:_data_index(l, 1)] + [l[_data_index(l, 1)][:25]],                    # cut in the middle of a row
     "line 4: 3 numbers; a two-port S-parameter row has 9"),
    (lambda l: l[:_data_index(l, 1)] + [" ".join(l[_data_index(l, 1)].split()[:-1])] + l[_data_index(l, 2):],
     "line 4: 8 numbers; a two-port S-parameter row has 9"),
    (lambda l: [x.replace("4.000000e+00", "nan", 1) if i == _data_index(l, 1) else x for i, x in enumerate(l)],
     "line 4: a NaN or infinity"),
    (lambda l: [x.replace("1.9000", "inf") for x in l], "line 8: a NaN or infinity"),            # noise row
    (lambda l: [x.replace("1.9000", "x.y") for x in l], "line 8: not a row of numbers"),
    (lambda l: [x for x in l if not x.startswith("#")], "line 2: data before the option line"),
    (lambda l: [x.replace("# GHZ S RI R 50", "# GHZ S RI") for x in l], "only GHZ S RI"),
    (lambda l: [x.replace("R 50", "R 0") for x in l], "reference impedance '0'"),
    (lambda l: l[:2] + l[1:], "line 3: a second option line"),
    (lambda l: l[:_data_index(l, 0)] + [l[_data_index(l, 1)], l[_data_index(l, 0)]] + l[_data_index(l, 2):],
     "line 4: frequency 5.15 GHz not above"),
    (lambda l: l[:_data_index(l, 3)], "a noise block is announced but holds no row"),           # cut after S rows
    (lambda l: l[:2], "no S-parameter row"),
    (lambda l: l[:2] + [l[_data_index(l, 3)]] + l[2:], "line 3: a noise row before any S-parameter row"),
    (lambda l: l + [l[_data_index(l, 2)]], "an S-parameter row after the noise block"),
])
def test_touchstone_broken_file_is_an_error_naming_the_line(tmp_path, edit, why):
    bad = _edit(_s2p(tmp_path), edit)
    with pytest.raises(InputError, match=why):
        twoport.read_touchstone(bad)
    with pytest.raises(InputError):
        twoport.round_trip_error(bad, F, S)


def test_touchstone_cut_off_without_end_of_line_is_an_error(tmp_path):
    p = _s2p(tmp_path)
    text = p.read_text()
    planted.write_unmarked(p, text[:-3], "touchstone line numbers")     # the last number cut, no end of line
    with pytest.raises(InputError, match="line 9 has no end of line: the file is cut off"):
        twoport.read_touchstone(p)
    with pytest.raises(InputError, match="cannot read"):
        twoport.read_touchstone(tmp_path / "missing.s2p")


def test_round_trip_error_fails_on_a_nan_or_one_point_off(tmp_path):
    p = _s2p(tmp_path)
    s = S.copy()
    s[1, 1, 0] = complex(math.nan, -1.0)
    miss = twoport.round_trip_error(p, F, s)
    assert miss == ["point 1 (5.25 GHz) S21 real: read 4.0, written nan"], miss
    s = S.copy()
    s[2, 0, 1] += 1e-3                          # one part of one point alone, past the gate
    assert twoport.round_trip_error(p, F, s) == \
        [f"point 2 (5.35 GHz) S12 real: read 0.01, written {float(S[2, 0, 1].real + 1e-3)!r}"]
    s[2, 0, 1] = S[2, 0, 1] * (1 + 0.9e-6)      # within the gate's 1e-6
    assert twoport.round_trip_error(p, F, s) == []
    assert twoport.round_trip_error(p, F[:2], S[:2]) == \
        ["3 points read, 2 frequencies and S of shape (2, 2, 2) written"]


def test_write_touchstone_refuses_a_nan_and_writes_nothing(tmp_path):
    s = S.copy()
    s[2, 1, 1] = np.nan
    with pytest.raises(InputError, match="S-matrix at point 2 .* not finite"):
        twoport.write_touchstone(tmp_path / "n.s2p", F, s, "case")
    nz = {**NZ, "rn_ohm": [10.0, math.inf, 12.0]}
    with pytest.raises(InputError, match="noise rn_ohm is not a finite number at point 1"):
        twoport.write_touchstone(tmp_path / "n.s2p", F, S, "case", nz)
    with pytest.raises(InputError, match="noise nfmin_db has 2 points, the noise block 3"):
        twoport.write_touchstone(tmp_path / "n.s2p", F, S, "case", {**NZ, "nfmin_db": [1.8, 1.9]})
    with pytest.raises(InputError, match="2 frequencies"):
        twoport.write_touchstone(tmp_path / "n.s2p", F[:2], S, "case")
    assert not (tmp_path / "n.s2p").exists()


def test_committed_touchstone_files_read_back():
    """Every Touchstone file the datasheets publish reads back as written
    (the reader's rules hold for them)."""
    files = sorted((ROOT / "lna" / "s2p").glob("*.s2p")) + sorted((ROOT / "rx" / "s2p").glob("*.s2p"))
    assert len(files) >= 15
    for f in files:
        ts = twoport.read_touchstone(f)
        assert twoport.round_trip_error(f, ts["f_hz"], ts["s"]) == [], f.name


# ======================================================== Rollett K, mu: per point, both orders
STABLE = np.array([[0.1, 0.01], [2.0, 0.1]], complex)         # K > 1, mu > 1
UNSTABLE = np.array([[0.9, 0.3], [3.0, 0.9]], complex)        # K < 1, mu < 1


@pytest.mark.parametrize("order", [(STABLE, UNSTABLE), (UNSTABLE, STABLE)])
def test_k_and_mu_per_point_either_order(order):
    """K, |Delta| and mu come out per point in the order given: the least
    is at the unstable point whether it comes first or last."""
    s = np.stack(order)
    k, d = twoport.rollett(s)
    m = twoport.mu(s)
    i = 0 if order[0] is UNSTABLE else 1
    k1, d1 = twoport.rollett(UNSTABLE[None])
    assert k[i] == pytest.approx(k1[0]) and k[i] == k.min() and k[1 - i] == k.max() > 1 > k.min()
    assert d[i] == pytest.approx(d1[0]) and m[i] == m.min() < 1 < m.max()
    assert twoport.mu_prime(s)[i] == twoport.mu_prime(s).min()


def test_k_and_mu_of_a_nan_are_errors():
    s = np.stack([STABLE, UNSTABLE, STABLE])
    s[2, 0, 1] = np.nan
    for f in (twoport.rollett, twoport.mu, twoport.mu_prime):
        with pytest.raises(InputError, match="S-matrix at point 2 .* not finite"):
            f(s)
    with pytest.raises(InputError, match="not \\(points >= 1, 2, 2\\)"):
        twoport.mu(np.zeros((0, 2, 2)))


# ======================================================== spiral ladder gate
def test_spiral_ladder_fit_of_a_nan_in_the_peec_solution_fails_by_name(monkeypatch):
    from orla import spiral as S_
    real = S_.peec

    def nan_peec(d, f_hz, *a, **k):
        p = real(d, f_hz, *a, **k)
        z = p.z_ohm.copy()
        z[len(z) // 2] = complex(math.nan, z[len(z) // 2].imag)
        return S_.Peec(p.l_dc_h, p.r_dc_ohm, p.f_hz, z)
    monkeypatch.setattr(S_, "peec", nan_peec)
    f_nan = S_.FIT_F_HZ[len(S_.FIT_F_HZ) // 2]
    with pytest.raises(S_.GeometryError, match=f"spiral_ladder_fit: the PEEC solution of inductor2 .* "
                                               f"is not a finite number at {f_nan / 1e9:.4g} GHz"):
        S_._elements.__wrapped__(6.0, 2.1, 60.0, 2)
    for lad, what in (({"err_r": math.nan, "err_l": 0.001}, "R: nan"), ({"err_r": 0.001}, "L: None"),
                      ({"err_r": 0.001, "err_l": math.inf}, "L: inf")):
        with pytest.raises(InputError, match=f"spiral_ladder_fit.*{what}"):
            S_.ladder_holds(lad)
    f = np.array([1e9, 2e9, 3e9])
    with pytest.raises(InputError, match="the ladder's R vs PEEC: not a finite number at 2 GHz"):
        S_.worst_rel_error([1.0, 1.0, 1.0], [1.0, math.nan, 1.0], f, "spiral_ladder_fit: the ladder's R vs PEEC")
    with pytest.raises(InputError, match="at 3 GHz"):
        S_.worst_rel_error([1.0, 1.0, 1.0], [1.0, 1.0, 0.0], f, "ladder")        # a zero reference


@pytest.mark.parametrize("model,worst", [([1.02, 1.001, 0.999], 0.02), ([0.999, 1.001, 0.98], 0.02)])
def test_spiral_ladder_worst_relative_error_either_order(model, worst):
    from orla import spiral as S_
    e = S_.worst_rel_error(model, [1.0, 1.0, 1.0], np.array([1e9, 2e9, 3e9]), "ladder")
    assert e == pytest.approx(worst, rel=1e-9)
    g = S_.gate("spiral_ladder_fit")
    assert S_.ladder_holds({"err_r": e, "err_l": 0.0}) is False                 # 2 % past the 1 % gate
    assert S_.ladder_holds({"err_r": 0.0, "err_l": g.limit}) is True            # at the limit: holds
    assert S_.ladder_holds({"err_r": g.limit, "err_l": g.limit * 1.001}) is False


# ======================================================== kpex_python: the exact version first, either order
@pytest.mark.parametrize("names,picked", [
    ({"python3.12": "3.12", "python3.13": "3.13"}, "python3.12"),            # 3.12 first
    ({"python3.13": "3.13", "python3": "3.12"}, "python3"),                  # 3.12 last
    ({"python3.13": "3.13", "python3": "3.14"}, "python3.13"),               # none exact: the first found
    ({"python3": "3.11"}, None),                                             # none new enough
])
def test_kpex_python_picks_the_exact_version_either_order(monkeypatch, tmp_path, names, picked):
    paths = {}
    for n, v in names.items():
        exe = tmp_path / n
        exe.write_text("")
        paths[n] = (exe, tuple(map(int, v.split("."))))
    monkeypatch.setattr(signoff, "_pyenv_roots", lambda: [])
    monkeypatch.setattr(signoff.shutil, "which", lambda n: str(paths[n][0]) if n in paths else None)
    monkeypatch.setattr(signoff, "_version", lambda p: next(v for e, v in paths.values() if e == Path(p)))
    if picked is None:
        with pytest.raises(signoff.SetupError, match="no Python >= 3.12"):
            signoff.kpex_python()
    else:
        assert signoff.kpex_python() == paths[picked][0]
