"""The LVS verdict of a finished run folder (orla.signoff.judge_lvs_run):
the match is read from the run's .lvsdb cross-reference with the klayout
module, and the kit's log must say the same.

Three real runs of the kit's LVS on the small cell of
tests/test_signoff_tools.py (one nmos, pins D G S B), made once for the
module, two at a time:
  * the cell against its own netlist: a match;
  * against a netlist with W = 3 um for the drawn 2 um: a mismatch both the
    log and the database record (a result, not an error);
  * against a netlist whose gate and bulk nets carry each other's names:
    every pair of the cross-reference is Match, and the kit's strict port
    check fails the run with an error entry in the database only.  The log
    says FAIL and the database records a mismatch: a result, not an error.

Each fault below is planted on a copy of one of these run folders
(tests/planted.py lvs_run: every changed file, and the summary log when the
fault is elsewhere, says first that it is a deliberate test bug) and judged
without running LVS again; each is an error naming the file:
  * the .lvsdb removed; cut to half its bytes; cut just before its
    cross-reference (the reader takes that without complaint); its middle
    line garbled; one pair line of its cross-reference replaced by plain
    words (the reader passes over them without complaint and loses the pair);
  * the extracted netlist removed, or cut before its .ENDS;
  * the log and the database disagreeing: the good run's Status line
    PASS -> FAIL; the W mismatch's logs turned to PASS (Status line and
    "Netlists don't match"); one device pair of the good run's database
    set to Mismatch (log PASS).
The CPU seconds of the three runs go into the timing table.
"""
import re
import resource
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import planted
from orla import signoff
from orla.env import SetupError, kit
from orla.signoff import SignoffError
from test_signoff_tools import CDL, _make_gds
from timing import TIMES

PORTS_SWAPPED = """* deliberate test bug: the gate and bulk nets carry each other's names
.subckt top D G S B
M1 D B S G sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends
"""
W3 = "* deliberate test bug: M1 drawn W 2 um, here 3 um\n" + CDL.format(w="3u")


def _cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The three real runs: {"good", "w3", "ports"}: run_lvs's dict plus
    "dir" (the run folder) and "cdl"."""
    try:
        kit()
    except SetupError as e:
        pytest.fail(str(e))
    work = tmp_path_factory.mktemp("lvs_db")
    gds = _make_gds(work / "top.gds")
    nets = {"good": CDL.format(w="2u"), "w3": W3, "ports": PORTS_SWAPPED}
    cdls = {}
    for k, text in nets.items():
        cdls[k] = work / f"top_{k}.cdl"
        cdls[k].write_text(text)
    t0, c0 = time.time(), _cpu_children()
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(signoff.run_lvs, gds, c, "top", work / f"lvs_{k}") for k, c in cdls.items()}
        out = {k: f.result() for k, f in futs.items()}
    TIMES.append(("LVS database: three runs of the kit's LVS on one nmos (CPU-s)", _cpu_children() - c0))
    TIMES.append(("LVS database: three runs of the kit's LVS on one nmos (wall)", time.time() - t0))
    for k in out:
        out[k].update(dir=work / f"lvs_{k}", cdl=cdls[k])
    return out


def _judge(run, folder=None):
    return signoff.judge_lvs_run(folder or run["dir"], "top", run["cdl"], 0)


# ------------------------------------------------------------------ real runs
def test_real_runs_match_mismatch_and_port_names(runs):
    ok, w3, ports = runs["good"], runs["w3"], runs["ports"]
    assert ok["match"] is True and ok["details"] == [], ok["details"]
    assert Path(ok["log"]).is_file() and Path(ok["lvsdb"]).is_file() and Path(ok["extracted"]).is_file()
    assert w3["match"] is False
    assert any(d.startswith("device") and "W=3" in d for d in w3["details"]), w3["details"]
    assert ports["match"] is False
    assert "error entry: Port mismatch 'B' vs. 'G'" in ports["details"], ports["details"]
    assert not any(d.startswith(("device", "net ", "pin ", "circuit")) for d in ports["details"]), ports["details"]


def test_a_copy_of_a_run_is_judged_as_the_run(runs, tmp_path):
    """The judging reads only the folder: an unchanged copy of each run
    gives the run's own verdict and details."""
    for k, r in runs.items():
        dst = tmp_path / k
        shutil.copytree(r["dir"], dst)
        got = _judge(r, dst)
        assert (got["match"], got["details"]) == (r["match"], r["details"]), k


# ------------------------------------------------------------------ planted faults
def _cut_half(text: str) -> str:
    return text.encode()[:len(text.encode()) // 2].decode(errors="ignore")


def _cut_before_xref(text: str) -> str:
    i = text.index("\nZ(\n")
    return text[:i + 1]


def _middle_line(text: str) -> str:
    lines = text.splitlines(True)
    lines[len(lines) // 2] = "garbled ((( junk\n"
    return "".join(lines)


def _pair_line_words(text: str) -> str:
    """The cross-reference's one device pair line (` D(1 1 1)`) replaced by
    plain words."""
    head, xref = text.split("\nZ(\n", 1)
    new, n = re.subn(r"^(\s*)D\(1 1 1\)$", r"\1this pair is gone", xref, count=1, flags=re.M)
    assert n == 1
    return head + "\nZ(\n" + new


def _device_mismatch(text: str) -> str:
    head, xref = text.split("\nZ(\n", 1)
    new, n = re.subn(r"^(\s*)D\(1 1 1\)$", r"\1D(1 1 0)", xref, count=1, flags=re.M)
    assert n == 1
    return head + "\nZ(\n" + new


def _status(old: str, new: str):
    def fn(text):
        out, n = re.subn(rf"(\|\s*Status\s*\|\s*){old}\b", rf"\g<1>{new}", text)
        assert n == 1
        return out
    return fn


def _cut_ends(text: str) -> str:
    return text[:text.upper().index(".ENDS")]


GOOD_CASES = [
    # (id, what, drop, edits, error)
    ("lvsdb_removed", "top.lvsdb removed from the copy", ("*.lvsdb",), {}, r"no \.lvsdb: the run wrote no comparison"),
    ("lvsdb_half", "top.lvsdb cut to half its bytes", (), {"*.lvsdb": _cut_half},
     r"LVS database .*top\.lvsdb: not readable with the klayout module"),
    ("lvsdb_no_xref", "top.lvsdb cut just before its cross-reference", (), {"*.lvsdb": _cut_before_xref},
     r"LVS database .*top\.lvsdb: no cross-reference"),
    ("lvsdb_garbled", "the middle line of top.lvsdb replaced by junk", (), {"*.lvsdb": _middle_line},
     r"LVS database .*top\.lvsdb: not readable with the klayout module"),
    ("lvsdb_pair_unread", "the device pair line of top.lvsdb's cross-reference replaced by words", (),
     {"*.lvsdb": _pair_line_words}, r"top\.lvsdb: every pair says Match but .* device pairs hold 0 of the layout's 1"),
    ("extracted_removed", "top_extracted.cir removed from the copy", ("*_extracted.cir",), {},
     r"no extracted netlist top_extracted\.cir beside top\.lvsdb"),
    ("extracted_cut", "top_extracted.cir cut before its end line", (), {"*_extracted.cir": _cut_ends},
     r"top_extracted\.cir holds no complete \.SUBCKT top \.\.\. \.ENDS"),
    ("log_says_fail", "Status PASS -> FAIL in the summary log of a matching run", (),
     {"lvs_run_*.log": _status("PASS", "FAIL")}, r"lvs_run_.*\.log says FAIL but top\.lvsdb records a match"),
    ("db_device_mismatch", "the device pair of top.lvsdb's cross-reference set to Mismatch", (),
     {"*.lvsdb": _device_mismatch}, r"says PASS but top\.lvsdb records a mismatch \(device mismatch"),
]


@pytest.mark.parametrize("case,what,drop,edits,error", GOOD_CASES, ids=[c[0] for c in GOOD_CASES])
def test_a_broken_copy_of_the_matching_run_is_an_error(runs, tmp_path, case, what, drop, edits, error):
    dst = planted.lvs_run(runs["good"]["dir"], tmp_path / case, what, drop, edits)
    with pytest.raises(SignoffError, match=error):
        _judge(runs["good"], dst)


def test_the_mismatching_run_with_its_log_turned_to_pass_is_an_error(runs, tmp_path):
    """Status FAIL -> PASS in the summary log, and "Netlists don't match"
    turned into the match line in it and in the deck's log: the logs say
    PASS, the database still records the W mismatch."""
    def deck_log(text):
        out = text.replace("ERROR : Netlists don't match", "INFO : Congratulations! Netlists match.")
        assert "Netlists don't match" not in out
        return out
    dst = planted.lvs_run(runs["w3"]["dir"], tmp_path / "w3_pass", "the W mismatch's logs turned to PASS", (),
                          {"lvs_run_*.log": lambda t: deck_log(_status("FAIL", "PASS")(t)), "top.log": deck_log})
    with pytest.raises(SignoffError, match=r"says PASS but top\.lvsdb records a mismatch \(circuit top: no match"):
        _judge(runs["w3"], dst)


def test_every_planted_copy_says_it_is_a_deliberate_test_bug(runs, tmp_path):
    """The copies' changed files and their summary log carry the mark in
    their first line, and the klayout module still reads a .lvsdb that
    carries it."""
    dst = planted.lvs_run(runs["good"]["dir"], tmp_path / "marked", "top.lvsdb with a pair set to Mismatch", (),
                          {"*.lvsdb": _device_mismatch})
    for f in (dst / "top.lvsdb", next(dst.glob("lvs_run_*.log"))):
        assert planted.MARK in f.read_text().splitlines()[0].lower(), f
    match, details = signoff.lvsdb_verdict(dst / "top.lvsdb", "top")
    assert match is False and any(d.startswith("device mismatch") for d in details), details
    gone = planted.lvs_run(runs["good"]["dir"], tmp_path / "gone", "top.lvsdb removed", ("*.lvsdb",))
    assert planted.MARK in next(gone.glob("lvs_run_*.log")).read_text().splitlines()[0].lower()
