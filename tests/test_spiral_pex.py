"""The spiral model (orla/spiral.py) against extraction of the drawn metal
(orla/spiral_pex.py): the LNA's three inductor2 spirals (lna/sizes.json)
as plain wiring, R_dc between the two labelled ends by KLayout's
tesselation (gate spiral_r_dc_extracted) and the capacitance to the
substrate by kpex 2.5D CC (spiral_c_sub_extracted); the turn-to-turn
coupling per length at the drawn spacing against the kit's own TopMetal2
sidewall coefficient (spiral_turn_coupling), and kpex's CC reading of a
line pair, which is half of it (UNMET check:pex:sidewall_coupling).  Also
the nodal reduction of a resistor network, and the coefficient reader on
garbled input."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml
from timing import TIMES

from orla import env, process, signoff, spiral_pex
from orla.env import SetupError
from orla.signoff import SignoffError
from orla.spec import gate
from orla.spiral import Spiral, _st_coupling_f_per_m

ROOT = Path(__file__).resolve().parents[1]
SPIRALS = json.loads((ROOT / "lna" / "sizes.json").read_text())["spirals"]     # the spirals the LNA draws
PAIR_W_UM, PAIR_L_UM = 6.0, 300.0


def _geo(g):
    return g["w_um"], g["s_um"], g["d_um"], g["nr_r"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Every extraction of this module side by side, each kpex run
    single-threaded in its own folder and machine slot."""
    try:
        signoff.kpex_python()
    except SetupError as e:
        pytest.fail(f"cannot create the Python >= 3.12 venv klayout-pex needs: {e}")
    kpex = signoff.setup_kpex_venv()
    work = tmp_path_factory.mktemp("spiral_pex")
    jobs = {("spiral", k): (spiral_pex.extract, (*_geo(g), work / k, kpex)) for k, g in SPIRALS.items()}
    jobs[("pair", 2.1)] = (spiral_pex.coupling_per_m, (PAIR_W_UM, 2.1, PAIR_L_UM, work / "pair", kpex))
    with ThreadPoolExecutor(env.jobs()) as ex:
        fut = {k: ex.submit(fn, *a) for k, (fn, a) in jobs.items()}
        res = {k: f.result() for k, f in fut.items()}
    for (kind, key), r in res.items():
        if kind == "spiral":
            for run, sec in r["seconds"].items():
                TIMES.append((f"spiral_pex {key}: {run}", sec))
        else:
            TIMES.append((f"spiral_pex line pair gap {key} um: kpex_cc", r["seconds"]))
    return res


def test_r_dc_against_the_tesselation(extracted):
    """R_dc LA to LB: the model's drawn path (at the stack file's sheet
    resistance, before the fitted k_rsh) against KLayout's tesselation of
    the drawn metal, each spiral within the gate."""
    g = gate("spiral_r_dc_extracted")
    print(f"\n{'spiral':6} {'w s d nr':>22} {'model':>8} {'tess':>8} {'ratio':>6}  ohm ({g.text()})")
    bad = []
    for k, geo in SPIRALS.items():
        r = extracted[("spiral", k)]
        m = Spiral(*_geo(geo)).r_dc_drawn_ohm
        print(f"{k:6} {str(_geo(geo)):>22} {m:8.4f} {r['r_dc_ohm']:8.4f} {r['r_dc_ohm'] / m:6.3f}")
        if not g.passes(m, r["r_dc_ohm"]):
            bad.append(f"{k}: model {m:.4f} ohm, tesselation {r['r_dc_ohm']:.4f} ohm")
    assert not bad, bad


def test_c_to_substrate_against_kpex(extracted):
    """The spiral net's capacitance to the substrate: the model's c_ox
    against kpex's CC run, each spiral within the gate."""
    g = gate("spiral_c_sub_extracted")
    print(f"\n{'spiral':6} {'w s d nr':>22} {'model fF':>9} {'kpex fF':>9} {'ratio':>6} ({g.text()})")
    bad = []
    for k, geo in SPIRALS.items():
        r = extracted[("spiral", k)]
        m = Spiral(*_geo(geo)).e["cap"]["c_ox"]
        print(f"{k:6} {str(_geo(geo)):>22} {m * 1e15:9.2f} {r['c_sub_f'] * 1e15:9.2f} {r['c_sub_f'] / m:6.3f}")
        if not g.passes(m, r["c_sub_f"]):
            bad.append(f"{k}: model {m * 1e15:.2f} fF, kpex {r['c_sub_f'] * 1e15:.2f} fF")
    assert not bad, bad


def _model_coupling_f_per_m(w_um, gap_um):
    st = process.stack()
    c2 = st["conductors"]["TopMetal2"]
    er = process.eps_between(st, c2["z_bottom_um"], c2["z_bottom_um"] + c2["t_um"])
    return _st_coupling_f_per_m(w_um * 1e-6, c2["t_um"] * 1e-6, gap_um * 1e-6, c2["z_bottom_um"] * 1e-6, er)


def test_turn_coupling_against_the_kits_coefficient():
    """The model's coupling per length of adjacent TopMetal2 turns (w of the
    LNA's spirals, at their drawn spacing) against the kit's sidewall
    coefficient within the gate."""
    g = gate("spiral_turn_coupling")
    for geo in SPIRALS.values():
        if geo["nr_r"] < 2:
            continue                       # one turn: no neighbouring turn (its leads are checked alike)
        m = _model_coupling_f_per_m(geo["w_um"], geo["s_um"])
        kit = spiral_pex.kit_sidewall_f_per_m(geo["s_um"])
        print(f"\nw {geo['w_um']} um s {geo['s_um']} um: model {m * 1e12:.2f} aF/um, kit {kit * 1e12:.2f} aF/um")
        assert g.passes(m, kit)


def test_kpex_writes_half_the_kits_sidewall_coupling(extracted):
    """kpex CC on two TopMetal2 lines at the spirals' spacing: the kit's
    coefficient halved, the figure UNMET quotes (check:pex:sidewall_coupling).
    The day kpex writes the kit's own coefficient this fails, and the entry
    goes."""
    r = extracted[("pair", 2.1)]
    kit = spiral_pex.kit_sidewall_f_per_m(2.1)
    print(f"\nkpex {r['f_per_m'] * 1e12:.2f} aF/um, kit {kit * 1e12:.2f} aF/um, model "
          f"{_model_coupling_f_per_m(PAIR_W_UM, 2.1) * 1e12:.2f} aF/um")
    assert r["f_per_m"] == pytest.approx(kit / 2, rel=0.02)
    assert r["c_sub_f"]["A"] > 0 and r["c_sub_f"]["B"] > 0
    unmet = {e["id"]: e for e in yaml.safe_load((ROOT / "UNMET").read_text())["unmet"]}
    entry = unmet.get("check:pex:sidewall_coupling")
    assert entry and f"{r['f_per_m'] * 1e12:.1f}" in entry["why"] and f"{kit * 1e12:.1f}" in entry["why"]


def test_kit_coefficient_reader_refuses_garbled_files(tmp_path, monkeypatch):
    """No section, no line, two lines or a word for a number: each an error."""
    good = ("variants ()\n defaultsidewall    allm7 metal7 227.323 1.893\n"
            "variants (hrhc)\n defaultsidewall    allm7 metal7 203.404 0.885\n")
    kit = tmp_path / "kit"
    f = kit / spiral_pex.MAGIC_EXTRACT_REL
    f.parent.mkdir(parents=True)
    monkeypatch.setattr(env, "kit", lambda: kit)
    f.write_text(good)
    assert spiral_pex.kit_sidewall_f_per_m(2.1) == pytest.approx(227.323 / 3.993 * 1e-12)
    for text, msg in ((good.replace("variants ()", "variants (x)"), "no typical section"),
                      (good.replace("metal7 227.323", "metal6 227.323"), "0 typical"),
                      (good.replace("variants (hrhc)", ""), "2 typical"),
                      (good.replace("227.323", "2x7"), "not two numbers")):
        f.write_text(text)
        with pytest.raises(SignoffError, match=msg):
            spiral_pex.kit_sidewall_f_per_m(2.1)
    f.unlink()
    with pytest.raises(SignoffError, match="missing"):
        spiral_pex.kit_sidewall_f_per_m(2.1)


# --------------------------------------------------------------------------- network reduction
# a resistor network as kpex writes one: ports LA and LB, the net's own-name
# node tied to LA (1 mohm, dangling), a bridge between them, and a piece not
# connected to either
R_TEXT = """* R only
.SUBCKT spiral LA LB
Rext_1 LA LA|LB 0.001
Rext_2 LA LA|LB.$1.TopMetal2 1.0
Rext_3 LA LA|LB.$2.TopMetal2 2.0
Rext_4 LA|LB.$1.TopMetal2 LA|LB.$2.TopMetal2 5.0
Rext_5 LA|LB.$1.TopMetal2 LB
+ 2.0
Rext_6 LA|LB.$2.TopMetal2 LB 4.0
Rext_7 LA|LB.$8.TopMetal1 LA|LB.$9.TopMetal1 3.0
.ENDS spiral
"""


def test_nodal_reduction_on_kpex_text():
    """A balanced bridge (1 + 2 beside 2 + 4, 5 across) is 3 || 6 = 2 ohm, the
    same bridge unbalanced (4 -> 1) 19/13 ohm (by hand); the dangling
    tie and the separate piece change nothing; a missing or unconnected
    node, a device line and a non-positive value are errors."""
    els, ports = spiral_pex._elements(R_TEXT, "spiral", "R")
    assert ports == ["LA", "LB"] and len(els) == 7
    assert spiral_pex.resistance_between(els, "LA", "LB") == pytest.approx(2.0, rel=1e-12)
    unbalanced, _ = spiral_pex._elements(R_TEXT.replace("LB 4.0", "LB 1.0"), "spiral", "R")
    assert spiral_pex.resistance_between(unbalanced, "LA", "LB") == pytest.approx(19 / 13, rel=1e-12)
    assert spiral_pex.resistance_between([("a", "b", 2.0), ("b", "c", 3.0)], "a", "c") == pytest.approx(5.0)
    with pytest.raises(SignoffError, match="not in the resistor network"):
        spiral_pex.resistance_between(els, "LA", "LC")
    with pytest.raises(SignoffError, match="not connected"):
        spiral_pex.resistance_between(els, "LA", "LA|LB.$9.TopMetal1".replace("$", "_"))
    with pytest.raises(SignoffError, match="unexpected line"):
        spiral_pex._elements(R_TEXT.replace(".ENDS", "X1 LA LB sg13_lv_nmos\n.ENDS"), "spiral", "R")
    with pytest.raises(SignoffError, match="positive"):
        spiral_pex._elements(R_TEXT.replace("5.0", "0"), "spiral", "R")
    with pytest.raises(SignoffError, match="no R element"):
        spiral_pex._elements(".SUBCKT spiral LA LB\n.ENDS spiral\n", "spiral", "R")
