"""The one conditions file (orla/conditions.yaml): what it holds, that a
malformed one is refused, that no module restates its values, that the
conformance check (orla/conformance.py) passes good decks and fails each
planted one (tests/cases/conformance/), and that CI's subset holds every
row's worst condition of the main job (the committed results)."""
import json
import shutil
import re
import subprocess
from pathlib import Path

import pytest
import yaml

from orla import conditions, conformance, ngspice, unmet
from orla.env import SetupError
import planted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "conformance"


def test_the_file_holds_the_condition_space():
    d = conditions.load()
    assert conditions.band_hz() == (5.15e9, 5.35e9) and conditions.f0_hz() == 5.25e9
    assert conditions.supplies() == [1.14, 1.2, 1.26] and conditions.vdd_nominal() == 1.2
    assert conditions.temperatures() == [-40.0, 27.0, 85.0] and conditions.temp_nominal() == 27.0
    sp = conditions.space()
    assert len(sp) == 5 * 3 * 3 * 3 * 3 == len({c["name"] for c in sp})
    assert [c["name"] for c in sp[:3]] == ["tt", "ff", "ss"] == conditions.named_spec_corners()
    assert d["crossing"]["rule"] == "full" and "separate process" in d["crossing"]["reason"]
    for c in sp:                                       # names and conditions are one-to-one
        assert conditions.parse_name(c["name"]) == c
    crossed = [c for c in sp if c["cap"] != c["res"]]
    assert len(crossed) == 5 * 6 * 9                   # the crossed cap/res pairs are in the space
    assert conditions.seeds("lna", "ci") == conditions.seeds("lna", "main")[:conditions.mc("lna", "ci")[1]]
    assert conditions.mc("lna", "main")[0] == conditions.mc("chain", "main")[0]     # one seed base


def test_corner_keys_give_the_kit_sections():
    assert ngspice.models("ff_bcs_wcs").split() == [".lib", "cornerMOSlv.lib", "mos_ff", ".lib", "cornerCAP.lib",
                                                    "cap_bcs", ".lib", "cornerRES.lib", "res_wcs", ".temp", "27.0"]
    assert ngspice.models("tt", temp_c=-40).splitlines()[-1] == ".temp -40.0"
    assert "mos_ss_mismatch" in ngspice.models("ss", mismatch=True)
    assert "cap_wcs_mismatch" in ngspice.models("ss", mismatch=True)
    for bad in ("xx", "ff_bcs", "ff_bcs_xyz", "nokit"):
        with pytest.raises(ngspice.SimulationError, match="unknown corner"):
            ngspice.models(bad)
    for bad in ("ff_bcs_wcs_+30C_1.14V", "ff_bcs_wcs_-40C_1.10V", "tt_typ_typ_+27C_1.20V", "ff"[:1]):
        with pytest.raises(SetupError):
            conditions.parse_name(bad)


def _mutated(tmp_path, fn) -> Path:
    d = yaml.safe_load(conditions.PATH.read_text())
    fn(d)
    return planted.write_copy(tmp_path / "conditions.yaml", yaml.safe_dump(d),
                              "orla/conditions.yaml with one entry made wrong")


@pytest.mark.parametrize("what,fn,match", [
    ("band reversed", lambda d: d.update(band_ghz=[5.35, 5.15]), "band_ghz"),
    ("f0 outside", lambda d: d.update(f0_ghz=6.0), "f0_ghz"),
    ("no tolerance", lambda d: d["supply"].pop("tolerance"), "supply"),
    ("nominal T not listed", lambda d: d.update(nominal_temperature_c=25), "nominal_temperature_c"),
    ("unknown MOS corner", lambda d: d.update(mos_corners=["tt", "nokit"]), "mos_corners"),
    ("crossing without reason", lambda d: d["crossing"].update(reason=""), "crossing"),
    ("crossing narrowed", lambda d: d["crossing"].update(rule="aligned"), "crossing"),
    ("CI repeats more than main", lambda d: d["monte_carlo"]["lna"].update(ci=600), "ci exceeds main"),
    ("bad CI condition", lambda d: d["ci_conditions"].update(lna=["ff_bcs_wcs_+30C_1.14V"]), "ci_conditions"),
    ("extraction stack", lambda d: d["extraction"].update(stack="cbest"), "extraction"),
    # the reference extraction: every kpex run of both signed-off views, another runner, the main job
    ("reference without the rest", lambda d: d["extraction"]["reference"].update(runs={"lna": ["RC"]}),
     "extraction.reference.runs"),
    ("reference of the rest's R only", lambda d: d["extraction"]["reference"]["runs"].update(rest=["R"]),
     "extraction.reference.runs"),
    ("reference of the LNA's merged runs",
     lambda d: d["extraction"]["reference"]["runs"].update(lna=["R", "CC"]), "extraction.reference.runs"),
    ("reference runner the view's", lambda d: d["extraction"]["reference"].update(runner="fast"),
     "extraction.reference"),
    ("reference in CI", lambda d: d["extraction"]["reference"].update(job="ci"), "extraction.reference"),
    ("reference as before (LNA only)",
     lambda d: d["extraction"].update(reference={"block": "lna", "job": "main", "runner": "kpex"}),
     "extraction.reference.runs"),
    # the reductions: the LNA's 0 < tau_ps < 10, the rest's tau_ps 0 only
    ("LNA tau 0", lambda d: d["extraction"]["reduction"].update(tau_ps=0), "extraction.reduction"),
    ("LNA tau 10 ps", lambda d: d["extraction"]["reduction"].update(tau_ps=10), "extraction.reduction"),
    ("LNA tau a word", lambda d: d["extraction"]["reduction"].update(tau_ps="0.1"), "extraction.reduction"),
    ("rest tau just above 0", lambda d: d["extraction"]["rest_reduction"].update(tau_ps=1e-6),
     "extraction.rest_reduction"),
    ("rest tau the LNA's", lambda d: d["extraction"]["rest_reduction"].update(tau_ps=0.1),
     "extraction.rest_reduction"),
    ("rest degree 0", lambda d: d["extraction"]["rest_reduction"].update(max_degree=0), "extraction.rest_reduction"),
    ("rest method", lambda d: d["extraction"]["rest_reduction"].update(method="prima"), "extraction.rest_reduction"),
    ("no rest reduction", lambda d: d["extraction"].pop("rest_reduction"), "extraction.rest_reduction"),
    # where the reduced view is compared: main at tt and both MOS extremes, CI part of main, 1..signoff_ci samples
    ("main without the fast extreme", lambda d: d["extraction"]["reduction_check"]["main"].remove(
        "ff_bcs_bcs_-40C_1.26V"), "reduction_check.main must hold tt and both MOS extremes"),
    ("main without the slow extreme", lambda d: d["extraction"]["reduction_check"]["main"].remove(
        "ss_wcs_wcs_+85C_1.14V"), "reduction_check.main must hold tt and both MOS extremes"),
    ("main without tt", lambda d: d["extraction"]["reduction_check"]["main"].remove("tt"),
     "reduction_check.main must hold tt"),
    ("CI beyond main", lambda d: d["extraction"]["reduction_check"]["ci"].append("fs"),
     "reduction_check.ci must hold every corner of the specification"),
    ("CI without tt", lambda d: d["extraction"]["reduction_check"]["ci"].remove("tt"),
     "reduction_check.ci must hold every corner of the specification"),
    ("CI without ff", lambda d: d["extraction"]["reduction_check"]["ci"].remove("ff"),
     "reduction_check.ci must hold every corner of the specification"),
    ("CI without ss", lambda d: d["extraction"]["reduction_check"]["ci"].remove("ss"),
     "reduction_check.ci must hold every corner of the specification"),
    ("a condition off the file", lambda d: d["extraction"]["reduction_check"]["main"].append(
        "ff_bcs_bcs_-55C_1.26V"), "reduction_check.main"),
    ("a condition twice", lambda d: d["extraction"]["reduction_check"]["main"].append("tt"),
     "reduction_check.main must list distinct"),
    ("no Monte Carlo sample", lambda d: d["extraction"]["reduction_check"]["mc"].update(samples=0),
     "reduction_check.mc"),
    ("more samples than the sign-off's CI count", lambda d: d["extraction"]["reduction_check"]["mc"].update(
        samples=d["monte_carlo"]["lna"]["signoff_ci"] + 1), "reduction_check.mc"),
    ("Monte Carlo off the file", lambda d: d["extraction"]["reduction_check"]["mc"].update(condition="xx"),
     "reduction_check.mc"),
    ("no reduction check", lambda d: d["extraction"].pop("reduction_check"), "extraction.reduction_check"),
    ("setup + hold > period", lambda d: d["serial_interface"].update(data_setup_ns=8.0), "serial_interface"),
])
def test_a_malformed_file_is_refused(tmp_path, what, fn, match):
    with pytest.raises(SetupError, match=match):
        conditions.load(_mutated(tmp_path, fn))


def test_the_edges_of_the_extraction_section_just_inside_pass(tmp_path):
    """Each bound refused above, just inside: the LNA's tau just above 0 and
    just below 10 ps, the rest's tau 0 written as a float, the Monte Carlo
    comparison at 1 sample and at the sign-off's CI count, CI's
    comparison at every main-job condition."""
    def rd(**kw):
        return lambda d: d["extraction"]["reduction"].update(**kw)
    for fn in (rd(tau_ps=1e-6), rd(tau_ps=9.999),
               lambda d: d["extraction"]["rest_reduction"].update(tau_ps=0.0),
               lambda d: d["extraction"]["reduction_check"]["mc"].update(samples=1),
               lambda d: d["extraction"]["reduction_check"]["mc"].update(
                   samples=d["monte_carlo"]["lna"]["signoff_ci"]),
               lambda d: d["extraction"]["reduction_check"].update(
                   ci=list(d["extraction"]["reduction_check"]["main"]))):
        conditions.load(_mutated(tmp_path, fn))


def test_the_extraction_section_reads():
    """The references, the reductions and where the reduced view is
    compared, as the flows read them."""
    assert conditions.pex_reference() == {"job": "main", "runner": "kpex", "runs": {"lna": ["RC"], "rest": ["R", "CC"]}}
    assert conditions.rest_reduction() == {"tau_s": 0.0, "max_degree": 5}
    slow, fast = conditions.mos_extremes()
    assert (slow["mos"], slow["cap"], slow["res"], slow["temp_c"], slow["vdd"]) == \
        ("ss", "wcs", "wcs", max(conditions.temperatures()), min(conditions.supplies()))
    assert (fast["mos"], fast["cap"], fast["res"], fast["temp_c"], fast["vdd"]) == \
        ("ff", "bcs", "bcs", min(conditions.temperatures()), max(conditions.supplies()))
    main, ci = conditions.reduction_check("main"), conditions.reduction_check("ci")
    assert [c["name"] for c in main["conditions"]] == ["tt", "ff", "ss", slow["name"], fast["name"]]
    assert [c["name"] for c in ci["conditions"]] == ["tt", "ff", "ss"] == conditions.named_spec_corners()
    assert main["mc"] == ci["mc"] and main["mc"]["seeds"] == conditions.seeds("lna", "signoff_ci")[:1]
    with pytest.raises(SetupError):
        conditions.reduction_check("primary")


MAIN_JOB_VIEWS = "check:pex:main_job_views_against_reference"


def test_the_committed_reduction_comparison_ran_where_the_file_says():
    """The main job's committed reduction comparison (lna/datasheet_results.json,
    from the sign-off's record) ran at the conditions and Monte Carlo seeds
    the conditions file names for the main job (orla/conformance.py
    check_reduction_compare), and passed or missed only where UNMET lists
    it (check:pex:reduced_view_at_every_corner quotes each miss); the
    committed rx_in record holds the main job's second extraction of the
    rest by the reference runner, the same netlists run for run.  While
    UNMET lists the main job's comparisons as not run, the committed record
    must still fail the check (a known miss with its cause written; an
    unexpected pass fails), and the entry quotes what the record lacks."""
    from test_signoff_lna import assert_reduction_agrees_or_listed
    pl = json.loads((ROOT / "lna/datasheet_results.json").read_text())["post_layout"]
    errors = conformance.check_reduction_compare(pl["reduction_compare"], "main")
    e = {x["id"]: x for x in unmet.load()}.get(MAIN_JOB_VIEWS)
    if e is not None:
        assert errors, f"the committed comparison now passes the check: {MAIN_JOB_VIEWS} leaves UNMET"
        assert "records no conditions" in " ".join(e["why"].split())
        assert any("ran_at" in x or "conditions" in x for x in errors), errors
        return
    assert errors == []
    assert_reduction_agrees_or_listed(pl["reduction_compare"])
    ref = json.loads((ROOT / "rx/datasheet_results.json").read_text())["post"].get("pex_reference")
    assert isinstance(ref, dict) and ref["same"] is True and ref["diff"] == [], ref
    assert ref["runner"] == conditions.pex_reference()["runner"] and ref["view_runner"] == conditions.pex_runner()


def test_an_unreadable_file_is_refused(tmp_path):
    p = tmp_path / "c.yaml"
    p.write_text("band_ghz: [5.15, \n")
    with pytest.raises(SetupError, match="cannot read"):
        conditions.load(p)
    with pytest.raises(SetupError, match="cannot read"):
        conditions.load(tmp_path / "missing.yaml")


# values the conditions file holds, as a module would restate them
RESTATED = [r"5\.1[5]e9", r"5\.35e9", r"5\.25e9", r"\b1\.14\s*,", r",\s*1\.26\b", r"MC_SEED0\s*=",
            r"SEED0\s*=\s*\d", r"VDD(_V)?\s*=\s*1\.2\b", r"\.temp 27", r"temp_c\s*=\s*27", r"\(-40\.0, 27\.0, 85\.0\)",
            r"\(\"tt\", \"ff\", \"ss\"\)", r"T_CLK_NS\s*=\s*\d", r"PERIOD\s*=\s*\d", r"band_ghz:"]


def test_no_module_restates_a_condition():
    files = subprocess.run(["git", "ls-files", "*.py", "*.yaml", "Makefile"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    hits = []
    for f in files:
        if f in ("orla/conditions.yaml", "orla/conditions.py") or f.startswith("tests/"):
            continue
        for n, line in enumerate((ROOT / f).read_text().splitlines(), 1):
            code = line.split("#", 1)[0] if f.endswith((".py", ".yaml")) else line
            for pat in RESTATED:
                if re.search(pat, code):
                    hits.append(f"{f}:{n}: {line.strip()}")
    assert hits == []


def test_the_restated_value_check_is_not_blind():
    for text in ('BAND_HZ = (5.15e9, 5.35e9)', 'VDD_V = 1.2', 'MC_SEED0 = 2000', '".temp 27\\n"',
                 'for v in (1.14, 1.2, 1.26):', 'VDDS = [1.2, 1.26]', 'corners=("tt", "ff", "ss")', 'PERIOD = 10e-9'):
        assert any(re.search(p, text) for p in RESTATED), text


def test_spec_files_and_sizes_name_the_conditions_file():
    for spec in ("lna/spec.yaml", "atten/spec.yaml"):
        d = yaml.safe_load((ROOT / spec).read_text())
        assert d["conditions"] == "orla/conditions.yaml"
        assert not {"band_ghz", "vdd_v", "corners"} & set(d), spec
    for sizes in ("lna/sizes.json", "atten/sizes.json"):
        sz = json.loads((ROOT / sizes).read_text())
        assert sz["vdd_v"] == conditions.vdd_nominal() and sz["f0_hz"] == conditions.f0_hz(), sizes


# ---------------------------------------------------------------- conformance
def test_conformance_passes_good_decks():
    """The good decks (every kind; tests/test_conformance.py holds each
    kind's cases) pass; each planted case fails (below, and beside the good
    decks in tests/test_conformance.py)."""
    r = conformance.check_tree(CASES / "good")
    assert r["errors"] == [] and r["decks"] >= 3
    assert r["kinds"]["condition"] >= 2 and r["kinds"]["monte_carlo"] == 1


@pytest.mark.parametrize("case,match", [
    ("wrong_cap", "cap section cap_typ, condition ff_bcs_wcs_-40C_1.14V needs cap_bcs"),
    ("wrong_temp", ".temp 27, condition ff_bcs_wcs_-40C_1.14V needs -40"),
    ("wrong_supply", "VDD (supply) = 1.2 V, condition ff_bcs_wcs_-40C_1.14V needs 1.14 V"),
    ("wrong_seed", "setseed [1004], folder s1003 needs [1003]"),
    ("wrong_band", "does not span the band"),
    ("no_mismatch", "needs mos_tt_mismatch"),
    ("off_file", ".temp 25 is not a temperature of the file"),
])
def test_conformance_fails_each_planted_deck(case, match):
    r = conformance.check_tree(CASES / case)
    assert r["decks"] == 1 and len(r["errors"]) >= 1
    assert any(match in e for e in r["errors"]), r["errors"]


def test_conformance_reads_the_extraction_command_line(tmp_path):
    tail = ["extract", "--pdk", "ihp-sg13g2", "--gds", "a.gds", "--2.5D", "--mode", "R", "--threads", "1"]
    fast = {"argv": ["v/bin/python", "orla/kpex_fast.py"] + tail, "runner": "fast"}
    plain = {"argv": ["v/bin/kpex"] + tail, "runner": "kpex"}
    ex = conditions.load()["extraction"]
    assert (ex["runner"], ex["reference"]["runner"]) == ("fast", "kpex")
    assert conformance.check_kpex(fast) == [] and conformance.check_kpex(plain) == []
    argv = fast["argv"]
    two = argv[:-1] + ["2"]
    assert any("--threads 2" in e for e in conformance.check_kpex({**fast, "argv": two}))
    assert any("--pdk nokit" in e for e in conformance.check_kpex({**fast, "argv": [a if a != "ihp-sg13g2" else "nokit"
                                                                                    for a in argv]}))
    assert any("2.5D" in e for e in conformance.check_kpex({**fast, "argv": [a for a in argv if a != "--2.5D"]}))
    # the runner: one the file names, and its command line
    assert any("runner None" in e for e in conformance.check_kpex({"argv": argv}))
    assert any("runner 'magic'" in e for e in conformance.check_kpex({**fast, "runner": "magic"}))
    assert any("not the fast runner's" in e for e in conformance.check_kpex({**plain, "runner": "fast"}))
    assert any("not the kpex runner's" in e for e in conformance.check_kpex({**fast, "runner": "kpex"}))
    assert any("not the kpex runner's" in e for e in conformance.check_kpex({**plain, "argv": ["v/bin/python"] + tail}))
    assert any("not the fast runner's" in e
               for e in conformance.check_kpex({**fast, "argv": fast["argv"][:2] + tail[1:]}))
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "kpex_cmd.json").write_text(json.dumps({**fast, "argv": two}))
    r = conformance.check_tree(tmp_path)
    assert r["kinds"]["kpex"] == 1 and r["errors"]
    # the reference runner only in the reference extraction's folder
    for where, ok in (("pex_reference/kpex_rc", True), ("pex/kpex_rc", False)):
        t = tmp_path / "ref" / where.split("/")[0]
        (t / "kpex_rc").mkdir(parents=True)
        (t / "kpex_rc" / "kpex_cmd.json").write_text(json.dumps(plain))
        r = conformance.check_tree(t.parent)
        assert (r["errors"] == []) is ok, (where, r["errors"])
        assert ok or any("outside the reference" in e for e in r["errors"])
        shutil.rmtree(tmp_path / "ref")


def test_conformance_command_exit_codes(tmp_path):
    import sys
    py = lambda d: subprocess.run([sys.executable, "-m", "orla.conformance", str(d)], cwd=ROOT,
                                  capture_output=True, text=True).returncode
    assert py(CASES / "good") == 0
    assert py(CASES / "wrong_cap") == 1
    assert py(tmp_path) == 1                 # no deck at all is not a pass


def test_limits_checked_against_the_spec():
    """Every row of the spec, with its limit, kind and bound: a row off, a
    row missing and no rows at all are errors naming them."""
    from lna.spec import load_spec
    spec = load_spec()
    rows = [{"row": n, "limit": lim.limit, "kind": lim.kind, "bound": lim.bound} for n, lim in spec.items()]
    assert conformance.check_limits(rows, spec) == []
    nf = [dict(r, limit=3.5) if r["row"] == "nf" else r for r in rows]
    assert conformance.check_limits(nf, spec) == ["nf: checked against max inclusive 3.5, the spec says max inclusive "
                                                  f"{spec['nf'].limit}"]
    assert conformance.check_limits([r for r in rows if r["row"] != "nf"], spec) == \
        ["nf: a row of the spec the evaluation lacks"]
    assert conformance.check_limits([], spec) == ["the evaluation has no rows (list, empty)"]


# ---------------------------------------------------------------- CI's subset
def test_ci_subset_holds_every_worst_condition_of_the_main_job():
    """CI runs the specification's corners and ci_conditions; the main job's
    committed results (the whole space) name each row's worst condition,
    where P1dB (LNA) and IIP3 (chain) were measured: all are in CI's subset."""
    lna = json.loads((ROOT / "lna/datasheet_results.json").read_text())
    att = json.loads((ROOT / "atten/datasheet_results.json").read_text())
    ci_lna = {c["name"] for c in conditions.ci_subset("lna")}
    ci_chain = {c["name"] for c in conditions.ci_subset("chain")}
    assert lna["mode"] == att["mode"] == "main"
    assert len(lna["conditions"]) == len(att["per_setting"]) == len(conditions.space())
    assert set(lna["worst"].values()) | set(lna["p1db_at"]) <= ci_lna
    assert set(att["worst"].values()) | set(att["iip3_at"]) <= ci_chain


def test_ci_extracts_the_lna_merged_only_where_the_main_job_showed_it_agrees():
    """CI's LNA extraction mode is the merged R + C view only if the main
    job's committed comparison with full RC passed its gates; today it did
    not, so CI and the sign-off extract full RC, through the fast runner
    (kpex's own netlist: tests/test_signoff_tools.py on a small cell, the
    main job on the LNA)."""
    ex = conditions.load()["extraction"]
    pl = json.loads((ROOT / "lna/datasheet_results.json").read_text())["post_layout"]
    pc = pl["pex_compare"]
    assert sorted(conditions.pex_modes("lna", "main")) == ["RC", "merged"] and pc is not None
    assert pl["pex_mode"] == conditions.pex_modes("lna", "main")[0]
    if ex["lna_mode"]["ci"] == "merged":
        assert pc["pass"], "CI extracts merged, but the main job's comparison with RC failed"
    else:
        assert not pc["pass"] and ex["lna_mode"]["ci"] == "RC" and ex["runner"] == "fast"

