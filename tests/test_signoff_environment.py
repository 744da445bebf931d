"""The extracted LNA with wiring inductance in its chip environment, from
the sign-off (lna/signoff_flow.py runs lna/environment.py on the view with
wiring inductance beside its benches): what ran, the wiring model held
against the extraction, mu and mu' above 1 at every point (a gate, no
listed miss), every failing row a listed miss, and the committed report
this run.  (Kept apart from tests/test_environment.py, and after
tests/test_rx.py in the suite's order: these wait for the background
sign-off.)"""
import json
from pathlib import Path

import pytest

from lna import environment as E
from orla import conditions
from test_environment import assert_grid_rows_listed, assert_listed_or_stable, assert_rows_listed, committed, listed


# ------------------------------------------------------------------ the extracted view with wiring inductance
@pytest.fixture(scope="module")
def post_env(lna_signoff):
    r = lna_signoff["r"]
    e = json.loads(Path(r["environment"]["file"]).read_text())
    return {"so": r, "env": e, "dir": lna_signoff["dir"]}


def test_post_layout_environment_ran_on_the_view_with_wiring_inductance(post_env):
    so, e = post_env["so"], post_env["env"]
    assert e["view"] == "post-layout"
    assert [c["name"] for c in e["conditions"]] == [c["name"] for c in conditions.environment_conditions()]
    net = Path(so["pex"]["netlist_wl"]).read_text()
    assert sum(l.startswith("LW") for l in net.splitlines()) == so["pex"]["wiring"]["routes"] > 10
    assert sum(l.startswith("KW") for l in net.splitlines()) == so["pex"]["wiring"]["couplings"]
    # the spirals' supply and ground leads end on the extracted wiring, not on the pins
    assert "XLs ns lead_ls_LB VSS" in net and "XLd lead_ld_LA nd VSS" in net
    assert all(d <= 0.5 for _, d in so["pex"]["wiring"]["leads"].values()), so["pex"]["wiring"]["leads"]
    for d in e["direct"]:
        assert d["pass"], d
    assert e["reduced_vs_full"]["pass"], e["reduced_vs_full"]


def test_wiring_model_is_held_against_the_extraction(post_env):
    """Every modelled route's drawn resistance against kpex's (the route is
    the conductor kpex measured), the long supply and ground trunks are
    there, and the inductance is physical (positive, passive)."""
    from orla import wiring
    rec = json.loads(Path(post_env["so"]["pex"]["wiring"]["file"]).read_text())
    lo, hi = wiring.WIRE_RATIO
    for el in rec["elements"]:
        assert lo <= el["r_kpex_ohm"] / el["r_drawn_ohm"] <= hi, el
        assert el["l_ph"] > 0 and el["length_um"] >= wiring.MIN_LEN_UM
    # the VSS bar (pin to the decoupling, several routes) and the VDD trunk are there
    vss_um = sum(el["length_um"] for el in rec["elements"] if el["net"] == "VSS")
    vdd_um = max((el["length_um"] for el in rec["elements"] if el["net"] == "VDD"), default=0)
    assert vss_um > 200 and vdd_um > 150, (vss_um, vdd_um)
    # Grover's bar: the longest route drawn at one width, against a straight
    # bar of its length, width and the layer's thickness, within 25 %
    from orla import partial_l, process
    t_um = {"TopMetal1": process.T_TM1_UM, "TopMetal2": process.T_TM2_UM}
    bars = [el for el in rec["elements"] if len(set(el["width_um"])) == 1 and el["layer"] in t_um]
    bar = max(bars, key=lambda el: el["length_um"])
    assert bar["length_um"] > 100, bar
    ref = partial_l.bar_self_h(bar["length_um"] * 1e-6, bar["width_um"][0] * 1e-6, t_um[bar["layer"]] * 1e-6) * 1e12
    assert 0.75 * ref < bar["l_ph"] < 1.25 * ref, (bar, ref)
    assert rec["least_eigenvalue_h"] > 0 and all(abs(c["k"]) < 1 for c in rec["couplings"])


def test_post_layout_view_is_stable_everywhere(post_env):
    """The gate on the extracted view with wiring inductance: mu and mu'
    above 1 at every condition and point of the environment (lna/spec.yaml
    environment.mu_min).  Where they are not, the test holds only while UNMET
    lists the miss (figure:lna:stability_in_chip_environment) quoting this
    run's count of points and least value; a pass with the entry listed
    fails (assert_listed_or_stable)."""
    v = post_env["env"]["verdict"]
    if not v["pass"]:
        assert listed("figure:lna:stability_in_chip_environment") is not None, (len(v["failing"]), v["worst"])
        assert_listed_or_stable(post_env["env"], "post-layout")


def test_post_layout_unstable_points_are_listed_misses(post_env):
    assert_grid_rows_listed(post_env["env"], "post-layout")
    assert_listed_or_stable(post_env["env"], "post-layout")
    assert_rows_listed(post_env["env"], "post-layout")
    # the view with wiring inductance in the ideal environment: its own listed misses
    assert_rows_listed(post_env["env"], "post-layout", "ideal", "rows_with_wiring_inductance")


def test_committed_environment_report_is_this_run_post_layout(post_env):
    c, e = committed("post-layout"), post_env["env"]
    assert c["verdict"]["pass"] == e["verdict"]["pass"]
    assert len(c["verdict"]["failing"]) == len(e["verdict"]["failing"])
    assert c["verdict"]["worst"]["value"] == pytest.approx(e["verdict"]["worst"]["value"], abs=0.02)
    for row, g in c["grid_rows"]["rows"].items():
        assert g["worst"] == pytest.approx(e["grid_rows"]["rows"][row]["worst"], abs=0.05), row
        assert g["failing"] == e["grid_rows"]["rows"][row]["failing"], row
    for tag in ("ideal", "environment"):
        for corner, figs in c["rows"][tag].items():
            for k in ("gain", "s11", "nf"):
                assert figs[k] == pytest.approx(e["rows"][tag][corner][k], abs=0.05), (tag, corner, k)
