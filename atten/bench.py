"""Benches of the stepped attenuator: alone between 50-ohm ports, and the
receive chain LNA + attenuator (the issue-5 figures).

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
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions as cond_mod
from orla import env, ngspice, opcheck, twoport
from orla import spec as spec_mod
from orla.ngspice import SimulationError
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
    view carries it; the signed-off block has no such element."""
    lines, done = [], set()
    for l in Path(sim).read_text().splitlines():
        tok = l.split()
        for key, dev in ESTIMATE_KEYS.items():
            if tok and tok[0].upper() == dev and len(tok) > 4 and tok[3].upper() == "VSS":
                tok[3] = f"nest_{key}"
                l = " ".join(tok)
                done.add(key)
        if l.lower().startswith(".ends"):
            lines += [f"Rest_{k} nest_{k} VSS {est[k]:.6g}" for k in ESTIMATE_KEYS]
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
    current) I(VDD) + I(IBIAS) against it as well."""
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
def figures(per_setting: dict) -> dict:
    """Per setting: gain at band edges/centre, step vs setting 0 (band), step
    error (worst over band), S11/S22 max in band, NF max (if simulated)."""
    ref = per_setting[0]
    g0 = twoport.db20(ref["s"][:, 1, 0])
    out = {}
    for k, r in per_setting.items():
        f, s = r["f_hz"], r["s"]
        g = twoport.db20(s[:, 1, 0])
        step = g0 - g
        err = step - NOMINAL_DB[k]
        at = lambda x, fx: float(np.interp(fx, f, x))
        fig = {"nominal_db": NOMINAL_DB[k],
               "gain_db": {key: at(g, fx) for key, fx in POINTS.items()},
               "step_db": {key: at(step, fx) for key, fx in POINTS.items()},
               "step_error_db": float(err[np.argmax(abs(err))]),
               "s11_max_db": float(twoport.db20(s[:, 0, 0]).max()),
               "s22_max_db": float(twoport.db20(s[:, 1, 1]).max())}
        if "nf_db" in r:
            fig["nf_max_db"] = float(np.max(r["nf_db"]))
        for key, val in fig.items():
            vals = val.values() if isinstance(val, dict) else [val]
            if not all(math.isfinite(x) for x in vals):
                raise SimulationError(f"setting {k}: {key} is not a number")
        out[k] = fig
    return out


def step_errors(results: dict) -> dict:
    """Worst (signed, largest magnitude) step error per setting over every
    condition and Monte Carlo sample of a results dict from run()."""
    out = {}
    for c in results["conditions"] + mc_samples(results):
        for k, fig in c["figures"].items():
            e = fig["step_error_db"]
            if abs(e) > abs(out.get(int(k), 0.0)):
                out[int(k)] = e
            out.setdefault(int(k), e)
    return dict(sorted(out.items()))


# ------------------------------------------------------------------ spec
def load_spec(path=SPEC_PATH) -> dict:
    """atten/spec.yaml as {row: orla.spec.Limit} (the one checker)."""
    return spec_mod.load(path, required=REQUIRED_ROWS, block_fields=("conditions", "settings_db"))


REQUIRED_ROWS = ("step_error", "s11")
FIELD = {"step_error": "step_error_db", "s11": "s11_max_db"}     # spec row -> figure of a setting


def check(results: dict, spec: dict | None = None) -> dict:
    """Pass/fail of every spec row over every condition, Monte Carlo sample
    and setting (orla.spec: the one checker).  A missing figure is a failure."""
    spec = spec or load_spec()
    rows = {}
    for name, lim in spec.items():
        key = FIELD.get(name, name)
        vals = {}
        for c in results["conditions"] + mc_samples(results):
            cname = c.get("name", f"mc{c.get('seed')}")
            for k, fig in c["figures"].items():
                vals[f"{cname}, setting {k}"] = fig.get(key)
        r = spec_mod.evaluate_row(lim, vals)
        rows[name] = {"limit": lim.limit, "rule": r["rule"], "worst": r["worst"], "worst_at": r["worst_at"],
                      "missing": r["missing"], "margin": r["margin"], "pass": r["pass"]}
    return {"rows": rows, "pass": all(r["pass"] for r in rows.values())}


def worst_rows(results: dict, spec: dict | None = None) -> list:
    """Every spec row over the conditions alone (no Monte Carlo), worst_at
    = (condition name, "setting k"): the datasheet's worst-condition table."""
    spec = spec or load_spec()
    out = []
    for name, lim in spec.items():
        vals = {(c["name"], f"setting {k}"): fig.get(FIELD.get(name, name))
                for c in results["conditions"] for k, fig in c["figures"].items()}
        out.append(spec_mod.evaluate_row(lim, vals))
    return out


def mc_yield(results: dict, spec: dict | None = None, samples: list | None = None) -> dict:
    """Yield and Cpk per row and setting over Monte Carlo samples (default:
    the tt samples of a results dict)."""
    spec = spec or load_spec()
    samples = (results.get("mc") or {}).get("samples", []) if samples is None else samples
    out = {}
    for name, lim in spec.items():
        for k in SETTINGS:
            v = [s["figures"].get(k, s["figures"].get(str(k)))[FIELD.get(name, name)] for s in samples]
            if v:
                out[f"{name}, setting {k}"] = spec_mod.mc_stats(lim, v)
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
    """{row: condition name where the row is worst (over every setting)}."""
    spec = spec or load_spec()
    out = {}
    for name, lim in spec.items():
        vals = {(c["name"], k): fig.get(FIELD.get(name, name)) for c in conds for k, fig in c["figures"].items()}
        vals = {n: vals[n] for n in cond_mod.in_space_order(vals)}      # ties: the same worst in CI and main
        out[name] = spec_mod.evaluate_row(lim, vals)["worst_at"][0]
    return out


def iip3_conditions(conds: list) -> list[str]:
    """Where the chain's IIP3 is measured: the brief's corners and where the
    setting-0 gain is highest (the largest swing at the LNA's output and at
    the switches)."""
    names = [c["name"] for c in cond_mod.brief() if c["name"] in {x["name"] for x in conds}]
    g = lambda c: min(c["figures"][0]["gain_db"].values())
    top = max(conds, key=g)["name"]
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


def noise_cascade_compare(nc: dict, tt_cond: dict) -> dict:
    """Per setting: the cascaded chain NF against the chain NF ngspice
    simulated (tt_cond from run()), and the attenuator's Twiss noise
    (kT(1 - |S|^2) of a passive two-port) against its simulated NF."""
    from orla import noise
    lna, out = nc["lna"], {}
    for k, a in nc["atten"].items():
        nf = lna_bench.nf_290(noise.chain_nf_db(lna["s"], lna_bench.nf_at(lna["nfmin_db"], 27.0), lna["rn_ohm"],
                                                lna["sopt"], a["s"]), 27.0)
        direct = np.asarray(tt_cond["band"][k]["nf_db"])
        twiss = lna_bench.nf_290(noise.passive_nf_db(a["s"]), 27.0)
        out[k] = {"nf_cascade_db": nf.tolist(), "nf_direct_db": direct.tolist(),
                  "max_abs_diff_db": float(np.max(abs(nf - direct))),
                  "atten_nf_sim_db": a["nf_db"].tolist(), "atten_nf_twiss_db": twiss.tolist(),
                  "atten_max_abs_diff_db": float(np.max(abs(twiss - a["nf_db"])))}
    return {"settings": out, **noise_cascade_verdict(out)}


def noise_cascade_verdict(per_setting: dict) -> dict:
    """The worst cascade-vs-simulated and Twiss-vs-simulated NF difference
    over the settings against the noise_cascade_db gate (orla/gates.yaml)."""
    g = spec_mod.gate("noise_cascade_db")
    worst = max(max(v["max_abs_diff_db"], v["atten_max_abs_diff_db"]) for v in per_setting.values())
    return {"tol_db": g.limit, "worst_db": worst, "pass": g.passes(worst)}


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
    conds = {c["name"]: c for c in res["conditions"]}
    names = [n for n in cond_mod.named_brief() if n in conds]
    samples = (res.get("mc") or {}).get("samples", [])
    head = (["setting", "nominal dB"] + [f"step {n}" for n in names] + ["worst err (corners)"] +
            (["worst err (MC)"] if samples else []) + ["S11 max", "S22 max", "gain tt 5.15/5.25/5.35"] +
            [f"NF {n}" for n in names] + ([f"IIP3 {n}" for n in names] if res.get("iip3") else []))
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for k in SETTINGS:
        k_ = k if k in conds[names[0]]["figures"] else str(k)
        fig = lambda c: c["figures"][k_]
        steps = [f"{fig(conds[n])['step_db']['5.25']:.2f}" for n in names]
        werr = max((fig(c)["step_error_db"] for c in res["conditions"]), key=abs)
        row = [str(k), f"{NOMINAL_DB[k]:.0f}"] + steps + [f"{werr:+.2f}"]
        if samples:
            row.append(f"{max((fig(s)['step_error_db'] for s in samples), key=abs):+.2f}")
        allc = res["conditions"] + samples
        g = fig(conds["tt"])["gain_db"] if "tt" in conds else None
        row += [f"{max(fig(c)['s11_max_db'] for c in allc):.1f}", f"{max(fig(c)['s22_max_db'] for c in allc):.1f}",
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
