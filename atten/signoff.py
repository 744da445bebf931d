"""Attenuator sign-off: layout (atten/layout.py) -> DRC (the kit's full deck,
and the density deck's Slt.i slit rules) -> LVS against the xschem LVS
netlist of atten/xschem/atten.sch -> device check (every nmos PCell's finger
count and width against the sizes: the kit's LVS compares W and L, not ng)
-> the sizes against the sizing's equations (atten/sizing.check_sizes) -> active area -> PNG and JSON summary.

    python -m atten.signoff [--out build/atten]

Writes <out>/layout/atten.gds, <out>/layout.png and <out>/signoff.json (tool runs
under <out>/signoff/);
exits 1 when a sign-off check fails, 2 when a tool did not produce its result."""
from __future__ import annotations

import argparse
import json
import math
import shutil
import sys
import time
from pathlib import Path

from orla import env, signoff
from atten import layout, schematic, sizing
from orla.pcells import klayout_db
from lna import layout_checks
from lna.signoff_flow import png

HERE = Path(__file__).parent
CELL = layout.CELL
SCH = HERE / "xschem" / "atten.sch"
DEVICE_KINDS = ("nmos", "rppd", "rhigh")


def write_layout(sz: dict, out: Path) -> Path:
    return layout.write(sz, Path(out) / f"{CELL}.gds")


def drc(gds: Path, out: Path) -> dict:
    r = signoff.run_drc(gds, CELL, out)
    r["errors_total"] = sum(r["main"].values()) + sum(r["slit"].values())
    r["pass"] = r["errors_total"] == 0
    return r


def lvs(gds: Path, sch: Path, out: Path) -> dict:
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    cdl = schematic.netlist(sch, out / f"{CELL}_lvs.spice", lvs=True)
    r = signoff.lvs_block(gds, cdl, CELL, schematic.SUBCKT_PINS, out / "run")
    r["cdl"] = str(cdl)
    return r


def _kind(cell) -> str:
    return cell.name.split("$")[0]


def _read(gds: Path):
    """(layout, the block's cell) of `gds` as the file stores it (PCell
    cells are the file's geometry, never the PCell library's rebuild: see
    orla.pcells.read_stored); a file that cannot be read or that lacks the
    cell is a SignoffError naming it."""
    return layout_checks.read_cell(gds, CELL)


def switch_sizes(sz: dict) -> list[dict]:
    """The switches of the sizes, each as one nmos PCell to find:
    [{"name": "MSER6", "ng", "w_um", "l_um", "wf_um"}, ...]; sizes without a
    switch are a SignoffError."""
    want = [{"name": f"{n}{k[1:]}", "ng": sec[m]["ng"], "w_um": sec[m]["w_um"], "l_um": sec[m]["l_um"],
             "wf_um": round(sec[m]["w_um"] / sec[m]["ng"], 6)}
            for k, sec in (sz.get("sections") or {}).items() for n, m in (("MSER", "m_ser"), ("MSH", "m_sh"))]
    if not want:
        raise signoff.SignoffError("attenuator sizes: no section, no switch to find in the layout")
    return want


def devices(gds: Path, sz: dict) -> dict:
    """Finger count, total gate width and gate length of every MOS PCell in
    the layout as stored (lna/layout_checks.mos_devices: gates are GatPoly
    on the cell's Activ; a gate outside every MOS PCell counts too),
    matched one to one against the switches of the sizes, each finger
    W/ng wide (lna/layout_checks.match_devices).  Passes only when every
    switch is found and no other MOS is; "switches" names each switch with
    "found", "unexpected" the layout's others, "reason" what fails.  A file
    that cannot be read, a file without the cell, or sizes without a switch
    is a SignoffError naming it; an nmos PCell without a gate is
    unexpected."""
    want = switch_sizes(sz)
    ly, top = _read(gds)
    r = layout_checks.match_devices(layout_checks.mos_devices(ly, top), want, ly.dbu)
    return {"pass": r["pass"], "switches": r["devices"], "unexpected": r["unexpected"], "reason": r["reason"]}


def area(gds: Path) -> dict:
    """Active area: bounding box of every device (nmos, rppd, rhigh PCells)
    and the guard rings (pSD drawn in the top cell); the sum of the device
    footprints beside it, and the block's bounding box.  A file that cannot
    be read, a file without the cell, a cell without a device or an area
    that is not a positive number is a SignoffError naming the cell."""
    db = klayout_db()
    ly, top = _read(gds)
    box = db.DBox()
    fsum = 0.0
    n = 0
    for inst in top.each_inst():
        if _kind(inst.cell) in DEVICE_KINDS:
            bb = inst.dbbox()
            box += bb
            fsum += bb.area()
            n += 1
    if not n:
        raise signoff.SignoffError(f"layout {gds}: cell {CELL} holds no device ({', '.join(DEVICE_KINDS)} PCell): "
                                   "no area")
    for p in db.Region(top.shapes(ly.layer(14, 0))).each():
        box += p.bbox().to_dtype(ly.dbu)
    blk = top.dbbox()
    mm2 = box.area() * 1e-6
    if not (math.isfinite(mm2) and mm2 > 0):
        raise signoff.SignoffError(f"layout {gds}: cell {CELL}'s devices span an area of {mm2!r} mm2 "
                                   "(not a positive number)")
    return {"mm2": mm2, "bbox_um": [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)],
            "width_um": round(box.width(), 3), "height_um": round(box.height(), 3),
            "device_sum_mm2": fsum * 1e-6, "block_mm2": blk.area() * 1e-6,
            "source": "layout: bounding box of all devices (nmos, rppd, rhigh) and the guard rings"}


def _rel(v):
    """Paths in the summary relative to the working folder (no machine paths)."""
    if isinstance(v, dict):
        return {k: _rel(x) for k, x in v.items()}
    if isinstance(v, list):
        return [_rel(x) for x in v]
    if isinstance(v, str):
        cwd = str(Path.cwd().resolve())
        return v.replace(cwd + "/", "").replace(cwd, ".")
    return v


def run(sz: dict, sch: Path, out: Path) -> dict:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    t, res = {}, {}
    t0 = time.time()
    gds = write_layout(sz, out / "layout")
    png(gds, out / "layout.png")
    res["gds"], res["png"] = str(gds), str(out / "layout.png")
    t["layout + png"] = time.time() - t0
    t0 = time.time()
    res["drc"] = drc(gds, out / "signoff" / "drc")
    t["drc"] = time.time() - t0
    t0 = time.time()
    res["lvs"] = lvs(gds, sch, out / "signoff" / "lvs")
    t["lvs"] = time.time() - t0
    t0 = time.time()
    res["devices"] = devices(gds, sz)
    res["area"] = area(gds)
    # the sizes themselves against the sizing's equations: a device changed in
    # the sizes file alone reaches schematic and layout alike, and LVS passes
    res["sizes_check"] = sizing.check_sizes(sz)
    t["layout checks"] = time.time() - t0
    res["timing_s"] = t
    res["pass"] = bool(res["drc"]["pass"] and res["lvs"]["match"] and res["devices"]["pass"]
                       and res["sizes_check"]["pass"])
    (out / "signoff.json").write_text(json.dumps(_rel(res), indent=1, default=str))
    return res


def summary(r: dict) -> str:
    d = r["drc"]
    a = r["area"]
    lines = [f"DRC: {d['errors_total']} errors (main deck {sum(d['main'].values())}, Slt.i {sum(d['slit'].values())})"
             + (f" {d['main']} {d['slit']}" if d["errors_total"] else "")
             + f"; density/fill (not applicable to a block): {sum(d['density'].values())} {sorted(d['density'])}",
             f"LVS: {'match' if r['lvs']['match'] else 'NO MATCH'}"
             + ("" if r["lvs"]["match"] else "\n  " + "\n  ".join(r["lvs"]["details"][:15])),
             f"switch sizes (ng, W, L per PCell): {'as sized' if r['devices']['pass'] else r['devices']}",
             f"sizes file against the sizing's equations: "
             f"{'as the equations give' if r['sizes_check']['pass'] else 'DIFFERS ' + str(r['sizes_check']['failing'])}",
             f"active area {a['mm2']:.5f} mm2 ({a['width_um']:.1f} x {a['height_um']:.1f} um; "
             f"device footprints {a['device_sum_mm2']:.5f} mm2)",
             "", "| sign-off stage | seconds |", "|---|---|"]
    lines += [f"| {k} | {v:.1f} |" for k, v in r["timing_s"].items()]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(HERE / "sizes.json"))
    ap.add_argument("--sch", default=str(SCH))
    ap.add_argument("--out", default="build/atten")
    a = ap.parse_args(argv)
    try:
        r = run(json.loads(Path(a.sizes).read_text()), Path(a.sch), Path(a.out))
    except (env.SetupError, signoff.SignoffError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(summary(r))
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
