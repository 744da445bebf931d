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

LVS: the deck's tolerances and the just-inside and just-past cases are in
tests/test_planted_layout.py, on the blocks themselves.

Each failing case holds exactly one violation of one rule (the main deck's
M1.b, the maximal deck's Slt.c.M1, the density run's Slt.i_M1): one item
alone is an error.

Guard ring (guard_ring, in-process, no kit tool): closed ring on VSS
passes; the same ring with one 0.005 um (one 5 nm grid step, the smallest
drawable gap on the kit's grid) cut through its Activ fails; the closed
ring labelled VDD fails.  One layer of the ring alone broken, every other
closed: its pSD cut one grid step, one side's Activ left out, no Cont, no
Metal1: each fails and says why.  (No cell, no M1, no pSD at all, an
unreadable file: tests/test_inputs_signoff.py.)
"""
import json
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

import layout_cases as lc
from lna.layout_checks import guard_ring
from orla import signoff
from timing import TIMES


# values used by the cases (each asserted against the kit's decks below)
M1_SPACE_UM = 0.18          # M1.b
SLT_I_PLATE_UM = 35.0       # Slt.i: plates wider than this need >= 6 % slit
SLT_I_DENSITY = 0.06
SLT_C_WIDTH_UM = 30.0       # Slt.c.M1: max Metal1 width without slit
SLIT_W_UM = 2.8             # Slt.a.M1 minimum Metal1:slit width
GRID_UM = 0.005             # deck's manufacturing grid
STEP_UM = 0.01              # "0.01 um past the rule" for the DRC cases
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
    assert r["main"] == {"M1.b": 1} and r["slit"] == {}, r        # one violation alone, nothing else changed
    assert r["errors"] == 1


def test_drc_slit_density_plate_at_35um_passes(drc):
    r = drc["at_limits"]
    assert not any(k.startswith("Slt.") for k in list(r["slit"]) + list(r["main"])), r
    assert r["errors"] == 0, r


def test_drc_slit_density_plate_0p01_above_35um_fails(drc):
    r = drc["slt_i_plate_above"]
    assert r["slit"] == {"Slt.i_M1": 1} and r["main"] == {}, r   # the density run's one hit alone is an error
    assert r["errors"] == 1


def test_drc_metal1_width_without_slit_at_30um_passes(drc):
    r = drc["at_limits"]
    assert "Slt.c.M1" not in r["slit"] and r["errors"] == 0, r


def test_drc_metal1_width_without_slit_0p01_above_30um_fails(drc):
    r = drc["slt_c_width_above"]
    assert r["slit"] == {"Slt.c.M1": 1} and r["main"] == {}, r
    assert r["errors"] == 1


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


@pytest.mark.parametrize("kw,why", [
    ({"psd_gap_um": GRID_UM}, "no closed p+ ring"),            # pSD cut one grid step on one side
    ({"open_side": True}, "no closed p+ ring"),                # one side's Activ missing
    ({"contacts": False}, "ring is on no labelled net"),       # nothing joins the diffusion to the metal
    ({"metal1": False}, "ring is on no labelled net"),         # no metal to the label
])
def test_guard_ring_one_layer_broken_alone_fails(tmp_path, kw, why):
    gds, r = _guard(tmp_path, **kw)
    assert not r["pass"], r
    assert why in r["reason"], r
    if "psd_gap_um" in kw or "open_side" in kw:
        holes, gap = lc.ptap_gap_um(gds)
        assert holes == 0, holes
        if "psd_gap_um" in kw:
            assert gap == pytest.approx(GRID_UM, abs=1e-9)
    else:
        assert lc.ptap_gap_um(gds) == (1, None)                  # the p+ ring itself is closed
