"""Every fast view held against its reference, where it is used.

* the fast runner's netlists against kpex's own, run for run (orla/pex.py
  reference_diff): the comparison the LNA's sign-off and rx_in's flow make
  in the main job, and how rx_in's verdict takes it;
* rx_in's rest reduced by the conditions file's extraction.rest_reduction
  (rx/postlayout.py extract_rest, its netlist's first line);
* the LNA's reduced view against its unreduced one on a Monte Carlo sample
  (lna/signoff_flow.py judge_reduction);
* a reduction with tau 100 x the file's, made here on a copy of the CI
  sign-off's unreduced view and run through the real benches at tt: the
  comparison refuses it."""
import copy
import json
from pathlib import Path

import pytest

import planted
from lna import signoff_flow as sf
from orla import conditions, conformance, pex, reduce
from orla.signoff import SignoffError
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna/sizes.json").read_text())
ATT_SZ = json.loads((ROOT / "atten/sizes.json").read_text())
NET = """* kpex netlist
***     Date: {date}
.SUBCKT top D G S B
Rext1 D D.1 1.5
Cext1 D.1 S 2e-15
X1 D.1 G S B sg13_lv_nmos w=2e-06 l=1.3e-07
.ENDS top
"""


# ------------------------------------------------------------------ the fast runner against kpex's own
def _files(tmp_path, name, **texts):
    out = {}
    for run, text in texts.items():
        p = tmp_path / name / f"{run}.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        out[run] = p
    return out


def test_reference_diff_is_empty_only_for_the_same_runs(tmp_path):
    """The same netlists but for kpex's date line, run for run: no
    difference.  One value changed in one run: named by that run.  A run in
    one extraction and not the other, no run at all, a file missing or
    empty: a difference, never the same."""
    a = NET.format(date="Mon Jan 1")
    b = NET.format(date="Tue Jan 2")
    view = _files(tmp_path, "view", R=a, CC=a)
    ref = _files(tmp_path, "ref", R=b, CC=b)
    assert pex.reference_diff(view, ref) == []
    bad = _files(tmp_path, "bad", R=b, CC=b.replace("2e-15", "2.1e-15"))
    d = pex.reference_diff(view, bad)
    assert len(d) == 1 and d[0].startswith("CC: line ") and "2.1e-15" in d[0]
    assert pex.reference_diff(view, {"R": ref["R"]}) == ["CC: a run of the view alone"]
    assert pex.reference_diff({"R": view["R"]}, ref) == ["CC: a run of the reference alone"]
    assert pex.reference_diff({}, ref) == ["no kpex run in the view"]
    assert pex.reference_diff(view, {}) == ["no kpex run in the reference"]
    assert pex.reference_diff(view, {**ref, "CC": tmp_path / "missing.spice"})[0].startswith("CC: not read")
    empty = _files(tmp_path, "empty", R="", CC=b)
    assert pex.reference_diff(view, empty) == ["R: empty netlist (second)"]


def _post(same=True, check=True):
    r = {"bench": {"check": {"pass": check}, "cascade": {"pass": True}}, "estimate": {"pass": True}}
    if same is not None:
        r["pex_reference"] = {"same": same, "diff": [] if same else ["R: line 9"]}
    return r


def test_rx_verdict_takes_the_reference_extraction():
    """rx_in's post-layout verdict (rx/flow.py post_verdict): where the rest
    was extracted again by the reference runner (the main job), a
    difference fails it, and so does the record missing or without its
    verdict; CI (no reference) is judged on its checks alone."""
    from rx import flow
    assert flow.post_verdict(_post(), True) and flow.post_verdict(_post(None), False)
    assert not flow.post_verdict(_post(False), True)
    assert not flow.post_verdict(_post(None), True)
    for garbled in ({}, {"same": None}, {"same": "yes"}, {"same": 1}, None):
        r = _post()
        r["pex_reference"] = garbled
        assert not flow.post_verdict(r, True), garbled
    assert not flow.post_verdict(_post(check=False), True)


def test_rx_reference_record_names_each_run(tmp_path):
    """The rest's record (rx/flow.py reference_record): the same netlists
    give same True; a changed R run gives same False and names it."""
    from rx import flow
    a, b = NET.format(date="1"), NET.format(date="2")
    ex = {"raw": _files(tmp_path, "view", R=a, CC=a), "runner": "fast", "kpex_s": {"R": 1.0, "CC": 1.0}}
    ref = {"files": _files(tmp_path, "ref", R=b, CC=b), "seconds": {"R": 2.0, "CC": 2.0}}
    rec = flow.reference_record(ex, ref, "kpex", "merged")
    assert rec["same"] is True and rec["diff"] == [] and rec["runs"] == ["CC", "R"]
    ref["files"] = _files(tmp_path, "ref2", R=b.replace("1.5", "1.6"), CC=b)
    rec = flow.reference_record(ex, ref, "kpex", "merged")
    assert rec["same"] is False and rec["diff"][0].startswith("R: line ")


# ------------------------------------------------------------------ rx_in's rest reduced by the file's numbers
REST_TEXT = """.SUBCKT rx_rest {ports}
R1 lna_out n1 1.0
R2 n1 n2 2.0
R3 n2 RFOUT 3.0
C1 n2 VSS 1e-15
.ENDS rx_rest
"""


def test_the_rest_is_reduced_by_the_conditions_file(tmp_path, monkeypatch):
    """extract_rest (rx/postlayout.py) reduces the rest by
    extraction.rest_reduction: its netlist's first line states the file's
    tau and max degree (orla/conformance.py holds it against the file),
    and another file's numbers are followed (not a value of the code's)."""
    from rx import postlayout, schematic
    text = REST_TEXT.format(ports=" ".join(schematic.REST_PORTS))
    files = {"R": tmp_path / "r.spice", "CC": tmp_path / "c.spice"}
    files["CC"].write_text(text)
    monkeypatch.setattr(postlayout, "extract_view", lambda *a, **k: {
        "text": text, "ports": list(schematic.REST_PORTS), "raw": {"CC": text}, "files": files,
        "seconds": {"R": 0.0, "CC": 0.0}})
    ex = postlayout.extract_rest(SZ, ATT_SZ, None, tmp_path / "pex", None, files=(tmp_path / "x.gds", None))
    first = Path(ex["netlist"]).read_text().splitlines()[0]
    assert reduce.stated(first) == conditions.rest_reduction()
    assert conformance.check_reduced_head(first, "rx_rest") == []
    assert ex["reduction"]["eliminated"] == 1                  # n1: resistors alone; n2 carries C1
    # the file's numbers, whatever they are
    monkeypatch.setattr(conditions, "rest_reduction", lambda doc=None: {"tau_s": 0.0, "max_degree": 1})
    ex = postlayout.extract_rest(SZ, ATT_SZ, None, tmp_path / "pex2", None, files=(tmp_path / "x.gds", None))
    first = Path(ex["netlist"]).read_text().splitlines()[0]
    assert reduce.stated(first) == {"tau_s": 0.0, "max_degree": 1}
    assert ex["reduction"]["eliminated"] == 0                  # n1 has two resistors, more than 1
    assert any("max degree 1" in e for e in conformance.check_reduced_head(first, "rx_rest"))


# ------------------------------------------------------------------ a Monte Carlo sample on both views
def _view(name):
    from test_inputs_postlayout import view
    return view(name)


def test_reduction_judges_the_monte_carlo_sample():
    """judge_reduction with a Monte Carlo sample: the same sample on both
    views passes; one band point of its gain 0.101 dB off (gate
    pex_merged_transmission_db 0.1 dB) fails the sample and the whole
    comparison, 0.099 dB passes; a sample missing in either view is an
    error naming it, and so is a comparison without a seed."""
    from test_inputs_postlayout import moved
    key = sf.mc_key("tt", 1000)
    tt = [conditions.named("tt")]
    base = {("reduced", "tt"): _view("tt"), ("full", "tt"): _view("tt"),
            ("reduced", key): _view(key), ("full", key): _view(key)}
    mc = {"condition": "tt", "seeds": [1000]}
    j = sf.judge_reduction(base, tt, False, {}, mc)
    assert j["pass"] and j["mc"]["pass"] and list(j["mc"]["samples"]) == [1000]
    for d, ok in ((0.099, True), (0.101, False)):
        r = {**base, ("reduced", key): moved(base[("reduced", key)], "s21", 1, d)}
        j = sf.judge_reduction(r, tt, False, {}, mc)
        assert j["pass"] is ok and j["mc"]["samples"][1000]["pass"] is ok and j["conditions"]["tt"]["pass"]
    for gone in ("reduced", "full"):
        r = {k: v for k, v in base.items() if k != (gone, key)}
        with pytest.raises(SignoffError, match=f"no result of the {gone} view"):
            sf.judge_reduction(r, tt, False, {}, mc)
    with pytest.raises(SignoffError, match="without a seed"):
        sf.judge_reduction(base, tt, False, {}, {"condition": "tt", "seeds": []})


# ------------------------------------------------------------------ a reduction 100 x too coarse
PLANT_FACTOR = 100


@pytest.fixture(scope="module")
def planted_reduction(lna_signoff, tmp_path_factory):
    """The CI sign-off's unreduced LNA view reduced with tau 100 x the
    conditions file's, in a marked copy (a deliberate test bug), run through
    the benches at tt as reduction_compare runs the reduced view; with the
    sign-off's own results of both views at tt (its reduction/runs.json)."""
    import resource
    import time
    r = lna_signoff["r"]
    wd = tmp_path_factory.mktemp("planted_reduction")
    red = conditions.pex_reduction()
    tau = PLANT_FACTOR * red["tau_s"]
    # the unreduced view as the extraction wrote it (its metals plain, orla/metals.py plain_text), reduced,
    # and written as the benches run a view (orla/metals.py view)
    from orla import metals
    full = metals.plain_text(Path(r["pex"]["netlist_full"]).read_text(), "lna_core")[0]
    text, stats = reduce.ticer(full, "lna_core", tau, red["max_degree"])
    text = metals.view(text, "lna_core")
    view = planted.write_copy(wd / "pex" / "lna_postlayout.spice", text,
                              f"the LNA's view reduced with TICER tau {tau:g} s, {PLANT_FACTOR} x the conditions "
                              f"file's {red['tau_s']:g} s")
    runs = json.loads((lna_signoff["dir"] / "reduction" / "runs.json").read_text())["runs"]
    got = {(x["view"], x["name"]): x["result"] for x in runs}
    ops = (r["pex"]["m1_finger"], r["pex"]["m2_finger"])
    tt = conditions.named("tt")
    c0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    bench = sf.reduction_bench(SZ, wd / "bench", tt, view, ops, False)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    TIMES.append(("planted reduction (tau x100): benches at tt", time.time() - t0))
    TIMES.append(("planted reduction (tau x100): benches at tt (CPU-s)",
                  c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime))
    return {"view": view, "tau": tau, "stats": stats, "bench": bench, "tt": tt, "wd": wd,
            "full": got[("full", "tt")], "reduced": got[("reduced", "tt")], "signed": r["reduction_compare"]}


def test_a_reduction_100x_too_coarse_fails_the_comparison(planted_reduction):
    """The planted view (tau 100 x the file's) against the sign-off's
    unreduced view at tt, judged as the sign-off judges (judge_reduction,
    gates pex_merged_*): it fails; the sign-off's own reduced view against
    the same unreduced results passes (the failure is the reduction's)."""
    p = planted_reduction
    tt = [p["tt"]]
    assert p["stats"]["after"]["nodes"] < p["signed"]["reduction"]["after"]["nodes"]     # it did reduce more
    bad = sf.judge_reduction({("reduced", "tt"): p["bench"], ("full", "tt"): p["full"]}, tt, False, p["stats"])
    print(sf.reduction_table(bad))
    assert bad["pass"] is False
    assert [x["figure"] for x in bad["conditions"]["tt"]["rows"] if not x["pass"]]
    good = sf.judge_reduction({("reduced", "tt"): p["reduced"], ("full", "tt"): p["full"]}, tt, False,
                              p["signed"]["reduction"])
    assert good["pass"] is True


def test_the_planted_view_says_what_it_is(planted_reduction):
    """The copy's first line marks it as a deliberate test bug, so it
    states no reduction of its own (orla/reduce.py stated reads the first
    line): the reduction it carries is the line after the mark, tau 100 x
    the file's; the conformance check refuses the copy as a benches' view
    both ways (its first line, and the reduction under it)."""
    p = planted_reduction
    text = p["view"].read_text()
    first, rest = text.split("\n", 1)
    assert "deliberate test bug" in first.lower()
    assert reduce.stated(text) is None
    assert reduce.stated(rest) == {"tau_s": pytest.approx(p["tau"], rel=1e-6),
                                   "max_degree": conditions.pex_reduction()["max_degree"]}
    r = conformance.check_tree(p["view"].parents[1] / "pex")
    assert any("not a reduced netlist" in e for e in r["errors"]), r["errors"]
    errs = conformance.check_reduced_head(rest.split("\n", 1)[0], "lna_core")
    assert any(f"TICER tau {p['tau']:g} s" in e for e in errs), errs


def test_a_monte_carlo_samples_reference_op_is_not_written_inside_the_sample(tmp_path, monkeypatch):
    """The extracted view's sample checks its op against the schematic
    view's op at the same condition, which the first caller in a process
    runs and writes: that deck goes beside the samples, in a folder named
    for the condition, never inside an s<seed> folder (where the
    conformance check would hold a nominal deck to the seed and the
    mismatch sections; seen when the reduction comparison's sample ran
    before every other post-layout bench)."""
    from lna import bench, benches
    seen = {}
    monkeypatch.setattr(benches.ngspice, "run", lambda deck, wd, name: Path(wd))
    monkeypatch.setattr(bench, "op_check", lambda raw, sz, wd, *a, **k: seen.setdefault("wd", Path(wd)))
    monkeypatch.setattr(benches, "_mc_figures", lambda *a, **k: {})
    root = tmp_path / "reduction" / "reduced" / "mc" / "tt"
    benches.mc_sample_sp(SZ, root, 1000, tmp_path / "view.spice", (1, 1))
    assert seen["wd"] == root / "tt"
    assert not any(conformance._SEED_DIR.match(p) for p in seen["wd"].relative_to(tmp_path).parts)
