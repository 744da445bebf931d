import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).parent))
os.environ["PDK"] = "ihp-sg13g2"

pytest_plugins = ["orla.ci_plugin"]     # covers markers, no test left without a verdict, the UNMET list


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def recorded_tools(monkeypatch):
    """orla.signoff.run_tool replaced by a recorder: the commands a sign-off
    step would start, nothing run (each returns exit 0, no output)."""
    import subprocess
    from orla import signoff
    cmds = []

    def fake(cmd, cwd, log=None, merge_stderr=False):
        cmds.append([str(c) for c in cmd])
        return subprocess.CompletedProcess(cmd, 0, "", "")

    monkeypatch.setattr(signoff, "run_tool", fake)
    return cmds


_LNA_SIGNOFF = {}


@pytest.fixture(scope="session", autouse=True)
def _start_lna_signoff(request, tmp_path_factory):
    """Start the LNA's sign-off flow (layout, DRC, LVS, RC extraction,
    post-layout benches, CI's Monte Carlo count) at the start of the session, in the
    background, when a collected test needs it: it is the suite's longest
    chain (19 min on a 2-core runner at 963e427: extraction 2.8 min,
    post-layout corners 8.6 min), and the other tests share the cores with it
    meanwhile.  It writes into this session's own
    folder (pytest's numbered temporary folder), and its tool runs share the
    machine-wide slots with the tests' (orla/env.py)."""
    import subprocess
    import time
    from orla import conditions
    if not any("lna_signoff" in getattr(it, "fixturenames", ()) for it in request.session.items):
        yield
        return
    wd = tmp_path_factory.mktemp("lna_signoff")
    log = open(wd / "flow.log", "w")
    _LNA_SIGNOFF.update(wd=wd, log=log, t0=time.time(), p=subprocess.Popen(
        [sys.executable, "-m", "lna.signoff_flow", "--out", str(wd / "s"),
         "--mc", str(conditions.mc("lna", "signoff_ci")[1])],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdout=log, stderr=subprocess.STDOUT))
    yield
    p = _LNA_SIGNOFF["p"]
    if p.poll() is None:
        p.kill()
        p.wait()


@pytest.fixture(scope="session")
def lna_signoff():
    """The LNA's sign-off flow started at session start: tests/test_signoff_lna.py
    checks it, and the whole block's post-layout view (tests/test_rx.py) uses
    its extraction.  Waited for without a limit: CI's job limit bounds it."""
    import json
    import time
    from timing import TIMES
    if "p" not in _LNA_SIGNOFF:
        pytest.fail("the LNA sign-off flow was not started")
    p, wd = _LNA_SIGNOFF["p"], _LNA_SIGNOFF["wd"]
    rc = p.wait()
    _LNA_SIGNOFF["log"].close()
    out = (wd / "flow.log").read_text()
    print(out[-6000:])
    r = json.loads((wd / "s" / "signoff.json").read_text())
    for k, v in r["timing_s"].items():
        TIMES.append((f"sign-off: {k}", v))
    # its end: when it wrote its results (the fixture is asked for later, when
    # the tests reach the first test that needs it)
    _LNA_SIGNOFF["total"] = (wd / "s" / "signoff.json").stat().st_mtime - _LNA_SIGNOFF["t0"]
    TIMES.append(("sign-off: total (started at session start)", _LNA_SIGNOFF["total"]))
    return {"rc": rc, "r": r, "wd": wd, "dir": wd / "s"}


_PLANTED = {"read": 0, "unmarked": []}      # tests/planted.py's WRITTEN read up to here; what failed


def _planted_unmarked(since_last: bool = True) -> list[str]:
    """The planted copies listed (tests/planted.py WRITTEN; since the last
    read, or all) that no longer say in their first lines that they are
    deliberate test bugs; none when no test imported tests/planted.py."""
    planted = sys.modules.get("planted")
    if planted is None:
        return []
    new = planted.WRITTEN[_PLANTED["read"] if since_last else 0:]
    _PLANTED["read"] = len(planted.WRITTEN)
    return planted.unmarked(new)


@pytest.fixture(autouse=True)
def _planted_copies_stay_marked():
    """After each test (its own fixtures torn down), the planted copies
    written since are read again: a copy that no longer says in its first
    lines that it is a deliberate test bug (written over after planting)
    fails that test, named."""
    yield
    bad = _planted_unmarked()
    if bad:
        pytest.fail("planted copies without their mark:\n" + "\n".join(bad), pytrace=False)


def pytest_sessionfinish(session, exitstatus):
    """Every planted copy of the session read again at its end (one written
    over by a later test or in a module fixture's teardown): one without its
    mark fails the session, listed in the summary."""
    _PLANTED["unmarked"] = _planted_unmarked(since_last=False)
    if _PLANTED["unmarked"] and session.exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    """The planted copies found without their mark at the session's end,
    if any; the bench and flow timings the tests collected (tests/timing.py),
    as one table after the run: where CI's minutes go."""
    from timing import TIMES
    tr = terminalreporter
    if _PLANTED["unmarked"]:
        tr.section("planted copies without their mark (tests/planted.py)", red=True)
        for line in _PLANTED["unmarked"]:
            tr.write_line(line)
    if not TIMES:
        return
    tr.section("bench timings (s)")
    for name, sec in sorted(TIMES, key=lambda x: -x[1]):
        tr.write_line(f"{sec:9.1f}  {name}")
    # the suite's long chains: the LNA sign-off, started in the background at
    # session start, and rx_in's post-layout benches on its view, which start
    # when the tests reach tests/test_rx.py; the other tests share the cores
    tr.section("critical path (s)")
    so = _LNA_SIGNOFF.get("total")
    rx = [sec for name, sec in TIMES if name == "rx_in post: post-layout benches"]
    if so is None or not rx:
        tr.write_line("not measured: " + ("the LNA sign-off did not run" if so is None else
                                           "rx_in's post-layout benches did not run"))
        return
    tr.write_line(f"{so:9.1f}  LNA sign-off, session start to its end")
    tr.write_line(f"{rx[0]:9.1f}  rx_in post-layout benches, on its view (started when the tests reached them)")
    tr.write_line(f"{time.time() - _LNA_SIGNOFF['t0']:9.1f}  the session")
