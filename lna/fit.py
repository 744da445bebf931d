"""The Pucel fit of the reference paper, reproduced on the sweep:
plot [R_opt^2 - (R_g+R_s)^2] w^2 C_gs^2 against (R_g+R_s) g_m, fit a line,
K_g = 1/slope, K_r = intercept * K_g, then predict R_opt of the widths left
out of the fit and compare with simulation.

R_g + R_s used in the fit: the geometric gate resistance plus the model-card
source resistance (lna/device.py).  The cold-FET Z-parameter values are the
cross-check (their sum agrees; their split does not, see README)."""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import numpy as np

from orla import pucel
from lna.characterise import F0_HZ

HELD_OUT_W_UM = (60, 160)


def r_par(rows, source="geom"):
    if source == "geom":
        return np.array([r["rg_geom_ohm"] + r["rs_model_ohm"] for r in rows])
    return np.array([r["rg_cold_ohm"] + r["rs_cold_ohm"] for r in rows])


def run(rows: list[dict], held_out=HELD_OUT_W_UM) -> dict:
    train = [r for r in rows if r["w_um"] not in held_out]
    test = [r for r in rows if r["w_um"] in held_out]
    a = lambda k, rs: np.array([r[k] for r in rs])
    x, y = pucel.xy(r_par(train), a("gm_ms", train) * 1e-3, a("cgs_ff", train) * 1e-15,
                    a("ropt_ohm", train), F0_HZ)
    f = pucel.fit(x, y)
    # standard errors of slope and intercept
    n = x.size
    res = y - (f.slope * x + f.intercept)
    s2 = res @ res / (n - 2)
    sxx = ((x - x.mean()) ** 2).sum()
    se_slope = np.sqrt(s2 / sxx)
    se_int = np.sqrt(s2 * (1 / n + x.mean() ** 2 / sxx))
    val = []
    for r in test:
        pred = float(pucel.ropt(f.k_g, f.k_r, r_par([r])[0], r["gm_ms"] * 1e-3,
                                r["cgs_ff"] * 1e-15, F0_HZ))
        val.append({"w_um": r["w_um"], "vgs_v": r["vgs_v"], "id_ma": r["id_ma"],
                    "ropt_sim_ohm": r["ropt_ohm"], "ropt_pred_ohm": pred,
                    "err_pct": 100 * (pred / r["ropt_ohm"] - 1)})
    rsum_geom, rsum_cold = r_par(rows), r_par(rows, "cold")
    return {"fit": f.as_dict(), "se_slope": float(se_slope), "se_intercept": float(se_int),
            "held_out_w_um": list(held_out), "validation": val,
            "max_abs_err_pct": max(abs(v["err_pct"]) for v in val) if val else None,
            "rms_err_pct": float(np.sqrt(np.mean([v["err_pct"] ** 2 for v in val]))) if val else None,
            "rsum_cold_vs_geom_pct": float(np.max(abs(rsum_cold / rsum_geom - 1)) * 100),
            "x": x.tolist(), "y": y.tolist()}


def plot(result: dict, rows: list[dict], png: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = result["fit"]
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    x, y = np.array(result["x"]), np.array(result["y"])
    ax[0].plot(x * 1e3, y * 1e3, "o", ms=4, label="simulated (fit set)")
    xx = np.linspace(0, x.max() * 1.05, 50)
    ax[0].plot(xx * 1e3, (f["slope"] * xx + f["intercept"]) * 1e3, "-",
               label=f"fit: K_g={f['K_g']:.3f}, K_r={f['K_r']:.2e}, R$^2$={f['r2']:.4f}")
    ax[0].set_xlabel(r"$(R_g+R_s)\,g_m$  [$10^{-3}$]")
    ax[0].set_ylabel(r"$[R_{opt}^2-(R_g+R_s)^2]\,\omega^2 C_{gs}^2$  [$10^{-3}$]")
    ax[0].set_title("Pucel fit, sg13_lv_nmos L=0.13 um, 5.25 GHz")
    ax[0].legend(fontsize=8)
    ax[0].grid(alpha=.3)
    v = result["validation"]
    for w in sorted({p["w_um"] for p in v}):
        pts = [p for p in v if p["w_um"] == w]
        ax[1].plot([p["id_ma"] for p in pts], [p["ropt_sim_ohm"] for p in pts], "o", label=f"W={w} um sim")
        ax[1].plot([p["id_ma"] for p in pts], [p["ropt_pred_ohm"] for p in pts], "--", label=f"W={w} um eq.(1)")
    ax[1].axhline(50, color="k", lw=.6)
    ax[1].set_xscale("log")
    ax[1].set_xlabel("I_D [mA]")
    ax[1].set_ylabel("R_opt [ohm]")
    ax[1].set_title("held-out widths: eq. (1) vs simulation")
    ax[1].legend(fontsize=8)
    ax[1].grid(alpha=.3)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Pucel K_g/K_r fit")
    ap.add_argument("--char", default="build/lna/char")
    a = ap.parse_args(argv)
    d = Path(a.char)
    rows = json.loads((d / "sweep.json").read_text())
    res = run(rows)
    (d / "fit.json").write_text(json.dumps(res, indent=1))
    plot(res, rows, d / "pucel_fit.png")
    f = res["fit"]
    print(f"K_g={f['K_g']:.4f}  K_r={f['K_r']:.3e}  R2={f['r2']:.5f}  "
          f"held-out max|err|={res['max_abs_err_pct']:.1f}%")


if __name__ == "__main__":
    main()
