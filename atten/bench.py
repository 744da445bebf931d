"""Benches of the stepped attenuator: alone between 50-ohm ports, and the
receive chain LNA + attenuator (the figures of atten/spec.yaml).

Chain harness (ideal elements only here): the LNA exactly as lna/bench.py
builds it (lna/sizes.json, the committed lna/xschem/lna.sch netlisted by
xschem, supply, reference current), the attenuator's xschem netlist between
the LNA's RFOUT and port 2, 50-ohm ports, and ideal DC sources on
sw6_on/sw6_off/sw12_on/sw12_off.  One deck per condition runs the four
settings in turn (`alter` of the control sources; in Monte Carlo the same
mismatch draw serves all four, as on one chip): sp + noise over 5.15-5.35 GHz.

Per setting: gain at 5.15/5.25/5.35 GHz, step vs setting 0 over the band,
step error (worst |step - 6k dB| over the band), S11 max, S22 max, NF max.

Run: python -m atten.bench [--mc N] [--iip3]  -> build/atten/bench/results.json"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions as cond_mod
from orla import env, ngspice, opcheck, twoport
from orla import spec as spec_mod
from orla.ngspice import SimulationError
from orla.spec import InputError
from lna import bench as lna_bench
from lna import netlist as lna_netlist
from lna import schematic as lna_schematic
from atten import schematic


ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "atten"
SPEC_PATH = Path(__file__).with_name("spec.yaml")
# layout-resistance estimate carried by the schematic view (rx/estimate.py fits
# it to the whole block's post-layout steps; rx.flow checks it every run)
ESTIMATE_FILE = Path(__file__).with_name("layout_parasitics.json")
LNA_SIZES = ROOT / "lna" / "sizes.json"
LNA_SCH = ROOT / "lna" / "xschem" / "lna.sch"

BAND_HZ = cond_mod.band_hz()               # orla/conditions.yaml
F0_HZ = cond_mod.f0_hz()
N_F = cond_mod.band_points("chain")        # band points (20 MHz apart)
VDD_V = cond_mod.vdd_nominal()
# the band's edges and centre, where the per-setting gain and step are reported ("5.15", "5.25", "5.35")
POINTS = {f"{fx / 1e9:g}": fx for fx in (BAND_HZ[0], F0_HZ, BAND_HZ[1])}


def _settings_db(path=SPEC_PATH) -> list:
    import yaml
    try:
        v = yaml.safe_load(Path(path).read_text())["settings_db"]
    except (OSError, KeyError, TypeError, yaml.YAMLError) as e:
        raise env.SetupError(f"spec {path}: settings_db unreadable ({e!r})") from e
    if not isinstance(v, list) or [float(x) for x in v] != [6.0 * k for k in range(len(v))] or len(v) != 4:
        raise env.SetupError(f"spec {path}: settings_db {v!r} must be 0, 6, 12, 18 dB (two binary sections)")
    return v


# setting k -> (sw6_on, sw12_on); attenuation 6k dB relative to setting 0 (atten/spec.yaml settings_db)
SETTINGS = {k: (k & 1, (k >> 1) & 1) for k in range(len(_settings_db()))}
NOMINAL_DB = {k: float(db) for k, db in enumerate(_settings_db())}


def conditions(job: str) -> list[dict]:
    """The chain's conditions of a job (orla/conditions.py for_job)."""
    return cond_mod.for_job("chain", job)


# ------------------------------------------------------------------ netlists
def load_estimate(path=ESTIMATE_FILE) -> dict:
    """The committed layout-resistance estimate: {"r_ohm": {"vss_sh6": .., "vss_sh12": ..}}."""
    try:
        r = json.loads(Path(path).read_text())["r_ohm"]
        out = {k: float(r[k]) for k in ESTIMATE_KEYS}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise env.SetupError(f"layout estimate {path}: {e!r} (needs r_ohm: {list(ESTIMATE_KEYS)})")
    if not all(0 <= v < 50 for v in out.values()):
        raise env.SetupError(f"layout estimate {path}: resistances {out} outside 0..50 ohm")
    return out


# estimate element -> (device whose source it feeds, its source node)
ESTIMATE_KEYS = {"vss_sh6": "XMSH6", "vss_sh12": "XMSH12"}


def with_estimate(sim: Path, out: Path, est: dict) -> Path:
    """Copy of the attenuator's netlist with the layout's shunt-leg return
    resistance (everything between a shunt switch's source fingers and the
    VSS pin: source straps, guard ring, columns, riser; harness resistors
    Rest_*) in series with each shunt switch's source.  Only the simulation
    view carries it; the signed-off block has no such element.  Each is a
    metal resistance: written through the kit's model (orla/metals.py
    element: Rparasitic, so it follows the analysis temperature and the
    Monte Carlo metal spread as the wiring it stands for does).  A zero
    estimate writes no element (the switch's source stays on VSS): a short
    is no resistor (orla/metals.py says why)."""
    from orla import metals
    lines, done = [], set()
    zero = {k for k in ESTIMATE_KEYS if est[k] == 0}
    for l in Path(sim).read_text().splitlines():
        tok = l.split()
        for key, dev in ESTIMATE_KEYS.items():
            if tok and tok[0].upper() == dev and len(tok) > 4 and tok[3].upper() == "VSS":
                if key not in zero:
                    tok[3] = f"nest_{key}"
                    l = " ".join(tok)
                done.add(key)
        if l.lower().startswith(".ends"):
            try:
                lines += [metals.element(f"Rest_{k}", f"nest_{k}", "VSS", float(f"{est[k]:.6g}"))
                          for k in ESTIMATE_KEYS if k not in zero]
            except metals.InputError as e:
                raise SimulationError(f"layout estimate {est}: {e}") from e
        lines.append(l)
    if done != set(ESTIMATE_KEYS):
        raise SimulationError(f"{sim}: no shunt switch source at VSS for {sorted(set(ESTIMATE_KEYS) - done)}")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def prepare(workdir, sz_att: dict | None = None, sch=None, estimate: dict | None | bool = True) -> dict:
    """xschem netlists, made once per bench run: the attenuator (written
    from `sz_att`, or the schematic `sch` as given, e.g. a planted fault)
    with the layout-resistance estimate (the committed one if True, none
    if False, or the dict given), and the LNA's committed schematic."""
    wd = Path(workdir).resolve()
    xs = wd / "xs"
    if sch is None:
        sch = schematic.write(sz_att, xs / "atten.sch")
    att = schematic.netlist(Path(sch), xs / "atten_sim.spice")
    if estimate is True:
        estimate = load_estimate()
    if estimate:
        att = with_estimate(att, xs / "atten_sim_est.spice", estimate)
    # the LNA's schematic view: its netlist plus the layout-capacitance
    # estimate its sizing was trimmed with (lna/layout_parasitics.json)
    lna = lna_netlist.with_estimate(lna_schematic.netlist(LNA_SCH, xs / "lna_sim.spice"),
                                    xs / "lna_sim_est.spice")
    return {"atten": att, "lna": lna, "pins": schematic.subckt_pins(att), "estimate": estimate or None}


def _controls(vdd: float, setting: int) -> dict:
    on6, on12 = SETTINGS[setting]
    return {"sw6_on": vdd * on6, "sw6_off": vdd * (1 - on6), "sw12_on": vdd * on12, "sw12_off": vdd * (1 - on12)}


def _atten_instance(pins: list[str], inn: str, out: str) -> str:
    nets = {"in": inn, "out": out, "vss": "0", "sw6_on": "sw6_on", "sw6_off": "sw6_off",
            "sw12_on": "sw12_on", "sw12_off": "sw12_off"}
    return f"XATT {' '.join(nets[p.lower()] for p in pins)} atten\n"


def level_errors(got: dict, setting: int, vdd: float = VDD_V) -> list[str]:
    """Control nets whose level after a register write of `setting` is not
    the setting's (0 or VDD) within the register_level_v gate
    (orla/gates.yaml): the extracted register (rx/bench.py) and the
    co-simulated one (atten/cosim_bench.py) alike."""
    g, want = spec_mod.gate("register_level_v"), _controls(vdd, setting)
    return [f"{n} = {got.get(n)} V, expected {want[n]} V ({g.text()})" for n in want
            if got.get(n) is None or not g.passes(got[n] - want[n])]


def _control_sources(vdd: float) -> str:
    c = _controls(vdd, 0)
    return "".join(f"V{n} {n} 0 dc {v}\n" for n, v in c.items())


def _settings_control(vdd, settings, noise=True, pre="") -> str:
    """Per setting: the control levels (`alter`), an op (every vector in
    op<k>.raw, for the operating-point check), sp in band."""
    out = [".control\n", pre]
    for k in settings:
        out += [f"alter v{n} dc = {v}\n" for n, v in _controls(vdd, k).items()]
        out.append(f"op\nwrite op{k}.raw\n")
        out.append(f"sp lin {N_F} {BAND_HZ[0]} {BAND_HZ[1]} {1 if noise else 0}\nwrite sp{k}.raw\n")
    out.append("quit\n.endc\n.end\n")
    return "".join(out)


def chain_deck(nl: dict, workdir, corner="tt", mc_seed=None, vdd=VDD_V, settings=tuple(SETTINGS),
               ports=True, controls=True, noise=True, temp_c=None) -> str:
    """Deck text of the chain (no .control unless ports: the sp sweep).
    controls=False leaves the switch-control nodes undriven (the co-simulated
    register drives them, atten/cosim_bench.py)."""
    sz_lna = json.loads(LNA_SIZES.read_text())
    h = lna_netlist.harness(sz_lna, workdir, corner, vdd=vdd, temp_c=temp_c, ports=False, mc=mc_seed is not None,
                            netlist=nl["lna"])
    if "XDUT rfin rfout " not in h:
        raise SimulationError("LNA harness changed: no 'XDUT rfin rfout' line to re-route")
    h = h.replace("XDUT rfin rfout ", "XDUT rfin lnaout ")
    h += f".include {nl['atten']}\n" + _atten_instance(nl["pins"], "lnaout", "rfout") + (_control_sources(vdd) if controls else "")
    if not ports:
        return h
    h += "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"
    pre = f"setseed {mc_seed}\nmc_source\n" if mc_seed is not None else ""
    return h + _settings_control(vdd, settings, noise, pre)


def atten_deck(nl: dict, corner="tt", vdd=VDD_V, settings=tuple(SETTINGS), mc_seed=None, noise=False,
               temp_c=None) -> str:
    """The attenuator alone between 50-ohm ports (sizing trims, S-parameters;
    noise for the check of the noise cascade)."""
    temp_c = cond_mod.temp_or_nominal(temp_c)
    h = (f"* attenuator alone, corner {corner}\n" + ngspice.models(corner, mismatch=mc_seed is not None, temp_c=temp_c) +
         f".include {nl['atten']}\n" + _atten_instance(nl["pins"], "rfin", "rfout") + _control_sources(vdd) +
         "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n")
    pre = f"setseed {mc_seed}\nmc_source\n" if mc_seed is not None else ""
    return h + _settings_control(vdd, settings, noise, pre)


def _read_settings(wd: Path, settings, noise: bool, temp_c=None) -> dict:
    out = {}
    temp_c = cond_mod.temp_or_nominal(temp_c)
    for k in settings:
        v = ngspice.load(wd / f"sp{k}.raw")
        r = {"f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v)}
        if noise:
            r["nf_db"] = lna_bench.nf_290(np.real(v["nf"]), temp_c)
        out[k] = r
    return out


def _mc(mc_seed) -> str:
    return "" if mc_seed is None else f", MC seed {mc_seed}"


def check_ops(wd: Path, settings, where: str, vdd=VDD_V, ref_ma=None) -> dict:
    """Operating-point sanity of every setting's op (orla/opcheck.py):
    every node within [0, VDD]; with ref_ma (a chain: the LNA's reference
    current, a number) I(VDD) + I(IBIAS) against it as well.  Without
    ref_ma (the attenuator alone: its only sources are the ports and the
    control levels, no supply current) the rails alone."""
    sup = lna_bench.SUPPLIES if ref_ma is not None else ()
    return {k: opcheck.check_raw(Path(wd) / f"op{k}.raw", (0.0, vdd), f"{where}, setting {k}", sup, ref_ma)
            for k in settings}


def lna_reference_ma() -> float:
    """The chain's reference supply current: the LNA's schematic view's
    design current (the chain holds the LNA's schematic view; the LNA's own
    benches hold its schematic view's op against the same figure at every
    condition, within the op_supply_ratio gate)."""
    return lna_bench.design_current_ma(json.loads(LNA_SIZES.read_text()))


def run_atten(nl: dict, workdir, corner="tt", settings=tuple(SETTINGS), mc_seed=None, noise=False) -> dict:
    """The attenuator alone at `corner`, the nominal temperature and supply."""
    wd = ngspice.run(atten_deck(nl, corner, settings=settings, mc_seed=mc_seed, noise=noise), workdir, "atten")
    # the attenuator alone draws no supply current (its only sources are the
    # ports and the control levels): the rails alone are checked
    check_ops(Path(wd), settings, f"attenuator alone {corner} {cond_mod.temp_or_nominal(None):g} C {VDD_V:g} V"
                                  f"{_mc(mc_seed)}")
    return _read_settings(Path(wd), settings, noise=noise)


def run_chain(nl: dict, workdir, corner="tt", mc_seed=None, settings=tuple(SETTINGS), noise=True, vdd=None,
              temp_c=None) -> dict:
    """The chain at a corner, supply and temperature (default: nominal)."""
    vdd = VDD_V if vdd is None else vdd
    t = cond_mod.temp_or_nominal(temp_c)
    wd = ngspice.run(chain_deck(nl, workdir, corner, mc_seed, vdd=vdd, settings=settings, noise=noise, temp_c=t),
                     workdir, "chain")
    check_ops(Path(wd), settings, f"chain (LNA schematic + attenuator) {corner} {t:g} C {vdd:g} V{_mc(mc_seed)}",
              vdd=vdd, ref_ma=lna_reference_ma())
    return _read_settings(Path(wd), settings, noise=noise, temp_c=t)


# ------------------------------------------------------------------ figures
def _ghz(fx: float) -> str:
    return f"{fx / 1e9:.4g} GHz"


def figures(per_setting: dict) -> dict:
    """Per setting: gain at band edges/centre, step vs setting 0 (band), step
    error (the signed error of largest magnitude over the band), S11/S22 max
    in band, NF max (if simulated).  Setting 0 (the reference of every step)
    missing, an unknown setting, an empty band, a band other than setting
    0's or a value that is not a finite number: an InputError naming the
    setting (and the frequency point)."""
    if 0 not in per_setting:
        raise InputError(f"figures: setting 0 missing (the reference of every step; settings given: "
                         f"{sorted(per_setting)})")
    if unknown := sorted(set(per_setting) - set(SETTINGS), key=str):
        raise InputError(f"figures: unknown settings {unknown} (known: {list(SETTINGS)})")
    ref = per_setting[0]
    f0 = np.asarray(ref["f_hz"], float)
    if f0.size == 0:
        raise InputError("figures: setting 0 has no frequency point")
    g0 = twoport.db20(ref["s"][:, 1, 0])
    out = {}
    for k, r in per_setting.items():
        f, s = np.asarray(r["f_hz"], float), r["s"]
        if f.shape != f0.shape or not np.array_equal(f, f0) or len(s) != f.size:
            raise InputError(f"figures: setting {k} is not on setting 0's {f0.size} frequency points")
        pts = [_ghz(fx) for fx in f]
        per_f = lambda x: dict(zip(pts, np.asarray(x, float).tolist()))
        g = twoport.db20(s[:, 1, 0])
        step = g0 - g
        err = step - NOMINAL_DB[k]
        at = lambda x, fx: float(np.interp(fx, f, x))
        fig = {"nominal_db": NOMINAL_DB[k],
               "gain_db": {key: at(g, fx) for key, fx in POINTS.items()},
               "step_db": {key: at(step, fx) for key, fx in POINTS.items()},
               "step_error_db": spec_mod.farthest(per_f(err), f"setting {k} step error"),
               "s11_max_db": spec_mod.greatest(per_f(twoport.db20(s[:, 0, 0])), f"setting {k} S11"),
               "s22_max_db": spec_mod.greatest(per_f(twoport.db20(s[:, 1, 1])), f"setting {k} S22")}
        for key in ("gain_db", "step_db"):
            spec_mod.finite_items(fig[key], f"setting {k} {key}")
        if "nf_db" in r:
            fig["nf_max_db"] = spec_mod.greatest(per_f(r["nf_db"]), f"setting {k} NF")
        out[k] = fig
    return out


def setting_figures(figs, k: int, where: str) -> dict:
    """Setting k's figures of one condition or sample (keys int, or str as
    JSON gives them back); an InputError naming the setting and where when
    they are absent."""
    f = figs.get(k, figs.get(str(k))) if isinstance(figs, dict) else None
    if not isinstance(f, dict):
        raise InputError(f"{where}: setting {k} missing")
    return f


def _name(c: dict) -> str:
    """A condition's or a Monte Carlo sample's name in a results dict."""
    return str(c.get("name") or f"mc{c.get('seed')}")


def _named(items: list) -> list:
    """[(unique name, item)]: a name that repeats gets its position (a
    second entry of one name must not hide the first)."""
    out, seen = [], set()
    for i, c in enumerate(items):
        n = _name(c)
        out.append((n if n not in seen else f"{n} (entry {i})", c))
        seen.add(n)
    return out


def step_errors(results: dict) -> dict:
    """Worst (signed, largest magnitude) step error per setting over every
    condition and Monte Carlo sample of a results dict from run().  No
    condition, a setting missing anywhere or a value that is not a finite
    number: an InputError naming the setting and the condition or sample."""
    if not results.get("conditions"):
        raise InputError("step errors: the results hold no condition")
    items = _named(results["conditions"] + mc_samples(results))
    return {k: spec_mod.farthest({n: setting_figures(c.get("figures"), k, n).get("step_error_db")
                                  for n, c in items}, f"step error of setting {k}") for k in SETTINGS}


# ------------------------------------------------------------------ spec
def load_spec(path=SPEC_PATH) -> dict:
    """atten/spec.yaml as {row: orla.spec.Limit} (the one checker)."""
    return spec_mod.load(path, required=REQUIRED_ROWS, block_fields=("conditions", "settings_db"))


REQUIRED_ROWS = ("step_error", "s11")
FIELD = {"step_error": "step_error_db", "s11": "s11_max_db"}     # spec row -> figure of a setting


def expected_conditions(results: dict) -> list[str]:
    """The condition names a results dict must hold, from the job it states
    ("mode"): main, ci, primary (orla/conditions.py for_job("chain", ...)),
    post-layout (the specification's corners, rx/bench.py); an InputError when the
    results state no known job."""
    mode = results.get("mode")
    if mode in cond_mod.JOBS:
        return [c["name"] for c in conditions(mode)]
    if mode == "post-layout":
        return cond_mod.named_spec_corners()
    raise InputError(f"results state no known job ('mode': {mode!r}; known: {', '.join(cond_mod.JOBS)}, "
                     "post-layout): the conditions they must hold are unknown")


def _sample_block(b, what: str) -> list[str]:
    """What a Monte Carlo block lacks: its count n (>= 1), its samples (n of
    them, seeds seed0 .. seed0 + n - 1, each once)."""
    if not isinstance(b, dict):
        return [f"{what}: no Monte Carlo block"]
    n, s0, samples = b.get("n"), b.get("seed0"), b.get("samples")
    if not isinstance(n, int) or isinstance(n, bool) or n < 1 or not isinstance(s0, int):
        return [f"{what}: sample count n = {n!r} and seed0 = {s0!r} (n >= 1 samples stated)"]
    if not isinstance(samples, list):
        return [f"{what}: no samples (n = {n})"]
    seeds = [x.get("seed") for x in samples if isinstance(x, dict)]
    out = []
    if len(samples) != n:
        out.append(f"{what}: {len(samples)} of n = {n} samples")
    if lost := [x for x in range(s0, s0 + n) if x not in seeds]:
        out.append(f"{what}: seeds {lost[:6]}{' ...' if len(lost) > 6 else ''} missing")
    if len(set(seeds)) != len(seeds):
        out.append(f"{what}: a seed appears twice")
    return out


def completeness(results: dict, mc: bool = True) -> list[str]:
    """Everything a results dict lacks (empty: complete): the job it states,
    every condition of that job (each once), every setting of
    atten/spec.yaml settings_db at every condition, and (mc) the Monte
    Carlo the job runs: at tt for main and ci, at every row's worst
    condition other than tt, each block with all its samples and every
    setting in each."""
    out = []
    conds = results.get("conditions")
    if not isinstance(conds, list) or not conds:
        out.append("conditions: none")
        conds = []
    try:
        want = expected_conditions(results)
    except InputError as e:
        out.append(str(e))
        want = []
    names = [_name(c) for c in conds if isinstance(c, dict)]
    out += [f"condition {n}" for n in want if n not in names]
    out += [f"condition {n} appears {names.count(n)} times" for n in dict.fromkeys(names) if names.count(n) > 1]
    items = [c for c in conds if isinstance(c, dict)]
    if mc:
        m, w = results.get("mc"), results.get("mc_worst") or {}
        if m is None and results.get("mode") in ("main", "ci"):
            out.append(f"Monte Carlo at tt (the {results.get('mode')} job runs it): none")
        if m is not None:
            out += _sample_block(m, "Monte Carlo at tt")
            worst = results.get("worst")
            if not isinstance(worst, dict):
                out.append("the worst condition of each row (where the Monte Carlo repeats): none")
            else:
                out += [f"Monte Carlo at {x} (worst for {', '.join(r for r, v in worst.items() if v == x)}): none"
                        for x in sorted(set(worst.values()) - {"tt"}) if x not in w]
        for x, b in w.items():
            out += _sample_block(b, f"Monte Carlo at {x}")
        items += [s for s in mc_samples(results) if isinstance(s, dict)]
    for c in items:
        for k in SETTINGS:
            try:
                setting_figures(c.get("figures"), k, _name(c))
            except InputError as e:
                out.append(str(e))
    return out


def _row_values(items: list, key: str) -> dict:
    """{"<condition or sample>, setting k": figure} of every setting present."""
    vals = {}
    for n, c in _named(items):
        figs = c.get("figures") if isinstance(c.get("figures"), dict) else {}
        for k in SETTINGS:
            f = figs.get(k, figs.get(str(k)))
            if isinstance(f, dict):
                vals[f"{n}, setting {k}"] = f.get(key)
    return vals


def check(results: dict, spec: dict | None = None) -> dict:
    """Pass/fail of every spec row over every condition, Monte Carlo sample
    and setting (orla.spec: the one checker).  A missing figure, setting,
    condition of the job, Monte Carlo block or sample (completeness()) is
    a failure of every row, named in its "missing"."""
    spec = spec or load_spec()
    lacking = completeness(results)
    items = [c for c in (results.get("conditions") or []) + mc_samples(results) if isinstance(c, dict)]
    rows = {}
    for name, lim in spec.items():
        r = spec_mod.evaluate_row(lim, _row_values(items, FIELD.get(name, name)), lacking)
        rows[name] = {"limit": lim.limit, "rule": r["rule"], "worst": r["worst"], "worst_at": r["worst_at"],
                      "missing": r["missing"], "margin": r["margin"], "pass": r["pass"]}
    return {"rows": rows, "missing": lacking, "pass": all(r["pass"] for r in rows.values())}


def worst_rows(results: dict, spec: dict | None = None) -> list:
    """Every spec row over the conditions alone (no Monte Carlo), worst_at
    = (condition name, "setting k"): the datasheet's worst-condition table.
    A condition of the job or a setting missing fails the row (named in
    its "missing")."""
    spec = spec or load_spec()
    lacking = completeness(results, mc=False)
    out = []
    for name, lim in spec.items():
        vals = {}
        for n, c in _named([c for c in results.get("conditions") or [] if isinstance(c, dict)]):
            figs = c.get("figures") if isinstance(c.get("figures"), dict) else {}
            for k in SETTINGS:
                if isinstance(f := figs.get(k, figs.get(str(k))), dict):
                    vals[(n, f"setting {k}")] = f.get(FIELD.get(name, name))
        out.append(spec_mod.evaluate_row(lim, vals, lacking))
    return out


def mc_yield(results: dict, spec: dict | None = None, samples: list | None = None) -> dict:
    """Yield and Cpk per row and setting over Monte Carlo samples (default:
    the tt samples of a results dict).  No sample, a setting or a figure
    missing in one, or a value that is not a finite number: an InputError
    naming the sample and setting."""
    spec = spec or load_spec()
    if samples is None:
        m = results.get("mc")
        if not isinstance(m, dict):
            raise InputError("Monte Carlo yield: the results hold no Monte Carlo at tt")
        samples = m.get("samples")
    if not samples:
        raise InputError("Monte Carlo yield: no samples")
    out = {}
    for name, lim in spec.items():
        for k in SETTINGS:
            v = {n: setting_figures(s.get("figures"), k, n).get(FIELD.get(name, name)) for n, s in _named(samples)}
            what = f"{name}, setting {k}"
            out[what] = spec_mod.mc_stats(lim, [x for _, x in spec_mod.finite_items(v, f"Monte Carlo {what}")])
    return out


# ------------------------------------------------------------------ runs
def _cond_result(cond: dict, per_setting, t0):
    return {**cond, "seconds": time.time() - t0,
            "figures": {k: v for k, v in figures(per_setting).items()},
            "band": {k: {"f_ghz": (r["f_hz"] / 1e9).tolist(),
                         "s21_db": twoport.db20(r["s"][:, 1, 0]).tolist(),
                         "s11_db": twoport.db20(r["s"][:, 0, 0]).tolist(),
                         "s22_db": twoport.db20(r["s"][:, 1, 1]).tolist(),
                         "nf_db": r["nf_db"].tolist()} for k, r in per_setting.items()}}


def worst_conditions(conds: list, spec: dict | None = None) -> dict:
    """{row: condition name where the row is worst (over every setting)}.
    No condition, a setting or figure missing, or a value that is not a
    finite number: an InputError naming it."""
    spec = spec or load_spec()
    if not conds:
        raise InputError("worst conditions: no condition")
    for n, c in _named(conds):
        for k in SETTINGS:
            setting_figures(c.get("figures"), k, n)
    out = {}
    for name, lim in spec.items():
        key = FIELD.get(name, name)
        vals = {(n, k): setting_figures(c["figures"], k, n).get(key) for n, c in _named(conds) for k in SETTINGS}
        spec_mod.finite_items({f"{n}, setting {k}": v for (n, k), v in vals.items()}, f"worst condition of {name}")
        vals = {n: vals[n] for n in cond_mod.in_space_order(vals)}      # ties: the same worst in CI and main
        out[name] = spec_mod.evaluate_row(lim, vals)["worst_at"][0]
    return out


def iip3_conditions(conds: list) -> list[str]:
    """Where the chain's IIP3 is measured: the specification's corners and where the
    setting-0 gain is highest (the largest swing at the LNA's output and at
    the switches; a condition's gain: its least over the band's points).
    No condition, setting 0 missing, or a gain that is not a finite number:
    an InputError naming the condition."""
    if not conds:
        raise InputError("IIP3 conditions: no condition")
    gains = {n: spec_mod.least(setting_figures(c.get("figures"), 0, n).get("gain_db"), f"{n} setting-0 gain")
             for n, c in _named(conds)}
    top = spec_mod.extreme(gains, "setting-0 gain over the conditions", "greatest")[0]
    names = [c["name"] for c in cond_mod.spec_corners() if c["name"] in gains]
    return names + ([top] if top not in names else [])


def run(out: Path = BUILD / "bench", sz_att: dict | None = None, sch=None, job: str = "ci", conds=None,
        n_mc: int | None = None, jobs: int | None = None, iip3: bool = False) -> dict:
    """Chain benches at the conditions of `job` (main, ci, primary; or the
    condition dicts `conds`), Monte Carlo at tt and at every row's worst
    condition (counts from orla/conditions.yaml; n_mc overrides the tt
    count), IIP3 per setting where iip3_conditions() says, in a thread pool
    of orla.env.jobs() ngspice processes."""
    out = Path(out)
    if sz_att is None and sch is None:
        sz_att = json.loads((Path(__file__).with_name("sizes.json")).read_text())
    nl = prepare(out, sz_att, sch)
    jobs = jobs or env.jobs()
    t0 = time.time()
    conds = conds or conditions(job)
    by_name = {c["name"]: c for c in conds}
    mc_job = "main" if job == "main" else "ci"
    seed0, n_tt = cond_mod.mc("chain", mc_job)
    n_tt = n_tt if n_mc is None else n_mc
    _, n_w = cond_mod.mc("chain", f"worst_{mc_job}")

    def condition(c):
        t = time.time()
        return _cond_result(c, run_chain(nl, out / "cond" / c["name"], c["corner"], vdd=c["vdd"], temp_c=c["temp_c"]), t)

    def sample(c, seed):
        t = time.time()
        r = _cond_result(c, run_chain(nl, out / "mc" / c["name"] / f"s{seed}", c["corner"], mc_seed=seed,
                                      vdd=c["vdd"], temp_c=c["temp_c"]), t)
        r["name"], r["condition"], r["seed"] = f"mc{seed}@{c['name']}", c["name"], seed
        return r

    with ThreadPoolExecutor(jobs) as ex:
        fc = [ex.submit(condition, c) for c in conds]
        tt = cond_mod.named("tt")
        fm = [ex.submit(sample, tt, s) for s in range(seed0, seed0 + n_tt)] if n_tt else []
        nc = ex.submit(noise_cascade_check, nl, out / "noise_cascade") if "tt" in by_name else None
        res_conds = [f.result() for f in fc]
        worst = worst_conditions(res_conds)
        at_w = sorted({w for w in worst.values() if w != "tt"})
        fw = {w: [ex.submit(sample, by_name[w], s) for s in range(seed0, seed0 + n_w)] for w in at_w} if n_tt else {}
        ip_at = iip3_conditions(res_conds) if iip3 else []
        ip = {(c, k): ex.submit(chain_iip3, nl, out / "ip3" / c / f"set{k}", k, by_name[c])
              for c in ip_at for k in SETTINGS}
        samples = [f.result() for f in fm]
        mc_worst = {w: {"n": n_w, "seed0": seed0, "condition": w,
                        "rows": sorted(r for r, x in worst.items() if x == w),
                        "samples": [f.result() for f in fs]} for w, fs in fw.items()}
        ip3 = {c: {k: ip[(c, k)].result() for k in SETTINGS} for c in ip_at} if iip3 else None
        nc = nc.result() if nc else None
    res = {"mode": job, "conditions": res_conds, "worst": worst,
           "mc": {"n": n_tt, "seed0": seed0, "condition": "tt", "samples": samples} if n_tt else None,
           "mc_worst": mc_worst, "iip3": ip3, "iip3_at": ip_at, "seconds": time.time() - t0}
    if nc:
        res["noise_cascade"] = noise_cascade_compare(nc, by_name_res(res_conds)["tt"])
    res["step_errors"] = step_errors(res)
    res["check"] = check(res)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(res, indent=1))
    return res


def by_name_res(conds: list) -> dict:
    return {c["name"]: c for c in conds}


def mc_samples(results: dict) -> list:
    """Every Monte Carlo sample of a results dict: at tt and at the worst conditions."""
    return (results.get("mc") or {}).get("samples", []) + \
        [s for b in (results.get("mc_worst") or {}).values() for s in b["samples"]]


# ------------------------------------------------------------------ noise cascade
# The whole block's post-layout NF is computed by cascading the extracted
# LNA's noise parameters with the extracted rest's S-parameters
# (orla/noise.py, rx/bench.py).  Here, on the schematic view, where ngspice
# can simulate the chain's NF directly, the same cascade must reproduce it.


def noise_cascade_check(nl: dict, workdir) -> dict:
    """tt: the LNA alone (its noise parameters, S) and the attenuator alone
    (S, and its simulated NF for the passive-noise check), as the schematic
    chain uses them."""
    wd = Path(workdir)
    sz = json.loads(LNA_SIZES.read_text())
    lna = lna_bench.sp(sz, wd / "lna", "tt", f_hz=BAND_HZ, n=N_F, netlist_file=nl["lna"], post_layout=False)
    att = run_atten(nl, wd / "atten", "tt", noise=True)
    return {"lna": lna, "atten": att}


def max_abs_diff(a, b, what: str) -> float:
    """max |a - b| over the band's points of two traces of one quantity; two
    traces of different length, an empty one or a point that is not a
    finite number: an InputError naming `what` (and the point)."""
    a, b = np.asarray(a, float).ravel(), np.asarray(b, float).ravel()
    if a.shape != b.shape:
        raise InputError(f"{what}: {a.size} against {b.size} points")
    return spec_mod.greatest(np.abs(a - b).tolist(), what)


def noise_cascade_compare(nc: dict, tt_cond: dict) -> dict:
    """Per setting: the cascaded chain NF against the chain NF ngspice
    simulated (tt_cond from run()), and the attenuator's Twiss noise
    (kT(1 - |S|^2) of a passive two-port) against its simulated NF.  A
    setting missing on either side: an InputError naming it."""
    from orla import noise
    lna, out = nc["lna"], {}
    if lost := [k for k in SETTINGS if k not in nc["atten"]]:
        raise InputError(f"noise cascade: the attenuator alone lacks settings {lost}")
    band = tt_cond.get("band") or {}
    for k in SETTINGS:
        a = nc["atten"][k]
        direct = band.get(k, band.get(str(k)))
        if not isinstance(direct, dict) or "nf_db" not in direct:
            raise InputError(f"noise cascade: the simulated chain at tt lacks setting {k}'s NF")
        nf = lna_bench.nf_290(noise.chain_nf_db(lna["s"], lna_bench.nf_at(lna["nfmin_db"], 27.0), lna["rn_ohm"],
                                                lna["sopt"], a["s"]), 27.0)
        direct = np.asarray(direct["nf_db"], float)
        twiss = lna_bench.nf_290(noise.passive_nf_db(a["s"]), 27.0)
        out[k] = {"nf_cascade_db": nf.tolist(), "nf_direct_db": direct.tolist(),
                  "max_abs_diff_db": max_abs_diff(nf, direct, f"setting {k}, cascaded vs simulated chain NF"),
                  "atten_nf_sim_db": a["nf_db"].tolist(), "atten_nf_twiss_db": twiss.tolist(),
                  "atten_max_abs_diff_db": max_abs_diff(twiss, a["nf_db"], f"setting {k}, Twiss vs simulated "
                                                                             "attenuator NF")}
    return {"settings": out, **noise_cascade_verdict(out)}


# the two terms of the noise-cascade verdict, per setting
CASCADE_TERMS = {"max_abs_diff_db": "cascaded vs simulated chain NF",
                 "atten_max_abs_diff_db": "Twiss vs simulated attenuator NF"}


def noise_cascade_verdict(per_setting: dict) -> dict:
    """The worst cascade-vs-simulated and Twiss-vs-simulated NF difference
    over the settings against the noise_cascade_db gate (orla/gates.yaml).
    A setting or a term missing, or a value that is not a finite number: an
    InputError naming the setting and the term."""
    g = spec_mod.gate("noise_cascade_db")
    vals = {}
    for k in SETTINGS:
        v = per_setting.get(k, per_setting.get(str(k)))
        if not isinstance(v, dict):
            raise InputError(f"noise cascade: setting {k} missing")
        vals.update({f"setting {k}, {t}": v.get(key) for key, t in CASCADE_TERMS.items()})
    at, worst = spec_mod.extreme(vals, "noise cascade", "greatest")
    return {"tol_db": g.limit, "worst_db": worst, "worst_at": at, "pass": g.passes(worst)}


# ------------------------------------------------------------------ IIP3
def chain_iip3(nl: dict, workdir, setting: int, cond=None, levels=(-50.0, -40.0)) -> dict:
    """Chain IIP3 at one setting and condition (default tt): the LNA's
    two-tone bench (5.20/5.30 GHz, coherent DFT, IM3 slope checked) with the
    attenuator after the LNA."""
    cond = cond or cond_mod.named("tt")
    corner, vdd, t = cond["corner"], cond["vdd"], cond["temp_c"]
    wd = Path(workdir)
    pts = []
    for p in levels:
        d = wd / f"pin{p:+.0f}"
        h = chain_deck(nl, d, corner, vdd=vdd, ports=False, temp_c=t)
        # control levels of this setting (replace the setting-0 values)
        lines = []
        for line in h.splitlines(keepends=True):
            name = line.split(" ", 1)[0].lower()[1:]
            if line[:1].upper() == "V" and name in _controls(vdd, setting):
                line = f"{line.rsplit('dc', 1)[0]}dc {_controls(vdd, setting)[name]}\n"
            lines.append(line)
        run_dir = ngspice.run(lna_bench.two_tone_deck("".join(lines), p), d, "twotone")
        opcheck.check_raw(run_dir / "op.raw", (0.0, vdd),
                          f"chain (LNA schematic + attenuator) {corner} {t:g} C {vdd:g} V, setting {setting}, "
                          f"two-tone {p:+g} dBm", lna_bench.SUPPLIES, lna_reference_ma())
        pts.append(lna_bench.two_tone_result(ngspice.load(run_dir / "tt.raw"), p))
    slope, fslope = lna_bench.two_tone_slopes(pts, f"chain IIP3 setting {setting} ({cond['name']})")
    return {"iip3_dbm": pts[0]["iip3_dbm"], "im3_slope": slope, "fund_slope": fslope}


# ------------------------------------------------------------------ report
def table(res: dict) -> str:
    """Per setting: steps at 5.25 GHz at the specification's corners, the worst
    (signed, largest magnitude) step error over the conditions and over the
    tt Monte Carlo, S11/S22 max over both, gain at tt, NF and IIP3 at the
    specification's corners.  A figure missing or not a finite number: an
    InputError naming it."""
    conds = {c["name"]: c for c in res["conditions"]}
    names = [n for n in cond_mod.named_spec_corners() if n in conds]
    if not names:
        raise InputError("table: none of the specification's corners in the results")
    samples = (res.get("mc") or {}).get("samples", [])
    head = (["setting", "nominal dB"] + [f"step {n}" for n in names] + ["worst err (corners)"] +
            (["worst err (MC)"] if samples else []) + ["S11 max", "S22 max", "gain tt 5.15/5.25/5.35"] +
            [f"NF {n}" for n in names] + ([f"IIP3 {n}" for n in names] if res.get("iip3") else []))
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for k in SETTINGS:
        fig = lambda c: setting_figures(c["figures"], k, _name(c))
        over = lambda items, key: {n: fig(c).get(key) for n, c in _named(items)}
        steps = [f"{fig(conds[n])['step_db']['5.25']:.2f}" for n in names]
        werr = spec_mod.farthest(over(res["conditions"], "step_error_db"), f"setting {k} step error")
        row = [str(k), f"{NOMINAL_DB[k]:.0f}"] + steps + [f"{werr:+.2f}"]
        if samples:
            row.append(f"{spec_mod.farthest(over(samples, 'step_error_db'), f'setting {k} step error (MC)'):+.2f}")
        allc = res["conditions"] + samples
        g = fig(conds["tt"])["gain_db"] if "tt" in conds else None
        row += [f"{spec_mod.greatest(over(allc, 's11_max_db'), f'setting {k} S11'):.1f}",
                f"{spec_mod.greatest(over(allc, 's22_max_db'), f'setting {k} S22'):.1f}",
                "/".join(f"{g[x]:.2f}" for x in POINTS) if g else "–"]
        row += [f"{fig(conds[n])['nf_max_db']:.2f}" for n in names]
        for n in (names if res.get("iip3") else ()):
            ip = res["iip3"][n].get(k, res["iip3"][n].get(str(k)))
            row.append(f"{ip['iip3_dbm']:.1f} ({ip['im3_slope']:.2f})")
        out.append("| " + " | ".join(row) + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(Path(__file__).with_name("sizes.json")))
    ap.add_argument("--sch", default=None, help="attenuator schematic to simulate (default: from the sizes)")
    ap.add_argument("--mc", type=int, default=20)
    ap.add_argument("--iip3", action="store_true", help="two-tone chain IIP3 per setting at every corner")
    ap.add_argument("--out", default=str(BUILD / "bench"))
    a = ap.parse_args(argv)
    try:
        sz = json.loads(Path(a.sizes).read_text())
        res = run(Path(a.out), sz, Path(a.sch).resolve() if a.sch else None, n_mc=a.mc, iip3=a.iip3)
    except (env.SetupError, SimulationError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(res))
    print(f"\nstep errors (worst per setting): {res['step_errors']}")
    for n, r in res["check"]["rows"].items():
        print(f"{n}: worst {r['worst']:.3f} at {r['worst_at']}, limit {r['limit']} -> {'PASS' if r['pass'] else 'FAIL'}")
    print(f"\nRESULT: {'PASS' if res['check']['pass'] else 'FAIL'}  ({res['seconds']:.1f} s)")
    return 0 if res["check"]["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
