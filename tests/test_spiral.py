"""Spiral model (orla/spiral.py, orla/partial_l.py): each term against a
hand-computed case, the drawn path against the kit's PCell, the PEEC
solution against its own refinement and the ladder against the PEEC, the
netlist against ngspice, the coupling against the far-field limit and the
layout's own placement."""
import json
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from orla import partial_l as P
from orla import spiral as S
from orla.spiral import Spiral, d_min_um_of, design

ROOT = Path(__file__).resolve().parents[1]
HAND = yaml.safe_load((Path(__file__).parent / "cases" / "spirals.yaml").read_text())
# the spirals as the committed sizes and milestone report state them
SIZES = json.loads((ROOT / "lna" / "sizes.json").read_text())
STATED = json.loads((ROOT / "lna" / "milestone1_results.json").read_text())["spirals"]
LNA = {k: (v["w_um"], v["s_um"], v["d_um"], v["nr_r"]) for k, v in SIZES["spirals"].items()}
GEOMS = list(LNA.values()) + [(4, 2.1, 80, 3), (8, 2.1, 120, 2), (6, 2.1, 150, 4), (5, 2.1, 150, 5), (10, 2.1, 60, 1)]


def _bar(x0, y0, x1, y1, z=0.0):
    return (x0 * 1e-6, y0 * 1e-6, z), (x1 * 1e-6, y1 * 1e-6, z)


# ===================================================================== the terms, by hand
def test_single_bar_by_hand():
    c = HAND["partial_l"]
    l = P.bar_self_h(100e-6, c["w_um"] * 1e-6, c["t_um"] * 1e-6)
    assert l * 1e12 == pytest.approx(c["bar_100um_ph"], rel=1e-4)
    # the same bar through the matrix of one segment
    a, b = _bar(0, 0, 100, 0)
    assert P.path_inductance_h([a], [b], [6e-6], [3e-6]) * 1e12 == pytest.approx(c["bar_100um_ph"], rel=1e-4)


@pytest.mark.parametrize("sense", [1, -1])
def test_two_parallel_bars_by_hand(sense):
    c = HAND["partial_l"]
    a1, b1 = _bar(0, 0, 100, 0)
    a2, b2 = _bar(0, 30, 100, 30) if sense > 0 else _bar(100, 30, 0, 30)
    m = P.mutual_matrix([a1, a2], [b1, b2], [6e-6] * 2, [3e-6] * 2)
    assert m[0, 1] * 1e12 == pytest.approx(sense * c["parallel_100um_30um_ph"], rel=1e-4)
    assert m[1, 0] == m[0, 1]
    # the inclined (Neumann) integral agrees with the closed form on parallel filaments
    tilt = P.inclined_h(np.array([a1]), np.array([b1]), np.array([a2]), np.array([b2]), n=64)[0]
    assert tilt * 1e12 == pytest.approx(sense * c["parallel_100um_30um_ph"], rel=1e-4)


def test_one_square_turn_by_hand():
    c = HAND["partial_l"]
    pts = [(0, 0), (100, 0), (100, 100), (0, 100)]
    a = [_bar(*pts[i], *pts[(i + 1) % 4])[0] for i in range(4)]
    b = [_bar(*pts[i], *pts[(i + 1) % 4])[1] for i in range(4)]
    m = P.mutual_matrix(a, b, [6e-6] * 4, [3e-6] * 4)
    assert m[0, 1] == 0 and m[0, 3] == 0                      # sides at a right angle
    assert m[0, 2] < 0                                         # opposite sides, opposite currents
    assert np.sum(m) * 1e12 == pytest.approx(c["square_100um_ph"], rel=1e-4)


def test_inclined_filaments_against_a_plain_double_sum():
    """Neumann's integral for two filaments at 45 degrees (touching and
    apart), against a midpoint double sum of 1/r written here."""
    rng = [(0.0, 0.0), (10e-6, 5e-6)]
    for off in rng:
        a1, b1 = np.array([0.0, 0, 0]), np.array([100e-6, 0, 0])
        a2 = np.array([100e-6 + off[0], off[1], 0])
        b2 = a2 + 60e-6 * np.array([math.cos(math.pi / 4), math.sin(math.pi / 4), 0])
        n = 4000
        s = (np.arange(n) + 0.5) / n
        p1 = a1 + s[:, None] * (b1 - a1)
        p2 = a2 + s[:, None] * (b2 - a2)
        r = np.linalg.norm(p1[:, None, :] - p2[None, :, :], axis=2)
        ref = 1e-7 * math.cos(math.pi / 4) * np.sum(1 / r) * (100e-6 / n) * (60e-6 / n)
        got = P.inclined_h(a1[None], b1[None], a2[None], b2[None])[0]
        assert got == pytest.approx(ref, rel=5e-3)


def test_gmd_tends_to_the_centre_distance_and_against_sampling():
    assert P.gmd_rect(200e-6, 0, 6e-6, 3e-6, 6e-6, 3e-6) == pytest.approx(200e-6, rel=1e-4)
    rng = np.random.default_rng(7)
    n = 400000
    y1, z1 = rng.uniform(-3, 3, n), rng.uniform(-1.5, 1.5, n)
    y2, z2 = rng.uniform(-3, 3, n) + 8.1, rng.uniform(-1.5, 1.5, n)
    ref = math.exp(np.mean(0.5 * np.log((y2 - y1) ** 2 + (z2 - z1) ** 2)))
    assert P.gmd_rect(8.1, 0, 6, 3, 6, 3) == pytest.approx(ref, rel=2e-3)


def test_collinear_filaments_and_overlap():
    m_line = P.parallel_filaments_h(0, 100e-6, 150e-6, 250e-6, 0.0)
    m_near = P.parallel_filaments_h(0, 100e-6, 150e-6, 250e-6, 1e-12)
    assert m_line == pytest.approx(m_near, rel=1e-9) and m_line > 0
    with pytest.raises(ValueError, match="overlap"):
        P.parallel_filaments_h(0, 100e-6, 50e-6, 150e-6, 0.0)
    with pytest.raises(ValueError, match="zero length"):
        P.mutual_matrix([(0, 0, 0)], [(0, 0, 0)], [1e-6], [1e-6])


def test_segment_distance():
    d = P.segment_distance(np.array([[0, 0, 0.0], [0, 0, 0]]), np.array([[10, 0, 0.0], [10, 0, 0]]),
                           np.array([[5, -5, 3.0], [12, 1, 0]]), np.array([[5, 5, 3.0], [20, 1, 0]]))
    assert d == pytest.approx([3.0, math.hypot(2, 1)])


# ===================================================================== capacitance, by hand
def _drawn(segs, plate=0.0, outline=0.0):
    return S.Drawn(segments=tuple(S.Segment(a, b, layer, 6.0) for a, b, layer in segs), vias=(), ports={},
                   bbox=(0, 0, 0, 0), area_um2={}, plate_um2=plate, band_outline_um=outline, d_out_um=0.0)


def test_turn_to_turn_capacitance_by_hand():
    d = _drawn([((0, 0), (0, 100), "TopMetal2"), ((0, 100), (8.1, 100), "TopMetal2"),
                ((8.1, 100), (8.1, 0), "TopMetal2")])
    c = S.capacitances(d, 2.1)
    assert c["c_turn"] * 1e15 == pytest.approx(HAND["capacitance"]["hairpin_c_turn_ff"], rel=1e-3)
    assert c["c_cross"] == 0
    # twice the spacing apart: not a neighbour at the drawn spacing
    far = _drawn([((0, 0), (0, 100), "TopMetal2"), ((0, 100), (20, 100), "TopMetal2"),
                  ((20, 100), (20, 0), "TopMetal2")])
    assert S.capacitances(far, 2.1)["c_turn"] == 0


def test_crossing_and_substrate_capacitance_by_hand():
    d = _drawn([((0, 0), (100, 0), "TopMetal2"), ((100, 0), (100, 50), "TopMetal2"),
                ((100, 50), (50, 50), "TopMetal2"), ((50, 50), (50, -50), "TopMetal1")], plate=1000.0, outline=200.0)
    c = S.capacitances(d, 2.1)
    assert c["c_cross"] * 1e15 == pytest.approx(HAND["capacitance"]["crossing_c_cross_ff"], rel=1e-3)
    assert c["c_turn"] == 0
    assert c["c_ox"] * 1e15 == pytest.approx(HAND["capacitance"]["plate_1000um2_outline_200um_c_ox_ff"], rel=1e-3)


# ===================================================================== the drawn path
def _pcell_regions(g):
    db, ly, cell = S.pcell(*g)
    tm = (db.Region(cell.begin_shapes_rec(ly.layer(*S.GDS["TopMetal2"]))) +
          db.Region(cell.begin_shapes_rec(ly.layer(*S.GDS["TopMetal1"])))).merged()
    return db, ly, cell, tm


@pytest.mark.parametrize("g", GEOMS, ids=lambda g: "w{}_d{}_n{}".format(g[0], g[2], g[3]))
def test_drawn_path_covers_the_drawn_metal(g):
    """The path, widened to w, covers the PCell's TopMetal within what the
    via landings and lead stubs leave (2 %), and nothing outside it; it runs
    from LA to LB, starting and ending where the leads cross the IND marker,
    and its vias are where TopMetal1 and TopMetal2 meet."""
    d = S.drawn(*g)
    db, ly, cell, tm = _pcell_regions(g)
    um = ly.dbu
    swept = db.Region()
    for s in d.segments:                         # round ends: the bends are covered, nothing sticks out
        path = db.DPath([db.DPoint(*s.a), db.DPoint(*s.b)], s.w_um, s.w_um / 2, s.w_um / 2, True)
        swept.insert(path.polygon().to_itype(um))
    ind = db.Region(cell.begin_shapes_rec(ly.layer(*S.GDS["IND"])))
    swept = swept.merged() & ind
    tm_in = tm & ind
    assert (tm_in - swept).area() / tm_in.area() < 0.02
    assert (swept - tm.sized(int(0.02 / um))).area() / tm_in.area() < 0.002
    assert d.ports["LA"][0] < 0 < d.ports["LB"][0]
    assert d.segments[0].a == tuple(d.ports["LA"]) and d.segments[-1].b == tuple(d.ports["LB"])
    assert all(abs(p[1]) < 1e-9 for p in d.ports.values())           # the IND edge, y = 0
    assert (len(d.vias) > 0) == (g[3] > 1)
    for k in range(len(d.segments) - 1):
        assert d.segments[k].b == d.segments[k + 1].a                  # one continuous path
    layers = [s.layer for s in d.segments]
    changes = sum(1 for k in range(len(layers) - 1) if layers[k] != layers[k + 1])
    assert changes == len(d.vias)


def test_model_outer_diameter_is_the_pcells():
    """The outer diameter is the drawn one: the PCell's turns step out by
    2 (w + s) and a 0.01 um grid step per turn."""
    for g in GEOMS:
        w, s, d, n = g
        assert Spiral(*g).d_out_um == pytest.approx(d + 2 * n * w + 2 * (n - 1) * (s + 0.01), abs=0.011)


def test_pcell_enlarges_too_small_opening():
    """Why d_min matters: below it the PCell draws a larger spiral than asked."""
    db, ly, cell = S.pcell(15, 2.1, 40, 2)
    w_out = db.Region(cell.begin_shapes_rec(ly.layer(*S.GDS["TopMetal2"]))).bbox().width() * ly.dbu
    assert w_out == pytest.approx(d_min_um_of(15, 2.1, 2) + 2 * 2 * 15 + 2 * 2.1, abs=0.2)


def test_strip_reader_refuses_what_is_not_a_strip():
    ell = [(0, 0), (10, 0), (10, 10), (6, 10), (6, 4), (0, 4)]      # an L of width 4
    c = S._strip_centre(ell, 4.0)
    assert c in ([(0, 2), (8, 2), (8, 10)], [(8, 10), (8, 2), (0, 2)])
    with pytest.raises(S.GeometryError):
        S._strip_centre([(0, 0), (10, 0), (10, 6), (0, 4)], 4.0)      # a width that changes
    with pytest.raises(S.GeometryError):
        S._strip_centre([(0, 0), (10, 0), (5, 4)], 4.0)                 # odd vertex count


# ===================================================================== L, R(f), the ladder
@pytest.mark.parametrize("key", ["lg", "ls", "ld"])
def test_dc_resistance_is_the_paths_squares_and_vias(key):
    """R_dc: every segment's squares times its layer's sheet resistance, plus
    each TopVia2 array's cuts in parallel (the kit's stack file), summed here
    from the path's centre line; the model's filaments are shorter on the
    inside of each bend, so its R_dc is lower, by under 1 %."""
    from orla import process
    st = process.stack()
    sp = Spiral(*LNA[key])
    d = sp.drawn
    r = sum(st["conductors"][s.layer]["rsh_ohm"] * s.length_um / s.w_um for s in d.segments)
    r += sum(st["vias"]["TopVia2"]["rpv_ohm"] / n for _, n, _ in d.vias)
    assert r * 0.99 < sp.r_dc_drawn_ohm < r
    # the netlist's winding: the drawn one times the fitted k_rsh (orla/spiral_calibration.yaml)
    assert sp.r_dc_ohm == pytest.approx(S.calibration()["k_rsh"] * sp.r_dc_drawn_ohm, rel=1e-12)
    assert sp.r_ohm(1e6) == pytest.approx(sp.r_dc_ohm, rel=1e-3)


@pytest.mark.parametrize("key", ["lg", "ls", "ld"])
def test_inductance_against_the_closed_forms(key):
    """The drawn path's Greenhouse sum against Mohan's three closed forms:
    within 12 % of each (the closed forms themselves spread by up to 10 %
    on these spirals); and the classic sum (one bar per segment, the
    current on the centre line round every bend) above the filament sum, by
    under 5 % (the widest strip, L_s at 15 um, differs most)."""
    sp = Spiral(*LNA[key])
    cf = S.closed_forms_nh(sp.d_um, sp.d_out_um, sp.w_um, sp.s_um, sp.nr)
    for name, l in cf.items():
        assert sp.l_nh == pytest.approx(l, rel=0.12), name
    classic = S._l_dc_h(*LNA[key], None) * 1e9
    assert sp.l_nh < classic < 1.05 * sp.l_nh


def test_closed_form_by_hand():
    c = HAND["closed_form"][0]
    d_out = c["d"] + 2 * c["nr"] * c["w"] + 2 * (c["nr"] - 1) * c["s"]
    assert d_out == pytest.approx(c["d_out_um"])
    assert S.closed_forms_nh(c["d"], d_out, c["w"], c["s"], c["nr"])["wheeler"] == pytest.approx(c["l_nh"], rel=2e-3)


@pytest.mark.parametrize("key", ["ls", "ld"])
def test_peec_converges_with_the_filaments(key):
    """1.6 x the filaments across the width and through the thickness move R
    by under 1 % at 5.25 GHz and 5 % at 40 GHz, L by under 0.3 %."""
    d = S.drawn(*LNA[key])
    f = [5.25e9, 40e9]
    a, b = S.peec(d, f), S.peec(d, f, refine=1.6)
    assert a.z_ohm[0].real == pytest.approx(b.z_ohm[0].real, rel=0.01)
    assert a.z_ohm[1].real == pytest.approx(b.z_ohm[1].real, rel=0.05)
    assert a.z_ohm.imag == pytest.approx(b.z_ohm.imag, rel=0.003)
    assert a.l_dc_h == pytest.approx(b.l_dc_h, rel=0.003)


def test_skin_effect_of_a_straight_bar():
    """One straight TopMetal2 bar: R rises from R_dc and, where the skin
    depth is a fraction of the thickness, is that of a shell one skin depth
    deep, R_dc w t / (w t - (w - 2 delta) (t - 2 delta)), to within 30 %
    (above it: the current crowds into the corners of the section); L falls."""
    from orla import process
    c = process.stack()["conductors"]["TopMetal2"]
    d = _drawn([((0, 0), (300, 0), "TopMetal2")])
    f = 40e9
    p = S.peec(d, [1e6, f])
    rho = c["rsh_ohm"] * c["t_um"] * 1e-6
    delta = math.sqrt(rho / (math.pi * f * 4e-7 * math.pi)) * 1e6
    w, t = 6.0, c["t_um"]
    r_skin = p.r_dc_ohm * w * t / (w * t - (w - 2 * delta) * (t - 2 * delta))
    assert p.z_ohm[0].real == pytest.approx(p.r_dc_ohm, rel=1e-3)
    assert r_skin < p.z_ohm[1].real < 1.3 * r_skin
    assert p.z_ohm[1].imag / (2 * math.pi * f) < p.l_dc_h


@pytest.mark.parametrize("key", ["lg", "ls", "ld"])
def test_ladder_holds_the_peec_solution(key):
    sp = Spiral(*LNA[key])
    lad = sp.e["ladder_drawn"]          # before the fitted constants (their transform: test_spiral_measured.py)
    assert S.ladder_holds(lad)
    assert lad["r0_ohm"] > 0 and lad["l0_h"] > 0 and all(r > 0 for r in lad["r_ohm"]) and all(l > 0 for l in lad["l_h"])
    # in between the fitted frequencies, too
    f = np.sqrt(S.FIT_F_HZ[1:] * S.FIT_F_HZ[:-1])
    p = S.peec(sp.drawn, f)
    z = S.ladder_z(lad, f)
    tol = S.gate("spiral_ladder_fit").limit
    assert np.max(np.abs(z.real / p.z_ohm.real - 1)) < 2 * tol
    assert np.max(np.abs(z.imag / p.z_ohm.imag - 1)) < 2 * tol


def test_ladder_fit_gate_sees_one_frequency_alone(monkeypatch):
    """A PEEC solution with one frequency's R moved 1.5 % is refused by the
    ladder gate; 0.5 % is fitted within it."""
    d = S.drawn(*LNA["ls"])
    p = S.peec(d, S.FIT_F_HZ)
    for bump, ok in ((0.005, True), (0.015, False)):
        z = p.z_ohm.copy()
        k = len(z) // 2
        z[k] = complex(z[k].real * (1 + bump), z[k].imag)
        lad = S.fit_ladder(S.Peec(p.l_dc_h, p.r_dc_ohm, p.f_hz, z))
        assert S.ladder_holds(lad) == ok


def test_skin_and_proximity_raise_r_and_q_has_a_peak():
    sp = Spiral(*LNA["lg"])
    r = [sp.r_ohm(f) for f in (0.1e9, 1e9, 5.25e9, 10e9, 40e9)]
    assert all(b > a for a, b in zip(r, r[1:]))
    q = [sp.q(f) for f in np.logspace(8, np.log10(sp.srf_hz * 0.99), 60)]
    k = int(np.argmax(q))
    assert 0 < k < len(q) - 1 and q[-1] < q[k]                  # rises, peaks, falls towards the SRF


# ===================================================================== figures, netlist
def test_first_downward_crossing_in_both_orders():
    """The SRF is the first downward zero of Im(Z) going up in frequency:
    a synthetic reactance with two downward zeros gives the lower, whichever
    way round the two are written."""
    f = np.linspace(1, 10, 10)
    shallow_first = np.array([1, 1, 1, -1, -1, 1, 1, 5, -5, -5], float)    # down at 3.5 (shallow), 8.5 (steep)
    steep_first = np.array([1, 1, 5, -5, -5, 1, 1, 1, -1, -1], float)      # down at 3.5 (steep), 8.5 (shallow)
    assert S.first_down_zero(f, shallow_first) == pytest.approx(3.5)
    assert S.first_down_zero(f, steep_first) == pytest.approx(3.5)
    assert S.first_down_zero(f, np.array([-1, -1, 1, 1, 1, 1, 1, 1, -1, -1.0])) == pytest.approx(8.5)   # up first
    assert S.first_down_zero(f, np.ones(10)) == math.inf
    with pytest.raises(ValueError):
        S.first_down_zero(f, np.where(f > 5, np.nan, shallow_first))


@pytest.mark.parametrize("key", ["lg", "ld"])
def test_netlist_against_the_model_in_ngspice(key, tmp_path):
    """The subcircuit and winding line the views carry, simulated by ngspice
    (one-port at LA, LB and SUB grounded; and LB driven), against the model's
    own two-port at 1, 5.25, 10 and 40 GHz, and the SRF where ngspice's
    reactance crosses zero."""
    from orla import ngspice
    sp = Spiral(*LNA[key])
    f = np.array([1e9, 5.25e9, 10e9, 40e9])
    # the kit's models at the nominal temperature: the winding's resistors are its Rparasitic (orla/metals.py)
    deck = ("* spiral model in ngspice\n" + ngspice.models("tt") + sp.subckt("ind_x") + "\nX1 la lb 0 1_w ind_x\n" +
            S.winding_lines("1", "la", sp) + "\n" +
            "V1 la 0 dc 0 ac 1 portnum 1 z0 50\nV2 lb 0 dc 0 ac 1 portnum 2 z0 50\n"
            ".control\n" + "".join(f"sp lin 1 {x} {x}\nwrite sp{i}.raw\n" for i, x in enumerate(f)) +
            "quit\n.endc\n.end\n")
    srf = sp.srf_hz
    deck = deck.replace("quit\n", f"sp lin 201 {0.9 * srf} {1.1 * srf}\nwrite srf.raw\nquit\n")
    wd = ngspice.run(deck, tmp_path, "sp")
    from orla import twoport
    # the self-resonance where ngspice's one-port reactance (LB grounded) crosses zero
    v = ngspice.load(Path(wd) / "srf.raw")
    y = twoport.s2y(twoport.s_matrix(v))
    assert S.first_down_zero(np.real(v["frequency"]), (1 / y[:, 0, 0]).imag) == pytest.approx(srf, rel=2e-3)
    for i, x in enumerate(f):
        s = twoport.s_matrix(ngspice.load(Path(wd) / f"sp{i}.raw"))[0]
        y = twoport.s2y(s)
        ym = sp.y_matrix(x)[0]
        assert np.allclose(y, ym, rtol=1e-3, atol=1e-9 * np.abs(ym).max()), (x, y, ym)


def test_srf_and_report_figures():
    for key in ("lg", "ls", "ld"):
        sp = Spiral(*LNA[key])
        srf = sp.srf_hz
        assert srf > 5.25e9 * 1.5
        z_lo, z_hi = sp.z_oneport(srf * 0.999), sp.z_oneport(srf * 1.001)
        assert z_lo.imag > 0 > z_hi.imag


def test_q_forcing():
    sp = Spiral(*LNA["ld"])
    for q in (6, 8):
        assert sp.with_q(q).q() == pytest.approx(q, rel=1e-3)
    assert sp.q() < sp.q_series()          # the substrate and the capacitance lower Q


def test_stated_l_and_q():
    """The milestone report's spirals are what the model gives for their geometry."""
    for v in STATED.values():
        sp = Spiral(v["w_um"], v["s_um"], v["d_um"], v["nr_r"])
        assert sp.l_nh == pytest.approx(v["l_nh"], rel=0.005)
        assert sp.q() == pytest.approx(v["q"], abs=0.05)


def test_solve_d_and_design():
    sp = S.solve_d(1.0, 6, 2)
    assert sp.l_nh == pytest.approx(1.0, rel=0.002)
    assert sp.d_um >= d_min_um_of(6, 2.1, 2)
    assert S.solve_d(100.0, 6, 2) is None
    # the inductance at a frequency: reached where the spiral's self-resonance
    # is well above it, refused (None) where it is not
    sp = S.solve_d(3.0, 6, 3, f_hz=5.25e9)
    assert S._zin_direct(sp.w_um, sp.s_um, sp.d_um, sp.nr, 5.25e9).imag / (2 * math.pi * 5.25e9) * 1e9 == \
        pytest.approx(3.0, rel=0.002)
    assert sp.l_nh < 3.0
    assert S.solve_d(3.0, 6, 3, f_hz=12e9) is None
    best = design(0.3, w_options_um=(10, 15), nr_options=(1, 2))
    assert best.l_eff_nh() == pytest.approx(0.3, rel=0.01)
    assert best.d_um >= d_min_um_of(best.w_um, best.s_um, best.nr)


def test_search_picks_the_best_q_and_breaks_ties_by_self_resonance():
    """Unequal candidates in both orders: a Q more than Q_TIE above the rest
    wins whatever its self-resonance; within Q_TIE the higher self-resonance
    wins, whichever is listed first."""
    tie = 1 - S.Q_TIE / 2
    for order in (("a", "b"), ("b", "a")):
        q = {k: {"a": 10.0, "b": 10.0 * tie}[k] for k in order}
        srf = {k: {"a": 12e9, "b": 13e9}[k] for k in order}
        assert S.pick(q, srf) == "b"                      # a tie: the higher SRF
        q = {k: {"a": 10.0, "b": 10.0 * (1 - 2 * S.Q_TIE)}[k] for k in order}
        assert S.pick(q, srf) == "a"                      # no tie: the higher Q
        srf = {k: {"a": 13e9, "b": 12e9}[k] for k in order}
        assert S.pick(q, srf) == "a"


# ===================================================================== coupling
def _square_path(cx, cy, a, z=0.0):
    pts = [(cx - a / 2, cy - a / 2), (cx + a / 2, cy - a / 2), (cx + a / 2, cy + a / 2), (cx - a / 2, cy + a / 2)]
    return (np.array([(*pts[i], z) for i in range(4)]), np.array([(*pts[(i + 1) % 4], z) for i in range(4)]))


@pytest.mark.parametrize("d_um", [1000, 3000])
def test_coupling_tends_to_the_dipole_limit_in_either_order(d_um):
    """Two coplanar square turns far apart: M -> -mu0 A^2 / (4 pi d^3); two
    coaxial ones: +mu0 A^2 / (2 pi h^3); the same whichever is first."""
    a = 100e-6
    p1, p2 = _square_path(0, 0, a), _square_path(d_um * 1e-6, 0, a)
    m12 = P.mutual_between_h(*p1, *p2)
    assert m12 == pytest.approx(P.mutual_between_h(*p2, *p1), rel=1e-12)
    assert m12 == pytest.approx(-1e-7 * a ** 4 / (d_um * 1e-6) ** 3, rel=0.01)
    p3 = _square_path(0, 0, a, z=d_um * 1e-6)
    assert P.mutual_between_h(*p1, *p3) == pytest.approx(2e-7 * a ** 4 / (d_um * 1e-6) ** 3, rel=0.02)


def test_mirroring_a_spiral_flips_the_sign_of_its_coupling():
    a, b = Spiral(*LNA["lg"]), Spiral(*LNA["ld"])
    m0 = S.mutual_h(a, (0, 0, 0, False), b, (400, 0, 0, False))
    m1 = S.mutual_h(a, (0, 0, 0, False), b, (400, 0, 180, True))
    assert m1 == pytest.approx(-m0, rel=0.02) and abs(m0) > 1e-12


# ===================================================================== the block's views
def _read_places(gds, sz):
    """Each spiral's place (x, y, rot, mirror) as the GDS holds it, matched
    by its drawn outer diameter."""
    from orla.pcells import read_stored
    from lna.netlist import spiral_of
    ly = read_stored(gds)
    top = ly.top_cell()
    out = {}
    for inst in top.each_inst():
        if not inst.cell.name.startswith("inductor2"):
            continue
        w = inst.cell.dbbox_per_layer(ly.layer(*S.GDS["TopMetal2"])).width()
        keys = [k for k, g in sz["spirals"].items() if abs(spiral_of(g).d_out_um - w) < 0.01]
        assert len(keys) == 1, w
        t = inst.dcplx_trans
        out[keys[0]] = (t.disp.x, t.disp.y, t.angle % 360, t.is_mirror())
    return out


def test_layout_draws_the_spirals_where_the_model_couples_them(tmp_path):
    """The generator draws the spirals at spiral_places; moved (L_D 60 um
    further from L_g) the layout holds the new places and the mutual
    inductance computed from the places read back from the GDS is the one
    the method predicts for the move, smaller than before."""
    from lna import layout
    from lna.netlist import spiral_of
    sz = SIZES
    sps = {k: spiral_of(v) for k, v in sz["spirals"].items()}
    for gap in (layout.LD_GAP_UM, layout.LD_GAP_UM + 60):
        places = layout.spiral_places(sz, ld_gap_um=gap)
        b, _ = layout.build(sz, places=places)
        gds = tmp_path / f"lna_{gap}.gds"
        b.ly.write(str(gds))
        got = _read_places(gds, sz)
        for k in sps:
            assert got[k][:2] == pytest.approx(places[k][:2], abs=1e-3)
            assert (got[k][2], got[k][3]) == (places[k][2] % 360, places[k][3])
        m_read = S.mutual_h(sps["lg"], got["lg"], sps["ld"], got["ld"])
        m_model = S.mutual_h(sps["lg"], places["lg"], sps["ld"], places["ld"])
        assert m_read == pytest.approx(m_model, rel=1e-6)
        if gap == layout.LD_GAP_UM:
            m_near = m_model
            assert m_model == pytest.approx(coupling_pair(sz, "ld", "lg")["m_h"], rel=1e-9)
    assert 0 < abs(m_model) < 0.8 * abs(m_near) and np.sign(m_model) == np.sign(m_near)


def coupling_pair(sz, a, b):
    from lna.netlist import coupling_of
    c = coupling_of(sz)
    return c[(a, b)] if (a, b) in c else c[(b, a)]


def test_views_carry_the_windings_and_their_coupling(tmp_path):
    """The schematic's simulation netlist holds each spiral's winding L0 and
    a K element per pair at the model's coupling; its LVS netlist holds
    neither (one inductor device per spiral); the post-layout view's top
    holds the same windings and K elements."""
    from lna import postlayout, schematic
    from lna.netlist import coupling_lines, spiral_of
    sz = SIZES
    sch = schematic.write(sz, tmp_path / "lna.sch")
    sim = schematic.netlist(sch, tmp_path / "sim.spice").read_text()
    lvs = schematic.netlist(sch, tmp_path / "lvs.spice", lvs=True).read_text()
    ks = coupling_lines(sz)
    assert len(ks) == 3
    for k in ks:
        name, l1, l2, val = k.split()
        got = [l for l in sim.splitlines() if l.split()[:1] == [name]]
        assert len(got) == 1 and got[0].split()[1:3] == [l1, l2]
        assert float(got[0].split()[3]) == pytest.approx(float(val), rel=1e-5)
        assert name not in lvs
    for key, name in (("lg", "Lg"), ("ls", "Ls"), ("ld", "Ld")):
        line = [l for l in sim.splitlines() if l.startswith(f"L{name} ")]
        assert len(line) == 1
        assert float(line[0].split()[3].rstrip("n")) == pytest.approx(spiral_of(sz["spirals"][key]).l0_nh, rel=1e-5)
        assert len([l for l in lvs.splitlines() if l.startswith(f"L{name} ") and " inductor " in l]) == 1
    top = postlayout.wrapper(sz, ["RFIN", "RFOUT", "VDD", "VSS", "IBIAS", "nlg", "g1", "ns", "nd"])
    for k in ks:
        assert k in top.splitlines()


def test_transform_is_klayouts():
    """The model's placement transform against KLayout's DCplxTrans."""
    import klayout.db as db
    pts = [(3.0, 4.0), (-7.5, 2.25)]
    for rot, mirror in ((0, False), (180, False), (180, True), (90, True)):
        t = db.DCplxTrans(1.0, rot, mirror, 12.5, -3.0)
        want = [(q.x, q.y) for q in (t * db.DPoint(*p) for p in pts)]
        assert S.transform(pts, 12.5, -3.0, rot, mirror) == pytest.approx(np.array(want), abs=1e-9)


def test_stack_reader_refuses_a_garbled_file():
    """The kit's stack as read (TopMetal2 3 um on 2.8 um of oxide over
    TopMetal1), and each garbled form an error naming the line."""
    from orla import process
    st = process.stack()
    c1, c2 = st["conductors"]["TopMetal1"], st["conductors"]["TopMetal2"]
    assert c2["t_um"] == 3.0 and c2["z_bottom_um"] - c1["z_bottom_um"] - c1["t_um"] == pytest.approx(2.8)
    good = ("DIELECTRIC ox2 {THICKNESS=2.0 ER=4.1}\nCONDUCTOR M2 {THICKNESS=1.0 RPSQ=0.01}\n"
            "DIELECTRIC ox1 {THICKNESS=3.0 ER=3.9}\nCONDUCTOR M1 {THICKNESS=0.5 RPSQ=0.1}\n"
            "DIELECTRIC sub {THICKNESS=1.0 ER=11.9}\nVIA V1 { FROM=M1 TO=M2 AREA=0.81 RPV=1.1 }\n")
    s = process.read_itf(good)
    assert s["conductors"]["M2"] == {"z_bottom_um": 4.0, "t_um": 1.0, "rsh_ohm": 0.01}
    assert s["conductors"]["M1"]["z_bottom_um"] == 1.0 and s["vias"]["V1"]["rpv_ohm"] == 1.1
    assert process.eps_between(s, 1.0, 4.0) == pytest.approx(3.0 / (3.0 / 3.9))
    for bad, msg in ((good.replace("THICKNESS=2.0 ", ""), "THICKNESS missing"),
                     (good.replace("RPSQ=0.1", "RPSQ=nan"), "not a finite"),
                     (good.replace("ER=3.9", "ER=x"), "not a number"),
                     (good + "garbage\n", "not a DIELECTRIC"),
                     ("CONDUCTOR M9 {THICKNESS=1 RPSQ=1}\n" + good, "no dielectric above")):
        with pytest.raises(process.StackError, match=msg):
            process.read_itf(bad)


def test_placement_reads_m1s_drawn_edge():
    """spiral_places computes M1's right edge without drawing it (mos_x2):
    the same edge mos() draws, for the sized M1 and for other finger counts."""
    from lna import layout
    from orla.pcells import klayout_db
    for ng in (SIZES["m1"]["ng"], 4, 31):
        m = dict(SIZES["m1"], ng=ng, w_um=ng * 2.0)
        b = layout.Builder(klayout_db())
        assert layout.mos(b, m, layout.X1, layout.Y0)["x2"] == pytest.approx(layout.mos_x2(m, layout.X1), abs=1e-9)
