"""Every planted copy says in its first lines that it is a deliberate test
bug (tests/planted.py): each kind of copy takes the mark where its format
allows and still reads as before; a copy without it (never marked, marked
past its first lines, written over after planting) is found, named, and
fails the test that left it (tests/conftest.py) or the session; a copy is
left unmarked only under a case planted.UNMARKED lists with its reason."""
import ast
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import planted
from orla import ngspice
from orla.pcells import klayout_db

ROOT = Path(__file__).resolve().parents[1]

ASCII_RAW = ("Title: an operating point\nDate: -\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
             "No. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(vdd)\tcurrent\nValues:\n 0\t1.0\n\t-2e-3\n")


def _gds(path: Path, libname: str = "ORLA") -> Path:
    db = klayout_db()
    ly = db.Layout()
    top = ly.create_cell("top")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = libname
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), opt)
    return path


def test_each_kind_of_copy_takes_its_mark_and_reads_as_before(tmp_path):
    """SPICE (a comment first; second after a deck's plain-text title),
    Verilog, a log and an LVS database, Python (after its shebang and coding
    line), YAML, xschem (second, a text line), JSON (first key), ngspice raw
    (Title line), GDS (library name, read from its first records even when
    cut short)."""
    w = lambda name, data: planted.write_copy(tmp_path / name, data, f"{name} broken")
    first = lambda p: p.read_text().splitlines()
    assert first(w("a.spice", "** sch_path: a.sch\n.subckt a x\n.ends\n"))[:2] == \
        ["* DELIBERATE TEST BUG: a.spice broken", "** sch_path: a.sch"]
    assert first(w("d.cir", "lna bench\nV1 a 0 1\n.end\n"))[:2] == ["lna bench", "* DELIBERATE TEST BUG: d.cir broken"]
    assert first(w("r.v", "module r;\nendmodule\n"))[0] == "// DELIBERATE TEST BUG: r.v broken"
    assert first(w("run.log", "| Status | PASS |\n"))[0] == "DELIBERATE TEST BUG: run.log broken"
    assert first(w("top.lvsdb", "#%lvsdb-klayout\nJ(\n)\n"))[:2] == ["# DELIBERATE TEST BUG: top.lvsdb broken",
                                                                       "#%lvsdb-klayout"]
    py = w("s.py", '#!/usr/bin/env python\n# -*- coding: utf-8 -*-\n"""The doc."""\nX = 1\n')
    assert first(py)[:3] == ["#!/usr/bin/env python", "# -*- coding: utf-8 -*-", "# DELIBERATE TEST BUG: s.py broken"]
    assert ast.get_docstring(ast.parse(py.read_text())) == "The doc."
    y = w("c.yaml", "band_ghz: [5.15, 5.35]\n")
    assert yaml.safe_load(y.read_text()) == {"band_ghz": [5.15, 5.35]} and first(y)[0].startswith("# DELIBERATE")
    sch = w("x.sch", "v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    assert first(sch)[0].startswith("v {") and first(sch)[1].startswith("T {deliberate test bug: x.sch broken}")
    js = w("sizes.json", json.dumps({"ng": 4, "w_um": 8.0}))
    d = json.loads(js.read_text())
    assert list(d) == [planted.JSON_KEY, "ng", "w_um"] and d[planted.JSON_KEY] == "sizes.json broken"
    raw = w("o.raw", ASCII_RAW.encode())
    assert first(raw)[0] == "Title: DELIBERATE TEST BUG: o.raw broken"
    assert ngspice.load(raw)["a"][0] == 1.0 and ngspice.load(raw)["vdd"][0] == -2e-3
    g = planted._gds_copy(_gds(tmp_path / "plain.gds"), tmp_path / "g.gds", None, "g.gds broken", None)[0]
    assert planted.gds_libname(g) == "DELIBERATE TEST BUG: g.gds broken"
    cut = tmp_path / "cut.gds"
    cut.write_bytes(g.read_bytes()[:-7])
    assert planted.mark_problem(cut) is None                 # the library name is in the first records
    copies = [tmp_path / n for n in ("a.spice", "d.cir", "r.v", "s.py", "c.yaml", "x.sch", "sizes.json", "o.raw",
                                     "g.gds")]
    assert {Path(p) for p, _ in planted.WRITTEN} >= set(copies)
    assert planted.unmarked([(p, "x") for p in copies]) == []


def test_an_unmarked_copy_is_found_and_named(tmp_path):
    """Never marked, marked on its fourth line, a JSON mark that is not the
    first key, a GDS with a plain library name, a marked copy written over:
    each named; written through planted, each is a PlantError at once."""
    files = {"n.spice": ".subckt a x\n.ends\n", "late.spice": "* 1\n* 2\n* 3\n* deliberate test bug: x\n.end\n",
             "r.v": "module r;\nendmodule\n", "s.py": "X = 1\n", "c.yaml": "a: 1\n",
             "x.sch": "v {xschem version=3}\nG {}\nK {}\nT {deliberate test bug: x} 0 0 0 0 0.4 0.4 {}\n",
             "k.json": json.dumps({"ng": 4, planted.JSON_KEY: "x"}), "none.json": "{}", "list.json": "[1]",
             "o.raw": ASCII_RAW}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    paths = [tmp_path / n for n in files] + [_gds(tmp_path / "plain.gds"), tmp_path / "absent.spice"]
    for p in paths:
        assert planted.mark_problem(p), p
        with pytest.raises(planted.PlantError, match=str(p.name)):
            planted._register(p, "x")
    assert planted.mark_problem(tmp_path / "absent.spice") == "not written"
    # just inside: the mark on the third line is read
    (tmp_path / "third.spice").write_text("* 1\n* 2\n* deliberate test bug: x\n.end\n")
    assert planted.mark_problem(tmp_path / "third.spice") is None
    # a copy written over after planting: named with what was planted; a deleted one is passed over
    over = planted.write_copy(tmp_path / "over.spice", ".subckt a x\n.ends\n", "over")
    gone = planted.write_copy(tmp_path / "gone.spice", ".subckt a x\n.ends\n", "gone")
    over.write_text(".subckt a x\n.ends\n")
    gone.unlink()
    got = planted.unmarked([(over, "over"), (gone, "gone")])
    assert len(got) == 1 and got[0].startswith(f"{over}: none of its first 3 lines") and "(planted: over)" in got[0]
    planted.write_copy(over, ".subckt a x\n.ends\n", "over")     # marked again: this test leaves none unmarked


def test_a_copy_with_no_place_for_its_mark_is_an_error(tmp_path):
    """A kind with no known place for the mark, JSON that is not an object
    or does not read, an xschem file without its version line, a raw file
    without its Title line, a mark that says nothing or spans lines."""
    for data, what, suffix in (("x", "w", ".txt"), ("[1]", "w", ".json"), ("{", "w", ".json"),
                               ("G {}\n", "w", ".sch"), (b"Date: -\n", "w", ".raw"), (".end\n", "", ".spice"),
                               (".end\n", "a\nb", ".spice")):
        with pytest.raises(planted.PlantError):
            planted.marked(data, what, suffix)
    assert not (tmp_path / "x.txt").exists()
    with pytest.raises(planted.PlantError):
        planted.write_copy(tmp_path / "x.txt", "x", "w")
    assert not (tmp_path / "x.txt").exists()


def test_a_copy_is_left_unmarked_only_for_a_listed_reason(tmp_path):
    """write_unmarked takes only the cases planted.UNMARKED lists; every
    listed case has its reason and is written by a test (none stale)."""
    with pytest.raises(planted.PlantError, match="no listed reason"):
        planted.write_unmarked(tmp_path / "x.spice", ".end\n", "it is only a test")
    assert not (tmp_path / "x.spice").exists()
    tests = {f.name: f.read_text() for f in (ROOT / "tests").glob("test_*.py")}
    for case, why in planted.UNMARKED.items():
        assert len(why) > 40, case
        users = [n for n, text in tests.items() if f'"{case}")' in text]
        assert users and any(why.startswith(f"tests/{u}:") for u in users), (case, users)


MINI_CONFTEST = '''import importlib.util
import sys
sys.path[:0] = [{tests!r}, {root!r}]
_spec = importlib.util.spec_from_file_location("orla_tests_conftest", {conftest!r})
_m = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_m)
_planted_copies_stay_marked = _m._planted_copies_stay_marked
pytest_sessionfinish = _m.pytest_sessionfinish
pytest_terminal_summary = _m.pytest_terminal_summary
'''

MINI_TESTS = '''import pytest
import planted


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    p = planted.write_copy(tmp_path_factory.mktemp("late") / "late.spice", ".end\\n", "late")
    yield p
    p.write_text(".end\\n")                  # written over after the last test's check


def test_marked(tmp_path, late):
    planted.write_copy(tmp_path / "a.spice", ".subckt a x\\n.ends\\n", "a")


def test_written_over(tmp_path):
    p = planted.write_copy(tmp_path / "b.spice", ".subckt b x\\n.ends\\n", "b")
    p.write_text(".subckt b x\\n.ends\\n")
'''


def test_the_suite_fails_a_test_that_leaves_an_unmarked_copy(tmp_path):
    """tests/conftest.py's check in a session of its own: the test that
    wrote over its planted copy fails naming it, the one that left its copy
    marked passes, and a copy written over in a module fixture's teardown
    (after the last test's check) fails the session, listed."""
    d = tmp_path / "mini"
    d.mkdir()
    (d / "conftest.py").write_text(MINI_CONFTEST.format(tests=str(ROOT / "tests"), root=str(ROOT),
                                                        conftest=str(ROOT / "tests" / "conftest.py")))
    (d / "test_mini.py").write_text(MINI_TESTS)

    def session(*args):
        p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                            f"--basetemp={tmp_path / 'bt'}", str(d / "test_mini.py"), *args],
                           cwd=d, capture_output=True, text=True)
        return p.returncode, p.stdout + p.stderr
    rc, out = session()
    assert rc == 1 and "2 passed, 1 error" in out, out
    assert "ERROR at teardown of test_written_over" in out and "b.spice: none of its first 3 lines" in out, out
    # the session's end alone: every test passed, the session fails on the copy written over late
    rc, out = session("-k", "test_marked")
    assert rc == 1 and "1 passed, 1 deselected in" in out, out
    section = out.split("planted copies without their mark (tests/planted.py)", 1)
    assert len(section) == 2 and "late.spice: none of its first 3 lines" in section[1], out
    assert "a.spice" not in section[1], out
