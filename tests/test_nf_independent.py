"""The LNA's noise figure by a second analysis (lna/noise_bench.py): ngspice's
noise analysis with a noisy 50-ohm source and a noiseless 50-ohm load, held
against the S-parameter NF the spec rows use, both referred to 290 K, at the
NF row's worst condition and at tt, on the schematic view (the extracted
view: tests/test_signoff_nf_independent.py, after the sign-off).  Then the
bench's own checks: a ratio taken the wrong way round, the source's noise
counted as the total, the gate just inside and just past, a resistive pad of
known loss, and missing or broken output."""
import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from orla import conditions, ngspice
from orla.ngspice import SimulationError
from orla.spec import gate
from lna import bench, netlist, noise_bench
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna/sizes.json").read_text())
AGREE = gate(noise_bench.AGREE_GATE)
PAD = gate("noise_pad_nf_db")


def nf_worst_condition() -> dict:
    """The NF row's worst condition of the main job (the committed results),
    which CI's conditions hold."""
    name = json.loads((ROOT / "lna/datasheet_results.json").read_text())["worst"]["nf"]
    assert name in {c["name"] for c in conditions.ci_subset("lna")}, name
    return conditions.parse_name(name)


def table(r: dict) -> str:
    return "\n".join([f"{r['view']} {r['condition']}: NF at 290 K, noise analysis vs S-parameter noise (dB)"] +
                     [f"  {x['f_ghz']:.3f} GHz  {x['noise']:.4f}  {x['sp']:.4f}  {x['diff']:+.2e}"
                      for x in r["compare"]["rows"]])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    wd = tmp_path_factory.mktemp("nf_independent")
    out = {}
    for cond in (nf_worst_condition(), conditions.named("tt")):
        t0 = time.time()
        out[cond["name"]] = r = noise_bench.independent_nf(SZ, wd / cond["name"], cond)
        TIMES.append((f"independent NF, schematic {cond['name']} (sp and noise side by side)", time.time() - t0))
        print(table(r))
    return out


def assert_agree(r: dict, temp_c: float):
    """Every band point of both analyses, inside the gate; the noise
    figure referred from T to 290 K as nf_290 does."""
    n = conditions.band_points("lna")
    cmp = r["compare"]
    assert len(cmp["rows"]) == n and cmp["rule"] == AGREE.text()
    f = np.array([x["f_ghz"] for x in cmp["rows"]]) * 1e9
    assert f[0] == pytest.approx(bench.BAND_HZ[0]) and f[-1] == pytest.approx(bench.BAND_HZ[1])
    assert cmp["pass"] and all(x["pass"] for x in cmp["rows"]), table(r)
    assert max(abs(x["diff"]) for x in cmp["rows"]) <= AGREE.limit["abs"]
    np.testing.assert_allclose(r["nf_noise_db"], bench.nf_290(r["nf_noise_t_db"], temp_c), rtol=0, atol=1e-12)
    # T above 290 K: the same excess noise is a larger fraction of kT0
    assert np.all(r["nf_noise_db"] > r["nf_noise_t_db"])


def test_the_two_analyses_agree_at_the_nf_rows_worst_condition(schematic):
    c = nf_worst_condition()
    assert c["temp_c"] > 290.0 - noise_bench.KELVIN          # the hot worst condition: referral matters
    assert_agree(schematic[c["name"]], c["temp_c"])


def test_the_two_analyses_agree_at_tt(schematic):
    assert_agree(schematic["tt"], conditions.named("tt")["temp_c"])


# ------------------------------------------------------------------ the sense of the ratio
def _vectors(schematic) -> tuple[dict, float]:
    c = nf_worst_condition()
    raw = Path(schematic[c["name"]]["workdir"]) / "noise" / "noise.raw"
    return ngspice.load(raw), c["temp_c"]


def test_the_ratio_the_wrong_way_round_fails(schematic):
    v, t = _vectors(schematic)
    good = noise_bench.nf_from_noise(v, t)
    np.testing.assert_allclose(good["nf_db"], schematic[nf_worst_condition()["name"]]["nf_noise_db"], atol=1e-12)
    swapped = dict(v, onoise_spectrum=v[f"onoise_{noise_bench.SOURCE}"], **{f"onoise_{noise_bench.SOURCE}":
                                                                           v["onoise_spectrum"]})
    with pytest.raises(SimulationError, match="below the source's share"):
        noise_bench.nf_from_noise(swapped, t)


def test_the_source_counted_as_the_total_fails(schematic):
    """The source's noise taken as the whole output noise: as vectors, the
    source's share no longer matches its thermal noise through the gain;
    as a figure (F = 1, 0 dB), the gate against the S-parameter NF fails at
    every point."""
    v, t = _vectors(schematic)
    src = v[f"onoise_{noise_bench.SOURCE}"]
    with pytest.raises(SimulationError, match="noise_source_share"):
        noise_bench.nf_from_noise(dict(v, onoise_spectrum=src), t)
    # the same with the input-referred noise scaled along (the gain kept): F = 1
    same_gain = dict(v, onoise_spectrum=src, inoise_spectrum=v["inoise_spectrum"] * src / v["onoise_spectrum"])
    wrong = noise_bench.nf_from_noise(same_gain, t)
    np.testing.assert_allclose(wrong["nf_db"], 0.0, atol=1e-9)
    r = schematic[nf_worst_condition()["name"]]
    cmp = noise_bench.compare(wrong["f_hz"], wrong["nf_db"], r["f_hz"], r["nf_sp_db"])
    assert not cmp["pass"] and not any(x["pass"] for x in cmp["rows"])


@pytest.mark.parametrize("at", [0, 10, -1])
def test_the_gate_just_inside_passes_and_just_past_fails(schematic, at):
    """One band point alone (first, middle, last) moved by just inside,
    exactly at and just past the gate's 0.02 dB, either way."""
    r = schematic[nf_worst_condition()["name"]]
    f, sp = r["f_hz"], r["nf_sp_db"]
    lim, eps = AGREE.limit["abs"], 1e-3
    for d, ok in ((lim - eps, True), (lim, True), (lim + eps, False)):
        for sign in (1, -1):
            a = np.array(sp, float)
            a[at] += sign * d
            cmp = noise_bench.compare(f, a, f, sp)
            assert cmp["pass"] is ok, (at, sign * d)
            assert [x["pass"] for x in cmp["rows"]].count(False) == (0 if ok else 1)
            assert cmp["worst_at_ghz"] == pytest.approx(f[at] / 1e9)


# ------------------------------------------------------------------ a pad of known loss
def pad_body(loss_db: float, temp_c: float) -> str:
    """A 50-ohm matched resistive pi attenuator of loss_db between rfin and rfout."""
    k = 10 ** (loss_db / 20)
    shunt, series = 50.0 * (k + 1) / (k - 1), 50.0 * (k * k - 1) / (2 * k)
    return (f"* resistive pad {loss_db:g} dB\n.temp {temp_c:.6g}\n"
            f"RP1 rfin 0 {shunt:.9g}\nRSER rfin rfout {series:.9g}\nRP2 rfout 0 {shunt:.9g}\n")


def pad_nf(tmp_path, loss_db: float, temp_c: float) -> dict:
    wd = tmp_path / f"pad{loss_db:g}_{temp_c:g}"
    return noise_bench.run_deck(noise_bench.noise_deck(pad_body(loss_db, temp_c), op=False), wd, temp_c)


T290_C = 290.0 - noise_bench.KELVIN


@pytest.mark.parametrize("loss_db", [1.0, 6.0, 12.0])
def test_a_resistive_pad_reads_its_loss(tmp_path, loss_db):
    """At 290 K a matched pad's NF is its loss; just inside and just past
    the gate: pads 0.009 and 0.011 dB off held against the loss."""
    r = pad_nf(tmp_path, loss_db, T290_C)
    assert all(PAD.passes(x, loss_db) for x in r["nf_db"]), r["nf_db"]
    np.testing.assert_allclose(r["nf_db"], r["nf_t_db"], atol=1e-12)      # at 290 K nothing to refer
    inside = pad_nf(tmp_path, loss_db + 0.009, T290_C)["nf_db"]
    past = pad_nf(tmp_path, loss_db + 0.011, T290_C)["nf_db"]
    assert all(PAD.passes(x, loss_db) for x in inside)
    assert not any(PAD.passes(x, loss_db) for x in past)


def test_a_hot_pad_is_referred_to_290_k(tmp_path):
    """At 85 C the pad's noise factor with the source at T is its loss
    (F_T = L), and at 290 K 1 + (L - 1) T / 290."""
    loss_db, t = 6.0, 85.0
    r = pad_nf(tmp_path, loss_db, t)
    assert all(PAD.passes(x, loss_db) for x in r["nf_t_db"])
    want = 10 * math.log10(1 + (10 ** (loss_db / 10) - 1) * (t + noise_bench.KELVIN) / 290.0)
    assert all(PAD.passes(x, want) for x in r["nf_db"]), (r["nf_db"], want)
    assert want - loss_db > 5 * PAD.limit["abs"]                 # the referral is seen, not lost in the tolerance


# ------------------------------------------------------------------ missing or broken output
def test_a_noisy_load_is_refused(tmp_path):
    deck = noise_bench.noise_deck(pad_body(6.0, T290_C), op=False)
    assert " noisy=0" in deck
    with pytest.raises(SimulationError, match="adds noise"):
        noise_bench.run_deck(deck.replace(" noisy=0", ""), tmp_path, T290_C)


def test_a_noise_deck_under_klu_is_refused():
    body = pad_body(6.0, T290_C)
    assert "klu" not in noise_bench.noise_deck(body).lower()
    for opt in (netlist.KLU_OPTION, ".option KLU\n", ".options reltol=1e-4 klu\n"):
        with pytest.raises(SimulationError, match="KLU"):
            noise_bench.noise_deck(body + opt)


def test_no_output_or_no_source_share_fails(tmp_path):
    deck = noise_bench.noise_deck(pad_body(6.0, T290_C), op=False)
    with pytest.raises(SimulationError, match="wrote no output"):
        noise_bench.run_deck(deck.replace("write noise.raw\n", ""), tmp_path / "nowrite", T290_C)
    n = conditions.band_points("lna")
    no_summary = deck.replace(f"lin {n} {bench.BAND_HZ[0]} {bench.BAND_HZ[1]} 1\n",
                              f"lin {n} {bench.BAND_HZ[0]} {bench.BAND_HZ[1]}\n")
    assert no_summary != deck
    with pytest.raises(SimulationError, match=f"no vector 'onoise_{noise_bench.SOURCE}'"):
        noise_bench.run_deck(no_summary, tmp_path / "nosummary", T290_C)


def _binary_layout(data: bytes) -> tuple[list, int, int]:
    head, _, _ = data.partition(b"Binary:\n")
    lines = head.decode("latin-1").splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables")).split(":")[1])
    at = lines.index("Variables:")
    names = [lines[at + 1 + i].split()[1].lower() for i in range(nv)]
    return names, nv, len(head) + len(b"Binary:\n")


def test_nan_or_garbled_output_fails(tmp_path):
    good = pad_nf(tmp_path, 6.0, T290_C)
    raw = tmp_path / f"pad6_{T290_C:g}" / "noise.raw"
    data = raw.read_bytes()
    names, nv, pos = _binary_layout(data)
    assert names[0] == "frequency" and len(good["f_hz"]) * nv * 8 == len(data) - pos
    k = pos + 8 * (3 * nv + names.index("onoise_spectrum"))           # point 3 of the total
    nan = tmp_path / "nan.raw"
    nan.write_bytes(data[:k] + np.array([np.nan], "<f8").tobytes() + data[k + 8:])
    with pytest.raises(SimulationError, match="NaN"):
        noise_bench.read(nan, T290_C)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:pos + (len(data) - pos) // 2])
    with pytest.raises(SimulationError, match="not a readable noise output"):
        noise_bench.read(cut, T290_C)
    text = tmp_path / "text.raw"
    text.write_text("this is not a raw file\n")
    with pytest.raises(SimulationError, match="not a readable noise output"):
        noise_bench.read(text, T290_C)
    with pytest.raises(SimulationError, match="wrote no output"):
        noise_bench.read(tmp_path / "missing.raw", T290_C)
    assert noise_bench.read(raw, T290_C)["nf_db"] == pytest.approx(good["nf_db"])    # the file itself is good


def test_missing_or_nan_vectors_fail(tmp_path):
    pad_nf(tmp_path, 6.0, T290_C)
    v = ngspice.load(tmp_path / f"pad6_{T290_C:g}" / "noise.raw")
    src = f"onoise_{noise_bench.SOURCE}"
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum", src):
        with pytest.raises(SimulationError, match=f"no vector '{key}'"):
            noise_bench.nf_from_noise({k: x for k, x in v.items() if k != key}, T290_C)
        bad = np.array(v[key], float)
        bad[-1] = np.nan
        with pytest.raises(SimulationError, match=f"'{key}' is not a finite number at point {len(bad) - 1}"):
            noise_bench.nf_from_noise(dict(v, **{key: bad}), T290_C)
    with pytest.raises(SimulationError, match="holds 20 points, the sweep 21"):
        noise_bench.nf_from_noise(dict(v, **{src: v[src][:-1]}), T290_C)
    with pytest.raises(SimulationError, match="must be positive"):
        noise_bench.nf_from_noise(dict(v, **{src: 0 * v[src]}), T290_C)
    for t in (None, math.nan, -300.0):
        with pytest.raises(SimulationError, match="not a temperature"):
            noise_bench.nf_from_noise(v, t)
    with pytest.raises(SimulationError, match="no noise vectors"):
        noise_bench.nf_from_noise(None, T290_C)


def test_the_comparison_refuses_missing_or_nan_points():
    f = np.linspace(*bench.BAND_HZ, conditions.band_points("lna"))
    a = np.full(f.size, 2.0)
    assert noise_bench.compare(f, a, f, a)["pass"]
    b = a.copy()
    b[5] = math.nan
    with pytest.raises(SimulationError, match="not a finite number"):
        noise_bench.compare(f, a, f, b)
    with pytest.raises(SimulationError, match="do not pair up"):
        noise_bench.compare(f, a[:-1], f, a)
    with pytest.raises(SimulationError, match="different frequencies"):
        noise_bench.compare(f, a, f[:-1], a[:-1])
    with pytest.raises(SimulationError, match="different frequencies"):
        noise_bench.compare(f, a, f + 1e6, a)
    with pytest.raises(SimulationError, match="no point"):
        noise_bench.compare([], [], [], [])
    with pytest.raises(SimulationError, match="no point of the band"):
        noise_bench.compare(f / 2, a, f / 2, a)
