"""The rules every run keeps, whatever machine of this kind it is on:

* no wall-clock limit decides a result: what bounds a run is counted
  (ngspice's iteration limits in every deck, retry and sample counts);
* one thread per tool run, forced in the environment every run gets, and one
  machine-wide cap on concurrent tool processes (slots), shared by every
  process on the machine, sized from its cores;
* every worker writes into a run folder of its own: two ngspice runs in one
  folder at once are an error;
* nothing depends on HOME or PYENV_ROOT: kpex's Python is found from PATH,
  xschem runs with an empty HOME;
* every fixture a test reads is committed, and the build outputs that must
  never be committed are ignored."""
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from orla import env, ngspice, signoff

ROOT = Path(__file__).resolve().parents[1]
TRACKED = None


def tracked() -> set:
    global TRACKED
    if TRACKED is None:
        p = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
        assert p.returncode == 0, f"git ls-files failed: {p.stderr}"
        TRACKED = set(p.stdout.split())
    return TRACKED


def sources() -> list[Path]:
    return [ROOT / f for f in sorted(tracked())
            if f.endswith(".py") or f in ("Makefile", ".ci/run")]


# --------------------------------------------------------- no wall-clock limit
WALL_CLOCK = re.compile(r"\btimeout\s*=|TimeoutExpired|\.wait\(\s*timeout|signal\.alarm|"
                        r"\btimeout\s+\d|setitimer")
# the one guard that is kept: pip's socket timeout against a stalled
# connection (a download that stops, not a slow machine), beside its retry count
ALLOWED = re.compile(r"PIP_BOUNDS")


def test_no_wall_clock_limit_decides_a_result():
    hits = []
    for f in sources():
        if f.name == Path(__file__).name:
            continue
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if WALL_CLOCK.search(line) and not ALLOWED.search(line):
                hits.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()}")
    assert not hits, "wall-clock limits:\n" + "\n".join(hits)


def test_the_wall_clock_grep_sees_a_planted_timeout(tmp_path):
    """The grep above is not blind: each form it refuses is found."""
    for line in ("subprocess.run(cmd, timeout=600)", "except subprocess.TimeoutExpired:",
                 "rc = p.wait(timeout=4000)", "timeout 1500 ngspice -b x.cir"):
        assert WALL_CLOCK.search(line), line
    assert not WALL_CLOCK.search("p.wait()")


def test_every_deck_runs_with_the_count_limits(tmp_path):
    """ngspice reports the iteration limits the deck ran with: the ones of
    orla.ngspice.LIMITS, written into every deck by ngspice.run."""
    deck = "limits\nR1 a 0 1k\nV1 a 0 1\n.control\nop\noption\nquit\n.endc\n.end\n"
    log = (ngspice.run(deck, tmp_path, "limits") / "limits.log").read_text()
    seen = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(itl\d|gminsteps|srcsteps)\b.*=\s*(\d+)", log, re.M)}
    assert seen == ngspice.LIMITS, log


def test_a_deck_setting_its_own_limit_is_refused(tmp_path):
    deck = "own\n.options reltol=1e-4 itl4=100\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="iteration limit"):
        ngspice.run(deck, tmp_path, "own")
    assert ngspice.with_limits("t\n.options reltol=1e-4\n").splitlines()[1] == ngspice.LIMITS_LINE


# ------------------------------------------------------ threads and slots
def test_one_thread_per_run_is_forced(monkeypatch, tmp_path):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")           # an inherited value must not win
    monkeypatch.setenv("OMP_WAIT_POLICY", "active")
    monkeypatch.setenv("OMP_THREAD_LIMIT", "8")
    p = env.run_tool(["sh", "-c", "echo $OMP_NUM_THREADS $OPENBLAS_NUM_THREADS $OMP_WAIT_POLICY $OMP_THREAD_LIMIT"],
                     tmp_path)
    assert p.stdout.split() == ["1", "1", "passive", "1"]


def test_slots_are_sized_from_the_cores():
    """A process allowed k cores (its affinity, as `taskset` sets it) gets
    min(k, MAX_SLOTS) slots and one thread per run."""
    allowed = sorted(os.sched_getaffinity(0))
    for k in sorted({1, 2, len(allowed)}):
        if k > len(allowed):
            continue
        code = (f"import os; os.sched_setaffinity(0, {allowed[:k]!r}); from orla import env; "
                "print(env.cores(), env.slots(), env.jobs(), env.threads())")
        p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        assert p.stdout.split() == [str(k), str(min(k, env.MAX_SLOTS)), str(min(k, env.MAX_SLOTS)), "1"], (k, p.stdout)


def test_tools_that_take_a_thread_count_get_one(recorded_tools, monkeypatch, tmp_path):
    """DRC (KLayout `threads` of every deck part, --mp), kpex and Verilator
    get env.threads()."""
    cmds = recorded_tools
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    with pytest.raises(signoff.SignoffError):
        signoff.run_drc(gds, "x", tmp_path / "drc")
    assert all("--density_thr=1" in c and "--mp=1" in c for c in cmds), cmds
    assert len(cmds) == 1 + signoff.DRC_RETRIES            # retried by count, then an error
    cmds.clear()
    with pytest.raises(signoff.SignoffError):
        signoff.run_pex(gds, gds, "x", tmp_path / "pex", Path("kpex"))
    assert cmds[0][cmds[0].index("--threads") + 1] == "1"
    from atten import cosim
    monkeypatch.setattr(env, "run_tool", signoff.run_tool)          # the recorder, for the Verilator build too
    cmds.clear()
    with pytest.raises(env.SetupError):
        cosim.build(tmp_path / "so")
    assert cmds[0][cmds[0].index("-j") + 1] == "1"


HOLDER = """
import sys
from orla import env
with env.slot({n}):
    with env.slot({n}):
        print("held", flush=True)
        sys.stdin.readline()
"""


def test_slots_are_shared_between_processes(monkeypatch, tmp_path):
    """Another process holding every slot keeps this one's ngspice run
    waiting until it lets one go: the cap is machine-wide, not per process."""
    n = 2
    monkeypatch.setenv("ORLA_SLOT_DIR", str(tmp_path / "slots"))
    monkeypatch.setattr(env, "slots", lambda: n)
    holder = subprocess.Popen([sys.executable, "-c", HOLDER.format(n=n)], cwd=ROOT, text=True,
                              env=dict(os.environ, PYTHONPATH=str(ROOT)),
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    try:
        assert holder.stdout.readline().strip() == "held"
        ev, seen = threading.Event(), {"waited": False}
        real_sleep = env.time.sleep

        class Clock:                              # env.slot's wait: tell the test, then wait
            @staticmethod
            def sleep(s):
                seen["waited"] = True
                ev.set()
                real_sleep(s)
        monkeypatch.setattr(env, "time", Clock)
        out = {}

        def run():
            try:
                out["wd"] = ngspice.run("w\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n",
                                        tmp_path / "run", "w")
            finally:
                ev.set()
        t = threading.Thread(target=run)
        t.start()
        ev.wait()                                 # the run waits for a slot (or, wrongly, has run)
        assert seen["waited"], "the run did not wait for a slot"
        assert not (tmp_path / "run" / "w.log").exists(), "ngspice ran while every slot was held"
        holder.stdin.write("\n")
        holder.stdin.flush()
        t.join()
        assert (out["wd"] / "w.log").is_file()
    finally:
        holder.kill()
        holder.wait()


GREEDY = """
import os, sys
from orla import env
stop, count = sys.argv[1], sys.argv[2]
i = 0
while not os.path.exists(stop):
    with env.slot(1):
        i += 1
        with open(count + ".tmp", "w") as f:
            f.write(str(i))
        os.replace(count + ".tmp", count)
"""


def test_a_greedy_process_does_not_starve_a_waiting_one(monkeypatch, tmp_path):
    """A process that takes the only slot back the moment it frees it
    (as a pool does) lets a waiting process in within a few of its cycles:
    the waiter holds the turnstile, so the greedy one queues behind it.
    Without the turnstile the greedy one ran about a hundred cycles while
    the waiter slept between two looks."""
    monkeypatch.setenv("ORLA_SLOT_DIR", str(tmp_path / "slots"))
    stop, count = tmp_path / "stop", tmp_path / "count"
    g = subprocess.Popen([sys.executable, "-c", GREEDY, str(stop), str(count)], cwd=ROOT,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)))
    try:
        while not count.exists():                  # the greedy process is cycling
            assert g.poll() is None, "the greedy process died"
        seen = []
        real_sleep = env.time.sleep

        class Clock:                # the first wait for the slot: this run holds the turnstile now
            @staticmethod
            def sleep(s):
                if not seen:
                    seen.append(int(count.read_text()))
                real_sleep(s)
        monkeypatch.setattr(env, "time", Clock)
        with env.slot(1):
            c1 = int(count.read_text())
        c0 = seen[0] if seen else c1
        stop.touch()
        assert g.wait() == 0
    finally:
        g.kill()
        g.wait()
    # from the waiter's first look in the turnstile: at most the greedy one's
    # current cycle, and none after it
    assert c1 - c0 <= 1, f"the greedy process ran {c1 - c0} cycles while this one waited in the turnstile"


def test_two_runs_in_one_folder_is_an_error(tmp_path):
    import fcntl
    tmp_path.mkdir(exist_ok=True)
    with open(tmp_path / ".run.lock", "a") as other:          # another worker's run in this folder
        fcntl.flock(other, fcntl.LOCK_EX)
        with pytest.raises(ngspice.SimulationError, match="in use by another run"):
            ngspice.run("x\nR1 a 0 1k\nV1 a 0 1\n.end\n", tmp_path, "x")
    ngspice.run("x\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n", tmp_path, "x")   # free again


# ------------------------------------------------ no HOME, no PYENV_ROOT
FIND = """
from orla import signoff, xschem
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
py = signoff.kpex_python()
print("kpex-python", py, *signoff._version(py))
out = Path(sys.argv[1])
with ThreadPoolExecutor(6) as ex:     # xschem runs started together in an empty HOME
    nets = list(ex.map(lambda i: xschem.netlist(Path("lna/xschem/lna.sch"), out / f"n{i}" / "lna.spice"), range(6)))
print("netlists", sum(n.is_file() for n in nets))
"""


def test_kpex_python_and_xschem_without_home_or_pyenv_root(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    e = {k: v for k, v in os.environ.items() if k != "PYENV_ROOT"}
    e.update(HOME=str(home), PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-c", FIND, str(tmp_path / "x")], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    m = re.search(r"^kpex-python (\S+) (\d+) (\d+)$", p.stdout, re.M)
    assert m and (int(m.group(2)), int(m.group(3))) >= signoff.KPEX_PY_MIN, p.stdout
    assert re.search(r"^netlists 6$", p.stdout, re.M), p.stdout


# ------------------------------------------------ fixtures and ignores
PATH_LITERAL = re.compile(r"""["']((?:tests/)?(?:cases|fixtures)/[\w./-]+|[\w-]+(?:/[\w.-]+)+\.(?:json|yaml|csv|sch|sym|v|spice|md|s2p))["']""")


def test_every_fixture_a_test_reads_is_committed():
    """Test inputs live in tests/cases (the project's own) and tests/fixtures
    (taken from elsewhere); every one, and every repository file a test
    names, is tracked by git, so a clean clone has it."""
    t = tracked()
    for d in ("tests/cases", "tests/fixtures"):
        for f in (ROOT / d).rglob("*") if (ROOT / d).is_dir() else ():
            if f.is_file():
                assert str(f.relative_to(ROOT)) in t, f"{f.relative_to(ROOT)} is not committed"
    missing = []
    for f in sorted((ROOT / "tests").glob("*.py")):
        for lit in PATH_LITERAL.findall(f.read_text()):
            for cand in (lit, f"tests/{lit}"):
                if (ROOT / cand).exists():
                    if cand not in t:
                        missing.append(f"{f.name}: {cand} exists but is not committed")
                    break
    assert not missing, "\n".join(missing)


def test_build_outputs_are_ignored():
    names = ["x.gds", "x.raw", "x.spef", "x.def", "x.log", "build/y.json", ".venv/z"]
    p = subprocess.run(["git", "check-ignore", *names], cwd=ROOT, capture_output=True, text=True)
    assert sorted(p.stdout.split()) == sorted(names), p.stdout


# ------------------------------------------------ planted faults live in tests, on copies
FAULT_SWITCH = re.compile(r"\bfault\s*(?:==|!=)|\bfault\s*=\s*(?:None|fault\b|[\"'])|\bfault\s*:\s*(?:str|Optional)"
                          r"|\bFAULTS\s*=|--fault\b|\bif\s+(?:not\s+)?fault\b|\bfault\s+(?:not\s+)?in\b")


def fault_switches(files) -> list[str]:
    hits = []
    for f in files:
        for i, line in enumerate(Path(f).read_text().splitlines(), 1):
            if FAULT_SWITCH.search(line):
                hits.append(f"{Path(f).name}:{i}: {line.strip()}")
    return hits


def test_no_fault_switch_in_product_code():
    """A planted fault is a patch a test applies to a copy (tests/planted.py,
    tests/cases/faults/); no product source takes a fault argument."""
    product = [f for f in sources() if not str(f.relative_to(ROOT)).startswith("tests/")]
    assert len(product) > 20
    hits = fault_switches(product)
    assert not hits, "fault switches in product code:\n" + "\n".join(hits)


def test_the_fault_switch_grep_sees_a_planted_switch(tmp_path):
    for line in ('def build(sz, db=None, fault: str | None = None):', '    if fault == "short":',
                 'FAULTS = (None, "open")', '    ap.add_argument("--fault", default=None)',
                 '    b = build(sz, fault="m1_missized")', '    if fault not in KNOWN:', 'def run(sz, out, fault=None):',
                 '    if fault:'):
        f = tmp_path / "x.py"
        f.write_text(f"import os\n{line}\n")
        assert fault_switches([f]), line
    f = tmp_path / "ok.py"
    f.write_text('items |= {f"fault:{f}" for f in b["faults"]}\n"""a planted fault is a patch on a copy"""\n')
    assert fault_switches([f]) == []


def test_every_planted_patch_is_marked_and_applies(tmp_path):
    """Each patch in tests/cases/faults says in its first lines that it is a
    deliberate test bug and applies, without fuzz, to today's source; every
    file it changed says so in the copy's first lines and at the change."""
    import planted
    names = sorted(p.stem for p in planted.FAULTS.glob("*.patch"))
    assert len(names) >= 5, names
    for n in names:
        src = planted.patched(n, tmp_path / n)
        for f in planted.touched((planted.FAULTS / f"{n}.patch").read_text()):
            assert planted.mark_problem(src / f) is None, (n, f)                 # first, in the copy
            assert "deliberate test bug" in (src / f).read_text().split("\n", 1)[1].lower(), (n, f)  # at the change


def test_every_committed_fault_file_is_marked_in_its_first_lines():
    """Every file under tests/cases/faults (whatever its kind) says in its
    first lines that it is a deliberate test bug; read as committed, no
    patch applied."""
    import planted
    files = sorted(f for f in planted.FAULTS.rglob("*") if f.is_file())
    assert len(files) >= 5, files
    bad = [f"{f.relative_to(ROOT)}: {why}" for f in files if (why := planted.mark_problem(f))]
    assert not bad, "\n".join(bad)


def test_a_broken_planted_patch_is_an_error(tmp_path):
    """A missing patch, one without its mark, one that is not a diff and one
    whose context no longer matches each raise PlantError (the test that
    asked for it fails)."""
    import planted
    good = (planted.FAULTS / "lna_m1_missized.patch").read_text()
    cases = {"unmarked": good.replace("Deliberate test bug", "A change", 1),
             "not_a_diff": "Deliberate test bug: nothing\n\njust text\n",
             "stale": good.replace(' X2 = m1["x2"] + 6.0\n', ' X2 = m1["x2"] + 6.5\n', 1)}
    assert cases["stale"] != good
    with pytest.raises(planted.PlantError, match="missing"):
        planted.patched("no_such_fault", tmp_path / "missing")
    faults = tmp_path / "faults"
    faults.mkdir()
    for name, text in cases.items():
        if name == "unmarked":
            planted.write_unmarked(faults / f"{name}.patch", text, "patch without its mark")
        else:
            planted.write_copy(faults / f"{name}.patch", text, f"a broken fault patch ({name})")
    orig = planted.FAULTS
    planted.FAULTS = faults
    try:
        for name, why in (("unmarked", "deliberate test bug"), ("not_a_diff", "not a unified diff"),
                          ("stale", "does not apply")):
            with pytest.raises(planted.PlantError, match=why):
                planted.patched(name, tmp_path / name)
    finally:
        planted.FAULTS = orig


# ------------------------------------------------ references cited by title
REF_BY_FILE = re.compile(r"references/(?!INDEX\.md\b)[\w*.-]+")


def test_references_are_cited_by_title_not_file_name():
    """A reference document is cited by its title and section; its file name
    appears nowhere in the repository (the index may be named)."""
    hits = []
    for name in sorted(tracked()):
        f = ROOT / name
        if f.suffix in (".py", ".md", ".yaml", ".txt", ".sch", ".v", "") and f.is_file():
            for i, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
                if REF_BY_FILE.search(line) and f.name != Path(__file__).name:
                    hits.append(f"{name}:{i}: {line.strip()}")
    assert not hits, "references cited by file name:\n" + "\n".join(hits)
    # the rule catches every reference document's own file name (read from
    # the shared folder, so none is written here) and a wildcard, not the index
    refs = ROOT.parent / "shared" / "references"
    names = sorted(f.name for f in refs.iterdir() if f.is_file() and f.name != "INDEX.md")
    assert names, f"no reference documents found in {refs}"
    for bad in [f"see `../shared/references/{n}`" for n in names] + ["../shared/references/*.txt"]:
        assert REF_BY_FILE.search(bad), bad
    assert not REF_BY_FILE.search("listed in `../shared/references/INDEX.md`")


def test_planted_decks_say_they_are_test_bugs():
    """The conformance check's planted decks (every case but `good`) say in
    their first line that they are deliberate test bugs; the good one does not."""
    root = ROOT / "tests" / "cases" / "conformance"
    cases = sorted(d for d in root.iterdir() if d.is_dir())
    assert len(cases) >= 8
    for d in cases:
        for f in d.rglob("*.cir"):
            first = f.read_text().splitlines()[0].lower()
            assert ("deliberate test bug" in first) is (d.name != "good"), f.relative_to(ROOT)
