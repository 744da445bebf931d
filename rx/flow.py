"""The whole receive input's main job (after lna.flow and atten.flow):

  register   the standard-cell netlist (atten/reg_cells.py) through the RTL's
             self-checking Icarus bench with the kit's cell models; its
             layout (atten/reg_layout.py) alone: full-deck DRC, LVS
  block      rx_in = LNA + attenuator + register (rx/layout.py): layout and
             pictures, full-deck DRC (+ Slt.* slit rules), LVS against the
             xschem netlist of rx/xschem/rx_in.sch
  post-layout  the LNA's own extraction (lna sign-off) + the extraction of
             the rest (rx/postlayout.py), the four settings written serially
             into the extracted register at tt/ff/ss, step / S11 / S22, NF by
             the noise cascade of the extracted LNA and the extracted rest
             (rx/bench.py), checked against atten/spec.yaml; the main job
             extracts the rest once more with the reference runner
             (orla/conditions.yaml extraction.reference) beside the benches,
             and kpex's netlists must be the same, run for run, and runs the
             same benches at the chain's two step-error extremes
             (rx/bench.py step_extremes: of orla/conditions.yaml's
             ci_conditions.chain, where the schematic chain's step error is
             least and greatest), atten/spec.yaml's rows judged over them and
             tt/ff/ss together (CI runs tt/ff/ss only)
  datasheet  rx/datasheet.md, its figures, rx/datasheet_results.json and the
             post-layout Touchstone files rx/s2p/rx_in_<corner>_set<k>.s2p

Needs the LNA's sign-off output (`--lna-signoff`, default build/lna/signoff,
written by lna.flow): its extracted netlist and the core layout it came
from, which must be the LNA this block holds.  A tool or simulation failure
stops with exit 2 and publishes nothing; a failed check gives exit 1.

Run: python -m rx.flow [--lna-signoff DIR] [--out build/rx] [--no-publish]"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orla import conditions, env, pex, signoff
from orla.ngspice import SimulationError
from atten import reg_cells, reg_layout
from atten import signoff as att_signoff
from lna import layout_checks
from rx import bench, estimate, layout, postlayout, schematic

HERE = Path(__file__).parent
ROOT = HERE.parent
BUILD = ROOT / "build" / "rx"


def _rel(v):
    return att_signoff._rel(v)


png = signoff.layout_png


def register(out: Path) -> dict:
    """Gate-level bench, register layout alone, its DRC and LVS."""
    out = Path(out)
    t, r = {}, {}
    t0 = time.time()
    r["tb"] = reg_cells.simulate(out / "tb")
    t["gate-level bench"] = time.time() - t0
    t0 = time.time()
    gds = reg_layout.write(out / "layout" / f"{reg_layout.CELL}.gds")
    cdl = reg_cells.netlist(reg_cells.SCH, out / "atten_reg_lvs.spice", lvs=True)
    r["drc"] = signoff.run_drc(gds, reg_layout.CELL, out / "drc")
    t["drc"] = time.time() - t0
    t0 = time.time()
    r["lvs"] = signoff.lvs_block(gds, cdl, reg_layout.CELL, reg_cells.PORTS, out / "lvs")
    t["lvs"] = time.time() - t0
    png(gds, out / "reg_layout.png", size=(1200, 500))
    b, info = reg_layout.build()
    x1, y1, x2, y2 = info["bbox"]
    r["area_um2"] = round((x2 - x1) * (y2 - y1), 1)
    r["cells"] = [c for _, c, _ in reg_cells.instances()]
    r["pass"] = bool(r["tb"]["pass"] and r["drc"]["errors"] == 0 and r["lvs"]["match"])
    r["timing_s"] = t
    return r


def block(lna_sz: dict, att_sz: dict, out: Path) -> dict:
    """rx_in layout, pictures, full-deck DRC, LVS and the device sizes (devices)."""
    out = Path(out)
    t, r = {}, {}
    t0 = time.time()
    gds = layout.write(lna_sz, att_sz, out / "layout" / f"{layout.CELL}.gds")
    _, info = layout.build(lna_sz, att_sz)
    png(gds, out / "rx_layout.png")
    ax1, ay1, ax2, ay2 = info["atten_bbox"]
    reg = info["reg"]["bbox"]
    png(gds, out / "rx_layout_atten.png", (ax1 - 15, min(reg[1], ay1) - 8, max(ax2, reg[2]) + 15, ay2 + 8))
    cdl = schematic.netlist(schematic.SCH, out / "netlist" / "rx_in_lvs.spice", lvs=True)
    t["layout + pictures + netlist"] = time.time() - t0
    t0 = time.time()
    d = signoff.run_drc(gds, layout.CELL, out / "drc")
    d["errors_total"] = d["errors"]
    r["drc"] = d
    t["drc"] = time.time() - t0
    t0 = time.time()
    r["lvs"] = signoff.lvs_block(gds, cdl, layout.CELL, schematic.SUBCKT_PINS, out / "lvs")
    t["lvs"] = time.time() - t0
    t0 = time.time()
    r["devices"] = devices(gds, cdl, lna_sz, att_sz)
    t["device sizes"] = time.time() - t0
    x1, y1, x2, y2 = info["bbox"]
    r["bbox_um"] = [round(v, 3) for v in (x1, y1, x2, y2)]
    r["block_mm2"] = round((x2 - x1) * (y2 - y1) * 1e-6, 5)
    r["cdl"] = str(cdl)
    r["pass"] = bool(d["errors"] == 0 and r["lvs"]["match"] and r["devices"]["pass"])
    r["timing_s"] = t
    return r


def devices(gds: Path, cdl: Path, lna_sz: dict, att_sz: dict) -> dict:
    """The placed LNA's transistors and the attenuator's switches at their
    sized fingers, W and L (the kit's LVS compares W and L only): every
    MOS PCell of rx_in's layout as stored, matched one to one against both
    blocks' sizes (the register's standard cells hold their own
    transistors: lna/layout_checks.check_devices), and the lna and atten
    subcircuits of rx_in's LVS netlist line by line (check_netlist).
    {"pass", "layout", "netlist": {subckt: record}, "reason"}."""
    lna_want, att_want = layout_checks.sized_mos(lna_sz), att_signoff.switch_sizes(att_sz)
    lay = layout_checks.check_devices(gds, layout.CELL, lna_want + att_want, ignore=(reg_cells.PREFIX,))
    net = {sub: layout_checks.check_netlist(cdl, sub, want) for sub, want in (("lna", lna_want), ("atten", att_want))}
    parts = [("layout", lay)] + [(f"netlist {k}", v) for k, v in net.items()]
    return {"pass": all(v["pass"] for _, v in parts), "layout": lay, "netlist": net,
            "reason": "; ".join(f"{k}: {v['reason']}" for k, v in parts if not v["pass"])}


def lna_view(lna_signoff: Path, lna_sz: dict) -> tuple[Path, Path]:
    """The LNA sign-off's extracted netlist and post-layout results (its
    noise parameters per corner), checked to be there and to come from the
    LNA this block holds."""
    lna_signoff = Path(lna_signoff)
    lna_net = lna_signoff / "pex" / "lna_postlayout.spice"
    lna_gds = lna_signoff / "pex" / "lna_core.gds"
    lna_post = lna_signoff / "post_results.json"          # its noise parameters per corner
    for f in (lna_net, lna_gds, lna_post):
        if not f.is_file():
            raise env.SetupError(f"LNA post-layout view missing: {f} (run `python -m lna.flow` first, "
                                 "or pass --lna-signoff)")
    if not postlayout.same_lna_layout(lna_gds, lna_sz):
        raise env.SetupError(f"{lna_gds} is not the LNA of lna/sizes.json: re-run the LNA sign-off")
    return lna_net, lna_post


def reference_record(ex: dict, ref: dict, runner: str, mode: str) -> dict:
    """The rest's view (extract_rest's record) against the same view
    extracted by the reference runner (orla/pex.py extract_view's record):
    kpex's netlists run for run (orla/pex.py reference_diff).  Returns
    {"runner", "mode", "runs", "kpex_s", "view_runner", "view_kpex_s",
    "same", "diff"}; "same" is True only with no difference at all."""
    diff = pex.reference_diff(ex["raw"], ref["files"])
    return {"runner": runner, "mode": mode, "runs": sorted(ref["files"]), "kpex_s": ref["seconds"],
            "view_runner": ex["runner"], "view_kpex_s": ex["kpex_s"], "same": not diff, "diff": diff}


def post_verdict(r: dict, reference: bool, extremes: bool = False) -> bool:
    """The post-layout part passes when the benches' check, the noise
    cascade and the layout estimate pass and, where the rest was extracted
    again by the reference runner (reference: the main job), the two
    extractions are the same; a reference record missing there, or
    without its verdict, fails.  extremes (the main job): the spec rows
    over tt/ff/ss and the chain's step-error extremes (the record's
    "extremes" check) must pass too; the record missing, or its check
    without a verdict, fails."""
    ok = bool(r["bench"]["check"]["pass"] and r["bench"]["cascade"]["pass"] and r["estimate"]["pass"])
    if reference:
        ref = r.get("pex_reference")
        ok = ok and isinstance(ref, dict) and ref.get("same") is True
    if extremes:
        ex = r.get("extremes")
        chk = ex.get("check") if isinstance(ex, dict) else None
        ok = ok and isinstance(chk, dict) and chk.get("pass") is True
    return bool(ok)


def extremes_record(lna_net, ex: dict, lna_post, res: dict, out: Path, names=None) -> dict:
    """The post-layout benches (rx/bench.py run) at the chain's step-error
    extremes (names, default bench.step_extremes()) on the views of the
    specification's corners' run, and atten/spec.yaml's rows over both runs
    (bench.check_over).  {"conditions", "bench", "check", "nf"}: "nf" per
    condition, "computed" or why it is not."""
    names = list(names if names is not None else bench.step_extremes())
    rx_ = bench.run(lna_net, ex["netlist"], ex["ports"], out, ex["netlist_c"], ex["ports_c"], lna_post, corners=names)
    return {"conditions": names, "bench": rx_, "check": bench.check_over([res, rx_], names),
            "nf": {c["name"]: c.get("nf_not_computed", "computed") for c in rx_["conditions"]}}


def post_layout(lna_sz: dict, att_sz: dict, lna_signoff, cdl: Path, out: Path,
                corners=tuple(conditions.named_spec_corners()), reference: bool = False) -> dict:
    """Extraction of the rest + the post-layout benches of the whole block.
    lna_signoff: the LNA sign-off's folder (checked before anything runs),
    or a function returning it, called after the rest's extraction.
    reference (the main job): the rest extracted again by the conditions
    file's reference runner (extraction.reference: the runs it names for
    the rest), from the same GDS and CDL, in the background beside the
    view's extraction and the benches, and compared run for run
    (reference_record); a difference fails the verdict."""
    out = Path(out)
    before = None if callable(lna_signoff) else lna_view(lna_signoff, lna_sz)
    t, r = {}, {}
    t0 = time.time()
    kpex = signoff.setup_kpex_venv()
    files = postlayout.rest_files(lna_sz, att_sz, cdl, out / "pex")
    bg = ThreadPoolExecutor(1)
    ref_job, ref = None, conditions.pex_reference()
    mode = conditions.load()["extraction"]["rest_mode"]
    if reference:
        if ref["runs"]["rest"] != list(pex.VIEW_RUNS[mode]):
            raise env.SetupError(f"extraction.reference.runs.rest {ref['runs']['rest']} are not the runs of the "
                                 f"rest's view {mode} {list(pex.VIEW_RUNS[mode])}")
        ref_job = bg.submit(pex.extract_view, *files, postlayout.REST, out / "pex_reference", kpex, mode,
                            ref["runner"])
    ex = postlayout.extract_rest(lna_sz, att_sz, cdl, out / "pex", kpex, files=files)
    r["pex"] = {k: ({a: str(b) for a, b in v.items()} if k == "raw" else str(v) if isinstance(v, Path) else v)
                for k, v in ex.items()}
    t["extraction (rest)"] = time.time() - t0
    lna_net, lna_post = before or lna_view(lna_signoff(), lna_sz)
    r["same_lna_layout"] = True
    t0 = time.time()
    res = bench.run(lna_net.resolve(), ex["netlist"], ex["ports"], out / "bench", ex["netlist_c"], ex["ports_c"],
                    lna_post, corners=corners)
    r["bench"] = res
    r["s2p"] = [str(f) for f in bench.write_s2p(res, out / "s2p")]
    t["post-layout benches"] = time.time() - t0
    if reference:
        # the main job: the same benches at the chain's step-error extremes
        # (orla/conditions.yaml ci_conditions.chain, rx/bench.py step_extremes)
        t0 = time.time()
        r["extremes"] = extremes_record(lna_net.resolve(), ex, lna_post, res, out / "bench_extremes")
        t["post-layout benches at the step-error extremes"] = time.time() - t0
    # the schematic view's layout estimate (atten/layout_parasitics.json)
    # against these post-layout steps; a fitted one is written beside it
    t0 = time.time()
    r["estimate"] = estimate.run(att_sz, res, out / "estimate")
    t["layout estimate check + fit"] = time.time() - t0
    if ref_job:
        t0 = time.time()
        r["pex_reference"] = reference_record(ex, ref_job.result(), ref["runner"], mode)
        t[f"reference extraction (rest), {ref['runner']} runner (waited for)"] = time.time() - t0
    bg.shutdown()
    r["timing_s"] = t
    r["pass"] = post_verdict(r, reference, extremes=reference)
    return r


def run(lna_sz, att_sz, lna_signoff, out=BUILD, corners=tuple(conditions.named_spec_corners()),
        reference: bool = False) -> dict:
    """register, block, post-layout.  lna_signoff: the LNA sign-off's folder,
    or a function that returns it, called only when the post-layout benches
    need it (after the register, the block and the rest's extraction: CI
    runs those while the LNA's sign-off is still running).  reference: the
    main job's reference extraction of the rest (post_layout)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    res = {"register": register(out / "register")}
    res["block"] = block(lna_sz, att_sz, out / "block")
    res["post"] = post_layout(lna_sz, att_sz, lna_signoff, Path(res["block"]["cdl"]), out / "post", corners,
                              reference=reference)
    res["pass"] = res["register"]["pass"] and res["block"]["pass"] and res["post"]["pass"]
    (out / "rx_results.json").write_text(json.dumps(_rel(res), indent=1, default=str))
    return res


def publish(out=BUILD):
    from rx import datasheet
    ds = datasheet.write(json.loads((Path(out) / "rx_results.json").read_text()), Path(out) / "datasheet",
                         Path(out))
    fig = HERE / "figures"
    fig.mkdir(exist_ok=True)
    shutil.copy(ds, HERE / "datasheet.md")
    shutil.copy(ds.with_name("datasheet_results.json"), HERE / "datasheet_results.json")
    for p in (ds.parent / "figures").glob("*.png"):
        shutil.copy(p, fig / p.name)
    (HERE / "s2p").mkdir(exist_ok=True)
    for p in (Path(out) / "post" / "s2p").glob("*.s2p"):
        shutil.copy(p, HERE / "s2p" / p.name)


def extremes_summary(xr: dict) -> list[str]:
    """The summary's lines of the benches at the step-error extremes
    (extremes_record): the table, each spec row over tt/ff/ss and the
    extremes with its verdict, where the NF is not computed."""
    lines = [f"post-layout at the chain's step-error extremes ({', '.join(xr['conditions'])}):",
             bench.conditions_table(xr["bench"], xr["conditions"]), ""]
    for n, r in xr["check"]["rows"].items():
        lines.append(f"{n} over tt/ff/ss and the extremes: worst "
                     + (f"{r['worst']:.3f} at {r['worst_at']}" if r["worst"] is not None else "none")
                     + f", limit {r['limit']} -> {'PASS' if r['pass'] else 'FAIL'}"
                     + (f" (missing: {'; '.join(map(str, r['missing']))})" if r["missing"] else ""))
    return lines + [v for v in xr["nf"].values() if v != "computed"]


def summary(res: dict) -> str:
    rg, bl, po = res["register"], res["block"], res["post"]
    table = bench.table
    lines = [f"register: gate-level bench {rg['tb']['checks']} checks, "
             f"{'PASS' if rg['tb']['pass'] else 'FAIL'}; DRC {rg['drc']['errors']} errors; "
             f"LVS {'match' if rg['lvs']['match'] else 'NO MATCH'}",
             f"rx_in: DRC {bl['drc']['errors']} errors (main {sum(bl['drc']['main'].values())}, "
             f"Slt {sum(bl['drc']['slit'].values())}); LVS {'match' if bl['lvs']['match'] else 'NO MATCH'}"
             + ("" if bl["lvs"]["match"] else "\n  " + "\n  ".join(bl["lvs"]["details"][:15]))
             + f"; transistors (ng, W, L): {'as sized' if bl['devices']['pass'] else bl['devices']['reason']}",
             f"extraction (rest): {po['pex']['n_r']} R, {po['pex']['n_c']} C, {po['pex']['fingers']} switch "
             f"fingers rewritten, {po['pex']['register_mos_removed']} register transistors held by their outputs; "
             f"nodes without capacitance eliminated exactly: {po['pex']['reduction']['before']['nodes']} -> "
             f"{po['pex']['reduction']['after']['nodes']} nodes", "",
             table(po["bench"]), ""]
    for n, r in po["bench"]["check"]["rows"].items():
        lines.append(f"{n}: worst {r['worst']:.3f} at {r['worst_at']}, limit {r['limit']} -> "
                     f"{'PASS' if r['pass'] else 'FAIL'}")
    pr = po.get("pex_reference")
    if pr:
        lines.append(f"extraction (rest): {pr['view_runner']} runner {pr['view_kpex_s']} s, {pr['runner']} runner "
                     f"{pr['kpex_s']} s: " + ("the same netlists" if pr["same"] else
                                               "DIFFERENT netlists: " + "; ".join(pr["diff"])))
    if po.get("extremes"):
        lines += ["", *extremes_summary(po["extremes"])]
    ca = po["bench"]["cascade"]
    lines.append(f"noise cascade: LNA + rest S21/S11 within {ca['worst_db']:.4f} dB of the simulated chain "
                 f"(limit {ca['tol_db']}) -> {'PASS' if ca['pass'] else 'FAIL'}")
    es = po["estimate"]
    lines.append(f"layout estimate (atten/layout_parasitics.json {es['estimate']}): schematic view within "
                 f"{es['worst_diff_db']:.3f} dB of the post-layout steps (limits {es['tol_db']}), refit "
                 f"{es['fitted']['r_ohm']} -> "
                 + {"PASS": "PASS",
                    "STALE": f"STALE: copy {es['fitted_file']} ({es['fitted']['r_ohm']}) to atten/ and re-run the main job",
                    "FAIL": "FAIL: the refit lands on the committed estimate (within its gate), and the schematic view "
                            f"with it misses the post-layout steps at {estimate.failing_rows(es)}: not a stale estimate "
                            "(a re-run does not move it)"}[estimate.verdict(es)])
    lines += ["", "| stage | seconds |", "|---|---|"]
    for part in ("register", "block", "post"):
        lines += [f"| {part}: {k} | {v:.1f} |" for k, v in res[part]["timing_s"].items()]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lna-sizes", default=str(ROOT / "lna/sizes.json"))
    ap.add_argument("--atten-sizes", default=str(ROOT / "atten/sizes.json"))
    ap.add_argument("--lna-signoff", default=str(ROOT / "build/lna/signoff"))
    ap.add_argument("--out", default=str(BUILD))
    ap.add_argument("--no-publish", action="store_true", help="leave rx/ untouched")
    a = ap.parse_args(argv)
    try:
        env.require("ngspice", "klayout", "xschem", "iverilog", "vvp")
        lna_sz = json.loads(Path(a.lna_sizes).read_text())
        att_sz = json.loads(Path(a.atten_sizes).read_text())
        # the main job: the rest extracted again by the reference runner
        res = run(lna_sz, att_sz, Path(a.lna_signoff), Path(a.out),
                  reference=conditions.pex_reference()["job"] == "main")
        if not a.no_publish:
            publish(Path(a.out))
    except (env.SetupError, SimulationError, signoff.SignoffError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(summary(res))
    if not res["pass"]:
        print("FAIL: the receive input misses a check (see above)", file=sys.stderr)
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
