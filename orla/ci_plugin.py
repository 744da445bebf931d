"""pytest plugin of the test suite (tests/conftest.py loads it).

* the `covers` marker: the required items (orla/requirements.yaml ids) a test
  exercises; `--covers-out FILE` writes {item: [test ids]} after collection
  (tests/test_unmet.py holds them against UNMET);
* nothing may be left out: a test that ends without running to a verdict
  (pytest's skip or xfail outcomes) fails the session, since the UNMET list
  is the only place where an item may be left unchecked;
* the UNMET list is printed in the terminal summary of every run."""
from __future__ import annotations

import json

_NOT_RUN = []


def pytest_addoption(parser):
    parser.addoption("--covers-out", default=None, help="write the covers markers of the collected tests here")


def pytest_configure(config):
    config.addinivalue_line("markers", "covers(*items): required items (orla/requirements.yaml ids) this test exercises")


def pytest_collection_finish(session):
    out = session.config.getoption("covers_out")
    if not out:
        return
    cov = {}
    for it in session.items:
        for m in it.iter_markers("covers"):
            for item in m.args:
                cov.setdefault(item, []).append(it.nodeid)
    with open(out, "w") as f:
        json.dump(cov, f, indent=1)


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _NOT_RUN.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN and session.exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if _NOT_RUN:
        tr.section("tests that did not run to a verdict (not allowed outside UNMET)", red=True)
        for n in _NOT_RUN:
            tr.write_line(n)
    from orla import unmet
    tr.section("UNMET")
    try:
        tr.write_line(unmet.text(unmet.load()))
    except Exception as e:          # a malformed list is reported, and tests/test_unmet.py fails on it
        tr.write_line(f"UNMET unreadable: {e}")
