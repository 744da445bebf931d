"""Spiral model: stated L and Q, an independent inductance formula, and the
geometry of the kit's own inductor2 PCell."""
import json
import math
import os
from pathlib import Path

import pytest
import yaml

from orla.pcells import klayout_db
from orla.spiral import MU0, Spiral, d_min_um_of, design

ROOT = Path(__file__).resolve().parents[1]
HAND = yaml.safe_load((Path(__file__).parent / "cases" / "spirals.yaml").read_text())
# the spirals as the committed milestone report states them
STATED = json.loads((ROOT / "lna" / "milestone1_results.json").read_text())["spirals"]
CASES = [{"w": v["w_um"], "s": v["s_um"], "d": v["d_um"], "nr": v["nr_r"], "l_nh": v["l_nh"], "q": v["q"]}
         for v in STATED.values()]


@pytest.mark.parametrize("c", HAND, ids=lambda c: f"w{c['w']}_n{c['nr']}")
def test_hand_computed_geometry_l_and_r(c):
    sp = Spiral(c["w"], c["s"], c["d"], c["nr"])
    assert sp.d_out_um == pytest.approx(c["d_out_um"], abs=1e-6)
    assert sp.l_nh == pytest.approx(c["l_nh"], rel=0.002)
    assert sp.r_ohm() == pytest.approx(c["r_ohm"], rel=0.01)


@pytest.mark.parametrize("c", CASES, ids=lambda c: f"w{c['w']}_n{c['nr']}")
def test_stated_l_and_q(c):
    """The report's L and Q are what the model gives for the report's geometry."""
    sp = Spiral(c["w"], c["s"], c["d"], c["nr"])
    assert sp.l_nh == pytest.approx(c["l_nh"], rel=0.005)
    assert sp.q() == pytest.approx(c["q"], abs=0.05)


@pytest.mark.parametrize("c", CASES, ids=lambda c: f"w{c['w']}_n{c['nr']}")
def test_wheeler_agrees_with_current_sheet(c):
    """Mohan's current-sheet expression (octagon c1..c4 = 1.07, 2.29, 0, 0.19)
    must agree with the modified Wheeler value within the paper's ~8 %."""
    sp = Spiral(c["w"], c["s"], c["d"], c["nr"])
    rho = sp.fill
    l_cs = MU0 * sp.nr ** 2 * sp.d_avg_um * 1e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2) * 1e9
    assert sp.l_nh == pytest.approx(l_cs, rel=0.08)


def test_q_forcing_and_losses():
    sp = Spiral(10, 2.1, 150, 3)
    for q in (8, 10, 15):
        assert sp.with_q(q).q() == pytest.approx(q, rel=1e-3)
    assert sp.q() < sp.q_series()          # substrate loss lowers Q
    assert sp.r_ohm(5.25e9) > sp.r_ohm(1e6)  # skin effect raises R


def test_design_reaches_target_and_respects_pcell_minimum():
    for l in (0.3, 2.0, 4.0):
        sp = design(l)
        assert sp.l_nh == pytest.approx(l, rel=1e-3)
        assert sp.d_um >= d_min_um_of(sp.w_um, sp.s_um, sp.nr)


def _pcell_lib():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT with ihp-sg13g2 is required for the PCell geometry test")
    return klayout_db()


@pytest.mark.parametrize("c", CASES + HAND, ids=lambda c: f"w{c['w']}_n{c['nr']}")
def test_model_geometry_matches_pcell(c):
    """The PCell's TopMetal2 outline has the model's outer diameter, and its
    TopMetal2 + TopMetal1 (underpass, leads) area / w is the model's track
    length within 8 % (mitred corners, via landings)."""
    db = _pcell_lib()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    cell = ly.create_cell("inductor2", "SG13_dev", {"w": f"{c['w']}u", "s": f"{c['s']}u",
                                                    "d": f"{c['d']}u", "nr_r": c["nr"]})
    tm2 = db.Region(cell.begin_shapes_rec(ly.layer(134, 0))).merged()
    sp = Spiral(c["w"], c["s"], c["d"], c["nr"])
    assert tm2.bbox().width() * ly.dbu == pytest.approx(sp.d_out_um, abs=0.05)
    tm1 = db.Region(cell.begin_shapes_rec(ly.layer(126, 0))).merged()
    assert (tm2.area() + tm1.area()) * ly.dbu ** 2 / c["w"] == pytest.approx(sp.length_um, rel=0.08)


def test_pcell_enlarges_too_small_opening():
    """Why d_min matters: below it the PCell draws a larger spiral than asked."""
    db = _pcell_lib()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    cell = ly.create_cell("inductor2", "SG13_dev", {"w": "15u", "s": "2.1u", "d": "40u", "nr_r": 2})
    w_out = db.Region(cell.begin_shapes_rec(ly.layer(134, 0))).bbox().width() * ly.dbu
    assert w_out == pytest.approx(d_min_um_of(15, 2.1, 2) + 2 * 2 * 15 + 2 * 2.1, abs=0.2)
