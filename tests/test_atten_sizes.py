"""The attenuator's sizes file held against the sizing's own equations
(atten/sizing.check_sizes): a device changed in the sizes file alone, with
schematic and layout regenerated from it, passes LVS; this check fails it.
Every copy of the sizes made here carries the key that says it is a
deliberate test bug (as tests/planted.py's sizes copies do)."""
import copy
import json
import math
from pathlib import Path

import pytest

from atten import sizing
from orla.signoff import SignoffError

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "atten" / "sizes.json").read_text())


def _planted(what: str, edit) -> dict:
    """A copy of the committed sizes, marked, with `edit(copy)` applied."""
    bad = copy.deepcopy(SZ)
    edit(bad)
    return {"deliberate_test_bug": what, **bad}


def _set(path: str, f):
    """An edit that replaces the value at dotted `path` by f(value)."""
    *head, last = path.split(".")

    def edit(d):
        for k in head:
            d = d[k]
        d[last] = f(d[last])
    return edit


def test_committed_sizes_are_the_equations():
    r = sizing.check_sizes(SZ)
    assert r["pass"], r["failing"]
    # every resistor (4 per section + gate + bleed) and switch of the file is judged
    assert len({x["device"] for x in r["rows"]}) == 2 * (4 + 2 + 1) + 2


@pytest.mark.parametrize("path,named", [
    ("sections.a12.r0a.w_um", "sections.a12.r0a.w_um"),     # R0a12 at twice its width: 50 -> 25 ohm
    ("r_bleed.w_um", "r_bleed.w_um"),                       # the bleed resistor at twice its width
    ("sections.a6.m_sh.w_um", "sections.a6.m_sh.finger w_um"),   # the 6 dB shunt switch at twice its width
])
def test_a_device_at_twice_its_width_in_the_file_alone_fails(path, named):
    """The devices a random draw on the sizes file doubled without any
    other check failing (the 12 dB arm resistor moved the 18 dB step by
    -0.19 dB, inside its limit)."""
    r = sizing.check_sizes(_planted(f"{path} x 2", _set(path, lambda v: 2 * v)))
    assert not r["pass"] and named in r["failing"], r["failing"]


# each term alone: just past its tolerance fails, just inside passes
TERMS = [
    ("sections.a6.r1.w_um", "sections.a6.r1.w_um", sizing.GEOMETRY_TOL_UM, False),
    ("sections.a12.r2.l_um", "sections.a12.r2.l_um", sizing.GEOMETRY_TOL_UM, False),
    ("sections.a6.r0b.r_ohm", "sections.a6.r0b.r_ohm", sizing.VALUE_TOL_REL, True),
    ("sections.a12.m_ser.l_um", "sections.a12.m_ser.l_um", sizing.GEOMETRY_TOL_UM, False),
    ("sections.a12.ron_sh_ohm", "sections.a12.ron_sh_ohm", sizing.VALUE_TOL_REL, True),
    ("r_gate.l_um", "r_gate.l_um", sizing.GEOMETRY_TOL_UM, False),
    ("r_gate.r_ohm", "r_gate.r_ohm", sizing.VALUE_TOL_REL, True),
]


def _consistent_value(path: str):
    """After a resistor's w or l moved: its r_ohm recomputed from the new
    geometry (so that the geometry is the one term that moved)."""
    from atten.schematic import rhigh_ohm, rppd_ohm
    *head, last = path.split(".")

    def fix(d):
        for k in head:
            d = d[k]
        if last in ("w_um", "l_um") and "r_ohm" in d:
            d["r_ohm"] = (rhigh_ohm if head[0] in ("r_gate", "r_bleed") else rppd_ohm)(d["w_um"], d["l_um"])
    return fix


@pytest.mark.parametrize("path,named,tol,rel", TERMS)
@pytest.mark.parametrize("over,fails", [(2.0, True), (0.5, False)])
def test_one_term_alone_past_its_tolerance(path, named, tol, rel, over, fails):
    step = lambda v: v + over * tol * (abs(v) if rel else 1.0)

    def edit(d):
        _set(path, step)(d)
        _consistent_value(path)(d)
    r = sizing.check_sizes(_planted(f"{path} moved by {over} x its tolerance", edit))
    assert r["pass"] is not fails
    assert (named in r["failing"]) is fails and len(r["failing"]) == int(fails), r["failing"]


def test_finger_width_just_past_and_just_inside():
    """A switch whose width moves without its finger count: finger width
    off by twice / half the tolerance."""
    for over, fails in ((2.0, True), (0.5, False)):
        m = SZ["sections"]["a6"]["m_ser"]
        dw = over * sizing.GEOMETRY_TOL_UM * m["ng"]

        def edit(d):
            d["sections"]["a6"]["m_ser"]["w_um"] += dw
            d["sections"]["a6"]["ron_ser_ohm"] = d["switch_char"]["ron_ohm_um"] / d["sections"]["a6"]["m_ser"]["w_um"]
        r = sizing.check_sizes(_planted(f"a6 bypass switch width + {dw} um", edit))
        assert r["failing"] == (["sections.a6.m_ser.finger w_um"] if fails else []), (over, r["failing"])


@pytest.mark.parametrize("edit,match", [
    (lambda d: d.pop("sections"), "no sections"),
    (lambda d: d["sections"].clear(), "no section"),
    (lambda d: d["sections"]["a6"].pop("r2"), r"no sections\.a6\.r2"),
    (lambda d: d["sections"]["a12"].pop("m_sh"), r"no sections\.a12\.m_sh"),
    (lambda d: d.pop("r_bleed"), "no r_bleed"),
    (lambda d: d.pop("switch_char"), "no switch_char"),
    (lambda d: d["sections"]["a6"]["r1"].update(w_um=math.nan), r"sections\.a6\.r1\.w_um is nan"),
    (lambda d: d["sections"]["a12"]["m_ser"].update(ng="71"), r"m_ser\.ng is '71'"),
    (lambda d: d["r_gate"].update(r_ohm=None), r"r_gate\.r_ohm is None"),
])
def test_a_sizes_file_without_a_part_or_with_a_garbled_value_is_an_error(edit, match):
    with pytest.raises(SignoffError, match=match):
        sizing.check_sizes(_planted("a part removed or garbled", edit))
