"""The UNMET list (UNMET) is the only place an item of the requirements may be
left unchecked: every item of orla/requirements.yaml is exercised by a test CI runs
(its `covers` marker) or listed there, never both; the list is well formed
and printed by .ci/run; and no test anywhere ends without a verdict."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from orla import unmet
from orla.env import SetupError
import planted

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def covered(tmp_path_factory):
    """{item: [test ids]} of the whole suite, from pytest's own collection."""
    out = tmp_path_factory.mktemp("covers") / "covers.json"
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", f"--covers-out={out}",
                        str(ROOT / "tests")], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return json.loads(out.read_text())


def test_every_required_item_is_exercised_or_unmet(covered):
    listed = {e["id"] for e in unmet.load()}
    missing = unmet.coverage(unmet.required(), covered, listed)["neither"]
    assert not missing, f"neither exercised by a test (covers marker) nor in UNMET: {missing}"


def test_nothing_unmet_is_exercised(covered):
    both = unmet.coverage(unmet.required(), covered, {e["id"] for e in unmet.load()})["both"]
    assert not both, f"exercised by CI but still in UNMET (remove them): {both} -> {[covered[b] for b in both]}"


def test_covers_markers_name_required_items(covered):
    """A covers marker names an item of the requirements (a typo would cover nothing)."""
    unknown = unmet.coverage(unmet.required(), covered, set())["unknown"]
    assert not unknown, unknown


def test_required_items_are_the_requirements(covered):
    req = unmet.required()
    # every spec row at both views (area: post-layout only), every setting at both views
    assert "spec:lna:gain:post_layout" in req and "spec:lna:gain:schematic" in req
    assert "spec:lna:area:post_layout" in req and "spec:lna:area:schematic" not in req
    assert "spec:lna:rollett_k_min:post_layout" in req and "spec:atten:step_error:post_layout" in req
    assert {f"setting:atten:{k}:post_layout" for k in range(4)} <= req
    assert {f"fault:{f}" for f in ("m1_width_halved", "atten_switch_shrunk", "atten_switch_quarter_width",
                                   "guard_ring_deleted", "key_device_missized", "net_shorted", "net_opened",
                                   "spacing_cut", "decap_ground_cut", "metals_without_tc")} <= req
    assert {f"signoff:{b}:{s}" for b in ("lna", "atten", "atten_reg", "rx_in")
            for s in ("drc", "lvs", "extraction", "post_layout")} <= req
    # LNA: 6 rows x 2 views + area x 1 + 3 checks x 2 views; attenuator: 2 rows x 2 views;
    # 4 settings x 2 views; 4 Monte Carlo runs; 10 faults; 4 blocks x 4 sign-off steps
    assert len(req) == (6 * 2 + 1 + 3 * 2) + 2 * 2 + 4 * 2 + 4 + 10 + 4 * 4 == 61


def test_unmet_entries_are_complete(tmp_path):
    entries = unmet.load()
    for e in entries:
        assert all(str(e[f]).strip() for f in unmet.FIELDS), e
    bad = tmp_path / "UNMET"
    bad.write_text("unmet:\n  - id: x\n    block: lna\n    what: y\n    why: ''\n    closes: z\n")
    with pytest.raises(SetupError, match="lacks 'why'"):
        unmet.load(bad)
    bad.write_text("unmet:\n" + "".join(f"  - {{id: x, block: b, what: w, why: y, closes: c}}\n" for _ in range(2)))
    with pytest.raises(SetupError, match="listed twice"):
        unmet.load(bad)


ENTRY = "  - {{id: '{id}', block: b, what: w, why: y, closes: c}}\n"


def _unmet(tmp_path, *ids, raw="") -> Path:
    f = tmp_path / "UNMET"
    f.write_text("unmet:\n" + "".join(ENTRY.format(id=i) for i in ids) + raw)
    return f


@pytest.mark.parametrize("text,why", [
    ("unmet: [a: b\n", "cannot read"),                                   # not YAML
    ("- a\n", "no 'unmet' list"),
    ("unmet: x\n", "'unmet' must be a list"),
    ("unmet:\n  - just a string\n", "entry 0 is not a mapping"),
    ("unmet:\n  - {block: b, what: w, why: y, closes: c}\n", "entry 0 \\(\\?\\) lacks 'id'"),
    ("unmet:\n  - {id: fault:net_opened, block: b, what: w, closes: c}\n", "lacks 'why'"),
    ("unmet:\n  - {id: fault:net_opened, block: b, what: w, why: null, closes: c}\n", "lacks 'why'"),
    ("unmet:\n  - {id: fault:net_opened, block: b, what: w, why: [], closes: c}\n", "lacks 'why'"),
    ("unmet:\n  - {id: 17, block: b, what: w, why: y, closes: c}\n", "id 17 is not a name"),
])
def test_malformed_unmet_is_an_error_naming_it(tmp_path, text, why):
    f = tmp_path / "UNMET"
    f.write_text(text)
    with pytest.raises(SetupError, match=why):
        unmet.load(f)


def test_unmet_ids_are_required_items_or_named_free_items(tmp_path):
    """An id is an item of the requirements, or a figure:/block:/condition:/check:
    id with a name after the prefix; anything else (a typo of an item, an
    unknown prefix) is an error naming the entry."""
    ok = ["fault:net_opened", "spec:lna:gain:post_layout", "figure:lna:p1db", "block:pads", "condition:x",
          "check:y"]
    assert [e["id"] for e in unmet.load(_unmet(tmp_path, *ok))] == ok
    for bad in ("fault:net_open", "spec:lna:gain:layout", "figure:", "gate:x", "mc:lna:post"):
        with pytest.raises(SetupError, match=f"entry 1 id '{bad}' is neither an item of the requirements"):
            unmet.load(_unmet(tmp_path, "fault:net_opened", bad))
    with pytest.raises(SetupError, match="'fault:net_opened' is listed twice"):
        unmet.load(_unmet(tmp_path, "fault:net_opened", "check:y", "fault:net_opened"))
    assert unmet.load(_unmet(tmp_path, "x:1"), items={"x:1"})[0]["id"] == "x:1"       # the items given


def test_missing_requirements_or_spec_file_is_an_error_naming_it(tmp_path):
    with pytest.raises(SetupError, match=r"requirements .*nope\.yaml: cannot read"):
        unmet.required(requirements_path=tmp_path / "nope.yaml")
    b = yaml.safe_load(unmet.REQUIREMENTS_PATH.read_text())
    for key in unmet.REQUIREMENTS_KEYS:
        less = {k: v for k, v in b.items() if k != key}
        f = planted.write_copy(tmp_path / f"requirements_{key}.yaml", yaml.safe_dump(less), f"orla/requirements.yaml without {key}")
        with pytest.raises(SetupError, match=f"no '{key}'"):
            unmet.required(requirements_path=f)
    f = planted.write_copy(tmp_path / "requirements.yaml",
                           yaml.safe_dump({**b, "specs": {**b["specs"], "atten": "atten/nope.yaml"}}),
                           "orla/requirements.yaml naming a spec file that is not there")
    with pytest.raises(SetupError, match=r"spec file of atten .*atten/nope\.yaml: cannot read"):
        unmet.required(requirements_path=f)
    (tmp_path / "lna").mkdir()
    (tmp_path / "lna" / "spec.yaml").write_text("rows: [\n")
    planted.write_copy(f, yaml.safe_dump({**b, "specs": {"lna": "lna/spec.yaml"}}),
                       "orla/requirements.yaml naming an unreadable spec file")
    with pytest.raises(SetupError, match="spec file of lna .*spec.yaml: cannot read"):
        unmet.required(root=tmp_path, requirements_path=f)


def test_coverage_one_item_alone():
    """One item neither exercised nor listed, one both, one covers marker
    of no item: each alone breaks the rule and is named; the rest holds."""
    items = {"fault:a", "fault:b", "spec:lna:gain:schematic"}
    covered = {"fault:a": ["t::a"], "spec:lna:gain:schematic": ["t::g"]}
    assert unmet.coverage(items, covered, {"fault:b"}) == {"neither": [], "both": [], "unknown": []}
    assert unmet.coverage(items, covered, set())["neither"] == ["fault:b"]
    r = unmet.coverage(items, covered, {"fault:b", "fault:a"})
    assert r == {"neither": [], "both": ["fault:a"], "unknown": []}
    r = unmet.coverage(items, {**covered, "fault:c": ["t::c"]}, {"fault:b"})
    assert r == {"neither": [], "both": [], "unknown": ["fault:c"]}


def test_printed_list_of_a_broken_entry_is_an_error():
    with pytest.raises(SetupError, match=r"UNMET entry 1 \(x\) lacks \['why'\]"):
        unmet.text([{f: "a" for f in unmet.FIELDS}, {"id": "x", "block": "b", "what": "w", "closes": "c"}])


def test_printed_list(tmp_path):
    assert unmet.text([]) == "UNMET: none"
    t = unmet.text(unmet.load())
    assert t.startswith(f"UNMET: {len(unmet.load())} item")
    assert unmet.UNMET_PATH == ROOT / "UNMET" and unmet.UNMET_PATH.is_file()   # the list at the root
    ci = (ROOT / ".ci" / "run").read_text()
    assert "orla.unmet" in ci                         # .ci/run prints it on every run


def test_no_test_is_left_without_a_verdict():
    """No pytest marker or call that ends a test without a verdict, in any
    test file (the plugin also fails a session that has such an outcome)."""
    words = ["sk" + "ip", "xf" + "ail"]
    hits = []
    for f in sorted((ROOT / "tests").rglob("*.py")):
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if any(w in line.lower() for w in words):
                hits.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()}")
    assert not hits, hits


def test_plugin_fails_a_session_with_an_unfinished_test(tmp_path):
    t = tmp_path / "test_x.py"
    t.write_text("import pytest\n\ndef test_a():\n    pytest." + "sk" + "ip('no tool')\n\ndef test_b():\n    pass\n")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "orla.ci_plugin", str(t)], cwd=tmp_path,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert p.returncode == 1, p.stdout
    assert "did not run to a verdict" in p.stdout and "test_x.py::test_a" in p.stdout
