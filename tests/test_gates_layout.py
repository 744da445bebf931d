"""Boundary cases for every layout gate: for each, a synthetic layout just
inside the limit (must pass) and one just past it (must fail), run through
the gate function the flows use (orla.signoff.run_drc / run_lvs,
lna.layout_checks.guard_ring).  The limits are read from the kit's deck
files under $PDK_ROOT, and the values used here are asserted to equal them,
so a kit update that moves a limit fails test_*_values_are_the_kit_decks.

Cells are drawn by tests/layout_cases.py; all files go to pytest tmp dirs.

DRC (one module-scoped set of four runs, two at a time): a base cell with
every structure exactly at its limit, and three copies with one dimension
0.01 um past one limit each, so each failing run differs from the clean
base in that one dimension only:
  * M1.b  (beol/5_16_metal1.drc, Metal1 space, drc_rules['M1_b'] = 0.18 um):
    two 0.5 x 0.5 um Metal1 squares 0.18 apart pass, 0.17 apart fail.
  * Slt.i_M1 (density.drc: slit density >= Slt_i = 6 % in any Metal1 plate
    wider than Slt_i_w = 35 um in both directions, i.e. surviving
    sized(-17.5).sized(17.5)): a 35.00 um square plate with one 2.8 um
    Metal1:slit square (0.6 % slit) passes, 35.01 um fails.  The slit obeys
    Slt.a.M1 (width 2.8) and Slt.f.M1 (enclosure 1.0) of the main run.
  * Slt.c.M1 (sg13g2_maximal.drc, main run; run_drc counts every 'Slt.*'
    rule under `slit`; "Max. Metal1 width without requiring a slit" = 30 um,
    sized(-3) sized(-12) sized(15)): a plain 30.00 um square Metal1 plate
    passes, 30.01 um fails.  This is the maximum-width slit rule; it lives
    in the maximal deck, not density.drc, so both are tested.

LVS:
  * MOS W: the LVS deck sets no tolerance for the MOS classes (sg13_lv_nmos
    is the built-in mos4 class; the only EqualDeviceParameters are the
    inductor's w/s/d and the diode's A/P), so KLayout's default applies:
    absolute 0, relative 1e-6 of the mean, i.e. W is compared exactly.
    "Just inside" is therefore exactly the drawn W = 2.000 um; "just outside"
    the smallest change on the deck's 5 nm grid (3_1_offgrid.drc GRID):
    W = 2.005 um in the CDL.
  * Spiral d: class DeviceCustomInd compares w, s, d with
    EqualDeviceParameters(abs 0, rel 0.05), and KLayout's compare_parameters
    takes the relative tolerance of the MEAN of both values:
    |d_sch - d_lay| <= 0.05 * (d_sch + d_lay) / 2.  So the schematic d may be
    up to +5.128 % / -4.878 % off the layout's, not +-5 % (a naive 5.1 %
    would still match).  The layout's d is the deck's own extraction
    (102.338 um for the LNA's L_D PCell with d=102.27u), read from the
    nominal run; the inside/outside schematic d have a relative difference
    (to the mean) of 4.9 % / 5.1 %, on both sides.

Guard ring (guard_ring, in-process, no kit tool): closed ring on VSS
passes; the same ring with one 0.005 um (one 5 nm grid step, the smallest
drawable gap on the kit's grid) cut through its Activ fails; the closed
ring labelled VDD fails.
"""
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import layout_cases as lc
from lna.layout_checks import guard_ring
from orla import signoff
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]

# values used by the cases (each asserted against the kit's decks below)
M1_SPACE_UM = 0.18          # M1.b
SLT_I_PLATE_UM = 35.0       # Slt.i: plates wider than this need >= 6 % slit
SLT_I_DENSITY = 0.06
SLT_C_WIDTH_UM = 30.0       # Slt.c.M1: max Metal1 width without slit
SLIT_W_UM = 2.8             # Slt.a.M1 minimum Metal1:slit width
GRID_UM = 0.005             # deck's manufacturing grid
IND_TOL = 0.05              # inductor w/s/d relative tolerance
STEP_UM = 0.01              # "0.01 um past the rule" for the DRC cases
MOS_W_UM = 2.0              # drawn W of the nmos test cell (ng=2)
SPIRAL = "ld"               # LNA spiral used (lna/sizes.json), the smallest with TopMetal1 ports
GUARD_M1 = {"w_um": 2.0, "ng": 2}


def _timed(name, fn, *a):
    t0 = time.time()
    r = fn(*a)
    TIMES.append((f"gates/layout: {name}", time.time() - t0))
    return r


# ======================================================== deck values
def test_drc_values_are_the_kit_decks():
    assert lc.m1_space_rule() == ("M1.b", M1_SPACE_UM)
    sd = lc.slit_density_rule()
    assert (sd["rule"], sd["plate_um"], sd["min_density"]) == ("Slt.i_M1", SLT_I_PLATE_UM, SLT_I_DENSITY)
    assert lc.slit_required_rule() == {"rule": "Slt.c.M1", "max_width_um": SLT_C_WIDTH_UM}
    sw = lc.slit_width_rules()
    assert sw["min_width_um"] == SLIT_W_UM
    assert (SLT_I_PLATE_UM - SLIT_W_UM) / 2 >= sw["enclosure_um"]       # slit legal in the plate (Slt.f.M1)
    assert SLIT_W_UM ** 2 / SLT_I_PLATE_UM ** 2 < SLT_I_DENSITY        # density too low: plate size decides
    assert lc.drc_grid_um() == GRID_UM


def test_lvs_values_are_the_kit_decks():
    tol = lc.lvs_tolerances()
    assert tol["DeviceCustomInd"]["d"] == (0.0, IND_TOL)
    assert lc.lvs_inductor_tolerance()["d"] == (0.0, IND_TOL)
    # no tolerance for any MOS class: W compared with KLayout's default (exact)
    assert lc.lvs_nmos_extractor() == "mos4"
    assert set(tol) == {"DeviceCustomInd", "EnDiode"}, tol


# ======================================================== DRC
DRC_CASES = {   # name: (M1 space, Slt.i plate, Slt.c plate)
    "at_limits": (M1_SPACE_UM, SLT_I_PLATE_UM, SLT_C_WIDTH_UM),
    "m1_space_below": (round(M1_SPACE_UM - STEP_UM, 6), SLT_I_PLATE_UM, SLT_C_WIDTH_UM),
    "slt_i_plate_above": (M1_SPACE_UM, round(SLT_I_PLATE_UM + STEP_UM, 6), SLT_C_WIDTH_UM),
    "slt_c_width_above": (M1_SPACE_UM, SLT_I_PLATE_UM, round(SLT_C_WIDTH_UM + STEP_UM, 6)),
}


@pytest.fixture(scope="module")
def drc(tmp_path_factory):
    """run_drc on the four DRC cells, two runs at a time (about 14 s each on 2 cores)."""
    wd = tmp_path_factory.mktemp("gates_drc")
    gds = {k: lc.drc_cell(wd / f"{k}.gds", *v, slit_w=SLIT_W_UM) for k, v in DRC_CASES.items()}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(_timed, f"DRC {k}", signoff.run_drc, g, "top", wd / k) for k, g in gds.items()}
        out = {k: f.result() for k, f in futs.items()}
    for k, r in out.items():
        print(k, DRC_CASES[k], json.dumps({x: r[x] for x in ("main", "slit", "errors")}))
    return out


def test_drc_metal1_spacing_at_rule_passes(drc):
    r = drc["at_limits"]
    assert "M1.b" not in r["main"], r
    assert r["main"] == {} and r["slit"] == {} and r["errors"] == 0, r


def test_drc_metal1_spacing_0p01_below_rule_fails(drc):
    r = drc["m1_space_below"]
    assert r["main"].get("M1.b", 0) >= 1, r
    assert set(r["main"]) == {"M1.b"} and r["slit"] == {}, r     # nothing else changed
    assert r["errors"] >= 1


def test_drc_slit_density_plate_at_35um_passes(drc):
    r = drc["at_limits"]
    assert not any(k.startswith("Slt.") for k in list(r["slit"]) + list(r["main"])), r
    assert r["errors"] == 0, r


def test_drc_slit_density_plate_0p01_above_35um_fails(drc):
    r = drc["slt_i_plate_above"]
    assert r["slit"].get("Slt.i_M1", 0) >= 1, r
    assert set(r["slit"]) == {"Slt.i_M1"} and r["main"] == {}, r
    assert r["errors"] >= 1


def test_drc_metal1_width_without_slit_at_30um_passes(drc):
    r = drc["at_limits"]
    assert "Slt.c.M1" not in r["slit"] and r["errors"] == 0, r


def test_drc_metal1_width_without_slit_0p01_above_30um_fails(drc):
    r = drc["slt_c_width_above"]
    assert r["slit"].get("Slt.c.M1", 0) >= 1, r
    assert set(r["slit"]) == {"Slt.c.M1"} and r["main"] == {}, r
    assert r["errors"] >= 1


# ======================================================== LVS: MOS W
MOS_W = {"exact": MOS_W_UM, "one_grid_step_above": MOS_W_UM + GRID_UM}


@pytest.fixture(scope="module")
def lvs_mos(tmp_path_factory):
    wd = tmp_path_factory.mktemp("gates_lvs_mos")
    gds = lc.nmos_cell(wd / "top.gds", MOS_W_UM)
    cdl = {}
    for k, w in MOS_W.items():
        cdl[k] = wd / f"{k}.cdl"
        cdl[k].write_text(lc.MOS_CDL.format(w=f"{w:.4f}u"))
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(_timed, f"LVS MOS W {k}", signoff.run_lvs, gds, c, "top", wd / k)
                for k, c in cdl.items()}
        return {k: f.result() for k, f in futs.items()}


def test_lvs_mos_w_exactly_drawn_passes(lvs_mos):
    r = lvs_mos["exact"]
    assert r["match"], r["details"]


def test_lvs_mos_w_one_grid_step_above_fails(lvs_mos):
    r = lvs_mos["one_grid_step_above"]
    assert not r["match"]
    assert any("device" in d and "W=2.005" in d for d in r["details"]), r["details"]


# ======================================================== LVS: spiral d
@pytest.fixture(scope="module")
def spiral(tmp_path_factory):
    """The spiral cell; its nominal LVS (d as the LNA's netlist writes it),
    and four runs with d at a relative difference (to the mean, as the deck
    compares) of tol -/+ 0.1 % above and below the extracted d."""
    g = json.loads((ROOT / "lna" / "sizes.json").read_text())["spirals"][SPIRAL]
    wd = tmp_path_factory.mktemp("gates_lvs_spiral")
    gds, _ = lc.spiral_cell(wd / "spiral.gds", g)

    def run(name, d_um):
        cdl = wd / f"{name}.cdl"
        cdl.write_text(lc.spiral_cdl(g, d_um))
        return _timed(f"LVS spiral {name}", signoff.run_lvs, gds, cdl, "spiral", wd / name)

    nominal = run("nominal", g["d_um"])
    assert nominal["extracted"], nominal
    ext = lc.extracted_inductors(Path(nominal["extracted"]))
    assert len(ext) == 1, ext
    d_lay = ext[0]["d"]
    lo_in, hi_in = lc.ind_match_bounds(d_lay, IND_TOL - 0.001)
    lo_out, hi_out = lc.ind_match_bounds(d_lay, IND_TOL + 0.001)
    d = {"upper_inside": hi_in, "upper_outside": hi_out, "lower_inside": lo_in, "lower_outside": lo_out}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(run, k, v) for k, v in d.items()}
        res = {k: f.result() for k, f in futs.items()}
    print(f"spiral {SPIRAL}: PCell d={g['d_um']} um, extracted d={d_lay} um; schematic d:",
          {k: round(v, 4) for k, v in d.items()})
    return {"g": g, "d_layout": d_lay, "d": d, "nominal": nominal, **res}


def test_lvs_spiral_nominal_d_passes(spiral):
    assert spiral["nominal"]["match"], spiral["nominal"]["details"]
    # the deck's extraction is within 0.1 % of the PCell parameter
    assert abs(spiral["d_layout"] / spiral["g"]["d_um"] - 1) < 1e-3, spiral["d_layout"]


def _rel(a, b):
    return abs(a - b) / ((a + b) / 2)


@pytest.mark.parametrize("case,tol,ok", [("upper_inside", IND_TOL - 0.001, True),
                                          ("upper_outside", IND_TOL + 0.001, False),
                                          ("lower_inside", IND_TOL - 0.001, True),
                                          ("lower_outside", IND_TOL + 0.001, False)])
def test_lvs_spiral_d_just_inside_passes_just_past_fails(spiral, case, tol, ok):
    """d 0.1 % (of the deck's average-based measure) inside the spiral
    tolerance matches, 0.1 % past it does not, above and below the layout."""
    assert _rel(spiral["d"][case], spiral["d_layout"]) == pytest.approx(tol)
    r = spiral[case]
    if ok:
        assert r["match"], r["details"]
    else:
        assert not r["match"]
        assert any("device" in d and "inductor" in d.lower() for d in r["details"]), r["details"]


# ======================================================== guard ring
def _guard(tmp_path, **kw):
    gds = lc.guard_ring_cell(tmp_path / "gr.gds", w_um=GUARD_M1["w_um"], ng=GUARD_M1["ng"], **kw)
    return gds, _timed(f"guard ring {kw or 'closed VSS'}", guard_ring, gds, "top", GUARD_M1)


def test_guard_ring_closed_on_vss_passes(tmp_path):
    gds, r = _guard(tmp_path)
    assert lc.ptap_gap_um(gds) == (1, None)                 # one closed ring, no gap
    assert r["pass"] and r["net"] == "VSS", r


def test_guard_ring_gap_one_grid_step_fails(tmp_path):
    gds, r = _guard(tmp_path, gap_um=GRID_UM)
    holes, gap = lc.ptap_gap_um(gds)
    assert holes == 0 and gap == pytest.approx(GRID_UM, abs=1e-9), (holes, gap)   # drawn gap is 5 nm
    assert not r["pass"], r
    assert "no closed p+ ring" in r["reason"], r


def test_guard_ring_closed_on_vdd_fails(tmp_path):
    gds, r = _guard(tmp_path, net="VDD")
    assert lc.ptap_gap_um(gds) == (1, None)
    assert not r["pass"] and r["net"] == "VDD", r
