"""Metal resistances through the kit's model (orla/metals.py): every metal
resistance the benches run (an extracted view's wiring, a spiral's winding,
the attenuator's layout estimate) follows the analysis temperature and the
Monte Carlo metal spread of the kit's Rparasitic.

* A spiral's winding, as Spiral.subckt writes it, measured by ngspice (DC,
  its inductors in place) at the file's temperatures: R(T) = R27 (1 + TC1
  (T - 27)) within the gate metal_tc, TC1 read here from the kit's file; the
  same winding written plain keeps its 27 C value and fails.
* A wiring resistor of an extracted view over the Monte Carlo samples of
  the conditions file's first seeds (the benches' setseed + mc_source, the
  models of orla/ngspice.py): its relative sigma is the kit's res_rpara
  sigma (read here from resistors_stat.lib) within metal_mc_sigma; the
  draw is the same for a seed run again and in a deck of its own, and
  changes with the seed; the poly resistors keep their mismatch alone (no
  global draw); without the spread lines the metal does not move.
* The mapper's refusals: what it cannot read is an error, never a plain
  line passed on.
* A planted fault: the CI sign-off's extracted LNA view with its metals
  without their temperature coefficient, at the NF row's worst condition
  (the hottest temperature of the file): held against the same view with
  its metals written at that temperature's resistance, the faulty copy
  moves a row past its gate, the view as extracted stays inside every gate."""
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import planted
from orla import conditions, env, metals, ngspice, twoport
from orla.spec import InputError, gate
from orla.spiral import Spiral, winding_lines

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna" / "sizes.json").read_text())


def _kit(name: str) -> str:
    return (env.kit() / "libs.tech" / "ngspice" / "models" / name).read_text()


def kit_tc1() -> float:
    """TC1 of the kit's Rparasitic, read here from resistors_mod.lib (not
    through orla/metals.py, whose writer the tests hold)."""
    m = re.search(r"^\.subckt\s+Rparasitic\b[^\n]*\n\.param\b[^\n]*\bTC1\s*=\s*(\S+)", _kit("resistors_mod.lib"),
                  re.I | re.M)
    assert m, "no TC1 in the kit's Rparasitic"
    return float(m.group(1))


def kit_sigma(param: str) -> float:
    """The relative sigma of a statistical parameter of the kit's
    resistors_stat.lib (`.param mc_x = 'gauss(nominal, sigma, num_sigmas)'`)."""
    m = re.search(rf"^\.param\s+{param}\s*=\s*'gauss\(\s*\w+\s*,\s*([^,\s]+)\s*,", _kit("resistors_stat.lib"),
                  re.I | re.M)
    assert m, f"no {param} in the kit's resistors_stat.lib"
    return float(m.group(1))


# ------------------------------------------------------------------ (a) a spiral's winding over temperature
SPIRAL = Spiral(6, 2.1, 100, 2)


def _winding_ohm(sub: str, wd: Path, temp_c: float) -> float:
    """DC resistance LA to LB of a spiral's subcircuit and winding line as
    the views hold them (LB and the substrate grounded), measured by
    ngspice at temp_c: 1 mA into LA, v(LA) / 1 mA."""
    deck = (f"* a spiral's winding at {temp_c:g} C\n" + ngspice.models("tt", temp_c=temp_c) + sub + "\n"
            "X1 la 0 0 1_w ind_x\n" + winding_lines("1", "la", SPIRAL) + "\nI1 0 la dc 1m\n"
            ".control\nop\nwrite op.raw\nquit\n.endc\n.end\n")
    d = ngspice.run(deck, wd, "op")
    return float(np.real(ngspice.load(Path(d) / "op.raw")["la"][0])) / 1e-3


def test_a_spirals_winding_follows_the_kits_temperature_coefficient(tmp_path):
    """Spiral(6, 2.1, 100, 2).subckt at -40, 27 and 85 C: ngspice's DC
    resistance against R27 (1 + TC1 (T - 27)) within metal_tc (0.1 %), and
    R27 the model's R_dc; written plain (plain_text, the writer without the
    kit's model) the hottest reads R27: past the gate."""
    g = gate("metal_tc")
    tc1, t0 = kit_tc1(), conditions.temp_or_nominal(None)
    assert t0 == 27
    sub = SPIRAL.subckt("ind_x")
    assert metals.unmapped(sub) == [] and sub.count(metals.MODEL) >= 2
    temps = conditions.temperatures()
    with ThreadPoolExecutor(len(temps)) as ex:
        r = dict(zip(temps, ex.map(lambda t: _winding_ohm(sub, tmp_path / f"t{t:+g}", t), temps)))
    r27 = r[t0]
    assert r27 == pytest.approx(SPIRAL.r_dc_ohm, rel=1e-5)
    print(f"\nT C   R ngspice   R27 (1 + TC1 dT)   TC1 {tc1:g}/K ({g.text()})")
    for t in temps:
        want = r27 * (1 + tc1 * (t - t0))
        print(f"{t:+4g}  {r[t]:.6f}  {want:.6f}")
        assert g.passes(r[t], want), (t, r[t], want)
    assert r[max(temps)] > r27 * 1.15 and r[min(temps)] < r27 * 0.8         # it moved, by the kit's law
    hot = max(temps)
    plain = metals.plain_text(sub, "ind_x")[0]
    assert metals.unmapped(plain)
    r_plain = _winding_ohm(plain, tmp_path / "plain", hot)
    assert r_plain == pytest.approx(r27, rel=1e-6)
    assert not g.passes(r_plain, r27 * (1 + tc1 * (hot - t0)))


# ------------------------------------------------------------------ (b) the metal spread in Monte Carlo
N_MC = 40
R_WIRE = 10.0
WIRE = f".SUBCKT lna_core a b\nRext_1 a b {R_WIRE:g}\nCext_1 a b 1e-15\n.ENDS lna_core\n"
# the poly resistor beside it: its mismatch only (the global rsh_rppd draw is not taken)
RPPD = "XRP n2 0 0 rppd w=2e-6 l=10e-6\nI2 0 n2 dc 0.1m\n"


def _mc_deck(seeds, spread=True) -> str:
    """A Monte Carlo deck as the benches write it (the tt mismatch sections
    and the metal spread of orla/ngspice.py models, `setseed` + `mc_source`
    per sample) around one extracted wiring resistor through the kit's
    model and a poly resistor; spread=False: the spread lines taken out."""
    models = ngspice.models("tt", mismatch=True)
    if not spread:
        lines = metals.spread_text(conditions.corner_sections("tt")[2] + "_mismatch")
        assert lines in models
        models = models.replace(lines, "")
    view = metals.map_text(WIRE, "lna_core")[0]
    ctl = "".join(f"setseed {s}\nmc_source\nop\nwrite s{s}.raw v(n1) v(n2)\n" for s in seeds)
    return (f"* a wiring resistor over Monte Carlo seeds {seeds[0]}..{seeds[-1]}\n" + models + view +
            "Xw n1 0 lna_core\nI1 0 n1 dc 1m\n" + RPPD + ".control\n" + ctl + "quit\n.endc\n.end\n")


def _draws(wd: Path, seeds) -> tuple[np.ndarray, np.ndarray]:
    """Per seed: the wiring resistor's R / its value, and the poly resistor's R (ohm)."""
    rw, rp = [], []
    for s in seeds:
        v = ngspice.load(Path(wd) / f"s{s}.raw")
        rw.append(float(np.real(v["n1"][0])) / 1e-3 / R_WIRE)
        rp.append(float(np.real(v["n2"][0])) / 0.1e-3)
    return np.array(rw), np.array(rp)


def test_a_wiring_resistor_takes_the_kits_metal_spread_in_monte_carlo(tmp_path):
    """40 samples from the file's seed0: the wiring resistor's relative sigma
    against the kit's res_rpara sigma within metal_mc_sigma; one seed's
    draw again, in a deck of its own, is the same to the last digit; two
    seeds differ; the poly resistor's spread stays its mismatch (well under
    the kit's global rsh_rppd sigma); without the spread lines the wiring
    does not move (sigma 0: past the gate)."""
    g = gate("metal_mc_sigma")
    s0 = conditions.load()["monte_carlo"]["seed0"]
    seeds = list(range(s0, s0 + N_MC))
    d = ngspice.run(_mc_deck(seeds), tmp_path / "mc", "mc")
    rw, rp = _draws(d, seeds)
    sig, want = float(np.std(rw, ddof=1) / np.mean(rw)), kit_sigma("mc_res_rpara")
    sig_p, global_p = float(np.std(rp, ddof=1) / np.mean(rp)), kit_sigma("mc_rsh_rppd")
    print(f"\nwiring: mean {np.mean(rw):.4f}, relative sigma {sig:.4f}, kit {want:g} ({g.text()}); "
          f"rppd: relative sigma {sig_p:.4f} (kit's global {global_p:g}, not drawn)")
    assert g.passes(sig, want), (sig, want)
    assert abs(np.mean(rw) - 1) < 3 * want / math.sqrt(N_MC)
    assert len(set(np.round(rw, 12))) == N_MC                      # every seed its own draw
    assert sig_p < global_p / 2
    # one seed again, alone in its deck as the benches run it: the same draw
    k = 5
    d1 = ngspice.run(_mc_deck(seeds[k:k + 1]), tmp_path / "again", "mc")
    again, _ = _draws(d1, seeds[k:k + 1])
    assert again[0] == rw[k]
    # the mismatch sections alone: no metal spread
    d0 = ngspice.run(_mc_deck(seeds[:5], spread=False), tmp_path / "no_spread", "mc")
    r0, _ = _draws(d0, seeds[:5])
    assert np.all(r0 == 1.0)
    assert not g.passes(float(np.std(r0, ddof=1)), want)


def test_only_monte_carlo_decks_draw_the_metal_spread():
    """The spread lines follow the resistor section of a Monte Carlo deck
    only, as the kit writes them (its sigma never retyped: the gauss line is
    the kit's own)."""
    k = metals.kit_spread()
    for corner in ("tt", "ss_wcs_bcs"):
        mc = ngspice.models(corner, mismatch=True)
        res = conditions.corner_sections(corner)[2] + "_mismatch"
        assert mc.index(f".lib cornerRES.lib {res}\n") < mc.index(k["mc_res_rpara"]) < mc.index(".temp")
        assert k["mc_res_rpara"] in _kit("resistors_stat.lib") and k["sigma"] == kit_sigma("mc_res_rpara")
        assert "res_rpara" not in ngspice.models(corner)


@pytest.mark.parametrize("name,old,new,match", [
    ("resistors_mod.lib", ".subckt Rparasitic", ".subckt Rmetal", "no subcircuit Rparasitic"),
    ("resistors_mod.lib", "TC1=0.00353", "TCx=0.00353", "no TC1 parameter"),
    ("resistors_mod.lib", "R=r*res_rpara", "R=r", "no longer scales its R by res_rpara"),
    ("resistors_stat.lib", "gauss(res_rpara_norm", "unif(res_rpara_norm", "no longer gauss"),
    ("resistors_stat.lib", ".param  res_rpara = mc_res_rpara", "", "0 '.param res_rpara' lines"),
    ("cornerRES.lib", ".LIB res_typ_mismatch", ".LIB res_nom_mismatch", "no section res_typ_mismatch"),
])
def test_a_kit_file_that_does_not_read_as_expected_stops(monkeypatch, name, old, new, match):
    """The kit's TC, its statistical lines and a section's res_rpara are read
    from its files; a file that no longer holds them as this kit writes them
    is a SetupError naming it (never a retyped value)."""
    text = _kit(name)
    assert old in text
    real = metals._kit_file
    monkeypatch.setattr(metals, "_kit_file", lambda n: text.replace(old, new) if n == name else real(n))
    for f in (metals.kit_tc, metals.kit_spread, metals.section_rpara):
        f.cache_clear()
    try:
        with pytest.raises(env.SetupError, match=re.escape(match)):
            metals.kit_tc() if name == "resistors_mod.lib" else metals.spread_lines("res_typ_mismatch")
    finally:
        for f in (metals.kit_tc, metals.kit_spread, metals.section_rpara):
            f.cache_clear()


# ------------------------------------------------------------------ (c) the mapper
def test_the_mapping_changes_only_the_subcircuits_resistors():
    """map_text: every R line of the named subcircuit becomes the kit's
    model with the same nodes and value (as written); devices, capacitors,
    inductors, comments and the lines outside stay as they were; plain_text
    gives the text back."""
    text = ("* kpex\n.SUBCKT lna_core a b c\nX_9 a b c c sg13_lv_nmos w=8.0u l=0.13u ng=4 m=0.25\n"
            "Rext_1 a b 0.0541760722348\nrext_2 b c 1.5m\nCext_1 a c 1e-15\nLW0 c b 1e-12\n.ENDS lna_core\n"
            ".subckt lna a b\nRx a b 5\nXcore a b b lna_core\n.ends lna\n")
    out, n = metals.map_text(text, "lna_core")
    assert n == 2
    assert out.splitlines() == ["* kpex", ".SUBCKT lna_core a b c",
                                "X_9 a b c c sg13_lv_nmos w=8.0u l=0.13u ng=4 m=0.25",
                                "XRext_1 a b Rparasitic R=0.0541760722348", "Xrext_2 b c Rparasitic R=0.0015",
                                "Cext_1 a c 1e-15", "LW0 c b 1e-12", ".ENDS lna_core", ".subckt lna a b", "Rx a b 5",
                                "Xcore a b b lna_core", ".ends lna"]
    assert metals.unmapped(out) == []
    back, m = metals.plain_text(out, "lna_core")
    assert m == 2 and back == text.replace("1.5m", "0.0015")
    assert metals.map_text(text.replace("Rext_1 a b 0.0541760722348\nrext_2 b c 1.5m\n", ""), "lna_core") \
        == (text.replace("Rext_1 a b 0.0541760722348\nrext_2 b c 1.5m\n", ""), 0)


@pytest.mark.parametrize("line,ok", [
    ("R1 a b 0", False), ("R1 a b 0.0", False), ("R1 a b -1e-6", False), ("R1 a b 1e-300", True),
    ("R1 a b 1e-12", True), ("R1 a b 1m", True), ("R1 a b nan", False), ("R1 a b inf", False),
    ("R1 a b 1e999", False), ("R1 a b", False), ("R1 a", False), ("R1 a b 1 tc1=0", False),
    ("R1 a b r=1", False), ("R1 a b 1 2", False), ("R1 a b {2*x}", False), ("R1 a b one", False),
    ("C1 a b 1f", False), ("X1 a b rppd", False), ("", False),
])
def test_the_mapper_refuses_what_it_cannot_read(line, ok):
    """A resistor line: R<name>, two nodes and a positive finite number
    (the smallest positive passes, zero and below fail; non-finite, missing
    or extra fields, a parameter or an expression fail), never passed on
    plain."""
    if ok:
        assert metals.map_line(line).startswith(f"X{line.split()[0]} a b Rparasitic R=")
    else:
        with pytest.raises(InputError):
            metals.map_line(line)


@pytest.mark.parametrize("text,match", [
    (".SUBCKT x a b\nR1 a b 1\n.ENDS x\n", "0 '.SUBCKT lna_core' lines"),
    (".SUBCKT lna_core a b\nR1 a b 1\n.ENDS\n.SUBCKT lna_core a b\n.ENDS\n", "2 '.SUBCKT lna_core' lines"),
    (".SUBCKT lna_core a b\nR1 a b 1\n", "has no .ENDS"),
    (".SUBCKT lna_core a b\nR1 a b\n+ 1\n.ENDS\n", "continued on a '+' line"),
    (".SUBCKT lna_core a b\nR1 a b 0\n.ENDS\n", "a metal resistance is positive"),
    (".SUBCKT lna_core a b\nR1 a b 1\nXR1 a b rppd w=1u l=1u\n.ENDS\n", "the mapped name XR1 is taken"),
    ("", "0 '.SUBCKT lna_core' lines"),
])
def test_a_netlist_the_mapper_cannot_map_is_an_error(text, match):
    with pytest.raises(InputError, match=re.escape(match)):
        metals.map_text(text, "lna_core")


@pytest.mark.parametrize("ohm,ok", [(1e-9, True), (4.9, True), (0.0, False), (-1.0, False), (math.nan, False),
                                    (math.inf, False), ("4.9", False), (True, False)])
def test_one_element_is_the_kits_model_with_a_positive_value(ohm, ok):
    if ok:
        assert metals.element("Rest_x", "n1", "VSS", ohm) == f"XRest_x n1 VSS Rparasitic R={ohm:.6g}"
    else:
        with pytest.raises(InputError):
            metals.element("Rest_x", "n1", "VSS", ohm)
    with pytest.raises(InputError):
        metals.element("Cest_x", "n1", "VSS", 1.0)


def test_the_attenuators_layout_estimate_is_a_metal_resistance(tmp_path):
    """atten/bench.py with_estimate writes each shunt leg's estimate through
    the kit's model; a zero estimate writes no element (the switch's source
    stays on VSS), a negative one is an error."""
    from atten import bench as ab
    from orla.ngspice import SimulationError
    sim = tmp_path / "atten_sim.spice"
    sim.write_text(".subckt atten IN OUT VSS\nXMSH6 a g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                   "XMSH12 b g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n")
    out = ab.with_estimate(sim, tmp_path / "est.spice", {"vss_sh6": 9.3303, "vss_sh12": 4.6414}).read_text()
    assert "XRest_vss_sh6 nest_vss_sh6 VSS Rparasitic R=9.3303" in out and metals.unmapped(out) == []
    assert "XMSH6 a g nest_vss_sh6 VSS" in out
    out = ab.with_estimate(sim, tmp_path / "est0.spice", {"vss_sh6": 0.0, "vss_sh12": 4.6414}).read_text()
    assert "Rest_vss_sh6" not in out and "XMSH6 a g VSS VSS" in out and "XRest_vss_sh12" in out
    with pytest.raises(SimulationError, match="positive"):
        ab.with_estimate(sim, tmp_path / "estn.spice", {"vss_sh6": -1.0, "vss_sh12": 4.6414})


# ------------------------------------------------------------------ (d) a view without the metals' TC, hot
# the figures held against the reference and the gate of each (orla/gates.yaml)
HOT_GATES = {"s11": "pex_merged_reflection_db", "s21": "pex_merged_transmission_db",
             "s12": "pex_merged_transmission_db", "s22": "pex_merged_reflection_db", "nf": "pex_merged_nf_db"}


def _at_temperature(text: str, cell: str, temp_c: float) -> str:
    """The view with its metals written as plain resistors at their value
    at temp_c by the kit's law, TC1 read from the kit here (TC2 is 0 in this
    kit: checked): the reference the benches' view must equal when hot."""
    assert metals.kit_tc()["tc2"] == 0
    k = 1 + kit_tc1() * (temp_c - conditions.temp_or_nominal(None))
    plain, n = metals.plain_text(text, cell)
    lines = plain.split("\n")
    i0, i1 = metals._subckt_span(lines, cell)
    for i in range(i0 + 1, i1):
        t = lines[i].split()
        if t and t[0][:1] in "Rr":
            lines[i] = f"{t[0]} {t[1]} {t[2]} {float(t[3]) * k:.12g}"
    return "\n".join(lines)


def _band_db(res: dict) -> dict:
    s = res["s"]
    return {"s11": twoport.db20(s[:, 0, 0]), "s21": twoport.db20(s[:, 1, 0]), "s12": twoport.db20(s[:, 0, 1]),
            "s22": twoport.db20(s[:, 1, 1]), "nf": np.asarray(res["nf_db"], float)}


def held(view: dict, ref: dict) -> dict:
    """Each band figure's worst |difference| over the band against the
    reference and its verdict by its gate: {fig: (diff, pass)}; points of
    other frequencies or a figure that is not a finite number: an error."""
    assert np.array_equal(view["f_hz"], ref["f_hz"]) and len(view["f_hz"]) == conditions.band_points("lna")
    a, b = _band_db(view), _band_db(ref)
    out = {}
    for k, gname in HOT_GATES.items():
        d = np.abs(a[k] - b[k])
        assert np.all(np.isfinite(d)), k
        out[k] = (float(d.max()), gate(gname).passes(float(d.max())))
    return out


@pytest.fixture(scope="module")
def hot(lna_signoff, tmp_path_factory):
    """The CI sign-off's benches' view (reduced, metals through the kit's
    model), a planted copy with its metals' TC1 = 0, and the reference (the
    metals plain at the hot value), each through the LNA's band bench
    (lna/bench.py sp, op checked) at the NF row's worst condition of the
    main job, which is at the file's hottest temperature."""
    from lna import bench
    r = lna_signoff["r"]
    view = Path(r["pex"]["netlist"])
    ops = (r["pex"]["m1_finger"], r["pex"]["m2_finger"])
    ds = json.loads((ROOT / "lna" / "datasheet_results.json").read_text())
    cond = conditions.parse_name(ds["post_worst"]["worst"]["nf"])
    assert cond["temp_c"] == max(conditions.temperatures())
    wd = tmp_path_factory.mktemp("metals_hot")
    views = {"view": view,
             "no_tc": planted.metals_without_tc(view, wd / "no_tc" / "lna_postlayout.spice", "lna_core"),
             "reference": wd / "reference" / "lna_postlayout.spice"}
    views["reference"].parent.mkdir(parents=True)
    views["reference"].write_text(_at_temperature(view.read_text(), "lna_core", cond["temp_c"]))
    from timing import TIMES
    t0 = time.time()
    ref_ma = bench.schematic_op_ma(SZ, wd / "schematic_op", cond["corner"], cond["vdd"], cond["temp_c"])
    with ThreadPoolExecutor(min(env.jobs(), len(views))) as ex:
        got = dict(zip(views, ex.map(lambda k: bench.sp(
            SZ, wd / k / "sp", cond["corner"], n=conditions.band_points("lna"), vdd=cond["vdd"],
            temp_c=cond["temp_c"], netlist_file=views[k], op_devices=ops, ref_ma=ref_ma), views)))
    TIMES.append(("metals without TC, hot: band benches of the view, the planted copy, the reference",
                  time.time() - t0))
    return {"cond": cond, "res": got, "views": views}


@pytest.mark.covers("fault:metals_without_tc")
def test_a_view_without_its_metals_temperature_coefficient_is_caught_hot(hot):
    """At the NF row's worst condition (hot), against the view with its
    metals written at that temperature: the view as extracted agrees with
    it far inside every gate (the kit's TC at work), the planted copy
    (TC1 = 0) moves at least one row past its gate."""
    res = hot["res"]
    good, bad = held(res["view"], res["reference"]), held(res["no_tc"], res["reference"])
    print(f"\nat {hot['cond']['name']}: worst |difference| over the band against the metals at "
          f"{hot['cond']['temp_c']:g} C")
    for k, g in HOT_GATES.items():
        print(f"  {k:4} view {good[k][0]:.5f}  no TC {bad[k][0]:.5f}  ({g}: {gate(g).text()})")
    assert all(ok for _, ok in good.values()), good
    assert all(d < 1e-3 for d, _ in good.values()), good
    assert not all(ok for _, ok in bad.values()), bad
    # the copy is what it says: its metals read their 27 C value, the reference's read hot
    text = hot["views"]["no_tc"].read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower() and "TC1=0 TC2=0 R=" in text
    assert any("with its own TC1" in e for e in metals.unmapped(text))
