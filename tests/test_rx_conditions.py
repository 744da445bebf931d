"""rx_in's post-layout benches at any condition of the conditions file
(rx/bench.py): the decks carry the condition's model sections, temperature
and supply; a name that is no condition is refused before anything runs;
the specification's corners' decks are the ones written before the benches
took conditions; the main job's step-error extremes come from the
conditions file's chain list and the chain's results; the spec rows over
them fail on one figure just past its limit; the metal comparison's plain
copy (rx/metals_compare.py).  No simulation: seconds."""
import json
import math
import re
from pathlib import Path

import pytest
import yaml

from atten import bench as att_bench
from orla import conditions, conformance, metals, ngspice
from orla.env import SetupError
from orla.spec import InputError
from rx import bench, datasheet, flow, metals_compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rx_conditions"
PORTS = "clk sdata load sw6_off sw6_on sw12_off sw12_on rst_n VDDD lna_out RFOUT VSS".split()
CHAIN = conditions.load()["ci_conditions"]["chain"]


@pytest.fixture(autouse=True)
def _no_spiral_solve(monkeypatch):
    """The LNA harness writes the spirals' models beside each deck; their
    content is not what these tests read (the decks name the file), and
    solving them takes seconds: a stand-in subcircuit."""
    from lna import schematic
    monkeypatch.setattr(schematic, "models_spice", lambda sz: ".subckt ind_lg LA LB SUB W\n"
                        + metals.element("R0", "W", "LB", 1.0) + "\n.ends ind_lg\n")


def _levels(vdd, k=1):
    on6, on12 = att_bench.SETTINGS[k]
    return {"sw6_on": vdd * on6, "sw6_off": vdd * (1 - on6), "sw12_on": vdd * on12, "sw12_off": vdd * (1 - on12)}


def _views(tmp_path):
    """Stand-in views the decks include (conformance reads every include)."""
    d = tmp_path.resolve() / "wd"
    d.mkdir(parents=True, exist_ok=True)
    (d / "rest.spice").write_text(f".SUBCKT rx_rest {' '.join(PORTS)}\nXR1 lna_out RFOUT Rparasitic R=1.5\n"
                                  "C1 RFOUT VSS 1e-15\n.ENDS rx_rest\n")
    (d / "lna.spice").write_text(".subckt lna RFIN RFOUT VDD VSS IBIAS\nR1 RFIN RFOUT 50\n.ends lna\n")
    return d


def _decks(d, name, k=1):
    c = conditions.parse_name(name)
    write, _ = bench.write_deck(d / "rest.spice", PORTS, name, k)
    chain = bench.sp_deck(d / "lna.spice", d / "rest.spice", PORTS, name, _levels(c["vdd"], k), d / "sp")
    rest = bench.rest_sp_deck(d / "rest.spice", PORTS, name, _levels(c["vdd"], k))
    return {"write": write, "chain": chain, "rest": rest}


@pytest.mark.parametrize("name", CHAIN[:1] + CHAIN[3:4] + ["ff"])
def test_the_decks_run_the_condition(tmp_path, name):
    """At a condition of the file (the chain's hot and cold extremes as the
    file lists them, and a named corner other than tt) every deck holds the
    model sections and the temperature orla/ngspice.py models() gives for
    it, its supply on every supply, reference and register input, and
    passes the conformance check held against that condition."""
    d = _views(tmp_path)
    c = conditions.parse_name(name)
    models = ngspice.models(c["corner"], temp_c=c["temp_c"])
    for bench_name, deck in _decks(d, name).items():
        assert models in deck and deck.count(".temp ") == 1, bench_name
        assert f".temp {c['temp_c']}\n" in deck and f"VDDD vddd 0 dc {c['vdd']}\n" in deck, bench_name
        assert conformance.check_deck(ngspice.with_limits(deck), bench_name, c, base=d) == [], bench_name
    chain = _decks(d, name)["chain"]
    assert f"VDD vdd 0 dc {c['vdd']}\n" in chain and f"VREF vref 0 dc {c['vdd']}\n" in chain
    write = _decks(d, name)["write"]
    assert f" {c['vdd']:g} " in write.split("Vclk", 1)[1].splitlines()[0]
    # the same deck held against another condition of the file fails it
    other = conditions.parse_name("ss" if name != "ss" else "ff")
    for bench_name, deck in _decks(d, name).items():
        assert conformance.check_deck(ngspice.with_limits(deck), bench_name, other, base=d) != [], bench_name


@pytest.mark.parametrize("bad, match", [
    ("ss_bcs_bcs", "is not a condition name"),                     # a corner key without temperature and supply
    ("ss_bcs_bcs_+85C_1.2V", "is not a condition name"),           # supply not written as the file names it
    ("ss_bcs_bcs_+86C_1.14V", "temperature or supply not in the conditions file"),
    ("xx_bcs_bcs_+85C_1.14V", "corner not in the conditions file"),
    ("tt_typ_typ_+27C_1.20V", "is named 'tt'"),
    ("", "is not a condition name"),
    (None, "is not a condition name")])
def test_a_malformed_condition_is_refused_by_every_deck_writer(tmp_path, bad, match):
    d = _views(tmp_path)
    for write in (lambda: bench.write_deck(d / "rest.spice", PORTS, bad, 1),
                  lambda: bench.sp_deck(d / "lna.spice", d / "rest.spice", PORTS, bad, _levels(1.2), d / "sp"),
                  lambda: bench.rest_sp_deck(d / "rest.spice", PORTS, bad, _levels(1.2))):
        with pytest.raises(SetupError, match=match):
            write()


def test_a_malformed_condition_stops_the_run_before_anything_runs(tmp_path):
    """run() names the bad condition before it reads the LNA's noise file or
    starts a simulation; a condition twice, or none, is refused too."""
    d = _views(tmp_path)
    args = (d / "lna.spice", d / "rest.spice", PORTS, tmp_path / "out", d / "rest.spice", PORTS,
            tmp_path / "no_such_post_results.json")
    with pytest.raises(SetupError, match="'ss_bcs_bcs' is not a condition name"):
        bench.run(*args, corners=["tt", "ss_bcs_bcs"])
    with pytest.raises(SetupError, match="asked twice"):
        bench.run(*args, corners=["tt", "tt"])
    with pytest.raises(SetupError, match="no condition"):
        bench.run(*args, corners=[])
    assert not (tmp_path / "out").exists()


def test_a_specification_corner_needs_the_lnas_noise(tmp_path):
    """The NF at the specification's corners stays required: an LNA noise
    file without tt stops the run (the rest of the file is read first)."""
    d = _views(tmp_path)
    f = tmp_path / "post_results.json"
    f.write_text(json.dumps({"conditions": []}))
    with pytest.raises(SetupError, match=r"no LNA post-layout results at \['tt'\]"):
        bench.run(d / "lna.spice", d / "rest.spice", PORTS, tmp_path / "out", d / "rest.spice", PORTS, f,
                  corners=["tt"])


def test_the_specification_corners_decks_are_unchanged(tmp_path, monkeypatch):
    """The decks written with the defaults at tt are byte for byte the ones
    rx/bench.py wrote before its benches took conditions
    (tests/cases/rx_conditions: the write deck of setting 3, the chain's and
    the rest's S-parameter decks, with the stand-in LNA sizes they were
    written with; the run folder as <wd>).  A deliberate change of these
    decks writes new files here."""
    monkeypatch.setattr(bench, "LNA_SIZES", CASES / "lna_sizes.json")
    wd = tmp_path.resolve() / "wd"
    lv = {"sw6_on": 1.2, "sw6_off": 0.0, "sw12_on": 0.0, "sw12_off": 1.2}
    got = {"tt_write3.cir": bench.write_deck(wd / "rest.spice", PORTS, "tt", 3)[0],
           "tt_chain.cir": bench.sp_deck(wd / "lna.spice", wd / "rest.spice", PORTS, "tt", lv, wd / "sp"),
           "tt_rest.cir": bench.rest_sp_deck(wd / "rest.spice", PORTS, "tt", lv)}
    for name, text in got.items():
        assert text.replace(str(wd), "<wd>") == (CASES / name).read_text(), name
    # the check sees a one-character change (the supply written at the condition's)
    ss = bench.sp_deck(wd / "lna.spice", wd / "rest.spice", PORTS, "ss_bcs_bcs_+85C_1.14V", lv, wd / "sp")
    assert ss.replace(str(wd), "<wd>") != (CASES / "tt_chain.cir").read_text()


# ------------------------------------------------------------------ the step-error extremes
def _chain_results(tmp_path, per):
    f = tmp_path / "chain.json"
    f.write_text(json.dumps({"per_setting": per}))
    return f


def _per(errs: dict) -> dict:
    """per_setting of made-up chain results: {name: [error of settings 0-3]}."""
    return {n: {str(k): {"step_error_db": e} for k, e in enumerate(v)} for n, v in errs.items()}


def test_step_extremes_come_from_the_chain_list_and_the_results(tmp_path):
    """The committed chain results give the least and the greatest signed
    step error among ci_conditions.chain; made-up results move the choice;
    a condition of the list missing, a NaN or an unreadable file is an
    InputError."""
    ext = bench.step_extremes()
    per = json.loads(bench.ATTEN_RESULTS.read_text())["per_setting"]
    errs = {n: [per[n][str(k)]["step_error_db"] for k in att_bench.SETTINGS] for n in CHAIN}
    assert ext[0] == min(CHAIN, key=lambda n: min(errs[n])) and ext[1] == max(CHAIN, key=lambda n: max(errs[n]))
    assert len(ext) == 2 and min(errs[ext[0]]) < 0 < max(errs[ext[1]])
    made = {n: [0.0, 0.1, 0.2, 0.3] for n in CHAIN}
    made[CHAIN[-1]] = [0.0, -0.5, 0.0, 0.0]
    made[CHAIN[1]] = [0.0, 0.0, 0.0, 0.31]
    assert bench.step_extremes(_chain_results(tmp_path, _per(made))) == [CHAIN[-1], CHAIN[1]]
    with pytest.raises(InputError, match=re.escape(f"{CHAIN[2]} (ci_conditions.chain) is not in")):
        bench.step_extremes(_chain_results(tmp_path, _per({n: v for n, v in made.items() if n != CHAIN[2]})))
    with pytest.raises(InputError, match="not a finite number"):
        bench.step_extremes(_chain_results(tmp_path, _per({**made, CHAIN[0]: [0.0, math.nan, 0.0, 0.0]})))
    with pytest.raises(InputError, match="setting 2 missing"):
        p = _per(made)
        del p[CHAIN[0]]["2"]
        bench.step_extremes(_chain_results(tmp_path, p))
    with pytest.raises(InputError, match="not read"):
        bench.step_extremes(tmp_path / "missing.json")
    doc = {**conditions.load(), "ci_conditions": {"lna": []}}
    with pytest.raises(InputError, match="no ci_conditions.chain"):
        bench.step_extremes(doc=doc)


def _cond(name, step=0.0, s11=-15.0):
    figs = {k: {"step_db": {"5.25": 6.0 * k + step}, "step_error_db": step if k else 0.0,
                "s11_max_db": s11, "s22_max_db": -12.0} for k in att_bench.SETTINGS}
    return {"name": name, "figures": figs}


def _runs(ext_step=0.0, ext_s11=-15.0, drop=None):
    spec = {"mode": "post-layout", "conditions": [_cond(n) for n in conditions.named_spec_corners()], "mc": None}
    ext = {"mode": "post-layout", "mc": None,
           "conditions": [_cond(CHAIN[0], ext_step, ext_s11), _cond(CHAIN[3])]}
    if drop:
        ext["conditions"] = [c for c in ext["conditions"] if c["name"] != drop]
    return spec, ext


def test_the_rows_over_the_extremes_fail_just_past_their_limits():
    """bench.check_over (atten/bench.py check over tt/ff/ss and the
    extremes): a step error of exactly -1.00 dB at the hot extreme passes,
    -1.01 dB fails; S11 -10.01 dB passes, -10.00 fails; an extreme missing,
    a NaN or no extreme named fails by name."""
    names = [CHAIN[0], CHAIN[3]]
    for step, ok in ((-1.0, True), (1.0, True), (-1.01, False), (1.01, False)):
        chk = bench.check_over(list(_runs(ext_step=step)), names)
        assert chk["pass"] is ok and chk["rows"]["step_error"]["pass"] is ok, step
        assert chk["rows"]["step_error"]["worst_at"].startswith(CHAIN[0]), step
    for s11, ok in ((-10.01, True), (-10.0, False)):
        assert bench.check_over(list(_runs(ext_s11=s11)), names)["rows"]["s11"]["pass"] is ok, s11
    chk = bench.check_over(list(_runs(drop=CHAIN[3])), names)
    assert chk["pass"] is False and f"condition {CHAIN[3]}" in chk["missing"]
    chk = bench.check_over(list(_runs(ext_step=math.nan)), names)
    assert chk["pass"] is False and chk["rows"]["step_error"]["pass"] is False
    assert bench.check_over(list(_runs()), [])["pass"] is False
    spec, ext = _runs()
    spec["conditions"] = spec["conditions"][1:]                 # a specification corner missing
    assert bench.check_over([spec, ext], names)["pass"] is False


def test_the_conditions_table_marks_each_row_and_refuses_garbled_figures():
    _, ext = _runs(ext_step=-1.01)
    t = bench.conditions_table(ext, [CHAIN[0], CHAIN[3]])
    rows = [l for l in t.splitlines() if l.startswith(f"| {CHAIN[0]} ")]
    assert len(rows) == len(att_bench.SETTINGS) and "-1.01 FAIL" in rows[1] and "-15.0 PASS" in rows[1]
    c = conditions.parse_name(CHAIN[0])
    assert f"| {c['temp_c']:g} | {c['vdd']:g} |" in rows[0]
    _, ext = _runs(ext_step=-1.0)
    assert "-1.00 PASS" in bench.conditions_table(ext)
    with pytest.raises(InputError, match="missing"):
        bench.conditions_table(ext, [CHAIN[0], "tt"])
    ext["conditions"][0]["figures"][2]["s11_max_db"] = math.inf
    with pytest.raises(InputError, match="not a finite number"):
        bench.conditions_table(ext)
    del ext["conditions"][0]["figures"][2]
    with pytest.raises(InputError, match="setting 2 missing"):
        bench.conditions_table(ext)


def _post(ext_pass=True):
    r = {"bench": {"check": {"pass": True}, "cascade": {"pass": True}}, "estimate": {"pass": True},
         "pex_reference": {"same": True, "diff": []}}
    if ext_pass is not None:
        r["extremes"] = {"check": {"pass": ext_pass}}
    return r


def test_the_main_jobs_verdict_takes_the_extremes():
    """rx/flow.py post_verdict with extremes (the main job): their check
    failing, the record missing or garbled fails; CI's verdict (no
    extremes) does not look for them."""
    assert flow.post_verdict(_post(), True, extremes=True)
    assert not flow.post_verdict(_post(False), True, extremes=True)
    assert not flow.post_verdict(_post(None), True, extremes=True)
    for garbled in ({}, {"check": None}, {"check": {"pass": "yes"}}, None):
        r = _post()
        r["extremes"] = garbled
        assert not flow.post_verdict(r, True, extremes=True), garbled
    assert flow.post_verdict(_post(None), True) and flow.post_verdict(_post(False), False)


def test_a_condition_without_the_lnas_noise_states_it():
    """_condition without the LNA's noise parameters: no NF, no cascade,
    the reason in the record; without a reason it is an InputError."""
    import numpy as np
    f = np.array([5.15e9, 5.25e9, 5.35e9])
    s = lambda g: np.repeat(np.array([[[0.1, 0.01], [g, 0.1]]], complex), 3, 0)
    per = {k: {"f_hz": f, "s": s(4.0 / 2 ** k), "s_rest": s(1.0), "levels": {}, "seconds": {}}
           for k in att_bench.SETTINGS}
    why = bench.no_nf_reason(CHAIN[0], {"tt": {}}, "post_results.json")
    r = bench._condition(CHAIN[0], per, None, why)
    assert r["nf_not_computed"] == why and "tt" in why and "nf_max_db" not in r["figures"][1]
    assert "cascade_diff_db" not in r["figures"][1]
    assert abs(r["figures"][1]["step_error_db"] - (20 * np.log10(2) - 6)) < 1e-9
    c = conditions.parse_name(CHAIN[0])
    assert (r["temp_c"], r["vdd"], r["corner"]) == (c["temp_c"], c["vdd"], c["corner"])
    with pytest.raises(InputError, match="no reason"):
        bench._condition(CHAIN[0], per, None)


def test_the_datasheet_section_of_the_extremes():
    spec, ext = _runs(ext_step=-1.01)
    names = [CHAIN[0], CHAIN[3]]
    po = {"extremes": {"conditions": names, "bench": ext, "check": bench.check_over([spec, ext], names),
                       "nf": {n: "why" for n in names}}}
    text = "\n".join(datasheet.extremes_lines(po))
    assert bench.conditions_table(ext, names) in text and "| step_error |" in text and "FAIL" in text
    assert "**NF** is not computed at " + ", ".join(names) in text
    assert "Not run in this run" in "\n".join(datasheet.extremes_lines({}))
    lines = flow.extremes_summary(po["extremes"])
    assert any(l.startswith("step_error over tt/ff/ss and the extremes: worst -1.010 at " + CHAIN[0]) and
               l.endswith("FAIL") for l in lines), lines
    assert any(l.startswith("s11 over") and l.endswith("PASS") for l in lines) and lines[-2:] == ["why", "why"]


# ------------------------------------------------------------------ the metal comparison's plain copy
def test_the_plain_copy_undoes_the_mapping_in_every_subcircuit(tmp_path):
    """rx/metals_compare.py plain(): the extracted subcircuit's and a spiral
    model's Rparasitic instances back to the plain resistors they were (the
    mapping's inverse, line for line); an instance it does not know is an
    InputError; PlainIncludes points a deck's includes at the plain copies
    and leaves a file without the model alone."""
    core = ".SUBCKT lna_core a b VSS\nR1 a n1 2.5\nR2 n1 b 0.5\nC1 n1 VSS 1e-15\n.ENDS lna_core\n"
    spiral = ".subckt ind_lg LA LB SUB W\n" + metals.element("R0", "W", "n0", 4.38) + "\nLk0 n0 LB 1n\n" \
             "Rsi1 LA SUB 1967.59\n.ends ind_lg\n"
    mapped = metals.map_text(core, "lna_core")[0] + spiral
    text, n = metals_compare.plain(mapped)
    assert n == 3 and "Rparasitic" not in text
    assert text.startswith(core) and "\nR0 W n0 4.38\n" in text and "Rsi1 LA SUB 1967.59" in text
    with pytest.raises(InputError):
        metals_compare.plain(mapped.replace("R=4.38", "R=4.38 TC1=0"))
    with pytest.raises(InputError, match="still use"):
        metals_compare.plain(mapped + "XRtop a b Rparasitic R=1\n")
    (tmp_path / "view.spice").write_text(mapped)
    (tmp_path / "plain.spice").write_text(core)
    ed = metals_compare.PlainIncludes(tmp_path / "copies")
    deck = f"* t\n.include {tmp_path / 'view.spice'}\n.include {tmp_path / 'plain.spice'}\n.end\n"
    out = ed(deck)
    inc = [l.split()[1] for l in out.splitlines() if l.startswith(".include")]
    assert inc[1] == str(tmp_path / "plain.spice") and Path(inc[0]).parent == tmp_path / "copies"
    assert Path(inc[0]).read_text() == text and ed.counts == {"view.spice": 3}


def test_the_main_jobs_extremes_record(tmp_path, monkeypatch):
    """rx/flow.py extremes_record: the benches run at the conditions
    step_extremes names (the conditions file's chain list by default), the
    rows judged over them and the specification's corners' run, the NF per
    condition computed or why not; a step error just past its limit at an
    extreme fails the record's check."""
    asked = {}
    spec, ext = _runs(ext_step=-1.01)
    ext["conditions"][0]["nf_not_computed"] = "why"

    def fake_run(*a, corners, **k):
        asked["corners"] = corners
        return ext
    monkeypatch.setattr(bench, "run", fake_run)
    monkeypatch.setattr(bench, "step_extremes", lambda: [CHAIN[0], CHAIN[3]])
    ex = {"netlist": "r", "ports": PORTS, "netlist_c": "c", "ports_c": PORTS}
    r = flow.extremes_record("lna", ex, "post_results.json", spec, tmp_path)
    assert asked["corners"] == [CHAIN[0], CHAIN[3]] and r["conditions"] == [CHAIN[0], CHAIN[3]]
    assert r["check"]["pass"] is False and r["nf"] == {CHAIN[0]: "why", CHAIN[3]: "computed"}
    assert not flow.post_verdict({**_post(), "extremes": r}, True, extremes=True)
    spec, ext = _runs(ext_step=-1.0)
    assert flow.extremes_record("lna", ex, "post_results.json", spec, tmp_path)["check"]["pass"] is True
