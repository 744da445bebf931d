"""First-cut simulation of the sized LNA at tt/ff/ss, spiral-Q sensitivity,
the hand analysis row by row, and the FOM comparison.  Writes
build/lna/first_cut.json, build/lna/first_cut.md and plots; the main job
copies the .md and .json to lna/ as the committed milestone report."""
from __future__ import annotations

import argparse
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, fom, ngspice, opcheck, rawfile
from orla.spiral import Spiral
from lna import bench, netlist
from lna.spec import load_spec

HERE = Path(__file__).parent
CORNERS = tuple(c["name"] for c in conditions.spec_corners())   # the specification's corners
W0 = 2 * math.pi * conditions.f0_hz()
R0 = 50.0
K_BOLTZ_T = 1.380649e-23 * 300.15


def gm3_at(sz, workdir) -> dict:
    """g_m and g_m3 of M1 at its operating V_GS and V_DS (DC sweep, tt)."""
    m1 = sz["m1"]
    vgs, vds = sz["op_tt"]["m1_vgs"], sz["op_tt"]["m1_vds"]
    deck = f"""* gm3
{ngspice.models('tt')}
Vg g 0 dc {vgs}
Vd d 0 dc {vds}
XM1 d g 0 0 sg13_lv_nmos w={m1['w_um']}u l=0.13u ng={m1['ng']} rfmode=0
.control
dc vg {vgs - 0.05:.4f} {vgs + 0.05:.4f} 0.0025
write dcop.raw
let id = -vd#branch
write dc.raw id
quit
.endc
.end
"""
    wd = ngspice.run(deck, workdir, "gm3")
    # every point of the sweep is an operating point: every node within
    # [0, max(V_GS, V_DS)] (orla/opcheck.py); the drain current is the
    # measurand, so the rails alone are checked
    sweep = rawfile.read(Path(wd) / "dcop.raw")[-1]
    scale = next(iter(sweep["vectors"].values()))            # the swept V_GS
    for i, vg in enumerate(np.real(scale)):
        opcheck.check(opcheck.plot_voltages(sweep, i), (0.0, max(vgs + 0.05, vds)),
                      f"M1 g_m3 sweep tt VGS={vg:.4f} V VDS={vds:g} V")
    v = ngspice.load(Path(wd) / "dc.raw")
    x, y = np.real(v["v-sweep"] if "v-sweep" in v else v["g"]), np.real(v["id"])
    p = np.polyfit(x - vgs, y, 5)
    gm, gm3 = p[-2], 6 * p[-4]                    # d/dv and d3/dv3 at v = vgs
    return {"gm_ms": gm * 1e3, "gm3_ma_per_v3": gm3 * 1e3, "a_iip3_v": math.sqrt(4 / 3 * abs(gm / gm3))}


def hand(sz, rows_char, g3) -> dict:
    """Row-by-row hand estimates (equations in the report)."""
    m1 = sz["m1"]
    sp = {k: netlist.spiral_of(v) for k, v in sz["spirals"].items()}
    gm1 = m1["gm_ms"] * 1e-3
    c_eff = sz["c_in_eff_ff"] * 1e-15
    wt = gm1 / c_eff
    # series loss of each spiral including its substrate loss and capacitance:
    # R = w L / Q, L and Q of the one-port at f0 (orla/spiral.py)
    r_lg = W0 * sp["lg"].l_eff_nh() * 1e-9 / sp["lg"].q()
    r_ls = W0 * sp["ls"].l_eff_nh() * 1e-9 / sp["ls"].q()
    re_zin = wt * sp["ls"].l_eff_nh() * 1e-9 + m1["rg_ohm"] + m1["rs_ohm"] + r_lg + r_ls
    gam = (re_zin - R0) / (re_zin + R0)
    out = {"re_zin_ohm": re_zin, "s11_db": 20 * math.log10(abs(gam))}
    out["gain_db"] = sz["g_hand_db"]
    for g in (1.0, 2.0):
        f = 1 + (r_lg + r_ls + m1["rg_ohm"] + m1["rs_ohm"]) / R0 + g * gm1 * R0 * (W0 / wt) ** 2
        out[f"nf_db_gamma{g:g}"] = 10 * math.log10(f)
    # S12 ~ 2 w C_gd1 R0 / (g_m2 r_o2): output -> cascode node through r_o2,
    # cascode node -> gate through C_gd1
    w2 = sz["m2"]["w_um"]
    j = sz["id1_ma"] * 1e3 / w2
    near = min(rows_char, key=lambda r: abs(math.log(r["id_ua_per_um"] / j)) + abs(r["w_um"] - 240) * 1e-3)
    a2 = near["gm_ms"] / near["gds_ms"]
    out["a2_intrinsic"] = a2
    out["s12_db"] = 20 * math.log10(2 * W0 * m1["cgd_ff"] * 1e-15 * R0 / a2)
    vs = g3["a_iip3_v"] * 2 * R0 * W0 * c_eff
    out["iip3_dbm"] = 10 * math.log10(vs ** 2 / (8 * R0) / 1e-3)
    out["a_iip3_v"] = g3["a_iip3_v"]
    out["supply_current_ma"] = sz["id1_ma"] + sz["ibias_ua"] * 1e-3
    out["area"] = area_estimate(sz)
    return out


def area_estimate(sz) -> dict:
    """Active area excluding spirals: every non-spiral device's own area, times
    a stated factor of 3 for guard rings, spacing and routing."""
    def mos(m):
        return (m["ng"] * (0.13 + 0.38) + 0.34) * (m["w_um"] / m["ng"] + 0.6)
    dev = {"m1": mos(sz["m1"]), "m2": mos(sz["m2"]), "m3": mos(sz["m3"])}
    for k in ("cin", "cout", "cb", "cdec", "cdmp"):
        dev[k] = (sz[k]["w_um"] + 1.2) * (sz[k]["l_um"] + 1.2) * sz[k].get("n", 1)
    for k in ("rb", "rd", "rdmp"):
        dev[k] = (sz[k]["w_um"] + 0.8) * (sz[k]["l_um"] + 1.6)
    tot = sum(dev.values())
    return {"devices_um2": dev, "sum_um2": tot, "factor": 3.0, "estimate_mm2": 3.0 * tot * 1e-6}


CURVE_HZ = (3e9, 8e9)          # the first cut's plot: S-parameters and NF from 3 to 8 GHz


def curve_points(f_hz=CURVE_HZ) -> int:
    """Points of the plot's linear sweep at the band's own step (the band's
    point count of orla/conditions.yaml over its width), so that its
    in-band figures come from the same points as every other bench's."""
    b1, b2 = conditions.band_hz()
    step = (b2 - b1) / (conditions.band_points("lna") - 1)
    n = (f_hz[1] - f_hz[0]) / step
    if abs(n - round(n)) > 1e-6 or abs((b1 - f_hz[0]) / step - round((b1 - f_hz[0]) / step)) > 1e-6:
        raise ValueError(f"the first cut's sweep {f_hz} does not fall on the band's step {step:g} Hz")
    return int(round(n)) + 1


def corner_run(sz, root: Path, corner: str) -> dict:
    t0 = time.time()
    r = bench.sp(sz, root / corner, corner, CURVE_HZ, curve_points())
    b = bench.in_band(r)
    ip = bench.iip3(sz, root / f"{corner}_ip3", corner)
    b.update(iip3=ip["iip3_dbm"], im3_slope=ip["im3_slope"], iip3_hi=ip["iip3_hi_dbm"])
    return {"corner": corner, "inband": b, "op": r["op"], "seconds": time.time() - t0,
            "curve": {"f_ghz": (r["f_hz"] / 1e9).tolist(),
                      "s11_db": (20 * np.log10(abs(r["s"][:, 0, 0]))).tolist(),
                      "s21_db": (20 * np.log10(abs(r["s"][:, 1, 0]))).tolist(),
                      "s12_db": (20 * np.log10(abs(r["s"][:, 0, 1]))).tolist(),
                      "s22_db": (20 * np.log10(abs(r["s"][:, 1, 1]))).tolist(),
                      "nf_db": r["nf_db"].tolist(), "nfmin_db": r["nfmin_db"].tolist()}}


def q_sweep(sz, root: Path, qs=(8, 10, 15)) -> list[dict]:
    """All three spirals forced to the same Q at 5.25 GHz (series R scaled)."""
    out = []
    for q in qs:
        s = json.loads(json.dumps(sz))
        for k in ("lg", "ls", "ld"):
            s["spirals"][k] = netlist.spiral_of(s["spirals"][k]).with_q(q).summary()
        b = bench.in_band(bench.sp(s, root / f"q{q}", "tt"))
        out.append({"q": q, **{k: b[k] for k in ("nf", "gain", "s11")}})
    return out


def plot(runs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(11, 4))
    for r in runs:
        c = r["curve"]
        for k, ls in (("s11_db", "-"), ("s21_db", "--"), ("s22_db", ":"), ("s12_db", "-.")):
            ax[0].plot(c["f_ghz"], c[k], ls, label=f"{k[:3].upper()} {r['corner']}")
        ax[1].plot(c["f_ghz"], c["nf_db"], label=f"NF {r['corner']}")
        ax[1].plot(c["f_ghz"], c["nfmin_db"], ":", label=f"NFmin {r['corner']}")
    for a in ax:
        a.axvspan(*(f / 1e9 for f in conditions.band_hz()), color="g", alpha=.1)
        a.grid(alpha=.3)
        a.set_xlabel("f [GHz]")
        a.legend(fontsize=6, ncol=3)
    ax[0].set_ylabel("dB")
    ax[1].set_ylabel("dB")
    ax[1].set_ylim(0, 5)
    ax[0].set_title("LNA first cut: S-parameters (schematic)")
    ax[1].set_title("noise figure")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build/lna")
    a = ap.parse_args(argv)
    b = Path(a.build)
    sz = json.loads((b / "sizes.json").read_text())
    rows_char = json.loads((b / "char" / "sweep.json").read_text())
    fit = json.loads((b / "char" / "fit.json").read_text())
    spec = load_spec()
    root = b / "first_cut"
    with ThreadPoolExecutor(3) as ex:
        runs = list(ex.map(lambda c: corner_run(sz, root, c), CORNERS))
    sz["op_tt"] = runs[0]["op"]
    g3 = gm3_at(sz, root / "gm3")
    from lna import characterise
    dev = characterise.point(sz["m1"]["w_um"], round(sz["op_tt"]["m1_vgs"], 4), root / "m1_alone")
    f_ft = conditions.f0_hz() / 1e9 / dev["ft_ghz"]
    rsum = dev["rg_geom_ohm"] + dev["rs_model_ohm"]
    dev["nfmin_fukui_db"] = 10 * math.log10(1 + 2.5 * f_ft * math.sqrt(dev["gm_ms"] * 1e-3 * rsum))
    # long-channel van der Ziel/Lee: F_min = 1 + 2/sqrt(5) (w/w_T) sqrt(gamma delta (1-|c|^2)),
    # gamma = 2/3, delta = 4/3, |c| = 0.395
    dev["nfmin_vdz_db"] = 10 * math.log10(1 + 2 / math.sqrt(5) * f_ft * math.sqrt(2 / 3 * 4 / 3 * (1 - 0.395 ** 2)))
    h = hand(sz, rows_char, g3)
    qs = q_sweep(sz, root)
    tt = runs[0]["inband"]
    p_mw = sz["vdd_v"] * tt["supply_current"]
    f0_ghz = conditions.f0_hz() / 1e9
    ref = fom.table(HERE / "reference" / "chiu_lu_table1.csv")
    orla_fom = {"gain_db": tt["gain"], "iip3_dbm": tt["iip3"], "pdc_mw": p_mw, "nf_db": tt["nf"],
                "f_ghz": f0_ghz, "fom_amplitude": fom.fom(tt["gain"], tt["iip3"], p_mw, tt["nf"], f0_ghz),
                "fom_power": fom.fom(tt["gain"], tt["iip3"], p_mw, tt["nf"], f0_ghz, "power")}
    result = {"corners": {r["corner"]: r["inband"] for r in runs},
              "op": {r["corner"]: r["op"] for r in runs},
              "hand": h, "gm3": g3, "m1_alone": {k: v for k, v in dev.items() if k != "nfmin_band_db"}, "q_sweep": qs, "fom_table": ref, "fom_orla": orla_fom,
              "fit": fit["fit"], "fit_check": {k: fit[k] for k in ("max_abs_err_pct", "rms_err_pct",
                                                                  "se_slope", "se_intercept",
                                                                  "rsum_cold_vs_geom_pct")},
              "sizes": {k: sz[k] for k in ("m1", "m2", "m3", "id1_ma", "ibias_ua", "i_total_ma", "ls_paper_nh",
                                           "ls_hand_nh", "lg_hand_nh", "ld_hand_nh", "ft_paper_ghz",
                                           "ft_eff_ghz", "cin", "cout", "cb", "cdec", "cdmp", "rb", "rd", "rdmp", "hand")},
              "spirals": {k: netlist.spiral_of(v).summary() for k, v in sz["spirals"].items()},
              "seconds": {r["corner"]: r["seconds"] for r in runs}}
    (b / "area.json").write_text(json.dumps({"mm2": h["area"]["estimate_mm2"],
                                             "source": "hand estimate, milestone 1 (device areas x 3)"}))
    (b / "first_cut.json").write_text(json.dumps(result, indent=1, default=float))
    plot(runs, b / "first_cut_sparams.png")
    from lna import report
    (b / "first_cut.md").write_text(report.first_cut_md(result, spec))
    bad = [f"{r}@{c}" for c, v in result["corners"].items() for r, row in spec.items()
           if r in v and not row.passes(v[r])]
    print("first cut:", "; ".join(f"{c}: S11 {v['s11']:.1f} G {v['gain']:.1f} NF {v['nf']:.2f} "
                                  f"S12 {v['s12']:.1f} IIP3 {v['iip3']:.1f} I {v['supply_current']:.2f}"
                                  for c, v in result["corners"].items()))
    if bad:
        print("first cut misses the spec at:", ", ".join(bad))


if __name__ == "__main__":
    main()
