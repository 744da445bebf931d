"""The LNA's benches over corners and Monte Carlo -> build/lna/results.json.

  corners:  {tt, ff, ss, sf, fs} x {-40, 27, 85 C} x {1.14, 1.20, 1.26 V}
            (--primary: tt, ff, ss at 27 C, 1.2 V only)
  Monte Carlo (mismatch, tt): seeds 1000.. ; 50 in CI, 500 in the main job,
            so CI's samples are the first 50 of the main job's.
Per condition: operating point, S-parameters and NF over the band, S-parameters
0.1-20 GHz (stability, Touchstone), two-tone IIP3 at two levels with the IM3
slope check; input P1dB at tt, ff, ss.  MOS corners go with the capacitor/resistor corners
of orla.ngspice.CORNERS.  The reference current IBIAS is an ideal harness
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

from orla import env, ngspice, twoport
from orla import spec as spec_mod
from orla.ngspice import SimulationError
from lna import bench, netlist

MC_SEED0 = 1000
STAB_F = (0.1e9, 20e9, 20)          # log sweep, points per decade


def conditions(primary_only: bool) -> list[dict]:
    if primary_only:
        return [{"name": c, "corner": c, "temp_c": 27.0, "vdd": 1.2} for c in ("tt", "ff", "ss")]
    out = []
    for c in ("tt", "ff", "ss", "sf", "fs"):
        for t in (-40.0, 27.0, 85.0):
            for v in (1.14, 1.2, 1.26):
                name = c if (t == 27.0 and v == 1.2) else f"{c}_{t:+.0f}C_{v:.2f}V"
                out.append({"name": name, "corner": c, "temp_c": t, "vdd": v})
    return out


def p1db(sz, wd: Path, cond, sch=None, tol_db=0.1) -> float:
    """Input P1dB: single tone at 5.25 GHz, gain by coherent DFT over 4 ns
    (21 cycles); bisection on the input power."""
    f0 = 5.25e9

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


def run_condition(sz, root: Path, cond, sch=None, with_p1db=True, netlist_file=None, op_devices=None,
                  with_iip3=True, iip3_levels=(-50.0, -40.0)) -> dict:
    t0 = time.time()
    wd = root / cond["name"]
    r = bench.sp(sz, wd / "sp", cond["corner"], n=21, vdd=cond["vdd"], temp_c=cond["temp_c"],
                 extra_sp=STAB_F, sch=sch, netlist_file=netlist_file, op_devices=op_devices)
    fig = bench.in_band(r)
    op = r["op"]
    fig["vds_margin"] = min(op["m1_vds"] - op["m1_vdss"], op["m2_vds"] - op["m2_vdss"])
    sw = r["wide"]["s"]
    k, delta = twoport.rollett(sw)
    fig["stability_mu"] = float(twoport.mu(sw).min())
    fig["rollett_k_min"] = float(k.min())
    fig["delta_max"] = float(delta.max())
    if with_iip3:
        ip = bench.iip3(sz, wd / "ip3", cond["corner"], levels=iip3_levels, vdd=cond["vdd"],
                        temp_c=cond["temp_c"], sch=sch, netlist_file=netlist_file)
        fig.update(iip3=ip["iip3_dbm"], im3_slope=ip["im3_slope"], iip3_hi=ip["iip3_hi_dbm"])
    if with_p1db and cond["name"] in ("tt", "ff", "ss"):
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


def mc_sample_sp(sz, root: Path, seed: int, netlist_file, op_devices) -> dict:
    """One mismatch sample of the extracted view: op + band S-parameters and
    NF (no two-tone: a transient of the extracted netlist takes minutes)."""
    wd = root / f"s{seed}"
    vecs = bench.op_vecs(*op_devices)
    deck = (netlist.harness(sz, wd, "tt", mc=True, netlist=netlist_file) + ".control\n"
            f"setseed {seed}\nmc_source\n" + bench._op_lines(vecs) +
            "sp lin 3 5.15e9 5.35e9 1\nwrite sp.raw\nquit\n.endc\n.end\n")
    d = ngspice.run(deck, wd, "mc")
    # reference: the schematic view's op at tt, 27 C, design VDD (no mismatch)
    bench.op_check(d / "op.raw", sz, wd, "tt", post_layout=True, what=f", MC seed {seed}")
    raw = ngspice.load(d / "op.raw")
    op = {k: float(np.real(raw[k][0])) for k in vecs}
    v = ngspice.load(d / "sp.raw")
    res = {"op": op, "f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v),
           "nf_db": bench.nf_290(np.real(v["nf"]), 27.0), "nfmin_db": bench.nf_290(np.real(v["nfmin"]), 27.0)}
    fig = bench.in_band(res)
    fig["vds_margin"] = min(op["m1_vds"] - op["m1_vdss"], op["m2_vds"] - op["m2_vdss"])
    return {"seed": seed, "figures": fig}


def mc_sample(sz, root: Path, seed: int, sch=None) -> dict:
    """One mismatch sample (tt): the kit's *_mismatch libraries, reseeded with
    `setseed` + `mc_source` (reproducible), op + band S-parameters + NF, then
    two-tone IIP3 at the same seed."""
    wd = root / f"s{seed}"
    pre = f"setseed {seed}\nmc_source\n"
    deck = (netlist.harness(sz, wd, "tt", sch=sch, mc=True) + ".control\n" + pre + bench._op_lines() +
            "sp lin 3 5.15e9 5.35e9 1\nwrite sp.raw\nquit\n.endc\n.end\n")
    d = ngspice.run(deck, wd, "mc")
    bench.op_check(d / "op.raw", sz, wd, "tt", sch=sch, what=f", MC seed {seed}")
    raw = ngspice.load(d / "op.raw")
    op = {k: float(np.real(raw[k][0])) for k in bench.OP_VECS}  # schematic view
    v = ngspice.load(d / "sp.raw")
    res = {"op": op, "f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v),
           "nf_db": bench.nf_290(np.real(v["nf"]), 27.0), "nfmin_db": bench.nf_290(np.real(v["nfmin"]), 27.0)}
    fig = bench.in_band(res)
    fig["vds_margin"] = min(op["m1_vds"] - op["m1_vdss"], op["m2_vds"] - op["m2_vdss"])
    pts = []
    for pin in (-50.0, -40.0):
        dd = ngspice.run(_mc_two_tone_deck(sz, wd / f"ip{pin:+.0f}", pin, pre, sch), wd / f"ip{pin:+.0f}", "tt")
        bench.op_check(dd / "op.raw", sz, wd, "tt", sch=sch, what=f", MC seed {seed}, two-tone {pin:+g} dBm")
        pts.append(bench.two_tone_result(ngspice.load(dd / "tt.raw"), pin))
    slope, _ = bench.two_tone_slopes(pts, f"MC seed {seed}")
    fig["iip3"] = pts[0]["iip3_dbm"]
    fig["im3_slope"] = slope
    return {"seed": seed, "figures": fig}


def _mc_two_tone_deck(sz, wd, pin, pre, sch):
    return bench.two_tone_deck(netlist.harness(sz, wd, "tt", ports=False, sch=sch, mc=True), pin, pre)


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


def run(sz, out: Path, primary_only: bool = False, n_mc: int = 50, sch=None, jobs=None, with_mc=True,
        with_p1db=True) -> dict:
    from lna.spec import load_spec, load_checks
    spec, checks = load_spec(), load_checks()
    jobs = jobs or env.jobs()
    timing = {}
    t0 = time.time()
    conds = conditions(primary_only)
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda c: run_condition(sz, out / "cond", c, sch, with_p1db), conds))
    timing["corners"] = time.time() - t0
    mc = None
    if with_mc and n_mc:
        t0 = time.time()
        with ThreadPoolExecutor(jobs) as ex:
            samples = list(ex.map(lambda s: mc_sample(sz, out / "mc", s, sch), range(MC_SEED0, MC_SEED0 + n_mc)))
        mc = {"n": n_mc, "seed0": MC_SEED0, "samples": samples, "stats": spec_mod.mc_table({**spec, **checks}, samples)}
        timing["monte_carlo"] = time.time() - t0
    s2p = out / "s2p"
    s2p.mkdir(parents=True, exist_ok=True)
    for c in res:
        write_s2p(s2p / f"lna_{c['name']}.s2p", c)
    result = {"mode": "primary" if primary_only else "all corners", "conditions": res, "mc": mc, "timing_s": timing,
              "ibias_ua": sz["ibias_ua"]}
    (out / "results.json").write_text(json.dumps(result, indent=1))
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--primary", action="store_true", help="tt, ff, ss only")
    ap.add_argument("--mc", type=int, default=50, help="Monte Carlo samples (50 CI, 500 main job)")
    ap.add_argument("--sizes", default="build/lna/sizes.json")
    ap.add_argument("--sch", default=None, help="schematic to simulate (default: written from the sizes)")
    ap.add_argument("--out", default="build/lna/benches")
    ap.add_argument("--no-mc", action="store_true", help="corners only")
    ap.add_argument("--no-p1db", action="store_true", help="skip the P1dB search")
    a = ap.parse_args(argv)
    try:
        sz = json.loads(Path(a.sizes).read_text())
        r = run(sz, Path(a.out), a.primary, a.mc, Path(a.sch).resolve() if a.sch else None,
                with_mc=not a.no_mc, with_p1db=not a.no_p1db)
    except (env.SetupError, SimulationError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("| bench | seconds |\n|---|---|")
    for k, v in r["timing_s"].items():
        print(f"| {k} | {v:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
