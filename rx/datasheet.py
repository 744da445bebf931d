"""Datasheet of the whole receive input (rx/datasheet.md + figures +
datasheet_results.json) from one run of rx/flow.py: nothing here is typed in.

Run: python -m rx.datasheet [--results build/rx/rx_results.json] [--out build/rx/datasheet]"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

from atten import bench as att_bench
from orla import conditions
from rx import bench, estimate

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rx"


HOW = """\
* **LNA**: the LNA sign-off's own extraction (`lna/postlayout.py`: kpex 2.5D, R and C, of the core; the
  spirals as their lumped models).  The LNA is pasted into rx_in unchanged, and the flow checks that the
  extracted core is this block's LNA (XOR of every layer empty) before using it.
* **Rest** (`rx_rest`: attenuator, register, the RF strip from the LNA's edge, the VSS trunk, the control
  lines, the pins): kpex 2.5D with the register's standard cells flattened (kpex does not connect a cell
  instance's pins to the extracted wiring above it), extracted twice, R only and C only, and merged: every
  net's resistor network, with the net's capacitance to the other nets lumped at one node of it
  (`orla/pex.py: merge_r_c`).  Each switch finger is written as 1/ng of its drawn switch, as in the LNA.
* **Not in this view**: the coupling between the LNA and the rest (the attenuator sits 10 um beyond the
  LNA's edge; the RF strip continues the LNA's RFOUT lead), and wiring inductance (kpex 2.5D extracts R
  and C; no field solver is installed): the attenuator's shunt legs return to VSS through a 12 um wide
  TopMetal2 riser about 230 um long to the LNA's trunk, whose inductance this view does not see."""


def band_plot(res: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 4, figsize=(18, 4))
    for c, ls in zip(res["conditions"], ("-", "--", ":")):
        for k in att_bench.SETTINGS:
            b = c["band"][str(k)] if str(k) in c["band"] else c["band"][k]
            col = f"C{k}"
            ax[0].plot(b["f_ghz"], b["s21_db"], ls, color=col, label=f"{6 * k} dB {c['name']}")
            ax[1].plot(b["f_ghz"], b["s11_db"], ls, color=col, label=f"{6 * k} dB {c['name']}")
            ax[2].plot(b["f_ghz"], b["s22_db"], ls, color=col, label=f"{6 * k} dB {c['name']}")
            ax[3].plot(b["f_ghz"], b["nf_db"], ls, color=col, label=f"{6 * k} dB {c['name']}")
    for a, t in zip(ax, ("S21", "S11", "S22", "NF (cascade, T0 = 290 K)")):
        a.set_title(f"rx_in post-layout {t}")
        a.grid(alpha=.3)
        a.set_xlabel("f [GHz]")
        a.set_ylabel("dB")
        a.legend(fontsize=6, ncol=3)
    ax[1].axhline(-10, color="k", lw=0.8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def _k(d: dict, k):
    return d[str(k)] if str(k) in d else d[k]


def environment_lines() -> list[str]:
    """How rx_in meets a chip: the LNA's stated environment
    (orla/conditions.yaml environment), which rx_in's pins share."""
    e = conditions.environment()
    s, g = e["supply"], e["ground"]
    return ["## Chip environment", "",
            "rx_in is specified in the LNA's environment (orla/conditions.yaml `environment`, measured in "
            "`lna/datasheet.md`, section Chip environment): VDD from an off-chip source through one bondwire of "
            f"{s['bondwire_nh'][0]:g}-{s['bondwire_nh'][-1]:g} nH onto its pad ({s['pad_ff']:g} fF to VSS), VSS "
            f"through a common inductance of {g['common_nh'][0]:g}-{g['common_nh'][-1]:g} nH to the ground of the "
            f"RF ports, IBIAS a high-impedance reference, RF ports {e['rf_port_ohm']:g} ohm at the pins; VDDD "
            "through its own bondwire and pad (the register is static between writes: its supply carries no RF "
            "current).  The RF pads and their ESD protection are a later block (UNMET block:pads_esd): "
            f"{conditions.pads_esd_text()}.  The post-layout figures "
            "below are on the extracted views without wiring inductance and with an ideal supply and ground; the "
            "LNA alone is not stable in that environment today (UNMET figure:lna:stability_in_chip_environment), "
            "and rx_in's rest has not been measured in it.", ""]


def extremes_lines(po: dict) -> list[str]:
    """The post-layout benches at the chain's step-error extremes (rx/flow.py
    extremes_record, the main job): the conditions and why, the table per
    condition and setting, atten/spec.yaml's rows over them and tt/ff/ss
    (the attenuator's checker), and where the NF is not computed.  A run
    without them (CI's) says so."""
    L = ["## Post-layout at the chain's step-error extremes", ""]
    xr = po.get("extremes")
    if not xr:
        return L + ["Not run in this run (the main job runs them; CI runs tt/ff/ss only).", ""]
    chk = xr["check"]
    L += ["The same benches (serial write into the extracted register, then the S-parameters of the extracted "
          "chain) at the conditions of `orla/conditions.yaml` ci_conditions.chain where the schematic chain's "
          "step error is least and greatest over the whole space (`rx/bench.py` step_extremes, from "
          "`atten/datasheet_results.json`): " + ", ".join(f"{n} ({conditions.describe(conditions.parse_name(n))})"
                                                        for n in xr["conditions"])
          + ".  The metal resistances (extracted wiring, spiral windings) follow the analysis temperature "
          "through the kit's Rparasitic.  Step at 5.25 GHz; step error = worst signed (step - 6k dB) over "
          f"{conditions.band_text()}; S11/S22 max over the band; each figure against its row of "
          "`atten/spec.yaml`.", "",
          bench.conditions_table(xr["bench"], xr["conditions"]), "",
          "atten/spec.yaml's rows over every post-layout condition of this run ("
          + ", ".join(conditions.named_spec_corners() + list(xr["conditions"])) + "; `atten/bench.py` check):", "",
          "| row | pass rule | worst | at | margin | result |", "|---|---|---|---|---|---|"]
    for name, r in chk["rows"].items():
        w = "--" if r["worst"] is None else f"{r['worst']:.3f}"
        m = "--" if r["margin"] is None else f"{r['margin']:.3f}"
        L.append(f"| {name} | {att_bench.load_spec()[name].text()} | {w} | {r['worst_at']} | {m} | "
                 f"{'PASS' if r['pass'] else 'FAIL'}"
                 + (f" (missing: {'; '.join(map(str, r['missing']))})" if r["missing"] else "") + " |")
    no_nf = {n: v for n, v in xr["nf"].items() if v != "computed"}
    if no_nf:
        L += ["", "**NF** is not computed at " + ", ".join(no_nf) + ": the noise cascade needs the extracted "
              "LNA's noise parameters at the same condition, and the LNA's sign-off runs its post-layout noise "
              "at the specification's corners (tt/ff/ss) only; the steps and return losses above need none."]
    return L + [""]


def write(res: dict, out: Path, build: Path = BUILD) -> Path:
    out = Path(out)
    fig = out / "figures"
    fig.mkdir(parents=True, exist_ok=True)
    rg, bl, po = res["register"], res["block"], res["post"]
    b = po["bench"]
    band_plot(b, fig / "rx_post_band.png")
    for name, src in (("rx_layout.png", build / "block/rx_layout.png"),
                      ("rx_layout_atten.png", build / "block/rx_layout_atten.png"),
                      ("reg_layout.png", build / "register/reg_layout.png")):
        shutil.copy(src, fig / name)
    d = bl["drc"]
    conds = b["conditions"]
    chk = b["check"]
    x1, y1, x2, y2 = bl["bbox_um"]
    L = ["# Receive input rx_in (LNA + stepped attenuator + serial register) -- datasheet", "",
         "Generated by `rx/datasheet.py` from one run of `python -m rx.flow` (nothing here is typed in).  "
         f"The whole {conditions.band_text()} receive input as one block on IHP SG13G2: the LNA (`lna/`), the 0/6/12/18 dB "
         "stepped attenuator and its serial control register (`atten/`), laid out together by `rx/layout.py` "
         "and checked as one block.  The schematic-level figures of the LNA and the attenuator are in "
         "`lna/datasheet.md` and `atten/datasheet.md`.", "",
         "## Pins", "",
         "| pin | what |", "|---|---|",
         "| RFIN | RF input (50 ohm), LNA input |", "| RFOUT | RF output (50 ohm), attenuator output |",
         f"| VDD, IBIAS | LNA supply {conditions.vdd_nominal():g} V and reference current (see the LNA datasheet) |",
         f"| VDDD | register supply {conditions.vdd_nominal():g} V |", "| VSS | ground |",
         "| clk, rst_n, sdata, load | serial register: MSB first on rising clk, `load` strobes the word, "
         "`rst_n` low = setting 0 (protocol in `atten/rtl/atten_reg.v`) |", "",
         *environment_lines(),
         "## Layout", "",
         f"Block {x2 - x1:.1f} x {y2 - y1:.1f} um ({bl['block_mm2']:.4f} mm2, spirals included).", "",
         "![rx_in layout](figures/rx_layout.png)", "",
         "Attenuator (top) and register row (below it), with the control lanes:", "",
         "![attenuator and register](figures/rx_layout_atten.png)", "",
         "Register alone (`atten/reg_layout.py`: kit cells sg13g2_dfrbp_1 x4, sg13g2_mux2_1 x2 in one row, "
         "placed by reference from the kit's GDS, wired on Metal2/Metal3):", "",
         "![register layout](figures/reg_layout.png)", "",
         "## Sign-off", "",
         "| check | result |", "|---|---|",
         f"| register standard-cell netlist, RTL self-checking bench (Icarus, kit cell models) | "
         f"{rg['tb']['checks']} checks, {'PASS' if rg['tb']['pass'] else 'FAIL'} |",
         f"| register layout alone: DRC kit deck (main + slit) | {rg['drc']['errors']} errors |",
         f"| register layout alone: LVS vs `atten/xschem/atten_reg.sch` | "
         f"{'match' if rg['lvs']['match'] else 'NO MATCH'} |",
         f"| rx_in: DRC kit deck (main + maximal + recommended) | {sum(d['main'].values())} errors |",
         f"| rx_in: DRC slit rules Slt.* | {sum(d['slit'].values())} errors |",
         f"| rx_in: DRC density/fill (finished tile only, not applicable to a block) | "
         f"{sum(d['density'].values())} hits ({', '.join(sorted(d['density']))}) |",
         f"| rx_in: LVS vs `rx/xschem/rx_in.sch` (LNA, attenuator, register; standard cells at transistor level) | "
         f"{'match' if bl['lvs']['match'] else 'NO MATCH'} |",
         f"| extracted LNA core is this block's LNA (XOR of every layer) | "
         f"{'yes' if po['same_lna_layout'] else 'NO'} |",
         f"| extraction of the rest (kpex 2.5D, R only + C only, merged) | {po['pex']['n_r']} resistors, "
         f"{po['pex']['n_c']} capacitors, {po['pex']['n_mos']} transistors ({po['pex']['fingers']} switch fingers "
         f"written as 1/ng of the drawn switch) |", "",
         "## Post-layout, per setting", "",
         "The extracted LNA (its own sign-off's extraction, spirals as lumped models) and the extracted rest "
         f"(attenuator, register, wiring) between 50-ohm ports, {conditions.nominal_text()}.  For each setting and corner a "
         "transient of the extracted register (C-only view) resets it, clocks the two bits in serially (MSB "
         f"first, {1e3 / bench.T_CLK_NS:g} MHz) and strobes `load`; the four switch-control nets must end at the "
         "setting's levels.  "
         "The S-parameter run then uses the R + C view of the rest with the register's transistors taken out "
         "and its outputs held at the levels the write produced (`rx/bench.py` says why).  Steps at 5.25 GHz "
         f"relative to setting 0; worst error = worst signed (step - 6k dB) over {conditions.band_text()} and tt/ff/ss; "
         "S11/S22 max over the band and corners; NF max over the band (T0 = 290 K).", "",
         bench.table(b), "",
         "![post-layout S21, S11, S22, NF](figures/rx_post_band.png)", "",
         "**NF** is the noise-correlation cascade (`orla/noise.py`) of the extracted LNA's noise parameters "
         "(NF_min, R_n, Gamma_opt from its own sign-off, ngspice Sparse) with the S-parameters of the extracted "
         "rest alone (the same held levels, KLU), the rest being passive at thermal equilibrium (Twiss).  "
         "ngspice's own NF of the 24k-node chain is not used: Sparse takes minutes per noise run of it, and "
         "KLU's noise on the extracted LNA alone disagreed with Sparse's (README: KLU vs Sparse).  On the "
         "schematic view the same cascade reproduces the simulated chain NF (`atten/datasheet.md`, noise "
         f"cascade); here the cascade's S21 and S11 agree with the simulated chain within "
         f"{b['cascade']['worst_db']:.4f} dB (limit {b['cascade']['tol_db']} dB): "
         f"**{'PASS' if b['cascade']['pass'] else 'FAIL'}**.", "",
         f"Touchstone views ({conditions.band_text()}, S-parameters of the extracted block with the cascade's noise "
         "parameters, T0 = 290 K): `rx/s2p/rx_in_<corner>_set<k>.s2p` for tt/ff/ss and settings 0-3.", "",
         "**IIP3** is not simulated on the extracted block (a two-tone transient of the 24k-node chain); the "
         "chain's IIP3 per setting and corner is in `atten/datasheet.md` (schematic view) and the extracted "
         "LNA's in `lna/datasheet.md`.", "",
         "Control-net levels written by the serial transient (V, sw6_on / sw6_off / sw12_on / sw12_off):", "",
         "| corner | setting 0 | setting 1 | setting 2 | setting 3 |",
         "|---|---|---|---|---|"]
    for c in conds:
        lv = [" / ".join(f"{_k(c['levels'], k)[n]:.2f}" for n in ("sw6_on", "sw6_off", "sw12_on", "sw12_off"))
              for k in att_bench.SETTINGS]
        L.append(f"| {c['name']} | " + " | ".join(lv) + " |")
    L += ["",
          "## Specification (atten/spec.yaml, post-layout)", "",
          "| row | pass rule | worst | at | margin | result |", "|---|---|---|---|---|---|"]
    for name, r in chk["rows"].items():
        L.append(f"| {name} | {att_bench.load_spec()[name].text()} | {r['worst']:.3f} | {r['worst_at']} | {r['margin']:.3f} | "
                 f"{'PASS' if r['pass'] else 'FAIL'} |")
    L += ["", *extremes_lines(po)]
    es = po["estimate"]
    L += ["## Layout estimate in the schematic view", "",
          "The attenuator is trimmed (`atten/sizing.py`) on its schematic with a lumped resistance in series "
          "with each shunt switch's source (`atten/layout_parasitics.json`), the layout's effective shunt-leg "
          "resistance (`rx/estimate.py` says why).  This run checks it: the schematic chain with the committed "
          "estimate against the post-layout steps above (band mean), and fits a new one.", "",
          "| corner | setting | post-layout step (dB) | schematic + estimate (dB) | difference | limit | result |",
          "|---|---|---|---|---|---|---|"]
    for row in es["rows"]:
        L.append(f"| {row['corner']} | {row['setting']} | {row['post_db']:.3f} | {row['schematic_est_db']:.3f} | "
                 f"{row['diff_db']:+.3f} | {row['tol_db']} | {'PASS' if row['pass'] else 'FAIL'} |")
    L += ["", "The limit is tighter at tt, where the estimate was fitted (three steps, two resistances), than at "
          "ff/ss, where a fixed resistor does not follow the switches' corners exactly.", "",
          "| estimate | committed (ohm) | refit by this run (ohm) |", "|---|---|---|"]
    L += [f"| {k} | {v:.3f} | {es['fitted']['r_ohm'][k]:.3f} |" for k, v in es["estimate"].items()]
    L += ["", f"Refit within {int(estimate.REFIT_REL * 100)} % or {estimate.REFIT_ABS_OHM} ohm of the committed "
          f"values: {'yes' if not es['stale'] else 'NO (' + '; '.join(es['stale']) + ')'}.  "
          f"Estimate check: **{estimate.verdict(es)}**"
          + (" (the refit lands on the committed estimate; the rows marked FAIL above are what two shunt-leg "
             "resistances do not describe)" if estimate.verdict(es) == "FAIL" else "") + ".", ""]
    L += ["", f"Overall: **{'PASS' if chk['pass'] and res['pass'] else 'FAIL'}**"
          + (" (the rows over the step-error extremes included)" if po.get("extremes") else "") + ".", "",
          "## How the post-layout view is built", "", HOW, "",
          "Run times of this run:", "", "| stage | seconds |", "|---|---|"]
    for part in ("register", "block", "post"):
        L += [f"| {part}: {k} | {v:.1f} |" for k, v in res[part]["timing_s"].items()]
    L.append("")
    md = out / "datasheet.md"
    md.write_text("\n".join(L))
    (out / "datasheet_results.json").write_text(json.dumps(
        {"register": {"tb_checks": rg["tb"]["checks"], "tb_pass": rg["tb"]["pass"], "drc_errors": rg["drc"]["errors"],
                      "lvs_match": rg["lvs"]["match"]},
         "block": {"drc_errors": d["errors"], "lvs_match": bl["lvs"]["match"], "bbox_um": bl["bbox_um"]},
         "post": {"step_errors": b["step_errors"], "check": chk, "cascade": b["cascade"],
                  "estimate": {"committed_ohm": es["estimate"], "fitted_ohm": es["fitted"]["r_ohm"],
                               "worst_diff_db": es["worst_diff_db"], "pass": es["pass"]},
                  "figures": {c["name"]: c["figures"] for c in conds},
                  # the main job's second extraction of the rest by the reference runner, run for run
                  **({"pex_reference": {k: po["pex_reference"][k] for k in
                                        ("runner", "kpex_s", "view_runner", "view_kpex_s", "same", "diff")}}
                     if po.get("pex_reference") else {}),
                  **({"extremes": {"conditions": po["extremes"]["conditions"], "check": po["extremes"]["check"],
                                   "nf": po["extremes"]["nf"],
                                   "step_errors": po["extremes"]["bench"]["step_errors"],
                                   "figures": {c["name"]: c["figures"] for c in po["extremes"]["bench"]["conditions"]}}}
                     if po.get("extremes") else {})}}, indent=1) + "\n")
    return md


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", default=str(BUILD / "rx_results.json"))
    ap.add_argument("--out", default=str(BUILD / "datasheet"))
    a = ap.parse_args(argv)
    print(f"wrote {write(json.loads(Path(a.results).read_text()), Path(a.out))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
