"""The one conditions file (orla/conditions.yaml): band, supply, temperatures,
process corners and how they cross, Monte Carlo seeds and counts, the
extraction stack, the serial interface's timing.  Every bench, trim and flow
reads these values from here.

A condition is a dict {name, corner, mos, cap, res, temp_c, vdd}; `corner`
is the model key orla.ngspice.models() takes: a named corner (tt, ff, ...)
or mos_cap_res (ff_bcs_wcs).  A malformed file is a SetupError that names
the file and the field, and nothing is run."""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

import yaml

from .env import THREADS_PER_RUN, SetupError

PATH = Path(__file__).with_name("conditions.yaml")
_CACHE: dict = {}


def load(path=PATH) -> dict:
    """The conditions file, checked (cached per path)."""
    path = Path(path)
    key = str(path.resolve())
    if key not in _CACHE:
        _CACHE[key] = _check(path)
    return _CACHE[key]


def _bad(path, what):
    raise SetupError(f"conditions {path}: {what}")


def _num_list(path, doc, key, n=None):
    v = doc.get(key)
    if not isinstance(v, list) or not v or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in v):
        _bad(path, f"'{key}' must be a list of numbers, not {v!r}")
    if n is not None and len(v) != n:
        _bad(path, f"'{key}' must hold {n} numbers, not {len(v)}")
    return [float(x) for x in v]


def _check(path: Path) -> dict:
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SetupError(f"conditions {path}: cannot read ({e})") from e
    if not isinstance(doc, dict):
        _bad(path, "not a mapping")
    band = _num_list(path, doc, "band_ghz", 2)
    if not 0 < band[0] < band[1]:
        _bad(path, f"band_ghz {band} is not an increasing pair of positive frequencies")
    f0 = doc.get("f0_ghz")
    if not isinstance(f0, (int, float)) or not band[0] <= f0 <= band[1]:
        _bad(path, f"f0_ghz {f0!r} is not inside band_ghz {band}")
    sup = doc.get("supply")
    if not isinstance(sup, dict) or not isinstance(sup.get("nominal_v"), (int, float)) \
            or not isinstance(sup.get("tolerance"), (int, float)) or not 0 <= sup["tolerance"] < 0.5 \
            or sup["nominal_v"] <= 0:
        _bad(path, f"supply must hold nominal_v > 0 and 0 <= tolerance < 0.5, not {sup!r}")
    temps = _num_list(path, doc, "temperatures_c")
    if doc.get("nominal_temperature_c") not in temps:
        _bad(path, f"nominal_temperature_c {doc.get('nominal_temperature_c')!r} is not one of {temps}")
    for key, allowed in (("mos_corners", ("tt", "ff", "ss", "sf", "fs")), ("cap_corners", ("typ", "bcs", "wcs")),
                         ("res_corners", ("typ", "bcs", "wcs"))):
        v = doc.get(key)
        if not isinstance(v, list) or not v or any(x not in allowed for x in v) or len(set(v)) != len(v):
            _bad(path, f"'{key}' must be distinct kit sections of {allowed}, not {v!r}")
    cr = doc.get("crossing")
    if not isinstance(cr, dict) or cr.get("rule") != "full" or not str(cr.get("reason", "")).strip():
        _bad(path, "crossing must state rule: full and its reason (a narrower rule needs a measured argument "
                   "and code that reads it)")
    named = doc.get("named_corners")
    if not isinstance(named, dict) or not named:
        _bad(path, "named_corners is missing")
    for n, c in named.items():
        if not isinstance(c, dict) or c.get("mos") not in doc["mos_corners"] or c.get("cap") not in doc["cap_corners"] \
                or c.get("res") not in doc["res_corners"]:
            _bad(path, f"named corner {n!r} must name a mos, cap and res corner of the lists, not {c!r}")
    if any(b not in named for b in doc.get("spec_corners") or [None]):
        _bad(path, f"spec_corners {doc.get('spec_corners')!r} must be named corners")
    mc = doc.get("monte_carlo")
    if not isinstance(mc, dict) or not isinstance(mc.get("seed0"), int):
        _bad(path, "monte_carlo.seed0 must be an integer")
    for blk in ("lna", "chain"):
        b = mc.get(blk)
        if not isinstance(b, dict) or not b or not all(isinstance(v, int) and v >= 0 for v in b.values()):
            _bad(path, f"monte_carlo.{blk} must map jobs to sample counts, not {b!r}")
        for job in ("", "worst_", "signoff_"):
            if f"{job}ci" in b and b[f"{job}ci"] > b.get(f"{job}main", -1):
                _bad(path, f"monte_carlo.{blk}: {job}ci exceeds {job}main (CI repeats the main job's first samples)")
    ci = doc.get("ci_conditions")
    if not isinstance(ci, dict):
        _bad(path, "ci_conditions must map blocks to condition names")
    for blk, names in ci.items():
        for n in names or []:
            try:
                parse_name(n, doc)
            except SetupError as e:
                _bad(path, f"ci_conditions.{blk}: {e}")
    ex = doc.get("extraction")
    if not isinstance(ex, dict) or ex.get("stack") != "typical" or not isinstance(ex.get("omits"), list) \
            or not isinstance(ex.get("threads"), int) or isinstance(ex.get("threads"), bool):
        _bad(path, "extraction must state the stack (the kit ships 'typical' only), threads and what it omits")
    if not 1 <= ex["threads"] <= THREADS_PER_RUN:
        _bad(path, f"extraction.threads {ex['threads']} must be 1 to {THREADS_PER_RUN}: a kpex run holds "
                   "one machine slot (orla/env.py threads)")
    from .pex import VIEW_RUNS           # the views kpex gives (here: orla.pex imports orla.signoff, which imports this)
    if ex.get("rest_mode") not in VIEW_RUNS:
        _bad(path, f"extraction.rest_mode must be one of {tuple(VIEW_RUNS)}, not {ex.get('rest_mode')!r}")
    from .signoff import KPEX_RUNNERS
    if ex.get("runner") not in KPEX_RUNNERS:
        _bad(path, f"extraction.runner must be one of {KPEX_RUNNERS}, not {ex.get('runner')!r}")
    lm = ex.get("lna_mode")
    if not isinstance(lm, dict) or not {"ci", "main"} <= set(lm):
        _bad(path, f"extraction.lna_mode must map the jobs ci and main to modes, not {lm!r}")
    for job, modes in lm.items():
        modes = modes if isinstance(modes, list) else [modes]
        if not modes or any(m not in VIEW_RUNS for m in modes) or len(set(modes)) != len(modes):
            _bad(path, f"extraction.lna_mode.{job} must be distinct modes of {tuple(VIEW_RUNS)}, not {lm[job]!r}")
    ref = ex.get("reference")
    if not isinstance(ref, dict) or ref.get("runner") not in KPEX_RUNNERS or ref.get("runner") == ex["runner"] \
            or ref.get("job") != "main":
        _bad(path, "extraction.reference must name job main and a runner other than extraction.runner, "
                   f"not {ref!r}")
    # the reference extraction repeats every kpex run of each view the main
    # job signs off: the LNA's (the first of its main-job modes), the rest's
    lna_main = lm["main"] if isinstance(lm["main"], list) else [lm["main"]]
    want = {"lna": list(VIEW_RUNS[lna_main[0]]), "rest": list(VIEW_RUNS[ex["rest_mode"]])}
    if ref.get("runs") != want:
        _bad(path, f"extraction.reference.runs must name every kpex run of the signed-off views, {want} "
                   f"(extraction.lna_mode.main, extraction.rest_mode), not {ref.get('runs')!r}")
    _reduction(path, ex.get("reduction"), "extraction.reduction", tau_ps_ok=lambda t: 0 < t < 10,
               tau_text="0 < tau_ps < 10")
    _reduction(path, ex.get("rest_reduction"), "extraction.rest_reduction", tau_ps_ok=lambda t: t == 0,
               tau_text="tau_ps 0: the exact elimination; nothing holds the rest's reduced view against its "
                        "unreduced one")
    rc = ex.get("reduction_check")
    if not isinstance(rc, dict) or set(rc) != {"main", "ci", "mc"}:
        _bad(path, f"extraction.reduction_check must hold main, ci and mc, not {rc!r}")
    for job in ("main", "ci"):
        if not isinstance(rc[job], list) or not rc[job] or len(set(map(str, rc[job]))) != len(rc[job]):
            _bad(path, f"extraction.reduction_check.{job} must list distinct condition names, not {rc[job]!r}")
        for n in rc[job]:
            try:
                parse_name(n, doc)
            except SetupError as e:
                _bad(path, f"extraction.reduction_check.{job}: {e}")
    need = ["tt"] + [c["name"] for c in mos_extremes(doc)]
    if [n for n in need if n not in rc["main"]]:
        _bad(path, f"extraction.reduction_check.main must hold tt and both MOS extremes {need}, "
                   f"not {rc['main']!r}")
    corners = [str(n) for n in doc.get("spec_corners") or []]
    if [n for n in corners if n not in rc["ci"]] or not set(rc["ci"]) <= set(rc["main"]):
        _bad(path, f"extraction.reduction_check.ci must hold every corner of the specification {corners} (CI's post-layout "
                   f"benches run there) and be part of main, not {rc['ci']!r}")
    m = rc["mc"]
    n_ci = mc.get("lna", {}).get("signoff_ci")
    if not isinstance(m, dict) or set(m) != {"condition", "samples"} or isinstance(m.get("samples"), bool) \
            or not isinstance(m.get("samples"), int) or not 1 <= m["samples"] <= (n_ci or 0):
        _bad(path, "extraction.reduction_check.mc must give a condition and samples (1 to the sign-off's CI "
                   f"Monte Carlo count, monte_carlo.lna.signoff_ci {n_ci!r}), not {m!r}")
    try:
        parse_name(m["condition"], doc)
    except SetupError as e:
        _bad(path, f"extraction.reduction_check.mc: {e}")
    si = doc.get("serial_interface")
    need = ("clock_period_ns", "edge_ns", "data_setup_ns", "data_hold_ns", "settle_cycles", "reset_cycles")
    if not isinstance(si, dict) or any(not isinstance(si.get(k), (int, float)) for k in need):
        _bad(path, f"serial_interface must hold {need}")
    if si["data_setup_ns"] + si["data_hold_ns"] > si["clock_period_ns"] + 1e-12 or si["edge_ns"] <= 0:
        _bad(path, "serial_interface: setup + hold exceed the clock period, or the edge is not positive")
    environment(doc)
    return doc


def _reduction(path, rd, where, tau_ps_ok, tau_text):
    """A TICER reduction's parameters (method ticer, tau_ps, max_degree):
    refused naming `where` unless tau_ps_ok(tau_ps) and max_degree is an
    integer >= 1."""
    num = lambda x: isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
    if not isinstance(rd, dict) or set(rd) != {"method", "tau_ps", "max_degree"} or rd["method"] != "ticer" \
            or not num(rd["tau_ps"]) or not tau_ps_ok(rd["tau_ps"]) \
            or isinstance(rd["max_degree"], bool) or not isinstance(rd["max_degree"], int) or rd["max_degree"] < 1:
        _bad(path, f"{where} must state method: ticer, tau_ps ({tau_text}) and max_degree (an integer >= 1), "
                   f"not {rd!r}")


# ---------------------------------------------------------------- values
def band_hz(doc=None) -> tuple[float, float]:
    d = doc or load()
    return (d["band_ghz"][0] * 1e9, d["band_ghz"][1] * 1e9)


def f0_hz(doc=None) -> float:
    return (doc or load())["f0_ghz"] * 1e9


def band_points(block: str, doc=None) -> int:
    return int((doc or load())["band_points"][block])


def vdd_nominal(doc=None) -> float:
    return float((doc or load())["supply"]["nominal_v"])


def supplies(doc=None) -> list[float]:
    """Low, nominal, high supply (V), rounded to 10 mV."""
    s = (doc or load())["supply"]
    v, t = s["nominal_v"], s["tolerance"]
    return [round(v * (1 - t), 2), round(v, 2), round(v * (1 + t), 2)]


def temperatures(doc=None) -> list[float]:
    return [float(t) for t in (doc or load())["temperatures_c"]]


def temp_nominal(doc=None) -> float:
    return float((doc or load())["nominal_temperature_c"])


def temp_or_nominal(temp_c, doc=None) -> float:
    """A bench's temperature: temp_c, or the nominal one when None."""
    return temp_nominal(doc) if temp_c is None else float(temp_c)


def serial(doc=None) -> dict:
    return dict((doc or load())["serial_interface"])


def environment(doc=None) -> dict:
    """The chip environment the blocks are specified in (environment: the
    supply's bondwire and pad, the common ground inductance, the bias pad,
    the RF ports' impedance and the stability sweep), checked: every range
    sorted, starting at 0 (the ideal point) and holding its nominal point;
    values non-negative and finite."""
    d = doc or load()
    e = d.get("environment")
    where = "environment"

    def num(x, what, positive=False):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x < 0 \
                or (positive and x == 0):
            raise SetupError(f"conditions: {where}.{what} must be a {'positive' if positive else 'non-negative'} "
                             f"number, not {x!r}")
        return float(x)
    if not isinstance(e, dict):
        raise SetupError("conditions: environment (supply, ground, bias, rf_port_ohm, stability_sweep) is missing")
    out = {}
    for part, rng, keys in (("supply", "bondwire_nh", ("r_ohm_per_nh", "pad_ff")), ("ground", "common_nh", ())):
        s = e.get(part)
        if not isinstance(s, dict):
            raise SetupError(f"conditions: {where}.{part} is missing")
        vals = s.get(rng)
        if not isinstance(vals, list) or len(vals) < 2:
            raise SetupError(f"conditions: {where}.{part}.{rng} must list at least two values")
        vals = [num(v, f"{part}.{rng}") for v in vals]
        if vals != sorted(set(vals)) or vals[0] != 0.0:
            raise SetupError(f"conditions: {where}.{part}.{rng} must rise from 0 (the ideal point), not {vals}")
        nom = num(s.get("nominal_nh"), f"{part}.nominal_nh")
        if nom not in vals:
            raise SetupError(f"conditions: {where}.{part}.nominal_nh {nom} is not one of {rng} {vals}")
        out[part] = {rng: vals, "nominal_nh": nom, **{k: num(s.get(k), f"{part}.{k}") for k in keys}}
    b = e.get("bias")
    if not isinstance(b, dict):
        raise SetupError(f"conditions: {where}.bias is missing")
    out["bias"] = {"pad_ff": num(b.get("pad_ff"), "bias.pad_ff")}
    out["rf_port_ohm"] = num(e.get("rf_port_ohm"), "rf_port_ohm", positive=True)
    pe = e.get("pads_esd_estimate")
    if not isinstance(pe, dict) or set(pe) != {"pad_ff", "esd_ff"} \
            or any(not isinstance(v, list) or len(v) != 2 for v in pe.values()):
        raise SetupError(f"conditions: {where}.pads_esd_estimate must give pad_ff and esd_ff as [low, high]")
    out["pads_esd_estimate"] = {k: [num(x, f"pads_esd_estimate.{k}") for x in v] for k, v in pe.items()}
    sw = e.get("stability_sweep")
    if not isinstance(sw, dict):
        raise SetupError(f"conditions: {where}.stability_sweep is missing")
    out["stability_sweep"] = {k: num(sw.get(k), f"stability_sweep.{k}", positive=True)
                              for k in ("f_min_ghz", "f_max_ghz", "points_per_decade")}
    if out["stability_sweep"]["f_min_ghz"] >= out["stability_sweep"]["f_max_ghz"]:
        raise SetupError(f"conditions: {where}.stability_sweep: f_min_ghz is not below f_max_ghz")
    return out


def pads_esd_text(doc=None) -> str:
    """What the later pads and ESD will add (environment.pads_esd_estimate), in words."""
    pe = environment(doc)["pads_esd_estimate"]
    return (f"about {pe['pad_ff'][0]:g}-{pe['pad_ff'][1]:g} fF of pad and {pe['esd_ff'][0]:g}-{pe['esd_ff'][1]:g} fF "
            "of diode capacitance at RFIN and RFOUT (an estimate, in no bench)")


def environment_point(supply_nh: float, ground_nh: float, doc=None) -> dict:
    """One point of the environment: {"supply_nh", "r_supply_ohm",
    "pad_ff", "ground_nh", "bias_pad_ff", "name"}."""
    e = environment(doc)
    return {"supply_nh": float(supply_nh), "r_supply_ohm": e["supply"]["r_ohm_per_nh"] * float(supply_nh),
            "pad_ff": e["supply"]["pad_ff"], "ground_nh": float(ground_nh), "bias_pad_ff": e["bias"]["pad_ff"],
            "name": f"vdd{supply_nh:g}nH_gnd{ground_nh:g}nH"}


def environment_nominal(doc=None) -> dict:
    e = environment(doc)
    return environment_point(e["supply"]["nominal_nh"], e["ground"]["nominal_nh"], doc)


def environment_conditions(doc=None) -> list[dict]:
    """Where the environment's stability is measured: the nominal condition,
    then every MOS corner (with its named corner's cap and res corners) at
    the extremes of temperature and supply."""
    d = doc or load()
    t, v = temperatures(d), supplies(d)
    out = [named("tt", d)]
    for mos in d["mos_corners"]:
        nc = next(c for c in d["named_corners"].values() if c["mos"] == mos)
        out += [condition(mos, nc["cap"], nc["res"], tc, vv, d) for tc in (min(t), max(t)) for vv in (v[0], v[-1])]
    return out


def pex_runner(doc=None) -> str:
    """How every kpex run is started (extraction.runner: orla/signoff.py KPEX_RUNNERS)."""
    return str((doc or load())["extraction"]["runner"])


def pex_reference(doc=None) -> dict:
    """The main job's reference extraction (extraction.reference): {"job",
    "runner", "runs": {block: [kpex --mode, ...]}}: each block's signed-off
    view extracted once more by that runner (lna: the LNA core's, rest:
    rx_in's rest), whose netlists must be the same, run for run."""
    r = (doc or load())["extraction"]["reference"]
    return {"job": r["job"], "runner": r["runner"], "runs": {k: list(v) for k, v in r["runs"].items()}}


def pex_threads(doc=None) -> int:
    """Threads of one kpex run (extraction.threads)."""
    return int((doc or load())["extraction"]["threads"])


def pex_reduction(doc=None) -> dict:
    """The TICER reduction of every post-layout view (extraction.reduction,
    orla/reduce.py): {"tau_s", "max_degree"}."""
    r = (doc or load())["extraction"]["reduction"]
    return {"tau_s": float(r["tau_ps"]) * 1e-12, "max_degree": int(r["max_degree"])}


def rest_reduction(doc=None) -> dict:
    """The reduction of rx_in's rest (extraction.rest_reduction, orla/reduce.py):
    {"tau_s", "max_degree"}."""
    r = (doc or load())["extraction"]["rest_reduction"]
    return {"tau_s": float(r["tau_ps"]) * 1e-12, "max_degree": int(r["max_degree"])}


def reduction_check(job: str, doc=None) -> dict:
    """Where a job holds the LNA's reduced view against its unreduced one
    (extraction.reduction_check): {"conditions": [condition, ...],
    "mc": {"condition": condition, "seeds": [the sign-off's first seeds]}}."""
    d = doc or load()
    rc = d["extraction"]["reduction_check"]
    if job not in ("main", "ci"):
        raise SetupError(f"reduction_check: job {job!r} is not main or ci")
    seed0 = int(d["monte_carlo"]["seed0"])
    return {"conditions": [parse_name(n, d) for n in rc[job]],
            "mc": {"condition": parse_name(rc["mc"]["condition"], d),
                   "seeds": list(range(seed0, seed0 + int(rc["mc"]["samples"])))}}


def mos_extremes(doc=None) -> list[dict]:
    """The two ends of the condition space the sign-off's MOS corners reach:
    the slow one (the named corner ss's MOS, cap and res corners at the
    hottest temperature and the lowest supply: least gain and headroom) and
    the fast one (ff's at the coldest temperature and the highest supply)."""
    d = doc or load()
    t, v = temperatures(d), supplies(d)
    out = []
    for name, temp, vdd in (("ss", max(t), v[0]), ("ff", min(t), v[-1])):
        c = d["named_corners"].get(name)
        if c is None:
            raise SetupError(f"conditions: no named corner {name!r} (the MOS extremes are ss's and ff's)")
        out.append(condition(c["mos"], c["cap"], c["res"], temp, vdd, d))
    return out


def pex_modes(block: str, job: str, doc=None) -> list[str]:
    """A block's extraction modes for a job (extraction.<block>_mode.<job>):
    the first is the view its post-layout benches run on, any other is
    extracted too and compared with it."""
    v = (doc or load())["extraction"][f"{block}_mode"][job]
    return list(v) if isinstance(v, list) else [v]


def mc(block: str, job: str, doc=None) -> tuple[int, int]:
    """(seed0, n) of a block's Monte Carlo for a job (main, ci, worst_main, ...)."""
    d = doc or load()
    return int(d["monte_carlo"]["seed0"]), int(d["monte_carlo"][block][job])


def seeds(block: str, job: str, doc=None) -> list[int]:
    s0, n = mc(block, job, doc)
    return list(range(s0, s0 + n))


# ---------------------------------------------------------------- corners and conditions
def corner_sections(corner: str, doc=None) -> tuple[str, str, str]:
    """Kit sections (mos_x, cap_x, res_x) of a corner key: a named corner or
    mos_cap_res."""
    d = doc or load()
    if corner in d["named_corners"]:
        c = d["named_corners"][corner]
        return f"mos_{c['mos']}", f"cap_{c['cap']}", f"res_{c['res']}"
    parts = corner.split("_")
    if len(parts) == 3 and parts[0] in d["mos_corners"] and parts[1] in d["cap_corners"] \
            and parts[2] in d["res_corners"]:
        return f"mos_{parts[0]}", f"cap_{parts[1]}", f"res_{parts[2]}"
    raise SetupError(f"unknown corner '{corner}' (named: {', '.join(d['named_corners'])}; "
                     f"or mos_cap_res from {d['mos_corners']} x {d['cap_corners']} x {d['res_corners']})")


def _named_of(mos, cap, res, d) -> str | None:
    for n, c in d["named_corners"].items():
        if (c["mos"], c["cap"], c["res"]) == (mos, cap, res):
            return n
    return None


def condition(mos: str, cap: str, res: str, temp_c: float, vdd: float, doc=None) -> dict:
    """One condition; its name is the named corner's at the nominal
    temperature and supply, else mos_cap_res_<T>C_<VDD>V."""
    d = doc or load()
    named = _named_of(mos, cap, res, d)
    nominal = abs(temp_c - temp_nominal(d)) < 1e-9 and abs(vdd - vdd_nominal(d)) < 1e-9
    name = named if (named and nominal) else f"{mos}_{cap}_{res}_{temp_c:+.0f}C_{vdd:.2f}V"
    return {"name": name, "corner": named or f"{mos}_{cap}_{res}", "mos": mos, "cap": cap, "res": res,
            "temp_c": float(temp_c), "vdd": float(vdd)}


_NAME = re.compile(r"^([a-z]+)_([a-z]+)_([a-z]+)_([+-]\d+)C_(\d+\.\d\d)V$")


def parse_name(name: str, doc=None) -> dict:
    """The condition a name stands for (inverse of condition())."""
    d = doc or load()
    if name in d["named_corners"]:
        c = d["named_corners"][name]
        return condition(c["mos"], c["cap"], c["res"], temp_nominal(d), vdd_nominal(d), d)
    m = _NAME.match(str(name))
    if not m:
        raise SetupError(f"'{name}' is not a condition name (a named corner, or mos_cap_res_<T>C_<VDD>V)")
    mos, cap, res, t, v = m.groups()
    if mos not in d["mos_corners"] or cap not in d["cap_corners"] or res not in d["res_corners"]:
        raise SetupError(f"'{name}': corner not in the conditions file")
    if float(t) not in temperatures(d) or float(v) not in supplies(d):
        raise SetupError(f"'{name}': temperature or supply not in the conditions file "
                         f"({temperatures(d)} C, {supplies(d)} V)")
    c = condition(mos, cap, res, float(t), float(v), d)
    if c["name"] != name:
        raise SetupError(f"'{name}' is named '{c['name']}'")
    return c


def named(name: str, doc=None) -> dict:
    """A named corner at the nominal temperature and supply."""
    d = doc or load()
    if name not in d["named_corners"]:
        raise SetupError(f"'{name}' is not a named corner ({', '.join(d['named_corners'])})")
    return parse_name(name, d)


def spec_corners(doc=None) -> list[dict]:
    """The specification's corners (tt, ff, ss) at the nominal temperature and supply."""
    d = doc or load()
    return [named(n, d) for n in d["spec_corners"]]


def named_spec_corners(doc=None) -> list[str]:
    """Names of the specification's corners (tt, ff, ss)."""
    return list((doc or load())["spec_corners"])


def space(doc=None) -> list[dict]:
    """The whole condition space, crossed by the file's rule (full): MOS x
    cap x res x temperature x supply, the specification's corners first."""
    d = doc or load()
    out = [condition(m, c, r, t, v, d) for m, c, r, t, v in itertools.product(
        d["mos_corners"], d["cap_corners"], d["res_corners"], temperatures(d), supplies(d))]
    first = [c["name"] for c in spec_corners(d)]
    return sorted(out, key=lambda c: (first.index(c["name"]) if c["name"] in first else len(first)))


def in_space_order(names, doc=None) -> list:
    """Condition names (or (name, ...) tuples) in the order of space():
    where two conditions tie on a figure (DC figures do not see the cap
    corner), the worst is the first in this order whichever subset ran."""
    order = {c["name"]: i for i, c in enumerate(space(doc))}
    key = lambda n: order.get(n[0] if isinstance(n, tuple) else n, len(order))
    return sorted(names, key=key)


def ci_subset(block: str, doc=None) -> list[dict]:
    """CI's conditions of a block: the specification's corners plus ci_conditions."""
    d = doc or load()
    out = spec_corners(d)
    for n in d["ci_conditions"].get(block) or []:
        c = parse_name(n, d)
        if c["name"] not in [x["name"] for x in out]:
            out.append(c)
    return out


JOBS = ("main", "ci", "primary")


def for_job(block: str, job: str, doc=None) -> list[dict]:
    """The conditions a job runs for a block (lna, chain): main the whole
    space, ci the specification's corners plus the file's ci_conditions of the
    block, primary the specification's corners."""
    if job == "main":
        return space(doc)
    if job == "ci":
        return ci_subset(block, doc)
    if job == "primary":
        return spec_corners(doc)
    raise ValueError(f"unknown job '{job}' (known: {', '.join(JOBS)})")


def describe(c: dict) -> str:
    """Human text of a condition: MOS ff, cap bcs, res wcs, -40 C, 1.14 V."""
    return f"MOS {c['mos']}, cap {c['cap']}, res {c['res']}, {c['temp_c']:g} C, {c['vdd']:g} V"


# ---------------------------------------------------------------- datasheet text
def space_markdown(n_main: int | None = None, ci_names=None, doc=None) -> str:
    """The condition space as a datasheet states it."""
    d = doc or load()
    b = d["band_ghz"]
    sup = supplies(d)
    n = len(d["mos_corners"]) * len(d["cap_corners"]) * len(d["res_corners"]) * len(d["temperatures_c"]) * len(sup)
    L = [f"Band {b[0]:g}–{b[1]:g} GHz.  Supply {sup[1]:g} V ± {100 * d['supply']['tolerance']:g} % "
         f"({', '.join(f'{v:.2f}' for v in sup)} V).  Temperatures {', '.join(f'{t:g}' for t in d['temperatures_c'])} °C.  "
         f"Process corners: MOS {', '.join(d['mos_corners'])} × MIM capacitor {', '.join(d['cap_corners'])} × "
         f"rppd resistor {', '.join(d['res_corners'])}, crossed ({d['crossing']['rule']}): "
         f"{d['crossing']['reason']}  The whole space: {n} conditions"
         + (f"; the main job ran {n_main}." if n_main is not None else ".")]
    if ci_names is not None:
        L.append(f"CI runs {len(ci_names)} of them (the specification's corners and each row's worst condition of the "
                 f"main job): {', '.join(ci_names)}.")
    L.append("The specification's corner names: " + "; ".join(
        f"{k} = MOS {c['mos']}, cap {c['cap']}, res {c['res']} at {d['nominal_temperature_c']} °C, {sup[1]:g} V"
        for k, c in d["named_corners"].items() if k in d["spec_corners"]) + ".  Source: `orla/conditions.yaml`.")
    return "\n\n".join(L) + "\n"


def worst_markdown(rows: list, label=lambda r: r["row"]) -> str:
    """Row | worst condition (MOS, cap, res, T, VDD) | value | margin | pass,
    from evaluated rows (orla.spec.evaluate_row: worst_at is a condition
    name, or (condition name, extra))."""
    out = ["| row | pass rule | worst condition | MOS | cap | res | T [°C] | VDD [V] | value | margin | pass |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    f = lambda v: "–" if v is None else f"{v:.3g}" if abs(v) < 0.1 else f"{v:.2f}"
    for r in rows:
        at = r.get("worst_at")
        name = at[0] if isinstance(at, (list, tuple)) else at
        extra = f" ({at[1]})" if isinstance(at, (list, tuple)) and len(at) > 1 else ""
        try:
            c = parse_name(name)
            cells = [c["mos"], c["cap"], c["res"], f"{c['temp_c']:g}", f"{c['vdd']:.2f}"]
        except (SetupError, TypeError):
            cells = ["–"] * 5
        out.append(f"| {label(r)} | {r.get('rule', '')} | {name}{extra} | " + " | ".join(cells) +
                   f" | {f(r.get('worst'))} | {f(r.get('margin'))} | {'PASS' if r.get('pass') else 'FAIL'} |")
    return "\n".join(out) + "\n"


def band_text(doc=None, dash: str = "-") -> str:
    """'5.15-5.35 GHz', for datasheet text."""
    b = (doc or load())["band_ghz"]
    return f"{b[0]:g}{dash}{b[1]:g} GHz"


def nominal_text(doc=None) -> str:
    """'27 C, 1.2 V': the nominal temperature and supply, for datasheet text."""
    return f"{temp_nominal(doc):g} C, {vdd_nominal(doc):g} V"
