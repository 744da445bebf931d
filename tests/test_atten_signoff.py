"""Sign-off of the attenuator layout (issue 5): atten/layout.py generated
from atten/sizes.json is clean under the kit's full DRC deck (Slt.i slit
rules included), matches the xschem LVS netlist of atten/xschem/atten.sch,
every switch PCell has the sized ng/W/L; and planted faults (a mis-sized
bypass switch, a mis-sized bridge resistor) are caught by LVS."""
import json
import time
from pathlib import Path

import pytest

from atten import schematic, signoff as so
import planted
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "atten/sizes.json").read_text())
SCH = ROOT / "atten/xschem/atten.sch"


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    out = tmp_path_factory.mktemp("atten_signoff")
    t0 = time.time()
    r = so.run(SZ, SCH, out)
    for k, v in r["timing_s"].items():
        TIMES.append((f"atten sign-off: {k}", v))
    TIMES.append(("atten sign-off: total", time.time() - t0))
    print(so.summary(r))
    return {"r": r, "out": out}


@pytest.mark.covers("signoff:atten:drc")
def test_drc_full_deck_clean(signoff):
    d = signoff["r"]["drc"]
    assert d["main"] == {} and d["slit"] == {}, (d["main"], d["slit"])
    assert d["errors_total"] == 0 and d["pass"]


@pytest.mark.covers("signoff:atten:lvs")
def test_lvs_matches(signoff):
    lv = signoff["r"]["lvs"]
    assert lv["match"] and lv["top_match"] and lv["instance"]["match"], lv["details"][:20]
    assert lv["instance"]["ports"] == schematic.SUBCKT_PINS
    text = Path(lv["extracted"]).read_text()
    assert text.count("sg13_lv_nmos") == 4 and text.count(" rppd ") == 8 and text.count(" rhigh ") == 5


def test_switch_sizes_and_outputs(signoff):
    r, out = signoff["r"], signoff["out"]
    assert r["devices"]["pass"], r["devices"]
    assert r["sizes_check"]["pass"] and r["sizes_check"]["rows"], r["sizes_check"]["failing"]
    assert 0 < r["area"]["mm2"] < 0.02
    assert (out / "layout.png").stat().st_size > 10000
    assert json.loads((out / "signoff.json").read_text())["pass"] is True


def _expected(fault):
    """(layout, schematic) size strings LVS must name, from the sizes."""
    if fault == "mser12_missized":                # bypass switch two fingers short
        m = SZ["sections"]["a12"]["m_ser"]
        return f"W={m['w_um'] - 2 * m['w_um'] / m['ng']:g}", f"W={m['w_um']:g}"
    w = SZ["sections"]["a6"]["r1"]["w_um"]         # bridge resistor 0.5 um narrow
    return f"w={w - 0.5:g}", f"w={w:g}"


@pytest.mark.parametrize("fault", ["mser12_missized", "r1_6_missized"])
def test_lvs_catches(fault, tmp_path):
    layout_dev, sch_dev = _expected(fault)
    t0 = time.time()
    gds = planted.layout(f"atten_{fault}", tmp_path, "atten.layout", "--sizes", str(ROOT / "atten/sizes.json"))
    r = so.lvs(gds, SCH, tmp_path / "lvs")
    TIMES.append((f"atten planted fault {fault}: LVS", time.time() - t0))
    assert r["match"] is False
    assert any(layout_dev in d and sch_dev in d for d in r["details"]), r["details"][:10]
