"""Sweep sg13_lv_nmos (L = 0.13 um) over width and bias in ngspice and extract
g_m, C_gs, C_gd, f_T, NF_min, R_n, Z_opt, and R_g, R_s by Z-parameters.

Bench (test harness only): ideal bias tees feed V_GS and V_DS; port 1 on the
gate, port 2 on the drain; the DUT is the device of lna/device.py (model +
geometric gate resistance).
  * g_m, C_gs, C_gd from Y at 1 GHz, where w*R_g*C_gs << 1:
      g_m = Re(Y21),  C_gd = -Im(Y12)/w,  C_gs = Im(Y11 + Y12)/w
  * R_g, R_s by cold-FET Z-parameters (V_DS = 0, V_GS = 0.8/1.0/1.2 V) at
    5.25 GHz: Re(Z12) = R_s + R_ch/2 and Re(Z11 - Z12) = R_g + R_ch/6 (approx.),
    with R_ch ~ 1/(V_GS - V_th); a straight line in 1/(V_GS - V_th) is
    extrapolated to infinite gate drive (R_ch -> 0).  These are compared with
    the geometric R_g (lna/device.py) and the model-card R_s.
  * NF_min, R_n, Gamma_opt straight from ngspice's noise two-port analysis.
"""
from __future__ import annotations

import argparse
import csv
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, env, ngspice, opcheck, twoport
from lna import device

F0_HZ = conditions.f0_hz()
BAND_HZ = conditions.band_hz()
F_LF_HZ = 1.0e9
VDS_V = 0.6             # M1's V_DS under the cascode (VDD - V_GS2)
WIDTHS_UM = [40, 60, 80, 100, 120, 160, 200, 240]
VGS_V = [0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80]
SHORT_WIDTHS_UM = [60, 100, 160]
SHORT_VGS_V = [0.50, 0.60, 0.70]


def deck(w_um: float, vgs: float, corner: str = "tt", vds: float = VDS_V) -> str:
    return f"""* M1 characterisation W={w_um}u VGS={vgs}
{ngspice.models(corner)}
Vg g0 0 dc {vgs}
Vd d0 0 dc {vds}
Lbg g0 g 1
Lbd d0 d 1
Cbg p1 g 1
Cbd p2 d 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
{device.instance('M1', 'd', 'g', '0', '0', w_um)}
.control
op
write op.raw
sp lin 1 {F_LF_HZ} {F_LF_HZ} 0
write lf.raw
sp lin 3 {BAND_HZ[0]} {BAND_HZ[1]} 1
write rf.raw
quit
.endc
.end
"""


COLD_VGS_V = [0.8, 1.0, 1.2]


def check_op(wd: Path, w_um: float, vgs: float, vds: float, corner: str) -> dict:
    """Operating-point sanity (orla/opcheck.py) of a characterisation point:
    every node within [0, max(V_GS, V_DS)].  The drain current is what this
    bench measures, so there is no reference to hold it against: the rails
    alone are checked."""
    return opcheck.check_raw(wd / "op.raw", (0.0, max(vgs, vds)),
                             f"M1 characterisation {corner} W={w_um:g} um VGS={vgs:g} V VDS={vds:g} V")


def cold_fet(w_um: float, root: Path, corner: str = "tt") -> dict:
    """Cold-FET (V_DS = 0) extraction of R_g and R_s for one width."""
    inv, z12, z11m12 = [], [], []
    for vgs in COLD_VGS_V:
        wd = root / f"{corner}_cold_w{w_um:g}_v{vgs:.2f}"
        d = deck(w_um, vgs, corner, vds=0.0).replace(
            "op\n", "op\nlet vth = @n.xm1.nsg13_lv_nmos[vth]\nwrite vth.raw vth\n", 1)
        ngspice.run(d, wd, "cold")
        check_op(wd, w_um, vgs, 0.0, corner)
        vth = float(np.real(ngspice.load(wd / "vth.raw")["vth"][0]))
        rf = ngspice.load(wd / "rf.raw")
        i0 = int(np.argmin(abs(np.real(rf["frequency"]) - F0_HZ)))
        z = twoport.s2z(twoport.s_matrix(rf))[i0]
        inv.append(1.0 / (vgs - vth))
        z12.append(z[0, 1].real)
        z11m12.append((z[0, 0] - z[0, 1]).real)
    rs = float(np.polyfit(inv, z12, 1)[1])
    rg = float(np.polyfit(inv, z11m12, 1)[1])
    return {"rs_cold_ohm": rs, "rg_cold_ohm": rg}


def point(w_um: float, vgs: float, root: Path, corner: str = "tt") -> dict:
    wd = root / f"{corner}_w{w_um:g}_v{vgs:.3f}"
    ngspice.run(deck(w_um, vgs, corner), wd, "char")
    check_op(wd, w_um, vgs, VDS_V, corner)
    op = ngspice.load(wd / "op.raw")
    lf = ngspice.load(wd / "lf.raw")
    rf = ngspice.load(wd / "rf.raw")
    id_a = -float(np.real(op["vd#branch"][0]))
    wl = 2 * np.pi * F_LF_HZ
    y = twoport.s2y(twoport.s_matrix(lf))[0]
    gm = y[1, 0].real
    cgd = -y[0, 1].imag / wl
    cgs = (y[0, 0] + y[0, 1]).imag / wl
    gds = y[1, 1].real
    i0 = int(np.argmin(abs(np.real(rf["frequency"]) - F0_HZ)))
    zopt = complex(twoport.gamma2z(rf["sopt"][i0]))
    ng = device.fingers(w_um)
    return {
        "corner": corner, "w_um": w_um, "ng": ng, "vgs_v": vgs, "id_ma": id_a * 1e3,
        "id_ua_per_um": id_a * 1e6 / w_um,
        "gm_ms": gm * 1e3, "cgs_ff": cgs * 1e15, "cgd_ff": cgd * 1e15,
        "gds_ms": gds * 1e3,
        "ft_ghz": gm / (2 * np.pi * (cgs + cgd)) / 1e9,
        "rg_geom_ohm": device.rg_ohm(w_um, ng), "rs_model_ohm": device.rs_model_ohm(w_um),
        "nfmin_db": float(np.real(rf["nfmin"][i0])), "rn_ohm": float(np.real(rf["rn"][i0])),
        "ropt_ohm": zopt.real, "xopt_ohm": zopt.imag,
        "nfmin_band_db": [float(v) for v in np.real(rf["nfmin"])],
    }


def sweep(root: Path, widths=WIDTHS_UM, vgss=VGS_V, corner="tt", jobs=None) -> list[dict]:
    pts = [(w, v) for w in widths for v in vgss]
    with ThreadPoolExecutor(jobs or env.jobs()) as ex:
        rows = list(ex.map(lambda p: point(p[0], p[1], root, corner), pts))
        cold = dict(zip(widths, ex.map(lambda w: cold_fet(w, root, corner), widths)))
    for r in rows:
        r.update(cold[r["w_um"]])
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/lna/char")
    ap.add_argument("--short", action="store_true", help="3x3 grid for CI")
    a = ap.parse_args(argv)
    out = Path(a.out)
    rows = sweep(out / "runs", *( (SHORT_WIDTHS_UM, SHORT_VGS_V) if a.short else (WIDTHS_UM, VGS_V)))
    (out / "sweep.json").write_text(json.dumps(rows, indent=1))
    keys = [k for k in rows[0] if k != "nfmin_band_db"]
    with open(out / "sweep.csv", "w", newline="") as f:
        wr = csv.DictWriter(f, keys, extrasaction="ignore")
        wr.writeheader()
        wr.writerows(rows)
    print(f"characterised {len(rows)} points -> {out/'sweep.csv'}")


if __name__ == "__main__":
    main()
