"""Sign-off of the committed LNA design: full-deck DRC, LVS, guard ring,
area, RC extraction and the spec check on the extracted view; and the
planted layout faults, each caught by the check that must catch it."""
import json
import time
from pathlib import Path

import pytest

from lna import layout_checks, signoff_flow as sf
from lna.spec import load_spec
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna/sizes.json").read_text())
SCH = ROOT / "lna/xschem/lna.sch"


@pytest.fixture(scope="module")
def signoff(lna_signoff):
    return lna_signoff


def test_drc_full_deck_clean(signoff):
    d = signoff["r"]["drc"]
    assert d["main"] == {} and d["slit"] == {}, d
    assert d["errors_total"] == 0


def test_lvs_matches(signoff):
    assert signoff["r"]["lvs"]["match"], signoff["r"]["lvs"]["details"][:20]


def test_guard_ring_and_area(signoff):
    assert signoff["r"]["guard_ring"]["pass"] and signoff["r"]["guard_ring"]["net"] == "VSS"
    assert signoff["r"]["area"]["mm2"] < load_spec()["area"]["limit"]


def test_post_layout_benches_produce_every_figure(signoff):
    """The spec check on the extracted view ran with every figure present at
    tt/ff/ss; its verdict is reported in the datasheet (and the flow's exit
    code), not assumed here."""
    ev = signoff["r"]["post_check"]
    assert not ev["missing"]
    assert {c for r in ev["rows"] for c in r["values"]} == {"tt", "ff", "ss"}
    assert signoff["r"]["pex"]["n_r"] > 100 and signoff["r"]["pex"]["n_c"] > 100   # parasitics are there
    caps = signoff["r"]["pex"]["net_caps_ff"]
    assert caps["RFOUT-nd"] == pytest.approx(SZ["cout"]["c_ff"], rel=0.05)         # MIM plate extracted once
    assert signoff["rc"] in (0, 1)
    failed = {r["row"] for r in ev["rows"] if not r["pass"]}
    assert (signoff["rc"] == 0) == (not failed and signoff["r"]["pass"])


def test_extraction_matches_the_schematic_views_assumptions(signoff):
    """Every extracted finger was rewritten as 1/ng of its drawn device, and
    the committed layout-capacitance estimate (carried by the schematic view
    and the sizing trims) still describes this layout."""
    assert signoff["r"]["pex"]["fingers"] == sum(SZ[k]["ng"] for k in ("m1", "m2", "m3"))
    ec = signoff["r"]["estimate_check"]
    assert ec["pass"], ec["mismatches"]


def test_committed_post_layout_figures_are_this_run(signoff):
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())["post_layout"]
    post = json.loads((signoff["wd"] / "s" / "post_results.json").read_text())
    for c in post["conditions"]:
        for k, v in ds["conditions"][c["name"]].items():
            assert c["figures"][k] == pytest.approx(v, rel=0.01, abs=0.05), f"{k}@{c['name']}"


def test_post_layout_touchstone_is_this_run(signoff):
    """lna_post_<corner>.s2p: the extracted view's S-parameters 0.1-20 GHz and
    its in-band noise parameters, whose NF at 50 ohm is the bench's NF; the
    committed files are this run's."""
    import numpy as np
    from orla import noise, twoport
    post = json.loads((signoff["wd"] / "s" / "post_results.json").read_text())
    assert sorted(Path(f).name for f in signoff["r"]["s2p"]) == [f"lna_post_{c}.s2p" for c in ("ff", "ss", "tt")]
    for c in post["conditions"]:
        name = f"lna_post_{c['name']}.s2p"
        ts = twoport.read_touchstone(signoff["wd"] / "s" / "s2p" / name)
        assert ts["f_hz"][0] == pytest.approx(1e8) and ts["f_hz"][-1] == pytest.approx(2e10, rel=0.01)
        n = ts["noise"]
        assert np.allclose(n["f_hz"] / 1e9, c["band"]["f_ghz"])
        nf = 10 * np.log10(noise.noise_factor(noise.ca_from_params(10 ** (n["nfmin_db"] / 10), n["rn_ohm"],
                                                                   n["gamma_opt"])))
        assert np.allclose(nf, c["band"]["nf_db"], atol=0.01), (name, nf)
        committed = twoport.read_touchstone(ROOT / "lna" / "s2p" / name)
        assert np.allclose(committed["s"], ts["s"], atol=2e-3), name
        assert np.allclose(committed["noise"]["nfmin_db"], n["nfmin_db"], atol=0.02), name


# ------------------------------------------------------------- planted faults
@pytest.mark.parametrize("fault", ["m1_missized", "short", "open"])
def test_lvs_catches(fault, tmp_path):
    t0 = time.time()
    gds = sf.write_layout(SZ, tmp_path / "l", fault=fault)
    r = sf.lvs(gds, SCH, tmp_path / "lvs")
    TIMES.append((f"planted fault {fault}: LVS", time.time() - t0))
    assert r["match"] is False
    if fault == "m1_missized":
        assert any("W=140" in d and "W=144" in d for d in r["details"]), r["details"][:10]


def test_guard_ring_check_catches_deleted_ring(tmp_path):
    gds = sf.write_layout(SZ, tmp_path / "l", fault="no_guard_ring")
    r = layout_checks.guard_ring(gds, "lna", SZ["m1"])
    assert r["pass"] is False and "no closed p+ ring" in r["reason"]


def test_drc_catches_spacing_cut(tmp_path):
    t0 = time.time()
    gds = sf.write_layout(SZ, tmp_path / "l", fault="spacing")
    d = sf.drc(gds, tmp_path / "drc")
    TIMES.append(("planted fault spacing: DRC", time.time() - t0))
    assert d["main"].get("TM1.b", 0) >= 1, d["main"]
    assert d["pass"] is False
