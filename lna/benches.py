"""The LNA's benches over the condition space and Monte Carlo -> build/lna/results.json.

Conditions (orla/conditions.yaml, the one conditions file):
  main job: the whole space, MOS x cap x res corners x temperatures x supplies
            (5 x 3 x 3 x 3 x 3 = 405), crossed by the file's rule;
  ci:       the specification's corners plus the file's ci_conditions for the LNA,
            which hold each row's worst condition of the main job;
  primary:  the specification's corners (tt, ff, ss at the nominal temperature and supply).
Per condition: operating point, S-parameters and NF over the band, S-parameters
0.1-20 GHz (stability, Touchstone), two-tone IIP3 at two levels with the IM3
slope check.  Input P1dB at the specification's corners and where IIP3 is lowest and
gain highest.  Monte Carlo (mismatch; seeds and counts from the conditions
file, CI's samples the first of the main job's) at tt and at the worst
condition of every row.  The reference current IBIAS is an ideal harness
source, constant over temperature and supply (stated in the datasheet)."""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions as cond_mod
from orla import env, ngspice, twoport
from orla import spec as spec_mod
from orla.ngspice import SimulationError
from lna import bench, netlist

STAB_F = (0.1e9, 20e9, 20)          # log sweep, points per decade
STAB_F_40 = (0.1e9, 45e9, 20)       # the reduced view against the unreduced one past 40 GHz (last point 44.7 GHz)


def conditions(job: str) -> list[dict]:
    """The conditions a job runs (orla/conditions.py for_job)."""
    return cond_mod.for_job("lna", job)


def _band_sp() -> str:
    """The band sweep of a Monte Carlo sample: the block's band points
    (orla/conditions.yaml band_points, as run_condition), noise on."""
    f1, f2 = bench.BAND_HZ
    return f"sp lin {cond_mod.band_points('lna')} {f1} {f2} 1\nwrite sp.raw\n"


def _wide_sp(stab_f=STAB_F) -> str:
    """The stability sweep of run_condition (bench.sp extra_sp), noise off."""
    return f"sp dec {stab_f[2]} {stab_f[0]} {stab_f[1]} 0\nwrite spw.raw\n"


def vds_margin(op: dict) -> float:
    """The saturation margin: the least V_DS - V_DSsat of M1 and M2 (an
    error naming the device when it is not a finite number)."""
    try:
        return spec_mod.least({"m1": op["m1_vds"] - op["m1_vdss"], "m2": op["m2_vds"] - op["m2_vdss"]},
                              "vds_margin (V_DS - V_DSsat)")
    except spec_mod.InputError as e:
        raise SimulationError(str(e)) from e


def stability_figures(f_hz, s) -> dict:
    """Stability over a wide sweep of (N, 2, 2) S-matrices: the least
    Rollett K (rollett_k_min), the greatest |Delta| (delta_max) and the
    least mu (stability_mu) over the points; a point that is not a finite
    number is an error naming the figure and the frequency."""
    try:
        with np.errstate(divide="ignore", invalid="ignore"):
            k, delta = twoport.rollett(np.asarray(s))
            m = twoport.mu(np.asarray(s))
    except spec_mod.InputError as e:
        raise SimulationError(f"stability figures: {e}") from e
    return {"stability_mu": bench.band_extreme(f_hz, m, "stability_mu", "least"),
            "rollett_k_min": bench.band_extreme(f_hz, k, "rollett_k_min", "least"),
            "delta_max": bench.band_extreme(f_hz, delta, "delta_max", "greatest")}


def p1db(sz, wd: Path, cond, sch=None, tol_db=0.1) -> float:
    """Input P1dB: single tone at 5.25 GHz, gain by coherent DFT over 4 ns
    (21 cycles at 5.25 GHz); bisection on the input power."""
    f0 = bench.F0_HZ

    def gain(pin):
        va = math.sqrt(8 * 50 * 10 ** (pin / 10) * 1e-3)
        deck = (netlist.harness(sz, wd / f"p{pin:+.2f}", cond["corner"], cond["vdd"], cond["temp_c"],
                                ports=False, sch=sch) +
                f"VS src 0 dc 0 sin(0 {va} {f0})\nRS src rfin 50\nRL rfout 0 50\n"
                ".options reltol=1e-5\n.control\nop\nwrite op.raw\ntran 2p 9n 5n 2p\nlinearize v(rfout)\n"
                "write p.raw v(rfout)\nquit\n.endc\n.end\n")
        d = ngspice.run(deck, wd / f"p{pin:+.2f}", "p1db")
        bench.op_check(d / "op.raw", sz, wd, cond["corner"], cond["vdd"], cond["temp_c"], sch,
                       what=f", P1dB {pin:+.2f} dBm")
        v = ngspice.load(d / "p.raw")
        t, y = np.real(v["time"])[:-1], np.real(v["rfout"])[:-1]
        a = 2 * abs(np.mean(y * np.exp(-2j * math.pi * f0 * t)))
        return 10 * math.log10(a ** 2 / 100 / 1e-3) - pin
    g0 = gain(-40.0)
    lo, hi = -40.0, 5.0
    if g0 - gain(hi) < 1.0:
        raise SimulationError("P1dB: no 1 dB compression below +5 dBm")
    while hi - lo > tol_db:
        mid = 0.5 * (lo + hi)
        if g0 - gain(mid) < 1.0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def run_condition(sz, root: Path, cond, sch=None, with_p1db=False, netlist_file=None, op_devices=None,
                  with_iip3=True, iip3_levels=(-50.0, -40.0), stab_f=STAB_F, env=None) -> dict:
    """One condition (orla/conditions.py): op, band sp + noise, wide sp
    (stability, over stab_f), two-tone IIP3 (with_iip3) and input P1dB
    (with_p1db).  env: a point of the chip environment in the harness
    (orla/conditions.py environment_point; no P1dB there), None: ideal."""
    if env is not None and with_p1db:
        raise SimulationError("P1dB is not measured in the chip environment")
    t0 = time.time()
    wd = root / cond["name"]
    r = bench.sp(sz, wd / "sp", cond["corner"], n=cond_mod.band_points("lna"), vdd=cond["vdd"],
                 temp_c=cond["temp_c"], extra_sp=stab_f, sch=sch, netlist_file=netlist_file, op_devices=op_devices,
                 env=env)
    fig = bench.in_band(r)
    op = r["op"]
    fig["vds_margin"] = vds_margin(op)
    sw = r["wide"]["s"]
    fig.update(stability_figures(r["wide"]["f_hz"], sw))
    if with_iip3:
        ip = bench.iip3(sz, wd / "ip3", cond["corner"], levels=iip3_levels, vdd=cond["vdd"],
                        temp_c=cond["temp_c"], sch=sch, netlist_file=netlist_file, env=env)
        fig.update(iip3=ip["iip3_dbm"], im3_slope=ip["im3_slope"], iip3_hi=ip["iip3_hi_dbm"])
    if with_p1db:
        fig["p1db_in"] = p1db(sz, wd / "p1db", cond, sch)
    for key, val in fig.items():
        if not math.isfinite(val):
            raise SimulationError(f"{cond['name']}: {key} is not a number")
    return {**cond, "figures": fig, "op": op, "seconds": time.time() - t0,
            "band": {"f_ghz": (r["f_hz"] / 1e9).tolist(),
                     **{f"s{i+1}{j+1}": [[z.real, z.imag] for z in r["s"][:, i, j]] for i in range(2) for j in range(2)},
                     "nf_db": r["nf_db"].tolist(), "nfmin_db": r["nfmin_db"].tolist(),
                     # noise parameters (NF_min above at T0 = 290 K; R_n at the analysis temperature):
                     # the whole block's post-layout NF cascades them (rx/bench.py)
                     "rn_ohm": np.real(r["rn_ohm"]).tolist(), "sopt": [[z.real, z.imag] for z in r["sopt"]]},
            "wide": {"f_ghz": (r["wide"]["f_hz"] / 1e9).tolist(),
                     **{f"s{i+1}{j+1}": [[z.real, z.imag] for z in sw[:, i, j]] for i in range(2) for j in range(2)}}}


# What a Monte Carlo block judges: every row of the spec and its checks that
# mismatch moves, and, for each row it does not judge, why (the block states
# both: orla/spec.py mc_verdict; a row not judged is a listed miss).
MC_NOT_JUDGED = {"area": "a layout figure: mismatch does not move it (judged once, from the layout)"}
MC_SP_NOT_JUDGED = {**MC_NOT_JUDGED,
                    "iip3": "no two-tone on the extracted view's Monte Carlo samples (mc_sample_sp: a transient "
                            "of the extracted netlist per sample takes minutes)"}


def mc_block(limits: dict, samples: list, seed0: int, condition: str, not_judged: dict, rows=None,
             n=None) -> dict:
    """A Monte Carlo block as the results file holds it: n (the samples
    asked for; default as many as given), seed0, the condition, the rows
    worst there (rows), the rows it judges (every row of `limits` not in
    not_judged), the rows it does not judge with the reason, the samples and
    their yield and Cpk (orla/spec.py mc_table: a judged row absent from a
    sample is an error; orla/spec.py mc_verdict judges the block)."""
    judged = [r for r in limits if r not in not_judged]
    blk = {"n": len(samples) if n is None else n, "seed0": seed0, "condition": condition, "judged": judged,
           "not_judged": {r: why for r, why in not_judged.items() if r in limits}, "samples": samples,
           "stats": spec_mod.mc_table(limits, samples, judged)}
    if rows is not None:
        blk["rows"] = list(rows)
    return blk


def _mc_figures(sz, d: Path, vecs, cond) -> dict:
    """A sample's figures: in band (bench.in_band), the saturation margin
    and the stability figures of the wide sweep (spw.raw)."""
    raw = ngspice.load(d / "op.raw")
    op = {k: float(np.real(raw[k][0])) for k in vecs}
    v = ngspice.load(d / "sp.raw")
    res = {"op": op, "f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v),
           "nf_db": bench.nf_290(np.real(v["nf"]), cond["temp_c"]),
           "nfmin_db": bench.nf_290(np.real(v["nfmin"]), cond["temp_c"])}
    fig = bench.in_band(res)
    fig["vds_margin"] = vds_margin(op)
    w = ngspice.load(d / "spw.raw")
    fig.update(stability_figures(np.real(w["frequency"]), twoport.s_matrix(w)))
    return fig


def mc_sample_sp(sz, root: Path, seed: int, netlist_file, op_devices, cond=None) -> dict:
    """One mismatch sample of the extracted view at `cond` (default tt): op +
    band S-parameters and NF + the wide stability sweep (no two-tone: a
    transient of the extracted netlist takes minutes; MC_SP_NOT_JUDGED)."""
    cond = cond or cond_mod.named("tt")
    wd = root / f"s{seed}"
    vecs = bench.op_vecs(*op_devices)
    deck = (netlist.harness(sz, wd, cond["corner"], cond["vdd"], cond["temp_c"], mc=True, netlist=netlist_file) +
            ".control\n" f"setseed {seed}\nmc_source\n" + bench._op_lines(vecs) + _band_sp() + _wide_sp() +
            "quit\n.endc\n.end\n")
    d = ngspice.run(deck, wd, "mc")
    # reference: the schematic view's op at the same condition (no mismatch),
    # run once per process, in a folder named for the condition beside the
    # samples (never inside one: a deck in an s<seed> folder is a sample's,
    # and the conformance check holds it to the mismatch sections and seed)
    bench.op_check(d / "op.raw", sz, root / cond["name"], cond["corner"], cond["vdd"], cond["temp_c"],
                   post_layout=True, what=f", MC seed {seed}")
    return {"seed": seed, "figures": _mc_figures(sz, d, vecs, cond)}


def mc_sample(sz, root: Path, seed: int, sch=None, cond=None) -> dict:
    """One mismatch sample at `cond` (default tt): the kit's *_mismatch
    libraries of the condition's corner, reseeded with `setseed` +
    `mc_source` (reproducible), op + band S-parameters + NF + the wide
    stability sweep (K, |Delta|, mu), then two-tone IIP3 at the same seed."""
    cond = cond or cond_mod.named("tt")
    wd = root / f"s{seed}"
    pre = f"setseed {seed}\nmc_source\n"
    deck = (netlist.harness(sz, wd, cond["corner"], cond["vdd"], cond["temp_c"], sch=sch, mc=True) + ".control\n" +
            pre + bench._op_lines() + _band_sp() + _wide_sp() + "quit\n.endc\n.end\n")
    d = ngspice.run(deck, wd, "mc")
    bench.op_check(d / "op.raw", sz, wd, cond["corner"], cond["vdd"], cond["temp_c"], sch=sch,
                   what=f", MC seed {seed}")
    fig = _mc_figures(sz, d, bench.OP_VECS, cond)
    pts = []
    for pin in (-50.0, -40.0):
        dd = ngspice.run(_mc_two_tone_deck(sz, wd / f"ip{pin:+.0f}", pin, pre, sch, cond), wd / f"ip{pin:+.0f}", "tt")
        bench.op_check(dd / "op.raw", sz, wd, cond["corner"], cond["vdd"], cond["temp_c"], sch=sch,
                       what=f", MC seed {seed}, two-tone {pin:+g} dBm")
        pts.append(bench.two_tone_result(ngspice.load(dd / "tt.raw"), pin))
    slope, _ = bench.two_tone_slopes(pts, f"MC seed {seed} ({cond['name']})")
    fig["iip3"] = pts[0]["iip3_dbm"]
    fig["im3_slope"] = slope
    return {"seed": seed, "figures": fig}


def _mc_two_tone_deck(sz, wd, pin, pre, sch, cond):
    return bench.two_tone_deck(netlist.harness(sz, wd, cond["corner"], cond["vdd"], cond["temp_c"], ports=False,
                                               sch=sch, mc=True), pin, pre)


def write_s2p(path: Path, cond: dict, view: str = "schematic simulation", with_noise: bool = False):
    """Touchstone of one condition: the wide sweep's S-parameters and, with
    with_noise, the in-band noise parameters (NF_min and R_n referred to
    T0 = 290 K)."""
    w = cond["wide"]
    s = np.stack([np.stack([np.array([complex(*z) for z in w[f"s{i}{j}"]]) for j in (1, 2)], -1)
                  for i in (1, 2)], -2)
    nz = None
    if with_noise:
        b = cond["band"]
        nz = {"f_hz": np.array(b["f_ghz"]) * 1e9, "nfmin_db": b["nfmin_db"],
              "rn_ohm": bench.rn_290(b["rn_ohm"], cond["temp_c"]), "gamma_opt": [complex(*z) for z in b["sopt"]]}
    return twoport.write_touchstone(path, np.array(w["f_ghz"]) * 1e9, s,
                                    f"ORLA LNA, condition {cond['name']} (corner {cond['corner']}, {cond['temp_c']} C, "
                                    f"VDD {cond['vdd']} V), {view}", nz)


def worst_conditions(conds: list, limits: dict) -> dict:
    """{row: name of the condition where the row is worst} over a run's
    conditions (orla/spec.py's worst: the least margin; ties: the first in
    the space's order, the same in CI and main).  Every condition must carry
    every row as a finite number: a row absent or not a number anywhere is
    an InputError naming the row and the conditions."""
    out = {}
    for name, lim in limits.items():
        vals = {c["name"]: c["figures"].get(name) for c in conds}
        vals = {n: vals[n] for n in cond_mod.in_space_order(vals)}      # ties: the same worst in CI and main
        r = spec_mod.evaluate_row(lim, vals)
        if r["missing"] or r["worst_at"] is None:
            raise spec_mod.InputError(f"worst conditions: row '{name}' has no finite figure at "
                                      f"{', '.join(map(str, r['missing'])) or 'any condition'}")
        out[name] = r["worst_at"]
    return out


def p1db_conditions(conds: list) -> list[str]:
    """Where input P1dB is measured: the specification's corners, where IIP3 is
    lowest and where gain is highest (compression comes first where the
    signal at the output is largest and the device most nonlinear; ties:
    the first condition).  Every condition must carry IIP3 and gain as
    finite numbers (an InputError names the one that does not)."""
    names = [c["name"] for c in cond_mod.spec_corners() if c["name"] in {x["name"] for x in conds}]
    fig = lambda key: {c["name"]: c["figures"].get(key) for c in conds}
    extra = [spec_mod.extreme(fig("iip3"), "P1dB conditions: IIP3", "least")[0],
             spec_mod.extreme(fig("gain"), "P1dB conditions: gain", "greatest")[0]]
    return names + [n for i, n in enumerate(extra) if n not in names and n not in extra[:i]]


def run(sz, out: Path, job: str = "ci", sch=None, jobs=None, with_mc=True, with_p1db=True, n_mc=None) -> dict:
    """The conditions of `job` (main, ci, primary), P1dB where
    p1db_conditions() says, Monte Carlo at tt and at every row's worst
    condition (counts from orla/conditions.yaml for the job; n_mc
    overrides the tt count)."""
    from lna.spec import load_spec, load_checks
    spec, checks = load_spec(), load_checks()
    limits = {k: v for k, v in {**spec, **checks}.items() if k != "area"}
    jobs = jobs or env.jobs()
    timing = {}
    t0 = time.time()
    conds = conditions(job)
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda c: run_condition(sz, out / "cond", c, sch), conds))
    timing["conditions"] = time.time() - t0
    t0 = time.time()
    by_name = {c["name"]: c for c in res}
    p1_at = p1db_conditions(res) if with_p1db else []
    with ThreadPoolExecutor(jobs) as ex:
        p1 = list(ex.map(lambda n: p1db(sz, out / "cond" / n / "p1db", by_name[n], sch), p1_at))
    for n, v in zip(p1_at, p1):
        by_name[n]["figures"]["p1db_in"] = v
    timing["p1db"] = time.time() - t0
    worst = worst_conditions(res, limits)
    mc, mc_worst = None, {}
    mc_job = "main" if job == "main" else "ci"
    if with_mc:
        t0 = time.time()
        seed0, n_tt = cond_mod.mc("lna", mc_job)
        n_tt = n_tt if n_mc is None else n_mc
        _, n_w = cond_mod.mc("lna", f"worst_{mc_job}")
        at = {"tt": n_tt}
        for row, name in worst.items():
            if name != "tt":
                at.setdefault(name, n_w)
        tasks = [(name, seed) for name, n in at.items() for seed in range(seed0, seed0 + n)]
        with ThreadPoolExecutor(jobs) as ex:
            done = list(ex.map(lambda t: mc_sample(sz, out / "mc" / t[0], t[1], sch, by_name[t[0]]), tasks))
        for name, n in at.items():
            samples = [d for (nm, _), d in zip(tasks, done) if nm == name]
            block = mc_block({**spec, **checks}, samples, seed0, name, MC_NOT_JUDGED,
                             rows=sorted(r for r, w in worst.items() if w == name), n=n)
            if name == "tt":
                mc = block
            else:
                mc_worst[name] = block
        timing["monte_carlo"] = time.time() - t0
    s2p = out / "s2p"
    s2p.mkdir(parents=True, exist_ok=True)
    for c in res:
        write_s2p(s2p / f"lna_{c['name']}.s2p", c)
    result = {"mode": job, "conditions": res, "worst": worst, "p1db_at": p1_at, "mc": mc, "mc_worst": mc_worst,
              "timing_s": timing, "ibias_ua": sz["ibias_ua"]}
    if not with_mc:
        result["mc_not_run"] = "the benches ran without Monte Carlo (--no-mc: the conditions alone)"
    (out / "results.json").write_text(json.dumps(result, indent=1))
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--job", choices=cond_mod.JOBS, default="ci",
                    help="main: the whole condition space; ci: CI's subset; primary: the specification's corners "
                         "(orla/conditions.yaml)")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo samples at tt (default: the conditions file's)")
    ap.add_argument("--sizes", default="build/lna/sizes.json")
    ap.add_argument("--sch", default=None, help="schematic to simulate (default: written from the sizes)")
    ap.add_argument("--out", default="build/lna/benches")
    ap.add_argument("--no-mc", action="store_true", help="corners only")
    ap.add_argument("--no-p1db", action="store_true", help="skip the P1dB search")
    a = ap.parse_args(argv)
    try:
        sz = json.loads(Path(a.sizes).read_text())
        r = run(sz, Path(a.out), a.job, Path(a.sch).resolve() if a.sch else None,
                with_mc=not a.no_mc, with_p1db=not a.no_p1db, n_mc=a.mc)
    except (env.SetupError, SimulationError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("| bench | seconds |\n|---|---|")
    for k, v in r["timing_s"].items():
        print(f"| {k} | {v:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
