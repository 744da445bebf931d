"""Bad input gets a clear error naming what is wrong, and changes nothing."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orla import env, ngspice
from orla.ngspice import SimulationError
from lna.spec import load_spec
import planted

ROOT = Path(__file__).resolve().parents[1]


def run_flow(tmp_path, env_over):
    e = dict(os.environ, PYTHONPATH=str(ROOT), **env_over)
    return subprocess.run([sys.executable, "-m", "lna.flow", "--no-publish"], cwd=tmp_path, env=e,
                          capture_output=True, text=True)


def test_missing_tool_is_named(tmp_path):
    # a PATH with python only: ngspice, klayout, xschem are all missing
    bindir = tmp_path / "bin"
    bindir.mkdir()
    p = run_flow(tmp_path, {"PATH": str(bindir)})
    assert p.returncode == 2
    assert "required tool 'ngspice' is not on PATH" in p.stderr
    assert not (tmp_path / "build").exists()


def test_missing_kit_is_named(tmp_path):
    p = run_flow(tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode == 2
    assert "IHP kit not found" in p.stderr and "ihp-sg13g2" in p.stderr


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(env.SetupError, match="PDK_ROOT is not set"):
        env.require()


def test_wrong_pdk_variable_is_overridden(monkeypatch):
    """The machine may export PDK naming another kit (here the made-up nokit); child tools must get the IHP kit."""
    monkeypatch.setenv("PDK", "nokit")
    assert env.tool_env()["PDK"] == "ihp-sg13g2"


def test_make_check_names_missing_kit(tmp_path):
    e = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run(["make", "-s", "check"], cwd=ROOT, env=e, capture_output=True, text=True)
    assert p.returncode != 0 and "ihp-sg13g2" in p.stdout + p.stderr


def test_spice_error_raises(tmp_path):
    deck = "* bad\nX1 a 0 no_such_subckt\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "bad")


def test_nan_vector_raises(tmp_path):
    raw = tmp_path / "o.raw"
    raw.write_text("Title: t\nDate: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(vdd)\tcurrent\n"
                   "Values:\n 0\t1.0\n\tnan\n")
    with pytest.raises(SimulationError, match="NaN"):
        ngspice.load(raw)


def test_raw_reader_names(tmp_path):
    raw = tmp_path / "o.raw"
    raw.write_text("Title: t\nDate: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(vdd)\tcurrent\n"
                   "Values:\n 0\t1.0\n\t-2e-3\n")
    v = ngspice.load(raw)
    assert v["a"][0] == 1.0 and v["vdd#branch"][0] == -2e-3 and v["vdd"][0] == -2e-3


@pytest.mark.parametrize("mutation,msg", [
    (lambda t: t.replace("  iip3:", "  iip3_x:"), "row 'iip3' is missing"),
    (lambda t: t.replace("kind: min", "kind: atleast", 1), "kind must be one of min, max, abs_max, window"),
    (lambda t: t.replace("bound: strict ", "bound: below ", 1), "bound must be strict or inclusive"),
    (lambda t: t.replace("    bound: inclusive     # \"at least 12 dB", "    # \"at least 12 dB", 1),
     "row 'gain' bound must be strict or inclusive"),
    (lambda t: t.replace("limit: 12", "limit: twelve"), "must be a number"),
    (lambda t: t.replace("rows:", "rows: [", 1), "cannot read"),
])
def test_malformed_spec(tmp_path, mutation, msg):
    src = (ROOT / "lna" / "spec.yaml").read_text()
    bad = planted.write_copy(tmp_path / "spec.yaml", mutation(src), f"lna/spec.yaml made wrong ({msg})")
    with pytest.raises(env.SetupError, match=msg):
        load_spec(bad)


def test_limit_change_needs_reason(tmp_path):
    import yaml
    doc = yaml.safe_load((ROOT / "lna" / "spec.yaml").read_text())
    doc["rows"]["nf"]["limit"] = 4.0
    doc["rows"]["nf"]["reason"] = ""
    p = planted.write_copy(tmp_path / "spec.yaml", yaml.safe_dump(doc), "lna/spec.yaml: nf limit moved, no reason")
    with pytest.raises(env.SetupError, match="without a reason"):
        load_spec(p)


def test_committed_spec_is_valid_and_fixed():
    rows = load_spec()
    assert {r: rows[r]["requested"] for r in rows} == {
        "s11": -10, "gain": 12, "nf": 3.5, "s12": -30, "iip3": -10, "supply_current": 5, "area": 0.15}


def test_nf_referred_to_290k():
    """A matched resistive pad of loss L at physical temperature T has
    T_e = (L-1) T; ngspice reports F_T = L (reference T).  Referred to 290 K
    the pad reads 1 + (L-1) T/290: at 290 K exactly L."""
    import numpy as np
    from lna.bench import nf_290
    assert nf_290(6.0, 290 - 273.15) == pytest.approx(6.0, abs=1e-9)
    l = 10 ** 0.6
    assert nf_290(6.0, 85.0) == pytest.approx(10 * np.log10(1 + (l - 1) * 358.15 / 290), abs=1e-9)


def test_lna_noise_parameters_missing_is_named(tmp_path):
    """A sign-off result without the LNA's noise parameters (an older run)
    stops the whole block's post-layout benches with a message that says
    what to re-run."""
    import json
    from orla.env import SetupError
    from rx import bench as rx_bench
    f = tmp_path / "post_results.json"
    band = {"f_ghz": [5.15, 5.25], "s11": [[0, 0]] * 2, "s12": [[0, 0]] * 2, "s21": [[4, 0]] * 2,
            "s22": [[0, 0]] * 2, "nf_db": [2.0, 2.0], "nfmin_db": [1.8, 1.8]}
    f.write_text(json.dumps({"conditions": [{"name": "tt", "temp_c": 27.0, "band": band}]}))
    with pytest.raises(SetupError, match="re-run the LNA sign-off"):
        rx_bench.lna_noise(f)
    band.update(rn_ohm=[10.0, 10.0], sopt=[[0.2, 0.1]] * 2)
    f.write_text(json.dumps({"conditions": [{"name": "tt", "temp_c": 27.0, "band": band}]}))
    got = rx_bench.lna_noise(f)["tt"]
    assert got["s"].shape == (2, 2, 2) and got["s"][0, 1, 0] == 4 and got["sopt"][1] == 0.2 + 0.1j
