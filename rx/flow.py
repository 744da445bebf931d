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
             (rx/bench.py), checked against atten/spec.yaml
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
from pathlib import Path

from orla import conditions, env, signoff
from orla.ngspice import SimulationError
from atten import reg_cells, reg_layout
from atten import signoff as att_signoff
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
    """rx_in layout, pictures, full-deck DRC and LVS."""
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
    x1, y1, x2, y2 = info["bbox"]
    r["bbox_um"] = [round(v, 3) for v in (x1, y1, x2, y2)]
    r["block_mm2"] = round((x2 - x1) * (y2 - y1) * 1e-6, 5)
    r["cdl"] = str(cdl)
    r["pass"] = bool(d["errors"] == 0 and r["lvs"]["match"])
    r["timing_s"] = t
    return r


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


def post_layout(lna_sz: dict, att_sz: dict, lna_signoff, cdl: Path, out: Path,
                corners=tuple(conditions.named_brief())) -> dict:
    """Extraction of the rest + the post-layout benches of the whole block.
    lna_signoff: the LNA sign-off's folder (checked before anything runs),
    or a function returning it, called after the rest's extraction."""
    out = Path(out)
    before = None if callable(lna_signoff) else lna_view(lna_signoff, lna_sz)
    t, r = {}, {}
    t0 = time.time()
    kpex = signoff.setup_kpex_venv()
    ex = postlayout.extract_rest(lna_sz, att_sz, cdl, out / "pex", kpex)
    r["pex"] = {k: str(v) if isinstance(v, Path) else v for k, v in ex.items()}
    t["extraction (rest)"] = time.time() - t0
    lna_net, lna_post = before or lna_view(lna_signoff(), lna_sz)
    r["same_lna_layout"] = True
    t0 = time.time()
    res = bench.run(lna_net.resolve(), ex["netlist"], ex["ports"], out / "bench", ex["netlist_c"], ex["ports_c"],
                    lna_post, corners=corners)
    r["bench"] = res
    r["s2p"] = [str(f) for f in bench.write_s2p(res, out / "s2p")]
    t["post-layout benches"] = time.time() - t0
    # the schematic view's layout estimate (atten/layout_parasitics.json)
    # against these post-layout steps; a fitted one is written beside it
    t0 = time.time()
    r["estimate"] = estimate.run(att_sz, res, out / "estimate")
    t["layout estimate check + fit"] = time.time() - t0
    r["timing_s"] = t
    r["pass"] = bool(res["check"]["pass"] and res["cascade"]["pass"] and r["estimate"]["pass"])
    return r


def run(lna_sz, att_sz, lna_signoff, out=BUILD, corners=tuple(conditions.named_brief())) -> dict:
    """register, block, post-layout.  lna_signoff: the LNA sign-off's folder,
    or a function that returns it, called only when the post-layout benches
    need it (after the register, the block and the rest's extraction: CI
    runs those while the LNA's sign-off is still running)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    res = {"register": register(out / "register")}
    res["block"] = block(lna_sz, att_sz, out / "block")
    res["post"] = post_layout(lna_sz, att_sz, lna_signoff, Path(res["block"]["cdl"]), out / "post", corners)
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


def summary(res: dict) -> str:
    rg, bl, po = res["register"], res["block"], res["post"]
    table = bench.table
    lines = [f"register: gate-level bench {rg['tb']['checks']} checks, "
             f"{'PASS' if rg['tb']['pass'] else 'FAIL'}; DRC {rg['drc']['errors']} errors; "
             f"LVS {'match' if rg['lvs']['match'] else 'NO MATCH'}",
             f"rx_in: DRC {bl['drc']['errors']} errors (main {sum(bl['drc']['main'].values())}, "
             f"Slt {sum(bl['drc']['slit'].values())}); LVS {'match' if bl['lvs']['match'] else 'NO MATCH'}"
             + ("" if bl["lvs"]["match"] else "\n  " + "\n  ".join(bl["lvs"]["details"][:15])),
             f"extraction (rest): {po['pex']['n_r']} R, {po['pex']['n_c']} C, {po['pex']['fingers']} switch "
             f"fingers rewritten, {po['pex']['register_mos_removed']} register transistors held by their outputs; "
             f"nodes without capacitance eliminated exactly: {po['pex']['reduction']['before']['nodes']} -> "
             f"{po['pex']['reduction']['after']['nodes']} nodes", "",
             table(po["bench"]), ""]
    for n, r in po["bench"]["check"]["rows"].items():
        lines.append(f"{n}: worst {r['worst']:.3f} at {r['worst_at']}, limit {r['limit']} -> "
                     f"{'PASS' if r['pass'] else 'FAIL'}")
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
        res = run(lna_sz, att_sz, Path(a.lna_signoff), Path(a.out))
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
