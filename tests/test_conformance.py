"""The conformance check (orla/conformance.py) reads everything it runs:
every planted deck (tests/cases/conformance/) fails beside the good decks,
naming what is wrong; a deck, a command record, a log or a results file it
cannot read is an error, never passed over; one item alone wrong (a sweep, a
supply, an edge, a cycle count) fails and is named wherever it stands; the
serial timing the PWL writers and the register's bench drive is the
conditions file's."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orla import conditions, conformance
import planted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "conformance"
GOOD = CASES / "good"
SER = conditions.serial()
VDD = conditions.vdd_nominal()
T_NS, SU_NS, EDGE_NS = SER["clock_period_ns"], SER["data_setup_ns"], SER["edge_ns"]


# a log as the register's Icarus bench prints it (atten/rtl/tb_atten_reg.v),
# made up here from the conditions file's timing: the bench's own log is
# written and read by tests/test_atten_reg.py, none committed
REGISTER_LOG = ("serial timing: " + " ".join(f"{k}={SER[k]:g}" for k in conformance.TB_KEYS) + "\n"
                "PASS: 15 checks\n")


# a netlist as KLayout's LVS writes it (its first line names it), made up
# here: the tree's extracted netlists are written by the test, none committed
LVS_NETLIST = ("* Extracted by KLayout with SG13G2 LVS runset on : 01/01/2026 00:00\n\n"
               ".SUBCKT cell IN OUT VSS\n"
               "R$1 IN OUT VSS rppd w=6.6u l=1u ps=0u b=0 m=1\n"
               "M$2 OUT IN VSS VSS sg13_lv_nmos L=0.13u W=10u AS=1p AD=1p PS=12u\n+ PD=12u rfmode=0\n"
               ".ENDS cell\n")


def reduced(cell: str, tau_s: float, deg: int, body: str = "") -> str:
    """A reduced netlist as orla/reduce.py writes it (its first line states
    the reduction and the subcircuit), made up here: the tree's extracted
    netlists are written by the tests, none committed."""
    from orla import reduce
    return (reduce.HEADER.format(tau=tau_s, deg=deg) + f"; 120 -> 80 nodes of {cell}\n"
            f".SUBCKT {cell} a b\nRred1 a b 1.5\nCred1 a b 1e-15\n{body}.ENDS {cell}\n")


LNA_RED = conditions.pex_reduction()
REST_RED = conditions.rest_reduction()


def _tree(tmp_path, *cases) -> Path:
    """The good decks (and a register bench's log, an LVS netlist and the
    reduced netlists of the LNA and of rx_in's rest) and the planted cases'
    decks side by side in one tree."""
    root = tmp_path / "tree"
    shutil.copytree(GOOD, root / "good")
    _one(root / "good", "tb/vvp.log", REGISTER_LOG)
    _one(root / "good", "lvs/cell_extracted.cir", LVS_NETLIST)
    _one(root / "good", "pex/lna_postlayout.spice", reduced("lna_core", LNA_RED["tau_s"], LNA_RED["max_degree"]))
    _one(root / "good", "rx/pex/rx_rest_postlayout.spice", reduced("rx_rest", REST_RED["tau_s"],
                                                                    REST_RED["max_degree"]))
    for c in cases:
        shutil.copytree(CASES / c, root / c)
    return root


def _one(root: Path, rel: str, text: str) -> Path:
    p = root / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


TT_SP = (GOOD / "tt" / "sp" / "sp.cir").read_text()
FF_SP = (GOOD / "ff_bcs_wcs_-40C_1.14V" / "sp" / "sp.cir").read_text()
REST = (GOOD / "tt" / "set1" / "rest" / "rest.cir").read_text()
COSIM = (GOOD / "cosim" / "cosim.cir").read_text()


def _errors(tmp_path, rel: str, text: str) -> list[str]:
    """check_tree's errors for one deck at `rel` (folder names give its
    condition), written as a planted copy (tests/planted.py)."""
    root = tmp_path / "one"
    shutil.rmtree(root, ignore_errors=True)
    src = GOOD / Path(rel).parent
    if src.is_dir():            # the made-up files the good deck there includes, beside the copy
        shutil.copytree(src, root / Path(rel).parent, ignore=shutil.ignore_patterns("*.cir"))
    planted.write_copy(root / rel, text, f"{rel} as a test of the check wrote it (a planted deck or a variant it passes)")
    return conformance.check_tree(root)["errors"]


# ---------------------------------------------------------------- good and planted decks
def test_the_good_decks_pass(tmp_path):
    """Every kind of deck the benches write (LNA, Monte Carlo, chain noise
    cascade, attenuator alone, admittance, rx_in's write / chain / rest, the
    register's co-simulation alone, a device characterisation), a KLayout
    LVS netlist, a kpex command line and the register bench's log pass."""
    r = conformance.check_tree(_tree(tmp_path) / "good")
    assert r["errors"] == []
    assert r["kinds"] == {"condition": 6, "monte_carlo": 1, "unnamed": 3, "digital": 1, "serial": 2, "netlist": 1,
                          "kpex": 1, "register_bench": 1, "reduced_view": 2}
    assert r["decks"] == 11


FF_REL = "ff_bcs_wcs_-40C_1.14V/sp/sp.cir"
PLANTED = [
    ("no_lib", "tt/sp/sp.cir", "no model sections (.lib)"),
    ("temp_99", "tt/sp/sp.cir", ".temp 99, condition tt needs 27"),
    ("vdd_0v3", "tt/sp/sp.cir", "VDD (supply) = 0.3 V, condition tt needs 1.2 V"),
    ("no_supply", "tt/sp/sp.cir", "no supply source"),
    ("vdd_no_dc", "tt/sp/sp.cir", "VDD (supply) = 1 V, condition tt needs 1.2 V"),
    ("vsup", "tt/sp/sp.cir", "Vsup (supply) = 1.3 V, condition tt needs 1.2 V"),
    ("no_sweep", "tt/sp/sp.cir", "no sp analysis (the sp bench is one)"),
    ("sp_lin_2", "tt/sp/sp.cir", "sp lin 2 1e+09 1e+10 (line 16) does not span the band"),
    ("sp_dec", "tt/sp/sp.cir", "`sp dec`: needs lin|dec|oct N f_start f_stop"),
    ("band_points", "tt/sp/sp.cir", "3 points in the band, block lna runs 21"),
    ("clock_period", "tt/set1/write/write.cir", "serial timing: clock period 10.1 ns"),
    ("wrong_mos", FF_REL, "mos section mos_ss, condition ff_bcs_wcs_-40C_1.14V needs mos_ff"),
    ("wrong_cap", FF_REL, "cap section cap_typ, condition ff_bcs_wcs_-40C_1.14V needs cap_bcs"),
    ("wrong_res", FF_REL, "res section res_typ, condition ff_bcs_wcs_-40C_1.14V needs res_wcs"),
    ("wrong_temp", FF_REL, ".temp 27, condition ff_bcs_wcs_-40C_1.14V needs -40"),
    ("wrong_supply", FF_REL, "VDD (supply) = 1.2 V, condition ff_bcs_wcs_-40C_1.14V needs 1.14 V"),
    ("wrong_vref", FF_REL, "VREF (reference) = 1.2 V, condition ff_bcs_wcs_-40C_1.14V needs 1.14 V"),
    ("wrong_vddd", "tt/set1/rest/rest.cir", "VDDD (digital) = 1.26 V, condition tt needs 1.2 V"),
    ("wrong_seed", "mc/tt/s1003/mc.cir", "setseed [1004], folder s1003 needs [1003]"),
    ("seed_outside", "mc/ss_wcs_typ_+85C_1.26V/s2000/mc.cir", "seed 2000 is not one of the file's seeds"),
    ("wrong_band", "tt/sp/sp.cir", "does not span the band"),
    ("no_mismatch", "mc/tt/s1003/mc.cir", "needs mos_tt_mismatch"),
    ("off_file", "noise/lna/sp.cir", ".temp 25 is not a temperature of the file"),
    ("klu_noise", "tt/sp/sp.cir", "KLU solver with a noise analysis (line 17)"),
    ("plain_metal", "tt/sp/sp.cir", "included lna_post.spice: metal resistance: line 6: a metal resistor of "
     ".SUBCKT lna_core written plain"),
    ("metal_own_tc", "ff_bcs_wcs_-40C_1.14V/ymat/ymat.cir", "Rparasitic with its own TC1"),
    ("no_metal_spread", "mc/tt/s1003/mc.cir", "Monte Carlo deck without the kit's metal spread"),
]


def test_every_planted_case_is_tested():
    assert {c for c, _, _ in PLANTED} == {d.name for d in CASES.iterdir() if d.is_dir()} - {"good"}


@pytest.mark.parametrize("case,rel,match", PLANTED, ids=[c for c, _, _ in PLANTED])
def test_a_planted_deck_fails_beside_the_good_ones(tmp_path, case, rel, match):
    """The planted deck alone wrong among the good decks: the check fails,
    every error is the planted deck's, and one names what is wrong."""
    r = conformance.check_tree(_tree(tmp_path, case))
    assert r["errors"], case
    assert all(e.startswith(f"{case}/{rel}: ") for e in r["errors"]), r["errors"]
    assert any(match in e for e in r["errors"]), r["errors"]
    assert r["decks"] == 11 + 1


def test_the_command_fails_on_a_planted_deck_and_on_an_empty_tree(tmp_path):
    py = lambda d: subprocess.run([sys.executable, "-m", "orla.conformance", str(d)], cwd=ROOT,
                                  capture_output=True, text=True)
    assert py(GOOD).returncode == 0
    p = py(_tree(tmp_path, "vsup"))
    assert p.returncode == 1 and "Vsup (supply) = 1.3 V" in p.stdout and "RESULT: FAIL" in p.stdout
    (tmp_path / "empty").mkdir()
    p = py(tmp_path / "empty")
    assert p.returncode == 1 and "decks checked: 0" in p.stdout and "RESULT: FAIL" in p.stdout


# ---------------------------------------------------------------- broken input
def test_an_empty_tree_or_no_folder_is_an_error(tmp_path):
    (tmp_path / "empty").mkdir()
    r = conformance.check_tree(tmp_path / "empty")
    assert r["decks"] == 0 and any("nothing to check" in e for e in r["errors"])
    r = conformance.check_tree(tmp_path / "missing")
    assert any("not a folder" in e for e in r["errors"])


@pytest.mark.parametrize("what,data,match", [
    ("binary garbage", bytes(range(256)) * 4, "not a text file (NUL bytes)"),
    ("not UTF-8", b"* deck\n\xff\xfe.end\n", "not a text file (byte"),
    ("truncated", planted.marked(TT_SP[:len(TT_SP) // 2], "cut in half", ".cir").encode(),
     "no .end line (truncated deck?)"),
    ("truncated in .control", planted.marked(TT_SP[:TT_SP.index("write sp.raw")], "cut in .control", ".cir").encode(),
     ".control without .endc"),
    ("empty", b"", "no .end line"),
])
def test_an_unreadable_deck_is_an_error(tmp_path, what, data, match):
    root = tmp_path / "t"
    shutil.copytree(GOOD / "tt", root / "tt")
    (root / "tt" / "sp" / "sp.cir").write_bytes(data)
    r = conformance.check_tree(root)
    assert any(e.startswith("tt/sp/sp.cir: ") and match in e for e in r["errors"]), (what, r["errors"])


def test_a_deck_of_no_known_bench_is_an_error(tmp_path):
    errs = _errors(tmp_path, "tt/sp/mystery.cir", TT_SP)
    assert errs == ["tt/sp/mystery.cir: mystery.cir: not a deck of a known bench "
                    f"({', '.join(sorted(conformance.BENCHES))}) nor an LVS netlist"]


@pytest.mark.parametrize("old,new,match", [
    ("sp lin 21 5150000000.0 5350000000.0 1", "sp lin x 5150000000.0 5350000000.0 1", "not an integer"),
    ("sp lin 21 5150000000.0 5350000000.0 1", "sp lin 21 5150000000.0", "needs lin|dec|oct N"),
    ("sp lin 21 5150000000.0 5350000000.0 1", "sp lin 21 5150000000.0 5350000000.0 1 7", "unexpected 1 7"),
    ("sp lin 21 5150000000.0 5350000000.0 1", "sp log 21 5150000000.0 5350000000.0 1", "sweep type 'log'"),
    ("sp lin 21 5150000000.0 5350000000.0 1", "sp lin 21 5350000000.0 5150000000.0 1", "is not a sweep"),
    ("sp lin 21 5150000000.0 5350000000.0 1", "sp lin 21 5.15g nan 1", "is not a number"),
    ("op\n", "op all\n", "op takes no arguments"),
    ("op\n", "tran 1p\n", "tran needs t_step t_stop"),
    ("op\n", "tran 1n 1p 5n\n", "tran times out of order"),
    ("op\n", "dc vg 0 1 0\n", "dc step 0"),
    ("op\n", "dc 0 1\n", "dc needs source start stop step"),
    ("op\n", "noise rfout v1 dec 10 1e9 1e10\n", "noise needs v(out[,ref])"),
    ("op\n", "pz rfin 0 rfout 0 vol pz\n", "analysis pz is not one this check reads"),
    ("op\n", "setseed one\n", "setseed needs one integer"),
    ("op\n", "option temp=85\n", "sets the temperature"),
    (".temp 27.0\n", ".temp 27.0\n.options temp=85\n", "sets the temperature"),
    (".temp 27.0\n", ".temp hot\n", "'hot' is not a number"),
    (".temp 27.0\n", ".temp 27.0\n.step temp list 27 85\n", "card .step is not one this check reads"),
    (".lib cornerRES.lib res_typ\n", ".lib cornerRES.lib res_typ\n.lib other.lib x\n",
     "not a corner library of the kit"),
    (".lib cornerRES.lib res_typ\n", ".lib cornerRES.lib\n", ".lib needs a file and a section"),
    (".temp 27.0\n", ".temp 27.0\n.include\n", ".include needs one file"),
    (".temp 27.0\n", ".temp 27.0\n.param\n", ".param names no parameter"),
    ("VDD vdd 0 dc 1.2\n", "VDD vdd 0 dc\n", "supply source VDD not read as a DC source (dc without a value)"),
    ("VDD vdd 0 dc 1.2\n", "VDD vdd 0 pwl(0 0 1n 1.2)\n", "supply source VDD not read as a DC source (a pwl"),
    ("VDD vdd 0 dc 1.2\n", "VDD vdd 0 dc one\n", "supply source VDD not read as a DC source"),
    (".end\n", ".end\nVDD vdd 0 dc 1.2\n", "after .end"),
    (".lib cornerMOSlv.lib mos_tt\n", "+ rfin\n.lib cornerMOSlv.lib mos_tt\n", "a continuation with no line before it"),
])
def test_an_unparsed_line_is_an_error(tmp_path, old, new, match):
    """Every analysis line is read in full, every card and supply line is
    one the check reads: anything else is an error naming the line."""
    assert TT_SP.count(old) == 1
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(old, new))
    assert any(match in e for e in errs), errs


def test_every_analysis_kind_is_read():
    p = conformance.parse_deck("* t\n.control\nop\nsp lin 21 5.15g 5.35g 1\nsp dec 20 1e8 2e10 0\n"
                               "ac dec 100 1e8 4e10\ntran 2p 15n 5n 2p\ndc vg 0.5 0.7 0.0025\n"
                               "noise v(rfout) v1 lin 11 5.15e9 5.35e9\n.endc\n.tran 1p 1n uic\n.op\n.end\n")
    assert p["errors"] == []
    assert [a["type"] for a in p["analyses"]] == ["op", "sp", "sp", "ac", "tran", "dc", "noise", "tran", "op"]
    assert p["analyses"][1] == {"type": "sp", "sweep": "lin", "n": 21, "f1": 5.15e9, "f2": 5.35e9, "noise": True,
                                "line": 4}


def test_spice_numbers():
    n = conformance._num
    assert n("5.1n") == pytest.approx(5.1e-9) and n("1.5meg") == 1.5e6 and n("10ns") == pytest.approx(1e-8)
    assert n("232.29u") == pytest.approx(232.29e-6) and n("-40.0") == -40.0 and n("2e-09") == 2e-9
    for bad in ("", "x", "1..2", "nan", "inf", "1e999"):
        with pytest.raises(conformance.DeckError):
            n(bad)


def test_an_lvs_netlist_is_recognised_by_its_first_line(tmp_path):
    net = LVS_NETLIST
    root = tmp_path / "n"
    _one(root, "lvs/x_extracted.cir", net)
    r = conformance.check_tree(root)
    assert r["errors"] == [] and r["kinds"]["netlist"] == 1 and r["decks"] == 0
    _one(root, "lvs/x_extracted.cir", net + ".control\nop\n.endc\n")
    assert any("an LVS netlist with a .control" in e for e in conformance.check_tree(root)["errors"])
    # not KLayout's first line: a deck of no known bench, an error
    _one(root, "lvs/x_extracted.cir", "* some netlist\n" + net)
    assert any("not a deck of a known bench" in e for e in conformance.check_tree(root)["errors"])


# ---------------------------------------------------------------- kpex command lines
KPEX_GOOD = json.loads((GOOD / "pex" / "kpex_rc" / "kpex_cmd.json").read_text())


@pytest.mark.parametrize("text,match", [
    ("{not json", "not a kpex command record"),
    ("", "not a kpex command record"),
    ('["argv"]', "kpex command record is not a mapping (list)"),
    ('{"runner": "fast"}', "kpex command record without its argv"),
    ('{"argv": [], "runner": "fast"}', "kpex command record without its argv"),
    ('{"argv": "kpex extract", "runner": "fast"}', "kpex command record without its argv"),
    ('{"argv": ["kpex", 1], "runner": "fast"}', "kpex command record without its argv"),
])
def test_a_broken_kpex_record_is_an_error(tmp_path, text, match):
    _one(tmp_path, "pex/kpex_rc/kpex_cmd.json", text)
    r = conformance.check_tree(tmp_path)
    assert r["kinds"]["kpex"] == 1
    assert any(e.startswith("pex/kpex_rc/kpex_cmd.json: ") and match in e for e in r["errors"]), r["errors"]


def test_the_good_kpex_record_passes_and_each_option_off_fails():
    assert conformance.check_kpex(KPEX_GOOD) == []
    argv = KPEX_GOOD["argv"]
    for opt, bad, match in (("--threads", "2", "--threads 2"), ("--pdk", "nokit", "--pdk nokit"),
                            ("--mode", "XX", "--mode XX")):
        i = argv.index(opt) + 1
        errs = conformance.check_kpex({**KPEX_GOOD, "argv": argv[:i] + [bad] + argv[i + 1:]})
        assert len(errs) == 1 and match in errs[0], errs


# ---------------------------------------------------------------- reduced netlists
def test_reduced_netlists_state_the_files_reduction(tmp_path):
    """The benches' views (REDUCED_VIEWS) and any other netlist whose first
    line is orla/reduce.py's state the file's reduction of their subcircuit
    (the LNA core: extraction.reduction; rx_in's rest:
    extraction.rest_reduction); an unreduced netlist of another name is
    not read."""
    root = tmp_path / "t"
    _one(root, "pex/lna_postlayout.spice", reduced("lna_core", LNA_RED["tau_s"], LNA_RED["max_degree"]))
    _one(root, "pex/lna_postlayout_wl.spice", reduced("lna_core", LNA_RED["tau_s"], LNA_RED["max_degree"]))
    _one(root, "post/pex/rx_rest_postlayout.spice", reduced("rx_rest", REST_RED["tau_s"], REST_RED["max_degree"]))
    _one(root, "pex/lna_postlayout_full.spice", ".SUBCKT lna_core a b\nR1 a b 1\n.ENDS\n")
    r = conformance.check_tree(root)
    assert r["errors"] == [] and r["kinds"]["reduced_view"] == 3 and r["decks"] == 0


@pytest.mark.parametrize("rel,text,match", [
    # the rest reduced with the LNA's tau, and the LNA with the rest's (0): each names the file's key
    ("post/pex/rx_rest_postlayout.spice", reduced("rx_rest", LNA_RED["tau_s"], REST_RED["max_degree"]),
     "extraction.rest_reduction says 0 s"),
    ("pex/lna_postlayout.spice", reduced("lna_core", REST_RED["tau_s"], LNA_RED["max_degree"]),
     f"extraction.reduction says {LNA_RED['tau_s']:g} s"),
    # tau 100 x too large, and 1 % off: both past the file's value
    ("pex/lna_postlayout.spice", reduced("lna_core", 100 * LNA_RED["tau_s"], LNA_RED["max_degree"]),
     f"TICER tau {100 * LNA_RED['tau_s']:g} s"),
    ("pex/lna_postlayout.spice", reduced("lna_core", 1.01 * LNA_RED["tau_s"], LNA_RED["max_degree"]),
     f"TICER tau {1.01 * LNA_RED['tau_s']:g} s"),
    ("post/pex/rx_rest_postlayout.spice", reduced("rx_rest", 1e-18, REST_RED["max_degree"]), "TICER tau 1e-18 s"),
    ("post/pex/rx_rest_postlayout.spice", reduced("rx_rest", 0.0, REST_RED["max_degree"] + 1),
     f"max degree {REST_RED['max_degree'] + 1}"),
    # a benches' view not reduced, reduced for another subcircuit, or a reduced netlist of an unknown one
    ("post/pex/rx_rest_postlayout.spice", ".SUBCKT rx_rest a b\nR1 a b 1\n.ENDS\n", "not a reduced netlist"),
    ("post/pex/rx_rest_postlayout.spice", "", "not a reduced netlist"),
    ("pex/lna_postlayout.spice", reduced("rx_rest", 0.0, REST_RED["max_degree"]),
     "reduced netlist of rx_rest, the benches' view of lna_core"),
    ("x/other.spice", reduced("atten", 0.0, 5), "reduced netlist of atten: the conditions file has no reduction"),
    ("pex/lna_postlayout.spice", reduced("lna_core", LNA_RED["tau_s"], 5).replace(f"tau={LNA_RED['tau_s']:g}", "tau=fast"),
     "tau 'fast' is not a number"),
])
def test_a_reduced_netlist_off_the_file_is_named(tmp_path, rel, text, match):
    r = conformance.check_tree(_one(tmp_path / "t", rel, text).parents[len(Path(rel).parts) - 1])
    assert r["kinds"]["reduced_view"] == 1
    assert any(e.startswith(f"{rel}: ") and match in e for e in r["errors"]), r["errors"]


def test_a_reduced_netlist_just_inside_the_file_passes(tmp_path):
    """tau written to the 6 digits orla/reduce.py writes: the file's value
    passes; the next digit off fails (above)."""
    for tau in (LNA_RED["tau_s"] * (1 + 1e-7), LNA_RED["tau_s"] * (1 - 1e-7)):
        assert conformance.check_reduced_head(reduced("lna_core", tau, LNA_RED["max_degree"]).splitlines()[0],
                                              "lna_core") == []
    assert conformance.check_reduced_head(reduced("rx_rest", 0.0, REST_RED["max_degree"]).splitlines()[0]) == []


def test_an_unreadable_reduced_netlist_is_an_error(tmp_path):
    p = tmp_path / "t" / "pex" / "lna_postlayout.spice"
    p.parent.mkdir(parents=True)
    p.write_bytes(b"\xff\xfe\x00 not text\n")
    r = conformance.check_tree(tmp_path / "t")
    assert any(e.startswith("pex/lna_postlayout.spice: first line not read") for e in r["errors"]), r["errors"]


# ---------------------------------------------------------------- where the reduced view was compared
def reduction_record(job: str) -> dict:
    """A reduction comparison's record (lna/signoff_flow.py
    reduction_compare) as a job that ran what the file says writes it."""
    w = conditions.reduction_check(job)
    names = [c["name"] for c in w["conditions"]]
    mc = {"condition": w["mc"]["condition"]["name"], "seeds": w["mc"]["seeds"]}
    return {"conditions": {n: {"rows": [], "pass": True} for n in names},
            "mc": {**mc, "samples": {str(s): {"rows": [], "pass": True} for s in mc["seeds"]}, "pass": True},
            "pass": True, "ran_at": {"job": job, "conditions": names, "mc": mc}}


@pytest.mark.parametrize("job", ["ci", "main"])
def test_the_reduction_comparison_ran_where_the_file_says(job):
    assert conformance.check_reduction_compare(reduction_record(job), job) == []
    other = "main" if job == "ci" else "ci"
    assert conformance.check_reduction_compare(reduction_record(other), job) != []


def test_a_reduction_comparison_off_the_file_is_named():
    """A condition left out, the Monte Carlo sample at another seed or left
    out, a condition or sample without its verdict, no record of where it
    ran: each an error naming it."""
    import copy
    good = reduction_record("main")
    fast = conditions.mos_extremes()[1]["name"]
    cases = []
    r = copy.deepcopy(good)
    r["ran_at"]["conditions"].remove(fast)
    del r["conditions"][fast]
    cases.append((r, "the file's extraction.reduction_check.main says"))
    r = copy.deepcopy(good)
    del r["conditions"][fast]
    cases.append((r, f"no verdict at {fast}"))
    r = copy.deepcopy(good)
    r["conditions"]["tt"]["pass"] = None
    cases.append((r, "no verdict at tt"))
    seed = good["ran_at"]["mc"]["seeds"][0]
    r = copy.deepcopy(good)
    r["ran_at"]["mc"]["seeds"] = [seed + 1]
    cases.append((r, "Monte Carlo"))
    r = copy.deepcopy(good)
    r["mc"] = None
    cases.append((r, f"no verdict on Monte Carlo seed {seed}"))
    r = copy.deepcopy(good)
    del r["ran_at"]
    cases.append((r, "no record of where it ran"))
    cases.append((None, "not a record"))
    for rec, match in cases:
        errs = conformance.check_reduction_compare(rec, "main")
        assert any(match in e for e in errs), (match, errs)


# ---------------------------------------------------------------- limits
def _rows(spec):
    return [{"row": n, "limit": lim.limit, "kind": lim.kind, "bound": lim.bound} for n, lim in spec.items()]


def test_limits_every_row_of_the_spec_and_only_those():
    from lna.spec import load_checks, load_spec
    spec = {**load_spec(), **load_checks()}
    rows = _rows(spec)
    assert conformance.check_limits(rows, spec) == []
    assert conformance.check_limits(json.loads(json.dumps(rows)), spec) == []        # as read back from a file
    for i in (0, len(rows) - 1):                                                      # the first and the last row
        gone = rows[:i] + rows[i + 1:]
        assert conformance.check_limits(gone, spec) == [f"{rows[i]['row']}: a row of the spec the evaluation lacks"]
        off = [dict(r) for r in rows]
        off[i]["limit"] = off[i]["limit"] + 1 if isinstance(off[i]["limit"], (int, float)) else None
        errs = conformance.check_limits(off, spec)
        assert len(errs) == 1 and errs[0].startswith(f"{rows[i]['row']}: checked against"), errs
    assert conformance.check_limits(rows + [{"row": "bogus", "limit": 1, "kind": "max", "bound": "strict"}], spec) \
        == ["bogus: checked, but the spec has no such row"]
    assert conformance.check_limits(rows + rows[:1], spec) == [f"{rows[0]['row']}: evaluated twice"]


@pytest.mark.parametrize("rows,match", [
    ([], "the evaluation has no rows"),
    (None, "the evaluation has no rows (NoneType"),
    ({"nf": 1}, "the evaluation has no rows (dict"),
    ([{"row": "nf", "limit": 2.5}], "evaluated row 0: not a row with row, limit, kind and bound"),
    (["nf"], "evaluated row 0: not a row"),
])
def test_limits_of_a_broken_evaluation_are_an_error(rows, match):
    from lna.spec import load_spec
    errs = conformance.check_limits(rows, load_spec())
    assert errs and match in errs[0], errs
    assert conformance.check_limits(_rows(load_spec()), {}) == ["the spec has no rows to compare with"]


def test_a_window_limit_read_back_from_json_matches():
    from orla.spec import Limit
    lim = Limit("w", "window", (1.0, 2.0), "inclusive")
    assert conformance.check_limits([{"row": "w", "limit": [1.0, 2.0], "kind": "window", "bound": "inclusive"}],
                                    {"w": lim}) == []
    assert conformance.check_limits([{"row": "w", "limit": [1.0, 2.5], "kind": "window", "bound": "inclusive"}],
                                    {"w": lim})


# ---------------------------------------------------------------- supplies
def test_a_supply_is_read_with_or_without_dc_and_by_net_or_name(tmp_path):
    ok = lambda t: _errors(tmp_path, "tt/sp/sp.cir", t)
    assert ok(TT_SP.replace("VDD vdd 0 dc 1.2\n", "VDD vdd 0 1.2\n")) == []
    assert ok(TT_SP.replace("VDD vdd 0 dc 1.2\n", "VDD vdd 0 dc 1.2 ac 0\n")) == []
    assert ok(TT_SP.replace("VDD vdd 0 dc 1.2\n", "Vx vdd 0 dc 1.2\n")) == []            # by its net
    errs = ok(TT_SP.replace("VDD vdd 0 dc 1.2\n", "Vx vdd 0 1.3\n"))
    assert errs == ["tt/sp/sp.cir: Vx (supply) = 1.3 V, condition tt needs 1.2 V"]
    errs = ok(TT_SP.replace("VDD vdd 0 dc 1.2\n", "VDD vdd 0 dc 1.2\nVsup2 n9 0 dc 1.3\n"))      # by its name
    assert any("Vsup2 (supply) = 1.3 V" in e for e in errs), errs
    # a supply source the bench alters to another value
    errs = ok(TT_SP.replace("op\n", "alter vdd dc = 1.26\nop\n"))
    assert any("VDD (supply, alter at line" in e and "= 1.26 V" in e for e in errs), errs
    assert ok(TT_SP.replace("op\n", "alter @vdd[acmag] = 1\nop\n")) == []           # an AC magnitude, not the supply


@pytest.mark.parametrize("order", ["wrong first", "wrong last"])
def test_one_supply_alone_off_is_named_wherever_it_stands(tmp_path, order):
    """VDD right and VREF 10 mV off (or the other way round), either line
    first: the one off is named, just off fails and exactly right passes."""
    for off in ("VDD", "VREF"):
        lines = {"VDD": "VDD vdd 0 dc 1.14\n", "VREF": "VREF vref 0 dc 1.14\n"}
        lines[off] = lines[off].replace("1.14", "1.15")
        pair = lines[off] + "".join(v for k, v in lines.items() if k != off)
        if order == "wrong last":
            pair = "".join(v for k, v in lines.items() if k != off) + lines[off]
        text = FF_SP.replace("VDD vdd 0 dc 1.14\nVREF vref 0 dc 1.14\n", pair)
        errs = _errors(tmp_path, "ff_bcs_wcs_-40C_1.14V/sp/sp.cir", text)
        assert len(errs) == 1 and f"{off} (" in errs[0] and "= 1.15 V" in errs[0], errs


def test_supplies_a_block_needs(tmp_path):
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace("VREF vref 0 dc 1.2\n", ""))
    assert errs == ["tt/sp/sp.cir: no reference source (the LNA needs its supply and its reference)"]
    errs = _errors(tmp_path, "tt/set1/rest/rest.cir", REST.replace("VDDD vddd 0 dc 1.2\n", ""))
    assert errs == ["tt/set1/rest/rest.cir: no digital supply source (vddd: rx_in's rest holds the register)"]
    # the attenuator alone and a device characterisation have none, by what they are
    assert conformance.check_tree(GOOD / "noise_cascade" / "atten")["errors"] == []
    assert conformance.check_tree(GOOD / "char")["errors"] == []
    # a deck with kit models that instantiates no block and no kit device
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace("XDUT rfin rfout vdd 0 ibias lna\n", ""))
    assert any("instantiates no block" in e for e in errs), errs


def test_supplies_of_an_unnamed_deck_agree(tmp_path):
    """Under no condition folder each supply is one of the file's, and all
    of a deck's are the same."""
    text = TT_SP.replace("VREF vref 0 dc 1.2\n", "VREF vref 0 dc 1.26\n")
    errs = _errors(tmp_path, "x/sp/sp.cir", text)
    assert len(errs) == 1 and "supplies disagree within the deck" in errs[0], errs
    errs = _errors(tmp_path, "x/sp/sp.cir", TT_SP.replace(" dc 1.2\n", " dc 1.3\n"))
    assert any("VDD (supply) = 1.3 V is not a supply of the file" in e for e in errs), errs


def test_the_register_inputs_and_logic_level(tmp_path):
    chain = (GOOD / "tt" / "set1" / "sp" / "chain.cir").read_text()
    errs = _errors(tmp_path, "tt/set1/sp/chain.cir",
                   chain.replace("Vrst_n rst_n 0 dc 1.2\n", "Vrst_n rst_n 0 dc 0.9\n"))
    assert errs == ["tt/set1/sp/chain.cir: register input Vrst_n at 0.9 V: 0 or the supply 1.2 V"]
    errs = _errors(tmp_path, "tt/cosim/cosim.cir", COSIM.replace("out_high=1.2", "out_high=1.26"))
    assert any("dac_bridge dac_ctl out_high (logic level) = 1.26 V, condition tt needs 1.2 V" in e for e in errs), errs


# ---------------------------------------------------------------- models, temperature, seeds
def test_models_and_temperature_counted(tmp_path):
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(".temp 27.0\n", ".temp 27.0\n.temp 27.0\n"))
    assert errs == ["tt/sp/sp.cir: 2 .temp lines (one expected)"]
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(".temp 27.0\n", ""))
    assert errs == ["tt/sp/sp.cir: 0 .temp lines (one expected)"]
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(".lib cornerCAP.lib cap_typ\n", ""))
    assert errs == ["tt/sp/sp.cir: cap: 0 model sections [] (one expected)"]
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(".lib cornerCAP.lib cap_typ\n",
                                                            ".lib cornerCAP.lib cap_typ\n.lib cornerCAP.lib cap_typ\n"))
    assert errs == ["tt/sp/sp.cir: cap: 2 model sections ['cap_typ', 'cap_typ'] (one expected)"]


def test_seeds(tmp_path):
    mc = (GOOD / "mc" / "ss_wcs_typ_+85C_1.26V" / "s1003" / "mc.cir").read_text()
    errs = _errors(tmp_path, "mc/ss_wcs_typ_+85C_1.26V/s1003/mc.cir", mc.replace("mc_source\n", ""))
    assert errs == ["mc/ss_wcs_typ_+85C_1.26V/s1003/mc.cir: Monte Carlo deck without mc_source "
                    "(the seed draws nothing)"]
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace("op\n", "setseed 1003\nop\n"))
    assert errs == ["tt/sp/sp.cir: setseed [1003] outside a Monte Carlo folder"]
    s0 = conditions.load()["monte_carlo"]["seed0"]
    n_max = max(v for b in ("lna", "chain") for v in conditions.load()["monte_carlo"][b].values())
    for seed, ok in ((s0 - 1, False), (s0, True), (s0 + n_max - 1, True), (s0 + n_max, False)):
        text = mc.replace("setseed 1003\n", f"setseed {seed}\n")
        errs = _errors(tmp_path, f"mc/ss_wcs_typ_+85C_1.26V/s{seed}/mc.cir", text)
        assert (errs == []) is ok, (seed, errs)
        assert ok or any(f"seed {seed} is not one of the file's seeds" in e for e in errs)


# ---------------------------------------------------------------- metal resistances (orla/metals.py)
MC_REL = "mc/ss_wcs_typ_+85C_1.26V/s1003/mc.cir"
MC = (GOOD / MC_REL).read_text()


def test_the_metal_spread_is_the_kits_after_the_resistor_section(tmp_path):
    """A Monte Carlo deck holds the kit's statistical res_rpara lines after
    its resistor section (spacing aside, the kit's own text): as written
    it passes; the kit's sigma one digit off, a line left out, the lines
    before the section, or the spread in a deck of no Monte Carlo sample
    fails."""
    from orla import metals
    k = metals.kit_spread()
    assert k["mc_res_rpara"] in MC
    assert _errors(tmp_path, MC_REL, MC) == []
    assert _errors(tmp_path, MC_REL, MC.replace(k["mc_res_rpara"], " ".join(k["mc_res_rpara"].split()))) == []
    sig = repr(k["sigma"])
    off = [MC.replace(k["mc_res_rpara"], k["mc_res_rpara"].replace(sig, sig + "1")),
           MC.replace(k["num_sigmas"] + "\n", ""),
           MC.replace(k["res_rpara"] + "\n", ""),
           MC.replace(".lib cornerRES.lib res_typ_mismatch\n", "").replace(
               ".temp 85.0\n", ".temp 85.0\n.lib cornerRES.lib res_typ_mismatch\n"),
           MC.replace(k["res_rpara"] + "\n", k["res_rpara"] + "\n.param res_rpara = 1.0\n")]
    for i, text in enumerate(off):
        assert text != MC, i
        errs = _errors(tmp_path, MC_REL, text)
        assert any("without the kit's metal spread" in e for e in errs), (i, errs)
    spread = "".join(l + "\n" for l in metals.spread_lines("res_typ"))
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(".temp 27.0\n", spread + ".temp 27.0\n"))
    assert errs and all("in a deck of no Monte Carlo sample" in e for e in errs), errs


VIEW = (GOOD / "tt" / "set1" / "sp" / "lna_post.spice").read_text()
MODELS = (GOOD / "tt" / "set1" / "sp" / "xs" / "lna_models.spice").read_text()
ATT_VIEW = (GOOD / "noise_cascade" / "atten" / "xs" / "atten_sim_est.spice").read_text()


@pytest.mark.parametrize("name,text,match", [
    ("view", VIEW, None),
    ("view", VIEW.replace("XRred1 RFIN nlg Rparasitic R=", "Rred1 RFIN nlg "),
     "a metal resistor of .SUBCKT lna_core written plain"),
    ("view", VIEW.replace("Rparasitic R=0.252718810989", "Rparasitic R=0"), "0 ohm; a metal resistance is positive"),
    ("view", VIEW.replace("Rparasitic R=0.252718810989", "Rparasitic"), "value '' is not a number"),
    ("view", VIEW.replace("Rparasitic R=0.252718810989", "Rparasitic R=0.25 TC2=0"), "with its own TC2"),
    ("models", MODELS, None),
    ("models", MODELS.replace("XR0 W n0 Rparasitic R=", "R0 W n0 "), "a metal resistor of .SUBCKT ind_lg"),
    ("models", MODELS.replace("XRk0 n0 LB Rparasitic R=0.104871", "XRk0 n0 LB Rparasitic R=0.104871 TC1=0"),
     "with its own TC1"),
    ("models", MODELS.replace("Rsi1 s1 SUB", "XRsi1 s1 SUB Rparasitic R=1545.51 TC1=0\nRsi9 s1 SUB"),
     "with its own TC1"),
    ("atten", ATT_VIEW, None),
    ("atten", ATT_VIEW.replace("XRest_vss_sh6 nest_vss_sh6 VSS Rparasitic R=", "Rest_vss_sh6 nest_vss_sh6 VSS "),
     "a metal resistor of .SUBCKT atten written plain"),
])
def test_an_included_view_holds_its_metals_through_the_kits_model(tmp_path, name, text, match):
    """Each kind of file a bench includes (an extracted view, the spirals'
    models, the attenuator with its layout estimate) passes as written;
    one metal resistor written plain, an Rparasitic with its own TC or with
    no positive R fails, naming the file and its line.  Resistors that are
    not metal stay plain (a spiral's substrate Rsi, a transistor's gate
    resistor in its model)."""
    deck = TT_SP.replace(".temp 27.0\n", f".temp 27.0\n.include {name}.spice\n")
    _one(tmp_path / "one" / "tt" / "sp", f"{name}.spice", text)
    planted.write_copy(tmp_path / "one" / "tt" / "sp" / "sp.cir", deck, f"a deck including {name}.spice")
    errs = conformance.check_tree(tmp_path / "one")["errors"]
    if match is None:
        assert errs == []
    else:
        assert len(errs) == 1 and f"included {name}.spice: metal resistance: line" in errs[0] and match in errs[0], \
            errs


@pytest.mark.parametrize("what,data,match", [
    ("missing", None, "not read (cannot read"),
    ("binary", bytes(range(256)) * 4, "not a text file (NUL bytes)"),
    ("not UTF-8", b"* view\n\xff\xfe\n", "not a text file (byte"),
])
def test_an_included_file_that_cannot_be_read_is_an_error(tmp_path, what, data, match):
    root = tmp_path / "one" / "tt" / "sp"
    if data is not None:
        root.mkdir(parents=True)
        (root / "view.spice").write_bytes(data)
    planted.write_copy(root / "sp.cir", TT_SP.replace(".temp 27.0\n", ".temp 27.0\n.include view.spice\n"),
                       f"a deck including a {what} file")
    errs = conformance.check_tree(tmp_path / "one")["errors"]
    assert len(errs) == 1 and "included view.spice: not read" in errs[0] and match in errs[0], (what, errs)


# ---------------------------------------------------------------- band sweeps
def test_band_points_by_the_block_a_deck_runs(tmp_path):
    """The LNA sweeps the band with the LNA's points, the chain (the LNA
    with the attenuator, rx_in's rest, or the chain's noise cascade) with
    the chain's; one point more or less fails, log and single-point sweeps
    are the bench's own."""
    n_lna, n_chain = conditions.band_points("lna"), conditions.band_points("chain")
    band = "5150000000.0 5350000000.0"
    sweep = f"sp lin {n_lna} {band} 1"
    for n, ok in ((n_lna - 1, False), (n_lna, True), (n_lna + 1, False), (n_chain, False)):
        errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(sweep, f"sp lin {n} {band} 1"))
        assert (errs == []) is ok, (n, errs)
        assert ok or any(f"{n} points in the band, block lna runs {n_lna}" in e for e in errs)
    own = sweep + "\nsp dec 20 1e8 2e10 0\nsp lin 1 5.25e9 5.25e9 0"
    assert _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(sweep, own)) == []
    chain = (GOOD / "tt" / "set1" / "sp" / "chain.cir").read_text()
    errs = _errors(tmp_path, "tt/set1/sp/chain.cir", chain.replace(f"sp lin {n_chain} ", f"sp lin {n_lna} "))
    assert any(f"{n_lna} points in the band, block chain runs {n_chain}" in e for e in errs), errs
    cascade = (GOOD / "noise_cascade" / "lna" / "sp.cir").read_text()         # the LNA alone, in the chain's cascade
    assert _errors(tmp_path, "noise_cascade/lna/sp.cir", cascade) == []
    assert any("block lna runs" in e for e in _errors(tmp_path, "elsewhere/lna/sp.cir", cascade))


def test_a_wider_sweep_judges_the_band_with_its_points(tmp_path):
    """A lin sweep wider than the band is held to the band's points inside
    it: 3-8 GHz in 101 points (5 in the band) fails, in 501 points (21 in
    the band, both edges) passes, and one whose points miss the edges fails."""
    good = f"sp lin {conditions.band_points('lna')} 5150000000.0 5350000000.0 1"
    wide = lambda n: TT_SP.replace(good, good + f"\nsp lin {n} 3e9 8e9 1")
    errs = _errors(tmp_path, "tt/sp/sp.cir", wide(101))
    assert len(errs) == 1 and "sp lin 101 3e+09 8e+09" in errs[0] and "5 points in the band, block lna runs 21" \
        in errs[0], errs
    assert _errors(tmp_path, "tt/sp/sp.cir", wide(501)) == []
    errs = _errors(tmp_path, "tt/sp/sp.cir", wide(500))
    assert len(errs) == 1 and "does not span the band" in errs[0], errs


@pytest.mark.parametrize("order", ["bad first", "bad last"])
def test_one_sweep_alone_off_is_named_wherever_it_stands(tmp_path, order):
    good = f"sp lin {conditions.band_points('lna')} 5150000000.0 5350000000.0 1"
    bad = "ac lin 21 5150000000.0 5360000000.0"
    two = f"{bad}\n{good}" if order == "bad first" else f"{good}\n{bad}"
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP.replace(good, two))
    assert len(errs) == 1 and "ac lin 21 5.15e+09 5.36e+09" in errs[0] and "does not span the band" in errs[0], errs


def test_the_klu_solver_only_where_no_noise_analysis_runs(tmp_path):
    """KLU (`.options klu`, or `option klu` in .control) passes in an AC
    deck (the environment's admittances), a transient and an sp without
    noise (the chain); beside an sp with noise on or a noise analysis it
    fails, naming the analysis's line."""
    ymat_rel = "ff_bcs_wcs_-40C_1.14V/ymat/ymat.cir"
    ymat = (GOOD / ymat_rel).read_text()
    assert "klu" not in ymat.lower()
    with_klu = ymat.replace(".control\n", ".options klu\n.control\n", 1)
    assert with_klu != ymat and _errors(tmp_path, ymat_rel, with_klu) == []
    assert "noise" not in TT_SP.split(".control")[1].split("sp lin")[0]
    no_noise = TT_SP.replace("5350000000.0 1\n", "5350000000.0 0\n")
    assert no_noise != TT_SP and _errors(tmp_path, "tt/sp/sp.cir", no_noise.replace(".control\n", ".options klu\n.control\n")) == []
    for text in (TT_SP.replace(".control\n", ".options klu\n.control\n"),
                 TT_SP.replace(".control\n", ".control\noption klu\n"),
                 no_noise.replace(".control\n", ".options klu\n.control\n").replace(
                     "quit\n", "noise v(rfout) v1 lin 21 5.15e9 5.35e9\nquit\n")):
        errs = _errors(tmp_path, "tt/sp/sp.cir", text)
        assert len(errs) == 1 and "KLU solver with a noise analysis" in errs[0], errs
    # the word alone, not a part of another
    assert conformance.parse_deck("* t\n.options kluish=1\n.end\n")["klu"] is False


def test_each_bench_needs_its_analysis(tmp_path):
    errs = _errors(tmp_path, "tt/p1db/twotone.cir", TT_SP)
    assert errs == ["tt/p1db/twotone.cir: no tran (the twotone bench is a transient)"]
    errs = _errors(tmp_path, "tt/schematic_op/op.cir", TT_SP.replace("op\n", ""))
    assert errs == ["tt/schematic_op/op.cir: no op (the op bench is an operating point)"]
    ymat = (GOOD / "ff_bcs_wcs_-40C_1.14V" / "ymat" / "ymat.cir").read_text()
    errs = _errors(tmp_path, "ff_bcs_wcs_-40C_1.14V/ymat/ymat.cir",
                   "".join(l for l in ymat.splitlines(keepends=True) if not l.startswith("ac lin")))
    assert errs == ["ff_bcs_wcs_-40C_1.14V/ymat/ymat.cir: no ac sweep over the band (the ymat bench at a condition "
                    "of the file needs one)"]
    # at a condition of the file the S-parameter bench sweeps the band; elsewhere (a trim) its own spot
    spot = TT_SP.replace(f"sp lin {conditions.band_points('lna')} 5150000000.0 5350000000.0 1",
                         "sp lin 1 5250000000.0 5250000000.0 1")
    assert _errors(tmp_path, "sizing/trim/sp.cir", spot) == []
    errs = _errors(tmp_path, "tt/sp/sp.cir", spot)
    assert errs == ["tt/sp/sp.cir: no sp sweep over the band (the sp bench at a condition of the file needs one)"]
    errs = _errors(tmp_path, "tt/sp/sp.cir", TT_SP[:TT_SP.index(".control")] + ".end\n")
    assert "tt/sp/sp.cir: no analysis" in errs


# ---------------------------------------------------------------- serial timing
def _steps(codes=(1, 2, 3, 0), period=T_NS, setup=SU_NS, reset=None, settle=None) -> dict:
    """Level steps (ns, 0/1) of a serial write as the benches drive it:
    data and load change on the falling edge (n T), clk rises `setup` later;
    rst_n low from t = 0 for `reset` cycles; each write two bits, a load
    cycle and settle[i] idle cycles."""
    reset = SER["reset_cycles"] if reset is None else reset
    settle = [SER["settle_cycles"]] * len(codes) if settle is None else settle
    sd, ld, n = [], [], reset
    for c, idle in zip(codes, settle):
        for bit in ((c >> 1) & 1, c & 1):
            sd.append((n * period, bit)); ld.append((n * period, 0)); n += 1
        sd.append((n * period, 0)); ld.append((n * period, 1)); n += 1
        ld.append((n * period, 0)); n += idle
    clk = [x for k in range(n) for x in ((k * period + setup, 1), ((k + 1) * period, 0))]
    return {"clk": clk, "rst_n": [(reset * period, 1)], "sdata": sd, "load": ld, "end": n * period}


def _pwl(steps, edge=EDGE_NS, end=None) -> list:
    """PWL points (ns, V) from level steps (level 0 at t = 0), each edge `edge` long."""
    pts, v = [[0.0, 0.0]], 0
    for t, b in steps:
        if b != v:
            pts += [[t, v * VDD], [t + edge, b * VDD]]
            v = b
    if end is not None and pts[-1][0] < end:
        pts.append([end, v * VDD])
    return pts


def _serial_deck(pwl: dict) -> str:
    """The register's co-simulation alone (the good deck) driven by `pwl` ({net: points in ns})."""
    head, _, rest = COSIM.partition("V_clk ")
    tail = rest[rest.index("\n\n"):]
    srcs = "".join(f"V_{n} {n} 0 PWL({' '.join(f'{t:.6g}n {v:.6g}' for t, v in pts)})\n" for n, pts in pwl.items())
    return head + srcs + tail


def _serial(tmp_path, **kw) -> tuple[dict, list[str]]:
    st = _steps(**kw)
    pwl = {n: _pwl(st[n], end=st["end"]) for n in conformance.SERIAL_INPUTS}
    return pwl, _errors(tmp_path, "tt/cosim/cosim.cir", _serial_deck(pwl))


def test_the_serial_test_deck_passes(tmp_path):
    _, errs = _serial(tmp_path)
    assert errs == []


def test_a_clock_one_percent_off_fails(tmp_path):
    """Period 1 % long (setup and hold keep their fractions): the period is named."""
    _, errs = _serial(tmp_path, period=1.01 * T_NS, setup=1.01 * SU_NS)
    assert any(f"clock period {1.01 * T_NS:.6g} ns between the rising edges" in e and f"the file says {T_NS:g} ns" in e
               for e in errs), errs
    assert any("data setup" in e for e in errs) and any("data hold" in e for e in errs)


def test_setup_off_fails_naming_setup_and_hold(tmp_path):
    """Data half a nanosecond late on every edge: setup short, hold long, both named."""
    _, errs = _serial(tmp_path, setup=SU_NS + 0.5)
    assert any(f"data setup {SU_NS + 0.5:g} ns" in e for e in errs), errs
    assert any(f"data hold {T_NS - SU_NS - 0.5:g} ns" in e for e in errs), errs
    assert not any("clock period" in e for e in errs)


@pytest.mark.parametrize("where", ["first", "last"])
def test_one_data_edge_off_is_named(tmp_path, where):
    """One load edge 0.2 ns late (the first or the last of the deck): its
    setup and hold are named, every other edge passes."""
    st = _steps()
    pwl = {n: _pwl(st[n], end=st["end"]) for n in conformance.SERIAL_INPUTS}
    k = 1 if where == "first" else len(pwl["load"]) - 3            # the start of the first / last load edge
    t0 = pwl["load"][k][0]
    pwl["load"][k][0] += 0.2
    pwl["load"][k + 1][0] += 0.2
    errs = _errors(tmp_path, "tt/cosim/cosim.cir", _serial_deck(pwl))
    mid = t0 + 0.2 + EDGE_NS / 2
    assert len(errs) == 2, errs
    assert f"data setup {SU_NS - 0.2:g} ns load edge at {mid:.6g} ns" in errs[0], errs
    assert f"data hold {T_NS - SU_NS + 0.2:g} ns load edge at {mid:.6g} ns" in errs[1], errs


@pytest.mark.parametrize("where", ["first", "last"])
def test_one_edge_time_off_is_named(tmp_path, where):
    """One clock edge 20 % slow, the first or the last: named alone."""
    st = _steps()
    pwl = {n: _pwl(st[n], end=st["end"]) for n in conformance.SERIAL_INPUTS}
    pts = pwl["clk"]
    k = 2 if where == "first" else len(pts) - 1                    # the end point of the first / last edge
    pts[k][0] = pts[k - 1][0] + 1.2 * EDGE_NS
    errs = _errors(tmp_path, "tt/cosim/cosim.cir", _serial_deck(pwl))
    assert len(errs) == 1 + (where == "first"), errs                  # a slow first rising edge moves its setup too
    assert any(f"edge time {1.2 * EDGE_NS:.6g} ns (clk edge at" in e and f"the file says {EDGE_NS:g} ns" in e
               for e in errs), errs


def test_reset_cycles_one_more_or_less_fail(tmp_path):
    n = SER["reset_cycles"]
    for k in (n - 1, n + 1):
        _, errs = _serial(tmp_path, reset=k)
        assert errs == [f"tt/cosim/cosim.cir: serial timing: {k} rising clock edges in reset, the file's "
                        f"reset_cycles is {n}"], errs


@pytest.mark.parametrize("where", [0, 3])
def test_settle_cycles_of_one_write_off_is_named(tmp_path, where):
    """One write (the first or the last) with one idle cycle more: named alone."""
    n = SER["settle_cycles"]
    settle = [n] * 4
    settle[where] = n + 1
    st = _steps(settle=settle)
    _, errs = _serial(tmp_path, settle=settle)
    load_edges = [t + SU_NS for t, b in st["load"] if b == 1]            # the rising edge while load is high
    assert errs == [f"tt/cosim/cosim.cir: serial timing: {n + 1} idle cycles after the load edge at "
                    f"{load_edges[where] + EDGE_NS / 2:.6g} ns, the file's settle_cycles is {n}"], errs


def test_register_input_levels_and_sources(tmp_path):
    pwl, _ = _serial(tmp_path)
    bad = {**pwl, "sdata": [[t, v * 1.05] for t, v in pwl["sdata"]]}
    errs = _errors(tmp_path, "tt/cosim/cosim.cir", _serial_deck(bad))
    assert any("sdata: level 1.26 V" in e for e in errs), errs
    errs = _errors(tmp_path, "tt/cosim/cosim.cir", _serial_deck({k: v for k, v in pwl.items() if k != "load"}))
    assert any("no PWL source on load" in e for e in errs), errs
    errs = _errors(tmp_path, "tt/cosim/cosim.cir", _serial_deck({}))
    assert any("drives no register input (the cosim bench writes the register)" in e for e in errs), errs
    text = _serial_deck(pwl).replace(" PWL(0n 0 ", " PWL(0n 0 7n ", 1)          # an odd count of numbers
    assert any("pwl with" in e for e in _errors(tmp_path, "tt/cosim/cosim.cir", text))


def test_the_pwl_writers_drive_the_file_timing(tmp_path):
    """rx_in's write bench (every setting) and the co-simulated register's
    harness, as written by rx/bench.py and atten/cosim.py, pass."""
    from atten import cosim
    from rx import bench as rx_bench
    ports = ["lna_out", "rfout", "vss", "vddd", "clk", "rst_n", "sdata", "load"]
    for k in range(4):
        deck, _ = rx_bench.write_deck(GOOD / "tt" / "set1" / "write" / "rest_c.spice", ports, "tt", k)
        assert _errors(tmp_path, f"tt/set{k}/write/write.cir", deck) == [], k
    seq = cosim.write_sequence([1, 2, 3, 0])
    head, _, rest = COSIM.partition("* serial-write harness")
    text = head + seq.text + rest[rest.index("\n\n"):]
    assert _errors(tmp_path, "tt/cosim/cosim.cir", text) == []


def test_serial_timing_measures_what_it_is_given():
    st = _steps()
    waves = {n: [(t * 1e-9, v) for t, v in _pwl(st[n], end=st["end"])] for n in conformance.SERIAL_INPUTS}
    m = conformance.serial_timing(waves, VDD)
    assert m["errors"] == []
    assert {round(p[0] * 1e9, 9) for p in m["periods"]} == {T_NS}
    assert {round(s[0] * 1e9, 9) for s in m["setup"]} == {SU_NS}
    assert {round(h[0] * 1e9, 9) for h in m["hold"]} == {T_NS - SU_NS}
    assert {round(e[1] * 1e9, 9) for e in m["edges"]} == {EDGE_NS}
    assert m["reset_cycles"] == SER["reset_cycles"] and [s for s, _ in m["settle"]] == [SER["settle_cycles"]] * 4
    one = {**waves, "clk": waves["clk"][:3]}
    assert any("1 rising edge(s), no clock period" in e for e in conformance.serial_timing(one, VDD)["errors"])


# ---------------------------------------------------------------- the register bench's log
def test_the_register_bench_log():
    log = REGISTER_LOG
    assert conformance.check_register_log(log) == []
    assert conformance.check_register_log(log + log) == \
        ["2 'serial timing:' lines (the bench states the timing it ran with once)"]
    assert conformance.check_register_log("PASS: 15 checks\n") == \
        ["0 'serial timing:' lines (the bench states the timing it ran with once)"]
    no_edge = log.replace(f" edge_ns={EDGE_NS:g}", "")
    assert conformance.check_register_log(no_edge) == ["serial timing: no edge_ns figure"]
    garbled = log.replace(f"edge_ns={EDGE_NS:g}", "edge_ns=fast")
    assert conformance.check_register_log(garbled) == ["serial timing: no edge_ns figure"]


def test_a_python_environment_in_the_tree_is_not_a_run(tmp_path):
    """A tool's install under the tree (build/kpex_venv: pyvenv.cfg) is not
    read; the same file outside it is."""
    root = tmp_path / "build"
    shutil.copytree(GOOD / "tt", root / "tt")
    _one(root, "kpex_venv/pyvenv.cfg", "home = /usr/bin\n")
    _one(root, "kpex_venv/lib/site-packages/pkg/tests/data/x.cir", "* some test netlist\n.end\n")
    assert conformance.check_tree(root)["errors"] == []
    _one(root, "other/x.cir", "* some test netlist\n.end\n")
    assert any(e.startswith("other/x.cir: ") for e in conformance.check_tree(root)["errors"])
