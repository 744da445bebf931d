"""LNA datasheet (Markdown + figures) from the bench results and the spec check."""
from __future__ import annotations

import json
from pathlib import Path

HERE = Path(__file__).parent

import numpy as np

from lna import check
from orla import conditions
from orla.spec import results_json
from lna.spec import load_checks, load_spec

PRIMARY = tuple(conditions.named_spec_corners())


def _c(z):
    z = np.array(z)
    return z[:, 0] + 1j * z[:, 1]


def plots(res: dict, figdir: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from orla import twoport
    figdir.mkdir(parents=True, exist_ok=True)
    cond = {c["name"]: c for c in res["conditions"]}
    col = {"tt": "C0", "ff": "C1", "ss": "C2"}
    # S-parameters and NF, wide and band
    fig, ax = plt.subplots(1, 3, figsize=(15, 4))
    for n in PRIMARY:
        w, b = cond[n]["wide"], cond[n]["band"]
        for k, ls in (("s11", "-"), ("s21", "--"), ("s22", ":"), ("s12", "-.")):
            ax[0].semilogx(w["f_ghz"], twoport.db20(_c(w[k])), ls, color=col[n], label=f"{k.upper()} {n}")
            ax[1].plot(b["f_ghz"], twoport.db20(_c(b[k])), ls, color=col[n], label=f"{k.upper()} {n}")
        ax[2].plot(b["f_ghz"], b["nf_db"], "-", color=col[n], label=f"NF {n}")
        ax[2].plot(b["f_ghz"], b["nfmin_db"], ":", color=col[n], label=f"NF_min {n}")
    ax[0].set_xlim(0.1, 20)
    ax[0].set_ylim(-60, 20)
    ax[0].set_title("S-parameters 0.1-20 GHz")
    ax[1].set_title("S-parameters in band")
    ax[2].set_title("NF in band (T0 = 290 K)")
    for a in ax:
        a.grid(alpha=.3, which="both")
        a.set_xlabel("f [GHz]")
        a.set_ylabel("dB")
        a.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(figdir / "sparams_nf.png", dpi=100)
    plt.close(fig)
    # Smith chart of S11 (and S22)
    fig, ax = plt.subplots(figsize=(5.2, 5.2))
    t = np.linspace(0, 2 * np.pi, 400)
    ax.plot(np.cos(t), np.sin(t), "k", lw=.8)
    for r in (0.2, 0.5, 1, 2, 5):
        c, rad = r / (1 + r), 1 / (1 + r)
        ax.plot(c + rad * np.cos(t), rad * np.sin(t), color="0.8", lw=.5)
    for x in (0.2, 0.5, 1, 2, 5):
        for sgn in (1, -1):
            g = twoport.gamma2z  # noqa: F841
            z = 1j * sgn * x + np.linspace(0, 50, 2000)
            gm = (z - 1) / (z + 1)
            ax.plot(gm.real, gm.imag, color="0.8", lw=.5)
    ax.plot([-1, 1], [0, 0], color="0.8", lw=.5)
    for n in PRIMARY:
        w, b = cond[n]["wide"], cond[n]["band"]
        f = np.array(w["f_ghz"])
        m = (f > 2) & (f < 10)
        s11 = _c(w["s11"])[m]
        ax.plot(s11.real, s11.imag, color=col[n], lw=1, label=f"S11 {n} 2-10 GHz")
        sb = _c(b["s11"])
        ax.plot(sb.real, sb.imag, "o", color=col[n], ms=3)
    ax.add_patch(matplotlib.patches.Circle((0, 0), 10 ** (-10 / 20), fill=False, ls="--", color="r",
                                           label="|S11| = -10 dB"))
    ax.set_aspect("equal")
    ax.set_xlim(-1.05, 1.05)
    ax.set_ylim(-1.05, 1.05)
    ax.axis("off")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("S11 (dots: {:g}-{:g} GHz)".format(*conditions.load()["band_ghz"]))
    fig.tight_layout()
    fig.savefig(figdir / "smith_s11.png", dpi=100)
    plt.close(fig)
    # stability
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for n in PRIMARY:
        s = np.stack([np.stack([_c(cond[n]["wide"]["s11"]), _c(cond[n]["wide"]["s12"])], -1),
                      np.stack([_c(cond[n]["wide"]["s21"]), _c(cond[n]["wide"]["s22"])], -1)], -2)
        k, d = twoport.rollett(s)
        ax.semilogx(cond[n]["wide"]["f_ghz"], k, color=col[n], label=f"K {n}")
        ax.semilogx(cond[n]["wide"]["f_ghz"], d, ":", color=col[n], label=f"|Δ| {n}")
        ax.semilogx(cond[n]["wide"]["f_ghz"], twoport.mu(s), "--", color=col[n], label=f"μ {n}")
    ax.axhline(1, color="k", lw=.6)
    ax.set_yscale("log")
    ax.set_xlabel("f [GHz]")
    ax.grid(alpha=.3, which="both")
    ax.legend(fontsize=6, ncol=3)
    ax.set_title("stability 0.1-20 GHz")
    fig.tight_layout()
    fig.savefig(figdir / "stability.png", dpi=100)
    plt.close(fig)
    space_plot(res, figdir / "condition_space.png")
    # Monte Carlo histograms
    mc = res.get("mc")
    if mc:
        spec = {**load_spec(), **load_checks()}
        keys = ["s11", "gain", "nf", "s12", "iip3", "supply_current"]
        fig, ax = plt.subplots(2, 3, figsize=(13, 6))
        for a, k in zip(ax.flat, keys):
            v = [s["figures"][k] for s in mc["samples"]]
            a.hist(v, bins=30, color="C0", alpha=.8)
            a.axvline(spec[k]["limit"], color="r", label=f"limit {spec[k]['limit']}")
            a.set_title(f"{k} [{spec[k]['unit']}]  μ={np.mean(v):.2f} σ={np.std(v, ddof=1):.3f}")
            a.legend(fontsize=7)
        fig.suptitle(f"Monte Carlo, mismatch, tt, n = {mc['n']} (seeds {mc['seed0']}..)")
        fig.tight_layout()
        fig.savefig(figdir / "mc_hist.png", dpi=100)
        plt.close(fig)


def space_plot(res: dict, path: Path, keys=("s11", "gain", "nf", "s12", "iip3", "supply_current")):
    """Each row's figure at every condition, grouped by MOS corner (x: the
    condition's place in its group; colour: cap/res corners), the limit and
    the worst condition marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = {**load_spec(), **load_checks()}
    cd = conditions.load()
    conds = [c for c in res["conditions"] if "mos" in c]
    fig, ax = plt.subplots(2, 3, figsize=(14, 6.5))
    pairs = [(c, r) for c in cd["cap_corners"] for r in cd["res_corners"]]
    for a, k in zip(ax.flat, keys):
        xs = {}
        for i, mos in enumerate(cd["mos_corners"]):
            grp = [c for c in conds if c["mos"] == mos and k in c["figures"]]
            for j, c in enumerate(grp):
                xs[c["name"]] = i + (j + 0.5) / max(len(grp), 1) - 0.5
                a.plot(xs[c["name"]], c["figures"][k], ".", ms=3, color=f"C{pairs.index((c['cap'], c['res']))}")
        a.axhline(spec[k].limit, color="r", lw=1, label=f"limit {spec[k].limit}")
        w = res.get("worst", {}).get(k)
        if w:
            wc = next(c for c in conds if c["name"] == w)
            a.plot([xs[w]], [wc["figures"][k]], "rx", ms=8, label=f"worst: {w}")
        a.set_xticks(range(len(cd["mos_corners"])), cd["mos_corners"])
        a.set_title(f"{k} [{spec[k].unit}]")
        a.grid(alpha=.3)
        a.legend(fontsize=6)
    handles = [matplotlib.lines.Line2D([], [], marker=".", ls="", color=f"C{n}", label=f"cap {c} / res {r}")
               for n, (c, r) in enumerate(pairs)]
    fig.legend(handles=handles, loc="lower center", ncol=9, fontsize=7)
    fig.suptitle(f"schematic view over the condition space ({len(conds)} conditions: MOS corner groups; "
                 "temperatures and supplies within each group)")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def markdown(res: dict, ev: dict, sz: dict, area: dict, timing: dict | None = None) -> str:
    cond = {c["name"]: c for c in res["conditions"]}
    L = []
    a = L.append
    a("# ORLA LNA — datasheet\n")
    cd = conditions.load()
    b, vnom = cd["band_ghz"], conditions.vdd_nominal()
    a(f"{b[0]:g}–{b[1]:g} GHz inductively degenerated cascode LNA, IHP SG13G2, `sg13_lv_nmos`, {vnom:g} V.  "
      "Generated by `make all` (lna/datasheet.py) from lna/benches.py; the spec check is lna/check.py.\n")
    a("| pin | function |\n|---|---|\n| RFIN | 50 Ω input (DC blocked on chip) |\n"
      f"| RFOUT | 50 Ω output (DC blocked on chip) |\n| VDD | {vnom:g} V supply |\n| VSS | ground, substrate |\n"
      f"| IBIAS | reference current **{sz['ibias_ua']:.1f} µA** into the pin (diode-connected mirror, 1:{sz['m1']['ng'] // sz['m3']['ng']}) |\n")
    a("Test conditions: 50 Ω ports; NF referred to T0 = 290 K; IIP3 from two tones at 5.20/5.30 GHz at "
      "−50 and −40 dBm (IM3 slope checked); the reference current is ideal and constant over temperature "
      "and supply; supply current counts I(VDD) + I(IBIAS).  Area: " + area.get("source", "") + ".\n")
    a("![S-parameters and NF](figures/sparams_nf.png)\n")
    a("![Smith chart](figures/smith_s11.png) ![stability](figures/stability.png)\n")
    a("## Condition space\n")
    a(conditions.space_markdown(len(cond), [c["name"] for c in conditions.ci_subset("lna")]))
    a("## Worst condition of every row (schematic view, the whole space)\n")
    a(conditions.worst_markdown([r for r in ev["rows"] if r["row"] != "area"]))
    a("\n![condition space](figures/condition_space.png)\n")
    a(f"## Specification check ({len(cond)} conditions; the specification's corners tt/ff/ss in their own columns)\n")
    a(check.table(ev))
    a("\n![Monte Carlo](figures/mc_hist.png)\n")
    a("## The specification's corners and the worst conditions\n")
    a("Every one of the " + str(len(cond)) + " conditions is in `lna/datasheet_results.json`; here the specification's "
      "corners, each row's worst condition and where P1dB was measured (" + ", ".join(res.get("p1db_at", [])) +
      ": the specification's corners, where IIP3 is lowest and where gain is highest).\n")
    shown = list(dict.fromkeys(conditions.named_spec_corners() + list(res.get("worst", {}).values()) +
                               list(res.get("p1db_at", []))))
    a("| condition | S11 | gain | NF | S12 | S22 | IIP3 (slope) | P1dB in | I [mA] | K min | V_DS margin [V] |\n"
      "|---|---|---|---|---|---|---|---|---|---|---|")
    for n in shown:
        f = cond[n]["figures"]
        p1 = f"{f['p1db_in']:.1f}" if "p1db_in" in f else "–"
        a(f"| {n} | {f['s11']:.1f} | {f['gain']:.2f} | {f['nf']:.2f} | {f['s12']:.1f} | {f['s22']:.1f} | "
          f"{f['iip3']:.1f} ({f['im3_slope']:.2f}) | {p1} | {f['supply_current']:.2f} | {f['rollett_k_min']:.2f} | "
          f"{f['vds_margin']:.3f} |")
    a(f"\n## Operating point (tt, {conditions.temp_nominal():g} °C, {vnom:g} V)\n")
    op = cond["tt"]["op"]
    a("| device | V_GS [V] | V_DS [V] | V_DSsat [V] | margin [V] |\n|---|---|---|---|---|")
    a(f"| M1 | {op['m1_vgs']:.3f} | {op['m1_vds']:.3f} | {op['m1_vdss']:.3f} | {op['m1_vds'] - op['m1_vdss']:.3f} |")
    a(f"| M2 | {op['m2_vgs']:.3f} | {op['m2_vds']:.3f} | {op['m2_vdss']:.3f} | {op['m2_vds'] - op['m2_vdss']:.3f} |")
    a(f"\nI(VDD) = {op['ivdd']*1e3:.3f} mA, I(IBIAS) = {op['iref']*1e3:.3f} mA.\n")
    a("Touchstone files (0.1–20 GHz, schematic): `lna/s2p/lna_tt.s2p`, `lna_ff.s2p`, `lna_ss.s2p`; all "
      f"{len(cond)} conditions under `build/lna/benches/s2p/`.  Post-layout (extracted core + spiral models, "
      "0.1–20 GHz, with the in-band noise parameters at T0 = 290 K): `lna/s2p/lna_post_tt.s2p`, "
      "`lna_post_ff.s2p`, `lna_post_ss.s2p`.\n")
    if timing:
        a("## Bench timing (main job)\n\n| bench | seconds |\n|---|---|")
        for k, v in timing.items():
            a(f"| {k} | {v:.1f} |")
    return "\n".join(L) + "\n"


def compact(res: dict) -> dict:
    """What the committed datasheet rests on: figures per condition and per
    Monte Carlo sample (CI compares its own run with this)."""
    mc = lambda m: {"n": m["n"], "seed0": m["seed0"], "condition": m.get("condition", "tt"), "rows": m.get("rows", []),
                    "judged": m.get("judged"), "not_judged": m.get("not_judged"),
                    "stats": m["stats"], "samples": {str(s["seed"]): s["figures"] for s in m["samples"]}}
    return {"mode": res.get("mode"), "worst": res.get("worst"), "p1db_at": res.get("p1db_at"),
            "conditions": {c["name"]: c["figures"] for c in res["conditions"]},
            "mc": mc(res["mc"]) if res.get("mc") else None,
            "mc_worst": {k: mc(v) for k, v in (res.get("mc_worst") or {}).items()}}


def signoff_md(so: dict, post: dict, res: dict) -> str:
    """Layout, sign-off verdicts, and schematic vs post-layout side by side."""
    L = []
    a = L.append
    a("\n## Layout and sign-off\n")
    a("![layout](figures/layout.png)\n")
    d = so["drc"]
    a("| check | result |\n|---|---|")
    a(f"| DRC, kit deck (main + maximal + recommended) | {sum(d['main'].values())} errors |")
    a(f"| DRC, slit rules Slt.* (density deck) | {sum(d['slit'].values())} errors |")
    a(f"| DRC, density/fill (finished tile only, not applicable) | {sum(d['density'].values())} hits: "
      f"{', '.join(sorted(d['density']))} |")
    a(f"| LVS vs xschem LVS netlist | {'match' if so['lvs'].get('top_match', so['lvs']['match']) else 'NO MATCH'} |")
    inst = so["lvs"].get("instance")
    if inst:
        a(f"| LVS of the block placed by position in its port order ({' '.join(inst['ports'])}) | "
          f"{'match' if inst['match'] else 'NO MATCH'} |")
    g = so["guard_ring"]
    a(f"| M1 guard ring | {'closed p+ ring on VSS' if g['pass'] else g['reason']} |")
    ar = so["area"]
    a(f"| active area excluding spirals | {ar['mm2']:.4f} mm² ({ar['source']}; device footprints alone "
      f"{ar['device_sum_mm2']:.4f} mm²) |")
    how = {"merged": "R only + C only, merged", "RC": "RC"}.get(so["pex"].get("mode", "RC"), so["pex"].get("mode"))
    a(f"| extraction | kpex 2.5D {how}: {so['pex']['n_r']} R, {so['pex']['n_c']} C (MIM plates included); spiral "
      "models attached at the spiral terminals (lna/postlayout.py) |\n")
    a("Largest extracted capacitances between nets (fF): " +
      ", ".join(f"{k} {v:.1f}" for k, v in so["pex"].get("net_caps_ff", {}).items()) + "\n")
    a("How the extracted view is built: kpex writes every transistor finger as its own one-finger "
      "device; the kit model is not additive over fingers (outer fringe cfrw/ng, end-strip diffusion "
      f"on every ng = 1 device), so each of the {so['pex'].get('fingers', '?')} fingers is written as 1/ng "
      "of its drawn device at its own extracted terminals (lna/postlayout.py).\n")
    ec = so.get("estimate_check", {})
    a("The schematic view carries the layout's wiring capacitance as an estimate (test-harness "
      "capacitors between schematic nets, `lna/layout_parasitics.json`, written by an earlier "
      "extraction); the sizing trims L_g, L_D and C_out with it.  This run's extraction "
      + ("agrees with it (every pair within 15 % or 1 fF)." if ec.get("pass") else
         "DIFFERS from it: " + "; ".join(ec.get("mismatches", []))) + "\n")
    a("| net pair | estimate (fF) | this extraction (fF) |\n|---|---|---|")
    est = json.loads((HERE / "layout_parasitics.json").read_text())["caps_ff"]
    ext = so["pex"].get("estimate_ff", {})
    for k in sorted(set(est) | set(ext)):
        a(f"| {k} | {est.get(k, 0.0):.2f} | {ext.get(k, 0.0):.2f} |")
    a("\nSchematic (with the estimate) vs post-layout (worst in band):\n")
    keys = ["s11", "gain", "nf", "s12", "s22", "iip3", "supply_current", "rollett_k_min"]
    a("| corner | view | " + " | ".join(keys) + " |\n|" + "---|" * (len(keys) + 2))
    sch = {c["name"]: c["figures"] for c in res["conditions"]}
    for c in post["conditions"]:
        n = c["name"]
        a(f"| {n} | schematic | " + " | ".join(f"{sch[n][k]:.2f}" for k in keys) + " |")
        a(f"| {n} | post-layout | " + " | ".join(f"{c['figures'][k]:.2f}" for k in keys) + " |")
    pc = so.get("pex_compare")
    if pc:
        from lna.signoff_flow import compare_table
        a("\n### Faster extraction: R-only + C-only merged, against full RC\n")
        a("kpex's RC mode distributes every net's capacitance over its resistor network's nodes (Python, "
          "single-threaded: the slow part).  Its R-only and C-only runs, merged with each net's capacitance "
          "lumped at the node carrying the net's name (`orla/pex.py`), are an order of magnitude faster and "
          "serve the rest of rx_in (0.013 dB from RC on the attenuator).  On this block they are compared "
          "every main-job run at tt and at the slow extreme:\n")
        a(compare_table(pc))
        a("\nThe signed-off view is " + ("the merged one." if so["pex"].get("mode") == "merged" else
          "full RC: the merged view " + ("agrees and may replace it." if pc["pass"] else
                                         "does not agree (series resistance of the MIM plates and leads and the "
                                         "distribution along the 72-finger drain wiring are lost by lumping).")) +
          "\n")
    rc = so.get("reduction_compare")
    if rc:
        from lna.signoff_flow import reduction_table
        a("\n### Reduced view, against the unreduced one\n")
        a("Every post-layout bench above runs on the extracted view reduced by TICER (`orla/reduce.py`, "
          "parameters from `orla/conditions.yaml` extraction.reduction): nodes whose time constant is at most "
          "tau are eliminated by the star-mesh transform (exact at DC, the capacitance between nets "
          "conserved).  The sign-off holds it against the unreduced view (stability sweep 0.1-44.7 GHz, past "
          "40 GHz):\n")
        a(reduction_table(rc))
        a("")
    pr = so.get("pex_reference")
    if pr:
        a("\n### Full RC through orla/kpex_fast.py, against kpex's own entry point\n")
        a("kpex's RC mode distributes the capacitance three times per run and clips each area against every "
          "candidate node site; `orla/kpex_fast.py` distributes once and clips with the nearest sites only "
          "(the same regions, clipped in another order).  The signed-off view was extracted both ways:\n")
        a("| runner | kpex run, s (one thread) |\n|---|---|")
        a(f"| {pr['view_runner']} (the signed-off view) | {sum(pr['view_kpex_s'].values()):.0f} |")
        a(f"| {pr['runner']} (reference) | {sum(pr['kpex_s'].values()):.0f} |")
        a("\nNetlists: " + ("the same, line for line, but for kpex's date line." if pr["same"] else
                            "DIFFERENT: " + "; ".join(pr["diff"])) + "\n")
        run = so.get("run")
        if run:
            a(f"Run: `{run['command']}` at {run['commit']}, {run['cores']} cores, {run['date']} (each kpex run "
              "single-threaded, beside the sign-off's other runs).\n")
    a("\nPost-layout specification check (the run's figures against the specification as it stands, by the "
      "sign-off's own gate).  IIP3 post-layout from two tones at -40 and -30 dBm (slope-checked): "
      "at -50 dBm the extracted netlist's IM3 sits on the transient's numerical floor.\n")
    from lna.signoff_flow import post_gate
    a(check.table(post_gate(post, so["area"])))
    return "\n".join(L) + "\n"


SPIRAL_LABEL = {"lg": "L_g", "ls": "L_s", "ld": "L_D"}
BEFORE_PATH = HERE / "metals_before.json"
BEFORE_ROWS = ("s11", "gain", "nf", "s12", "s22", "iip3", "supply_current", "rollett_k_min", "delta_max",
               "vds_margin")


def spiral_figures(sz: dict) -> dict:
    """Per spiral: L and Q at 1, 5.25 and 10 GHz (one port, LB grounded),
    the SRF, R_dc and R at 5.25 GHz, from the model (orla/spiral.py) and from
    the closed-form model it replaced; the coupling between the spirals at
    their layout places."""
    from lna.netlist import coupling_of, spiral_of
    from orla import spiral as sp_mod
    out = {"spirals": {}, "coupling": {}}
    for k, g in sz["spirals"].items():
        sp = spiral_of(g)
        new = {"l_dc_nh": sp.l_nh, "r_dc_ohm": sp.r_dc_ohm, "r_f0_ohm": sp.r_ohm(), "srf_ghz": sp.srf_hz / 1e9,
               "cp_ff": sp.cp_ff, "cox_ff": 2 * sp.cox_ff, "ladder_err": max(sp.e["ladder"]["err_r"], sp.e["ladder"]["err_l"]),
               "closed_forms_nh": sp_mod.closed_forms_nh(sp.d_um, sp.d_out_um, sp.w_um, sp.s_um, sp.nr)}
        for f in sp_mod.F_REPORT_HZ:
            new[f"l_{f / 1e9:g}ghz_nh"] = sp.l_eff_nh(f)
            new[f"q_{f / 1e9:g}ghz"] = sp.q(f)
        old = sp_mod.earlier_model(sp.w_um, sp.s_um, sp.d_um, sp.nr)
        out["spirals"][k] = {"geometry": {x: g[x] for x in ("w_um", "s_um", "d_um", "nr_r")}, "model": new, "earlier": old}
    for (a, b), c in sorted(coupling_of(sz).items()):
        out["coupling"][f"{a}-{b}"] = {"m_ph": c["m_h"] * 1e12, "k": c["k"]}
    return out


def spiral_plot(sz: dict, png: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from lna.netlist import spiral_of
    from orla import spiral as sp_mod
    f = np.logspace(8, np.log10(40e9), 200)
    fig, ax = plt.subplots(1, 3, figsize=(15, 4))
    for i, (k, g) in enumerate(sz["spirals"].items()):
        sp = spiral_of(g)
        z = 1 / sp.y_matrix(f)[:, 0, 0]
        ax[0].semilogx(f / 1e9, z.imag / (2 * np.pi * f) * 1e9, color=f"C{i}", label=f"{SPIRAL_LABEL[k]} one port")
        ax[0].semilogx(f / 1e9, sp.z_series(f).imag / (2 * np.pi * f) * 1e9, ":", color=f"C{i}", label=f"{SPIRAL_LABEL[k]} winding")
        ax[1].semilogx(f / 1e9, z.imag / z.real, color=f"C{i}", label=SPIRAL_LABEL[k])
        ax[2].loglog(f / 1e9, sp.z_series(f).real, color=f"C{i}", label=f"{SPIRAL_LABEL[k]} ladder")
        p = sp_mod.peec(sp.drawn, f[::20])
        ax[2].loglog(f[::20] / 1e9, p.z_ohm.real, "o", ms=3, color=f"C{i}", label=f"{SPIRAL_LABEL[k]} PEEC")
    ax[0].set_ylim(0, None)
    ax[0].set_title("L = Im(Z)/w: one port (LB grounded), winding alone")
    ax[1].set_ylim(-5, 25)
    ax[1].set_title("Q (one port, LB grounded)")
    ax[2].set_title("R(f) of the winding: ladder and PEEC")
    for a in ax:
        a.grid(alpha=.3, which="both")
        a.set_xlabel("f [GHz]")
        a.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def measured_md() -> str:
    """The spiral model against IHP's measured SG13G2 2 nH octagon
    (orla/spiral_measured.py): the fitted constants and every row of the
    comparison, before the fit and now."""
    from orla import spiral as sp_mod
    from orla import spiral_measured as meas
    cal = sp_mod.calibration()
    rows = meas.compare()
    bad = meas.verdict(rows)
    L = ["\n### The model against a measured SG13G2 spiral\n",
         "IHP's measured 2 nH octagon (`../shared/measured`: two dies, 2-port and differential, each file checked "
         "against its SHA-256) is `inductor2` w = 12 µm, s = 3 µm, d = 200 µm, two turns by outline.  The model's "
         "three fitted constants (`orla/spiral_calibration.yaml`, each with its basis there) are fitted on die "
         f"{meas.fit_die()}'s 2-port data alone: k_rsh = {cal['k_rsh']:.4f} (the winding's DC resistance over the "
         f"drawn path's at the stack file's sheet resistance), k_crowd = {cal['k_crowd']:.4f} (the share of the "
         f"filament solution's current crowding the coil shows), k_rho_sub = {cal['k_rho_sub']:.4f} (the substrate's "
         "resistivity under the coil over the process's).  The other die and both differential files are the check.  "
         "Gates: L within 3 %, Q within 10 %, self-resonance within 5 % (`orla/gates.yaml` spiral_measured_*); "
         + ("every row within them." if not bad else f"{len(bad)} rows outside: " + "; ".join(bad)) + "\n",
         meas.table(meas.compare({k: 1.0 for k in sp_mod.CAL_KEYS}), rows), "",
         "Range: one measured geometry; the constants are applied to every spiral of the designs (other widths, "
         "turns and diameters) as an extrapolation.  The winding's resistors go through the kit's `Rparasitic` "
         "(TC1 of the kit; `res_rpara`'s Monte Carlo spread of its statistical library), so every figure below is at "
         "its condition's temperature.\n"]
    return "\n".join(L)


def spiral_md(sz: dict, comp: dict, spf: dict) -> str:
    """The spirals' section: the model's figures, the closed-form model it
    replaced, the coupling, and the LNA's rows before and after."""
    from orla import spiral as sp_mod
    L = []
    a = L.append
    a("\n## Spirals: the model from the drawn geometry\n")
    a("Each spiral is modelled from the kit PCell's own drawn path (`orla/spiral.py`): the centre line of every "
      "TopMetal1 and TopMetal2 strip the PCell draws, chained from LA to LB through the TopVia2 arrays; "
      "L is the Greenhouse partial-inductance sum over that path, R(f) and L(f) the PEEC solution of the path split "
      "into filaments across its width and thickness (skin effect and the current crowding of the other turns), "
      "written into the netlist as a passive R-L ladder fitted from 0.1 to 40 GHz; the capacitance between turns and "
      "of the crossings by the energy method, to the substrate from the drawn metal (Sakurai-Tamaru); the spirals' "
      "mutual inductances at the places the layout generator draws them (`lna/layout.spiral_places`), as K elements "
      "in the schematic and post-layout views.  L and Q below: one port at LA, LB grounded (SUB grounded).\n")
    a("![spirals](figures/spirals.png)\n")
    fr = [f"{f / 1e9:g}" for f in sp_mod.F_REPORT_HZ]
    a("| spiral | w / s / d [µm], turns | model | L DC [nH] | " + " | ".join(f"L {x} GHz [nH]" for x in fr) + " | "
      + " | ".join(f"Q {x} GHz" for x in fr) + " | SRF [GHz] | R DC [Ω] | R 5.25 GHz [Ω] |")
    a("|---|---|---|---|" + "---|" * (2 * len(fr)) + "---|---|---|")
    for k, v in spf["spirals"].items():
        g, m, o = v["geometry"], v["model"], v["earlier"]
        geo = f"{g['w_um']} / {g['s_um']} / {g['d_um']}, {g['nr_r']}"
        a(f"| {SPIRAL_LABEL[k]} | {geo} | drawn path | {m['l_dc_nh']:.3f} | "
          + " | ".join(f"{m[f'l_{x}ghz_nh']:.3f}" for x in fr) + " | " + " | ".join(f"{m[f'q_{x}ghz']:.1f}" for x in fr)
          + f" | {m['srf_ghz']:.1f} | {m['r_dc_ohm']:.2f} | {m['r_f0_ohm']:.2f} |")
        a(f"| | | closed form (replaced) | {o['l_nh']:.3f} | "
          + " | ".join(f"{o[f'l_{x}ghz_nh']:.3f}" for x in fr) + " | " + " | ".join(f"{o[f'q_{x}ghz']:.1f}" for x in fr)
          + f" | {o['srf_ghz']:.1f} | – | {o['r_ohm']:.2f} (all f) |")
    a("\nThe drawn path's L against the published closed forms (S. S. Mohan et al., IEEE JSSC 34(10), 1999, octagon), "
      "and the model's capacitances:\n")
    a("| spiral | drawn path L DC [nH] | modified Wheeler | current sheet | monomial | C_p [fF] | C to substrate [fF] | ladder vs PEEC, worst |")
    a("|---|---|---|---|---|---|---|---|")
    for k, v in spf["spirals"].items():
        m, cf = v["model"], v["model"]["closed_forms_nh"]
        a(f"| {SPIRAL_LABEL[k]} | {m['l_dc_nh']:.3f} | {cf['wheeler']:.3f} | {cf['current_sheet']:.3f} | "
          f"{cf['monomial']:.3f} | {m['cp_ff']:.1f} | {m['cox_ff']:.1f} | {100 * m['ladder_err']:.2f} % |")
    a("\nCoupling between the spirals at their layout places (currents entering at LA; L_D is drawn mirrored, "
      "the winding sense in which its coupling back to L_g opposes the feedback through M1's C_gd):\n")
    a("| pair | M [pH] | k |\n|---|---|---|")
    for pair, c in spf["coupling"].items():
        x, y = pair.split("-")
        a(f"| {SPIRAL_LABEL[x]} – {SPIRAL_LABEL[y]} | {c['m_ph']:+.2f} | {c['k']:+.4f} |")
    a(measured_md())
    if BEFORE_PATH.exists():
        before = json.loads(BEFORE_PATH.read_text())
        a(f"\nThe LNA's rows before ({before['run']}) and after (this run: the spiral model fitted on the measured "
          "coil, every spiral's winding and every extracted wiring resistor through the kit's Rparasitic, so at the "
          "analysis temperature; the LNA re-trimmed by the flow with it, not re-designed):\n")
        a("| row | schematic worst over the space, before | after | post-layout worst of tt/ff/ss, before | after "
          "| post-layout at the row's worst condition, before | after |")
        a("|---|---|---|---|---|---|---|")
        post = comp.get("post_layout", {}).get("conditions", {})
        pw = comp.get("post_worst")
        lims = {**load_spec(), **load_checks()}
        for r in BEFORE_ROWS:
            if r not in lims:
                continue
            lim = lims[r]
            bw = before["schematic_worst"].get(r, {})
            aw = comp["worst"].get(r)
            after_w = comp["conditions"][aw][r] if aw else None
            bp = [before["post_layout"][c][r] for c in PRIMARY if r in before["post_layout"].get(c, {})]
            ap = [post[c][r] for c in PRIMARY if c in post and r in post[c]]
            worst = lambda xs: lim.worst(dict(enumerate(xs)))[1] if xs else None
            fmt = lambda x: "–" if x is None else f"{x:.3f}"
            bpw = before.get("post_worst", {}).get(r, {})
            apc = pw["worst"].get(r) if pw else None
            apw = pw["conditions"].get(apc, {}).get(r) if pw else None
            a(f"| {r} | {fmt(bw.get('value'))} ({bw.get('condition', '–')}) | {fmt(after_w)} ({aw or '–'}) | "
              f"{fmt(worst(bp))} | {fmt(worst(ap))} | {fmt(bpw.get('value'))} ({bpw.get('condition', '–')}) | "
              f"{fmt(apw)} ({apc or '–'}) |")
    return "\n".join(L) + "\n"


def post_worst_md(pw: dict, ev_rows=None) -> str:
    """The extracted view at each row's worst condition of the schematic view."""
    L = []
    a = L.append
    a("\n## Post-layout at each row's worst condition\n")
    a("The extracted view (the sign-off's reduced RC view) run at the condition where the schematic view is worst "
      "for each row (over the whole space above); every row judged at every one of these conditions.\n")
    by = {c["name"]: c["figures"] for c in pw["conditions"]}
    lims = {**load_spec(), **load_checks()}
    rows = [r for r in pw["worst"] if r in lims]
    a("| condition | worst for | " + " | ".join(rows) + " |")
    a("|---|---|" + "---|" * len(rows))
    for name, f in by.items():
        who = ", ".join(r for r, c in pw["worst"].items() if c == name)
        a(f"| {name} | {who} | " + " | ".join(
            ("–" if r not in f else f"{f[r]:.3f}" + ("" if lims[r].passes(f[r]) else " **FAIL**")) for r in rows) + " |")
    a(f"\nVerdict: {'PASS' if pw['check']['pass'] else 'FAIL'}.\n")
    return "\n".join(L) + "\n"


def environment_md(er: dict, area: dict | None = None) -> str:
    """The chip environment section: the environment as stated, the wiring
    inductance model's summary, then lna/environment.py's report (both
    views), from an environment_results.json."""
    from lna import environment
    e = conditions.environment()
    L = ["\n## Chip environment: supply, ground and wiring inductance\n"]
    a = L.append
    a("How the block meets a chip (orla/conditions.yaml `environment`; harness models, swept by "
      "lna/environment.py): VDD from an off-chip source through one bondwire onto its pad, "
      f"{e['supply']['bondwire_nh'][0]:g}–{e['supply']['bondwire_nh'][-1]:g} nH ({e['supply']['r_ohm_per_nh']:g} ohm "
      f"per nH, the DC resistance: the least damping), pad {e['supply']['pad_ff']:g} fF to VSS, no off-chip "
      "decoupling; VSS to the ground the RF ports are referred to through a common inductance of "
      f"{e['ground']['common_nh'][0]:g}–{e['ground']['common_nh'][-1]:g} nH (an ideal plane; the chip's ground grid "
      "to GSG probe pads beside the RF pads, tens of pH; a packaged die's exposed paddle through several "
      "downbonds in parallel, 0.1–0.2 nH); IBIAS a high-impedance reference with "
      f"{e['bias']['pad_ff']:g} fF to VSS; RF ports {e['rf_port_ohm']:g} Ω at the block's pins.  The RF pads "
      f"and their ESD protection are a later block (UNMET block:pads_esd): {conditions.pads_esd_text()}, which "
      "the input match (L_g) and the output match will have to absorb.  Nominal point: "
      f"{e['supply']['nominal_nh']:g} nH supply, "
      f"{e['ground']['nominal_nh']:g} nH ground (a probe station).\n")
    w = er.get("wiring")
    if w:
        a("The extracted view with wiring inductance (lna/postlayout.py, orla/wiring.py): beside kpex's "
          "resistors of the supply, ground and RF nets, each route's partial inductance from its drawn length, "
          "width, thickness and layer (Greenhouse sum of Grover's bar and filament terms), "
          f"{w['routes']} routes and {w['couplings']} mutual couplings between routes on different conductors "
          "(|k| >= 0.01); the spirals' supply and ground leads attached where they end in the extracted wiring "
          "(L_s at " + w["leads"]["ls_LB"][0] + ", L_D at " + w["leads"]["ld_LA"][0] + "), not at the pins.  "
          "Inductance per net (pH, summed over its routes): " +
          ", ".join(f"{k} {v:.0f}" for k, v in w["total_l_ph"].items()) + ".  Left out: "
          f"{w['left_out']['short']} resistors shorter than 10 µm and {w['left_out']['plates']} across plates "
          "(MIM plates, wide straps: kpex's resistance there is not a wire's).  The longest routes:\n")
        a("| net | layer | length (µm) | R kpex (Ω) | R drawn (Ω) | L (pH) |\n|---|---|---|---|---|---|")
        for r in w["long_routes"]:
            a(f"| {r['net']} | {r['layer']} | {r['length_um']:.0f} | {r['r_kpex_ohm']:.3f} | {r['r_drawn_ohm']:.3f} | "
              f"{r['l_ph']:.0f} |")
        a("\nThe sections above (sign-off, post-layout figures) are on the extracted view without wiring "
          "inductance (R and C: the signed-off view).  With it, and in the environment, the figures below hold; "
          "every point that is not stable and every row that fails is a listed miss in UNMET.\n")
    a(environment.markdown(er["results"], er["run"], intro=False))
    if environment.BEFORE_FILE.exists():
        before = json.loads(environment.BEFORE_FILE.read_text())
        a(environment.before_after_md(er["results"], before))
        if area is not None and before.get("area_mm2"):
            a(f"Area (active, excluding spirals): {before['area_mm2']:.4f} mm² before, {area['mm2']:.4f} mm² after "
              f"(limit {load_spec()['area'].text()}).\n")
    return "\n".join(L) + "\n"


def write(res_path: Path, sizes_path: Path, area_path: Path, out: Path, signoff_dir: Path | None = None,
          post_worst_path: Path | None = None, environment_path: Path | None = None) -> dict:
    res = json.loads(Path(res_path).read_text())
    sz = json.loads(Path(sizes_path).read_text())
    area = json.loads(Path(area_path).read_text())
    ev = check.evaluate(res, load_spec(), load_checks(), area)
    out.mkdir(parents=True, exist_ok=True)
    plots(res, out / "figures")
    md = markdown(res, ev, sz, area, res.get("timing_s"))
    comp = compact(res)
    if signoff_dir and (Path(signoff_dir) / "signoff.json").exists():
        so = json.loads((Path(signoff_dir) / "signoff.json").read_text())
        post = json.loads((Path(signoff_dir) / "post_results.json").read_text())
        md += signoff_md(so, post, res)
        comp["post_layout"] = {"conditions": {c["name"]: c["figures"] for c in post["conditions"]},
                               "mc_stats": post["mc"]["stats"] if post.get("mc") else None,
                               "pex_mode": so["pex"].get("mode"),
                               "pex_compare": {k: so["pex_compare"][k] for k in ("pass", "conditions", "kpex_s")}
                               if so.get("pex_compare") else None,
                               "pex_reference": so.get("pex_reference"),
                               "reduction_compare": so.get("reduction_compare")}
    if post_worst_path and Path(post_worst_path).exists():
        pw = json.loads(Path(post_worst_path).read_text())
        md += post_worst_md(pw)
        comp["post_worst"] = {"worst": pw["worst"], "conditions": {c["name"]: c["figures"] for c in pw["conditions"]},
                              "pass": pw["check"]["pass"]}
    spf = spiral_figures(sz)
    spiral_plot(sz, out / "figures" / "spirals.png")
    md += spiral_md(sz, comp, spf)
    comp["spirals"] = spf
    if environment_path and Path(environment_path).exists():
        md += environment_md(json.loads(Path(environment_path).read_text()), area)
    (out / "datasheet.md").write_text(md)
    (out / "datasheet_results.json").write_text(results_json(comp))
    return ev
