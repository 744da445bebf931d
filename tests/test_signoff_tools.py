"""orla.signoff on a tiny generated layout: one sg13_lv_nmos PCell (w=2u l=0.13u
ng=2) with a contacted gate, sources strapped in Metal1, a substrate tap and
Metal1 labels D G S B.  Checks DRC parsing (a too-narrow Metal1 shape must
give M1.a) and a kpex RC extraction; the LVS runs on the same cell (match,
W changed, port names swapped) and the faults planted on copies of their
run folders are in tests/test_lvs_db.py."""
import time
from pathlib import Path

import pytest

from orla import signoff
from orla.env import SetupError, kit
from orla.pcells import klayout_db
import planted
from timing import TIMES

CDL = """.subckt top D G S B
M1 D G S B sg13_lv_nmos w={w} l=0.13u ng=2 m=1
.ends
"""


def _make_gds(path: Path, narrow_m1: bool = False) -> Path:
    """Write the test cell 'top'.  Coordinates in um; the nmos PCell spans
    x 0..1.32 (S at 0.07-0.23, D at 0.58-0.74, S at 1.09-1.25), y 0..1."""
    db = klayout_db()

    ly = db.Layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell("top")
    m = ly.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "2"})
    top.insert(db.CellInstArray(m.cell_index(), db.Trans()))
    M1, PO, CO, AC, PSD, TXT = (ly.layer(8, 0), ly.layer(5, 0), ly.layer(6, 0), ly.layer(1, 0),
                                ly.layer(14, 0), ly.layer(8, 25))

    def box(layer, x1, y1, x2, y2):
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    # gate: GatPoly bar joining both fingers below the active, contact pad at the left
    box(PO, -0.9, -0.48, 0.98, -0.18)
    box(CO, -0.83, -0.41, -0.67, -0.25)
    box(M1, -0.95, -0.50, -0.55, -0.16)          # >= 0.09 um2 (M1.d)
    # sources strapped above, drain led out below (over the poly bar)
    box(M1, 0.07, 1.0, 0.23, 1.55)
    box(M1, 1.09, 1.0, 1.25, 1.55)
    box(M1, 0.07, 1.25, 1.25, 1.55)
    box(M1, 0.58, -1.0, 0.74, 0.0)
    # substrate tap: Activ + pSD + Cont + Metal1
    box(AC, 2.0, 0.2, 2.6, 0.8)
    box(PSD, 1.9, 0.1, 2.7, 0.9)
    box(CO, 2.22, 0.42, 2.38, 0.58)
    box(M1, 2.1, 0.3, 2.5, 0.7)
    for name, x, y in (("S", 0.66, 1.4), ("D", 0.66, -0.8), ("G", -0.75, -0.33), ("B", 2.3, 0.5)):
        top.shapes(TXT).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    if narrow_m1:
        box(M1, 4.0, 0.0, 4.1, 2.0)              # 0.10 um wide < M1.a 0.16 um
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    try:
        kit()
    except SetupError as e:
        pytest.fail(str(e))
    work = tmp_path_factory.mktemp("signoff_tools")
    gds = _make_gds(work / "top.gds")
    good = work / "top.cdl"
    good.write_text(CDL.format(w="2u"))
    return {"gds": gds, "cdl": good, "work": work}


def _timed(name, fn, *a):
    t0 = time.time()
    r = fn(*a)
    TIMES.append((name, time.time() - t0))
    return r


def test_lyrdb_parser(tmp_path):
    db = tmp_path / "x.lyrdb"
    db.write_text("<?xml version='1.0' encoding='utf-8'?><report-database><items>"
                  "<item><category>'M1.a'</category></item><item><category>'M1.a'</category></item>"
                  "<item><category>'Slt.i1'</category></item></items></report-database>")
    assert signoff.parse_lyrdb(db) == {"M1.a": 2, "Slt.i1": 1}


def test_drc_clean_and_narrow_metal1(cell):
    clean = _timed("drc clean nmos", signoff.run_drc, cell["gds"], "top", cell["work"] / "drc_clean")
    assert clean["main"] == {} and clean["slit"] == {} and clean["errors"] == 0, clean
    assert clean["density"], "density/fill rules should fire on a tiny block"
    narrow = _make_gds(cell["work"] / "narrow.gds", narrow_m1=True)
    r = _timed("drc narrow M1", signoff.run_drc, narrow, "top", cell["work"] / "drc_narrow")
    assert r["main"].get("M1.a", 0) >= 1, r
    assert r["errors"] >= 1


def test_kpex_rc_extraction(cell):
    try:
        signoff.kpex_python()
    except SetupError as e:
        pytest.fail(f"cannot create the Python >= 3.12 venv klayout-pex needs: {e}")
    kpex = signoff.setup_kpex_venv()   # a failing pip install is a failure too
    out = _timed("kpex 2.5D RC", signoff.run_pex, cell["gds"], cell["cdl"], "top", cell["work"] / "pex", kpex)
    text = out.read_text()
    assert ".subckt top" in text.lower()
    assert "sg13_lv_nmos" in text
    assert any(ln.startswith("C") for ln in text.splitlines()), "no parasitic capacitors"


# ------------------------------------------- post-layout netlist rewriting
def _fingers():
    return (Path(__file__).parent / "cases/kpex_fingers.spice").read_text()


def test_fingers_become_one_ng_th_of_the_drawn_device():
    from lna import postlayout
    sz = {"m1": {"w_um": 6.0, "ng": 3, "l_um": 0.13}, "m2": {"w_um": 4.0, "ng": 2, "l_um": 0.13},
          "m3": {"w_um": 8.0, "ng": 4, "l_um": 0.13}}
    text, n = postlayout.as_drawn_fingers(_fingers(), sz)
    assert n == 3
    assert text.count("sg13_lv_nmos w=6.0u l=0.13u ng=3 m=0.333333333") == 3
    assert "+ as=" not in text and "Rext_1 g1 g1.P0.GatPoly 17" in text


def test_finger_rewrite_refuses_a_finger_of_another_width():
    from lna import postlayout
    from orla.signoff import SignoffError
    sz = {"m1": {"w_um": 9.0, "ng": 3, "l_um": 0.13}, "m2": {"w_um": 4.0, "ng": 2, "l_um": 0.13},
          "m3": {"w_um": 8.0, "ng": 4, "l_um": 0.13}}
    with pytest.raises(SignoffError, match="w=2.0 um, drawn 3.0 um"):
        postlayout.as_drawn_fingers(_fingers(), sz)


def test_capacitance_estimate_and_its_comparison():
    from lna import postlayout
    est = postlayout.estimate(_fingers())
    assert est == {"VSS-g1": 14.0}                       # substrate counts as VSS; 0.3 fF pair dropped
    assert postlayout.compare_estimate(est, {"VSS-g1": 14.5}) == []
    bad = postlayout.compare_estimate(est, {"VSS-g1": 20.0, "nc-nd": 3.0})
    assert len(bad) == 2 and bad[0].startswith("VSS-g1")


# ------------------------------------- kpex through orla/kpex_fast.py
COUNTER = '''# Test harness: orla/kpex_fast.py (at FAST) with a counter on Area.clipped_to_cell,
# to show that the shortcut's code ran.
import atexit, json, runpy, sys
sys.argv = ["kpex"] + sys.argv[1:]
runpy.run_path(FAST, run_name="kpex_fast")
from klayout_pex.rcx25 import capacitance_distributor as cd
n = {"calls": 0, "most_sites": 0}
orig = cd.Area.clipped_to_cell
def counted(self, sites, index, origin):
    n["calls"] += 1
    n["most_sites"] = max(n["most_sites"], len(sites))
    return orig(self, sites, index, origin)
cd.Area.clipped_to_cell = counted
atexit.register(lambda: open(OUT, "w").write(json.dumps(n)))
from klayout_pex.__main__ import main
main()
'''

# Planted fault, a patch on a copy of orla/kpex_fast.py: a deliberate test bug.
# The clipping stops before the first site, so no area is split between its
# nearest nodes; the netlist must differ from kpex's.
FAST_FAULT = ("if d2[j] > 4.0 * reach2:", "if d2[j] > 0.0 * reach2:")


def test_fast_runner_writes_kpex_own_netlist(cell, tmp_path, monkeypatch):
    """kpex's RC extraction of the test cell through orla/kpex_fast.py (the
    conditions file's runner) and through kpex's own entry point (the
    reference runner) give the same netlist but for the date line; the
    shortcut's clipping was called on areas with three or more node sites
    (the same command line as the fast runner's, through a counting
    harness); and a copy of
    kpex_fast.py with its clipping broken gives a different netlist, which
    the same comparison refuses."""
    import json
    from orla import conditions
    kpex = signoff.setup_kpex_venv()
    assert conditions.pex_runner() == "fast" and conditions.pex_reference()["runner"] == "kpex"
    fast = _timed("kpex RC, fast runner", signoff.run_pex, cell["gds"], cell["cdl"], "top", tmp_path / "fast", kpex)
    ref = _timed("kpex RC, kpex runner", signoff.run_pex, cell["gds"], cell["cdl"], "top", tmp_path / "ref",
                 kpex, "RC", "kpex")
    assert json.loads((tmp_path / "fast" / "kpex_cmd.json").read_text())["runner"] == "fast"
    a, b = fast.read_text(), ref.read_text()
    assert sum(l.startswith("Cext") for l in a.splitlines()) > 5 and sum(l.startswith("Rext") for l in
                                                                         a.splitlines()) > 5
    assert signoff.same_netlist(a, b) == []
    # the shortcut ran
    h = tmp_path / "count.py"
    h.write_text(f"FAST = {str(signoff.KPEX_FAST)!r}\nOUT = {str(tmp_path / 'count.json')!r}\n" + COUNTER)
    src = signoff.KPEX_FAST.read_text()
    # the same command line as the fast runner's (run_pex), through the harness
    monkeypatch.setattr(signoff, "KPEX_FAST", h)
    cnt = signoff.run_pex(cell["gds"], cell["cdl"], "top", tmp_path / "count", kpex, "RC", "fast")
    n = json.loads((tmp_path / "count.json").read_text())
    assert n["calls"] >= 10 and n["most_sites"] >= 3, n
    assert signoff.same_netlist(cnt.read_text(), b) == []
    # the planted fault on a copy
    assert src.count(FAST_FAULT[0]) == 1
    bad = planted.write_copy(tmp_path / "kpex_fast_fault.py", src.replace(*FAST_FAULT),
                             "orla/kpex_fast.py with its clipping stopped before the first site")
    monkeypatch.setattr(signoff, "KPEX_FAST", bad)
    worse = signoff.run_pex(cell["gds"], cell["cdl"], "top", tmp_path / "bad", kpex, "RC", "fast")
    assert signoff.same_netlist(worse.read_text(), b) != []


def _cpu_children() -> float:
    """CPU seconds of this process's finished children (the kpex runs)."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@pytest.mark.parametrize("mode", ["R", "CC"])
def test_fast_runner_r_and_c_runs_are_kpex_own(cell, tmp_path, mode):
    """The R-only and C-only runs of the merged view (rx_in's rest,
    orla/pex.py VIEW_RUNS) through orla/kpex_fast.py and through kpex's
    own entry point give the same netlist but for kpex's date line, run
    for run (orla/pex.py reference_diff, as the main job compares the
    rest's): the shortcuts change nothing outside RC.  The CPU seconds of
    both runs go into the timing table."""
    from orla import conditions, pex
    assert conditions.pex_reference()["runs"]["rest"] == list(pex.VIEW_RUNS["merged"]) == ["R", "CC"]
    kpex = signoff.setup_kpex_venv()
    got = {}
    for runner in ("fast", "kpex"):
        c0 = _cpu_children()
        got[runner] = signoff.run_pex(cell["gds"], cell["cdl"], "top", tmp_path / runner, kpex, mode, runner)
        TIMES.append((f"kpex {mode}, {runner} runner (CPU-s)", _cpu_children() - c0))
    a, b = got["fast"].read_text(), got["kpex"].read_text()
    lines = a.splitlines()
    if mode == "R":
        assert sum(l.startswith("Rext") for l in lines) > 5 and not any(l.startswith("Cext") for l in lines)
    else:
        assert sum(l.startswith("Cext") for l in lines) > 5 and not any(l.startswith("Rext") for l in lines)
    assert "sg13_lv_nmos" in a
    assert signoff.same_netlist(a, b) == []
    assert pex.reference_diff({mode: got["fast"]}, {mode: got["kpex"]}) == []
    # one line changed in the fast run's netlist is named (never the same)
    first = next(l for l in lines if l.startswith("Rext" if mode == "R" else "Cext"))
    bad = planted.write_copy(tmp_path / "changed.spice", a.replace(first, first.rsplit(" ", 1)[0] + " 1e-3", 1),
                             "one value of the fast run's netlist changed")
    diff = pex.reference_diff({mode: bad}, {mode: got["kpex"]})
    assert diff and all(d.startswith(f"{mode}: ") for d in diff)
