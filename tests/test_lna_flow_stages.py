"""The LNA main job's stages read this run's sizes (build/lna/sizes.json),
never the committed ones (lna/sizes.json), which a run replaces only when
it publishes: each stage that takes sizes is called with its callee
replaced by a recorder, and the sizes it was given are checked."""
from pathlib import Path

import pytest

from lna import environment, flow, signoff_flow


def _stage(name: str):
    st = dict(flow.stages(None))
    return st[name]


def _sizes_arg(argv: list[str]) -> Path:
    assert "--sizes" in argv, argv
    return Path(argv[argv.index("--sizes") + 1])


@pytest.mark.parametrize("name, module", [("chip environment", environment), ("benches + sign-off", signoff_flow)])
def test_stage_reads_this_runs_sizes(name, module, monkeypatch):
    got = []
    monkeypatch.setattr(module, "main", lambda argv=None: got.append(list(argv)) or 0)
    if name == "benches + sign-off":
        from lna import benches
        monkeypatch.setattr(benches, "main", lambda argv=None: got.append(list(argv)) or 0)
    _stage(name)()
    assert got and all(_sizes_arg(a) == flow.BUILD / "sizes.json" for a in got), got


def test_the_check_fails_on_the_committed_sizes():
    """The recorder's check itself: the committed sizes, or none, fail."""
    with pytest.raises(AssertionError):
        assert _sizes_arg(["--sizes", str(Path(flow.HERE) / "sizes.json")]) == flow.BUILD / "sizes.json"
    with pytest.raises(AssertionError):
        _sizes_arg(["--signoff", "build/lna/signoff"])
