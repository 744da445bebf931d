"""Planted faults: deliberate test bugs, for the tests that prove a check can
fail.  Product code has no fault switch: every fault is made here, on a copy,
and every copy says what it is (first line of a netlist, text line of a
schematic, key of a sizes file, GDS library name of a layout).

* Layouts: `gds_spacing_box`, `lna_no_guard_ring`, `lna_short`, `lna_open`
  patch a copy of a GDS with klayout.db.  A device the generator would draw
  at another size (with its wiring) comes from a patch in tests/cases/faults/
  (its first lines say it is a deliberate test bug): `patched` copies the
  packages it touches into a scratch folder and applies it there (`patch`,
  no fuzz: a patch that no longer applies is an error that fails the test);
  `run` and `layout` run the copy in a fresh interpreter, ahead of the
  repository on the path.
* Netlists: `netlist_param` (one device parameter), `swap_ports` (two ports
  of a `.subckt` line).
* Schematics and sizes: `m1_width_halved`, `shrunk_switch`, `sch_param`."""
from __future__ import annotations

import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from orla.pcells import klayout_db, read_stored

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "cases" / "faults"
MARK = "deliberate test bug"


class PlantError(RuntimeError):
    """A planted fault could not be made or its copy could not run: the test fails."""


# ------------------------------------------------------------- source patches
def touched(patch: str) -> list[str]:
    """Repository-relative files a unified diff changes (its +++ lines)."""
    return [m.group(1) for m in re.finditer(r"^\+\+\+ b/(\S+)", patch, re.M)]


def patched(name: str, dst: Path) -> Path:
    """Copy of the packages tests/cases/faults/<name>.patch touches, under dst, with
    the patch applied; returns dst (to go first on PYTHONPATH)."""
    p = FAULTS / f"{name}.patch"
    where = f"planted fault {name} ({p.name})"
    if not p.is_file():
        raise PlantError(f"{where}: patch missing")
    text = p.read_text()
    if MARK not in "\n".join(text.splitlines()[:2]).lower():
        raise PlantError(f"{where}: its first lines do not say it is a {MARK}")
    files = touched(text)
    if not files:
        raise PlantError(f"{where}: no file changed (not a unified diff)")
    dst = Path(dst)
    for f in files:
        pkg = f.split("/")[0]
        if not (dst / pkg).exists():
            shutil.copytree(ROOT / pkg, dst / pkg, ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(dst), "-i", str(p)],
                       capture_output=True, text=True)
    if r.returncode:
        raise PlantError(f"{where} does not apply:\n{r.stdout}{r.stderr}")
    for f in files:
        if (dst / f).read_text() == (ROOT / f).read_text():
            raise PlantError(f"{where}: {f} unchanged in the copy")
    return dst


def run(src: Path, argv: list[str]) -> str:
    """python <argv> in a fresh interpreter, run in src with the copy in src
    ahead of the repository on the path; its output, or PlantError."""
    e = dict(os.environ, PYTHONPATH=f"{src}{os.pathsep}{ROOT}")
    r = subprocess.run([sys.executable, *argv], cwd=src, env=e, capture_output=True, text=True)
    if r.returncode:
        raise PlantError(f"python {' '.join(argv)} in the planted copy failed:\n{r.stdout[-2000:]}{r.stderr[-3000:]}")
    return r.stdout


def layout(name: str, tmp: Path, module: str, *args: str) -> Path:
    """GDS written by `python -m <module> --out ... <args>` (a layout CLI of
    the product) from the copy with planted fault `name`."""
    src = patched(name, Path(tmp) / "src")
    gds = Path(tmp) / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    run(src, ["-m", module, "--out", str(gds), *args])
    if not gds.is_file():
        raise PlantError(f"{module} wrote no {gds.name}")
    return _gds_copy(gds, gds, None, f"{name} ({module} from a patched copy)", None)[0]


# ------------------------------------------------------------- design copies
def mark_sch(sch: Path, what: str) -> Path:
    """Put a text line saying `what` is a deliberate test bug second in an
    xschem file (after its version line; text is not netlisted)."""
    lines = sch.read_text().splitlines(True)
    if not lines or not lines[0].startswith("v {"):
        raise PlantError(f"{sch}: not an xschem file")
    lines.insert(1, f"T {{{MARK}: {what}}} 0 -400 0 0 0.4 0.4 {{}}\n")
    sch.write_text("".join(lines))
    return sch


def copy_design(dst: Path) -> Path:
    """Copy the committed LNA schematic and its spiral symbol to dst; return the .sch."""
    dst = Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    for f in ("lna.sch", "spiral.sym"):
        shutil.copy(ROOT / "lna" / "xschem" / f, dst / f)
    return dst / "lna.sch"


def m1_width_halved(sch: Path) -> Path:
    """M1's total width halved (finger count halved, same finger width)."""
    text = sch.read_text()

    def half(m):
        line = m.group(0)
        w = float(re.search(r" w=([0-9.e+-]+)", line).group(1))
        ng = int(re.search(r" ng=(\d+)", line).group(1))
        line = re.sub(r" w=[0-9.e+-]+", f" w={w / 2:.8g}", line, count=1)
        return re.sub(r" ng=\d+", f" ng={ng // 2}", line, count=1)
    new, n = re.subn(r"^C \{sg13g2_pr/sg13_lv_nmos\.sym\}.*\{name=M1 .*$", half, text, flags=re.M)
    if n != 1:
        raise PlantError("m1_width_halved: M1 not found exactly once in the schematic")
    sch.write_text(new)
    return mark_sch(sch, "M1 width halved")


def shrunk_switch(section: str, switch: str, factor: int, dst: Path) -> Path:
    """Copy of the committed attenuator sizes with one switch's width (and
    finger count) divided by `factor`, written with its schematic to dst.
    Returns the faulty schematic."""
    from atten import schematic
    sz = json.loads((ROOT / "atten" / "sizes.json").read_text())
    bad = copy.deepcopy(sz)
    m = bad["sections"][section][switch]
    wf_um = m["w_um"] / m["ng"]
    m["ng"] = max(1, round(m["ng"] / factor))          # whole fingers: 71 -> 18 for W/4
    m["w_um"] = m["ng"] * wf_um
    what = f"{section}.{switch} width / {factor}"
    bad = {MARK.replace(" ", "_"): what, **bad}
    dst = Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    (dst / "sizes.json").write_text(json.dumps(bad, indent=1) + "\n")
    return mark_sch(schematic.write(bad, dst / "atten.sch"), what)


# ------------------------------------------------------------- netlist copies
def _marked_netlist(text: str, what: str) -> str:
    """A SPICE/CDL text with a first comment line saying it is a deliberate
    test bug and what was broken."""
    return f"* DELIBERATE TEST BUG: {what}\n{text}"


def netlist_param(cdl: Path, dst: Path, device: str, param: str, value: str) -> Path:
    """Copy of an LVS netlist with `param=` of one device line (first token
    `device`, case-insensitive) set to `value`, marked; dst written."""
    lines = Path(cdl).read_text().splitlines()
    hit = [i for i, l in enumerate(lines) if l.split() and l.split()[0].lower() == device.lower()]
    if len(hit) != 1:
        raise PlantError(f"{cdl.name}: device {device} found {len(hit)} times, not once")
    i = hit[0]
    new, n = re.subn(rf"(?<=\s){param}=\S+", f"{param}={value}", lines[i], count=1)
    if n != 1 or new == lines[i]:
        raise PlantError(f"{cdl.name}: {device} has no {param}= to change (or it is already {value})")
    lines[i] = new
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(_marked_netlist("\n".join(lines) + "\n", f"{device} {param}={value}"))
    return Path(dst)


def swap_ports(cdl: Path, dst: Path, subckt: str, a: str, b: str) -> Path:
    """Copy of a netlist with ports `a` and `b` exchanged in the `.subckt
    <subckt>` line only (the subcircuit's body and every instance line
    unchanged), marked; dst written."""
    lines = Path(cdl).read_text().splitlines()
    hit = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", subckt]]
    if len(hit) != 1:
        raise PlantError(f"{cdl.name}: .subckt {subckt} found {len(hit)} times, not once")
    tok = lines[hit[0]].split()
    if tok.count(a) != 1 or tok.count(b) != 1:
        raise PlantError(f"{cdl.name}: .subckt {subckt} has not exactly one {a} and one {b}: {tok}")
    ia, ib = tok.index(a), tok.index(b)
    tok[ia], tok[ib] = b, a
    lines[hit[0]] = " ".join(tok)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(_marked_netlist("\n".join(lines) + "\n", f".subckt {subckt}: ports {a} and {b} swapped"))
    return Path(dst)


def sch_param(sch: Path, dst: Path, device: str, param: str, factor: float) -> Path:
    """Copy of an xschem schematic with `param` of instance `device`
    multiplied by `factor` (w and l of a kit device), marked; dst written."""
    text = Path(sch).read_text()

    def scale(m):
        line = m.group(0)
        v = float(re.search(rf" {param}=([0-9.e+-]+)", line).group(1))
        return re.sub(rf" {param}=[0-9.e+-]+", f" {param}={v * factor:.6g}", line, count=1)
    new, n = re.subn(rf"^C \{{sg13g2_pr/[^}}]+\}} .*\{{name={re.escape(device)} .*\b{param}=.*$", scale, text,
                     flags=re.M)
    if n != 1:
        raise PlantError(f"{Path(sch).name}: device {device} with {param}= found {n} times, not once")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(new)
    return mark_sch(Path(dst), f"{device} {param} x {factor:g}")


# ------------------------------------------------------------- GDS copies
def _gds_copy(gds: Path, dst: Path, cell: str | None, what: str, patch) -> tuple[Path, object]:
    """Read `gds`, apply patch(layout, top cell, klayout.db) (none: a layout
    a patched generator wrote, only marked) and write the copy to dst with a
    GDS library name saying it is a deliberate test bug and what was broken;
    returns (dst, patch's return value)."""
    db = klayout_db()
    ly = read_stored(gds)              # as the file holds it (PCells not rebuilt by the library)
    got = None
    if patch is not None:
        top = ly.cell(cell)
        if top is None:
            raise PlantError(f"{gds}: no cell {cell}")
        got = patch(ly, top, db)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = f"DELIBERATE TEST BUG: {what}"
    ly.write(str(dst), opt)
    return Path(dst), got


def _layer(ly, layer: tuple) -> int:
    li = ly.find_layer(*layer)
    if li is None:
        raise PlantError(f"no layer {layer} in the layout")
    return li


def gds_libname(gds: Path) -> str:
    """The GDS library name of a layout file."""
    return read_stored(gds).meta_info_value("libname") or ""


def gds_spacing_box(gds: Path, dst: Path, cell: str, layer: tuple, space_um: float, size_um: float,
                    run_um: float) -> dict:
    """Deliberate test bug: one box (size_um square) on `layer` added
    `space_um` to the right of the layer's rightmost edge in `cell`
    (flattened), overlapping that edge's span by run_um in y (parallel run,
    kept short so that no wide-metal spacing rule applies).  Every other shape
    of the layer lies left of that edge, so the box is `space_um` from the
    one shape and farther from all others.  Returns {"gds", "box_um",
    "target_edge_um"}."""
    def patch(ly, top, db):
        li = _layer(ly, layer)
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            raise PlantError(f"{gds}: layer {layer} empty in {cell}")
        right = reg.bbox().right
        e = max((e for e in reg.edges().each() if e.p1.x == right and e.p2.x == right),
                key=lambda e: abs(e.p2.y - e.p1.y))
        ylo, yhi = min(e.p1.y, e.p2.y), max(e.p1.y, e.p2.y)
        s, w, run = (int(round(v / ly.dbu)) for v in (space_um, size_um, run_um))
        if yhi - ylo < run:
            raise PlantError(f"{gds}: rightmost {layer} edge shorter than the run {run_um} um")
        box = db.Box(right + s, yhi - run, right + s + w, yhi - run + w)
        top.shapes(li).insert(box)
        return {"box_um": [v * ly.dbu for v in (box.left, box.bottom, box.right, box.top)],
                "target_edge_um": [right * ly.dbu, ylo * ly.dbu, right * ly.dbu, yhi * ly.dbu]}
    out, got = _gds_copy(gds, dst, cell, f"{layer} box {space_um} um from the next shape", patch)
    return {"gds": out, **got}


# LNA layout faults, each on a copy of the LNA's GDS, placed from the anchors
# lna/layout.py's build() reports (the same build the GDS came from)
LNA_LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "TopMetal1": (126, 0),
              "TopMetal2": (134, 0)}


def lna_no_guard_ring(gds: Path, dst: Path, info: dict) -> Path:
    """Deliberate test bug: M1's guard ring deleted (its Activ, pSD, Cont and
    Metal1 shapes in the band between the ring's outer box and 0.6 um
    inside it); the guard-ring check must find no closed p+ ring."""
    def patch(ly, top, db):
        x1, y1, x2, y2 = info["ring_m1"]
        outer = db.DBox(x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        inner = db.DBox(x1 + 0.71, y1 + 0.71, x2 - 0.71, y2 - 0.71)
        gone = 0
        for name in ("Activ", "pSD", "Cont", "Metal1"):
            sh = top.shapes(_layer(ly, LNA_LAYERS[name]))
            for s in [s for s in sh.each() if outer.contains(s.dbbox().p1) and outer.contains(s.dbbox().p2)
                      and not s.dbbox().overlaps(inner)]:
                sh.erase(s)
                gone += 1
        if not gone:
            raise PlantError("lna_no_guard_ring: no ring shape found")
        return gone
    return _gds_copy(gds, dst, "lna", "M1's guard ring deleted", patch)[0]


def lna_short(gds: Path, dst: Path, info: dict) -> Path:
    """Deliberate test bug: g1 (M1's gate plate) bridged to VDD (M2's gate
    plate) by a TopMetal1 strap; LVS must fail."""
    def patch(ly, top, db):
        g, v = info["g1_plate"], info["vdd_plate"]
        top.shapes(_layer(ly, LNA_LAYERS["TopMetal1"])).insert(db.DBox(g[2] - 1.0, g[1], v[0] + 1.0, g[3]))
    return _gds_copy(gds, dst, "lna", "g1 bridged to VDD", patch)[0]


def lna_open(gds: Path, dst: Path, info: dict) -> Path:
    """Deliberate test bug: L_D's LB lead (TopMetal2, net nd) cut through by a
    4 um gap; LVS must fail."""
    def patch(ly, top, db):
        x1, _, x2, y2 = info["ld"]["LB"]
        ym = (info["nd_plate"][3] + y2 - 10.0) / 2
        cut = db.Region(db.DBox(x1 - 1.0, ym - 2.0, x2 + 1.0, ym + 2.0).to_itype(ly.dbu))
        sh = top.shapes(_layer(ly, LNA_LAYERS["TopMetal2"]))
        reg = db.Region(sh)
        if (reg & cut).is_empty():
            raise PlantError("lna_open: no TopMetal2 lead where the cut goes")
        sh.clear()
        sh.insert(reg - cut)
    return _gds_copy(gds, dst, "lna", "L_D's LB lead cut (net nd opened)", patch)[0]


def decap_ground_cut(sim: Path, dst: Path) -> Path:
    """Copy of the LNA's simulation netlist with the supply decoupling's
    VSS terminals (C_dec and every C_dmp) moved to a node of their own (the
    decoupling's ground connection cut), marked; dst written."""
    text = Path(sim).read_text()
    new, n = re.subn(r"^(XCdec VDD|XCdmp\d+ ndmp) VSS (cap_cmim)", r"\1 cdec_cut \2", text, flags=re.M)
    if n < 2 or not re.search(r"^XCdec VDD cdec_cut ", new, flags=re.M):
        raise PlantError(f"{Path(sim).name}: XCdec VDD VSS and XCdmp<i> ndmp VSS not found")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(_marked_netlist(new, "the supply decoupling's ground connection cut"))
    return Path(dst)
