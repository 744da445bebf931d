"""Planted faults: deliberate test bugs, for the tests that prove a check can
fail.  Product code has no fault switch: every fault is made here, on a copy,
and every copy says in its first lines that it is a deliberate test bug and
what was broken (`marked`: a comment line first, a plain line in a log or
above a patch's diff; second in an xschem file, after its version line, as a
text line, which is not netlisted; first key of a JSON file; Title line of an
ngspice raw file; library name of a GDS).

* Copies: a planted copy of any project file (a committed file, or one the
  project's code writes: a netlist, deck, schematic, sizes file, Verilog,
  source, spec or conditions file, result) is written by `write_copy`; a file
  a patched copy of the project's code wrote is marked in place by
  `mark_file`.  Both read the copy back (`mark_problem`) and list it in
  WRITTEN; tests/conftest.py reads every listed copy again after each test
  and fails the test that left one without its mark.  A copy whose mark
  would change what its test reads is written by `write_unmarked`, under one
  of the cases UNMARKED lists with its reason.  Files a test makes up from
  nothing (a two-line netlist, a garbled record) are not copies; the files a
  flow derives from a planted copy while checking it (its netlists, decks,
  logs) are the check's output, beside the marked copy.
* Layouts: `gds_spacing_box`, `lna_no_guard_ring`, `lna_short`, `lna_open`
  patch a copy of a GDS with klayout.db.  A device the generator would draw
  at another size (with its wiring) comes from a patch in tests/cases/faults/
  (its first lines say it is a deliberate test bug): `patched` copies the
  packages it touches into a scratch folder and applies it there (`patch`,
  no fuzz: a patch that no longer applies is an error that fails the test);
  `run` and `layout` run the copy in a fresh interpreter, ahead of the
  repository on the path.
* Netlists: `netlist_param` (one device parameter), `swap_ports` (two ports
  of a `.subckt` line), `metals_without_tc` (an extracted view's metal
  resistors without their temperature coefficient).
* Schematics and sizes: `m1_width_halved`, `shrunk_switch`, `sch_param`.
* LVS run folders: `lvs_run` (a copy of a finished run with files left out
  or changed, judged by orla.signoff.judge_lvs_run)."""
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


# ------------------------------------------------------------- the mark
MARK_LINES = 3          # the mark stands within a copy's first three lines
JSON_KEY = MARK.replace(" ", "_")
# the comment a text format begins a line with, by file suffix
COMMENT = {".spice": "* ", ".cir": "* ", ".cdl": "* ", ".sp": "* ", ".net": "* ", ".v": "// ", ".sv": "// ",
           ".py": "# ", ".yaml": "# ", ".yml": "# ", ".patch": "",    # a patch's text before its diff is free
           ".lvsdb": "# ", ".log": ""}     # KLayout's LVS database reads '#' lines as comments; a log is free text
WRITTEN: list[tuple[Path, str]] = []      # (copy, what was broken), in the order written

# Copies written without the mark, because the mark would change what their
# test reads; each case is named where it is written (write_unmarked).
UNMARKED = {
    "touchstone line numbers": "tests/test_inputs_signoff.py: Touchstone files the project's writer wrote, "
                               "edited or cut short; the reader's errors name line numbers, the data before "
                               "the option line and the last line, which a first line added would move",
    "patch without its mark": "tests/test_ci_rules.py: a copy of a committed fault patch with its mark taken "
                              "out, to show that `patched` refuses to apply it",
}


def _mark_line(what: str) -> str:
    if not what.strip() or "\n" in what:
        raise PlantError(f"a planted copy's mark says what was broken, on one line: {what!r}")
    return f"DELIBERATE TEST BUG: {what}"


def marked(data: str | bytes, what: str, suffix: str) -> str | bytes:
    """`data` (a file of kind `suffix`) with a line saying it is a deliberate
    test bug and `what` was broken: first as a comment; second where the
    format fixes the first line (an xschem file's version line, then a text
    line; a SPICE deck's plain-text title; a Python shebang, and a coding line
    after it); in a JSON object its first key; in an ngspice raw file its
    Title line (bytes in, bytes out).  A kind with no known place for it is
    a PlantError."""
    line = _mark_line(what)
    if suffix == ".raw":
        raw = data if isinstance(data, bytes) else data.encode("latin-1")
        first, nl, rest = raw.partition(b"\n")
        if not first.startswith(b"Title:"):
            raise PlantError("not an ngspice raw file (no Title line first)")
        return b"Title: " + line.encode() + nl + rest
    if isinstance(data, bytes):
        raise PlantError(f"a {suffix} copy is text")
    if suffix == ".json":
        try:
            d = json.loads(data)
        except ValueError as e:
            raise PlantError(f"a JSON copy that does not read cannot take its mark: {e}") from None
        if not isinstance(d, dict):
            raise PlantError("a JSON copy takes its mark as a key: not an object")
        return json.dumps({JSON_KEY: what, **{k: v for k, v in d.items() if k != JSON_KEY}}, indent=1) + "\n"
    lines = data.splitlines(True)
    if suffix in (".sch", ".sym"):
        if not lines or not lines[0].startswith("v {"):
            raise PlantError("not an xschem file (no version line first)")
        return lines[0] + f"T {{{MARK}: {what}}} 0 -400 0 0 0.4 0.4 {{}}\n" + "".join(lines[1:])
    c = COMMENT.get(suffix)
    if c is None:
        raise PlantError(f"no known place for the mark in a {suffix or 'suffix-less'} file")
    head = 0
    if suffix == ".py":
        if lines and lines[0].startswith("#!"):
            head = 1
        if len(lines) > head and re.match(r"#.*coding[:=]", lines[head]):
            head += 1
    elif c == "* " and lines and lines[0].strip() and not lines[0].lstrip().startswith(("*", ".")):
        head = 1                                    # a deck's plain-text title stays its title
    return "".join(lines[:head]) + f"{c}{line}\n" + "".join(lines[head:])


def _gds_header_libname(path: Path) -> str:
    """The LIBNAME record of a GDS file, read from its first records (a
    copy cut short after them still says it)."""
    data = Path(path).read_bytes()[:4096]
    pos = 0
    while pos + 4 <= len(data):
        n, rec = int.from_bytes(data[pos:pos + 2], "big"), data[pos + 2]
        if n < 4:
            break
        if rec == 0x02:                           # LIBNAME, ASCII
            return data[pos + 4:pos + n].rstrip(b"\0").decode("latin-1")
        pos += n
    raise PlantError("no GDS library name in its first records")


def mark_problem(path: Path) -> str | None:
    """Why the copy at `path` does not say in its first lines that it is a
    deliberate test bug (its first MARK_LINES lines; a JSON object's first
    key; a GDS library name), or None when it does."""
    p = Path(path)
    if not p.is_file():
        return "not written"
    try:
        if p.suffix == ".gds":
            name = _gds_header_libname(p)
            return None if MARK in name.lower() else f"GDS library name {name!r} does not say it is a {MARK}"
        if p.suffix == ".json":
            d = json.loads(p.read_text())
            if isinstance(d, dict) and next(iter(d), None) == JSON_KEY and str(d[JSON_KEY]).strip():
                return None
            return f"its first key is not {JSON_KEY!r} saying what was broken"
        head = p.read_bytes()[:8192].decode("latin-1").splitlines()[:MARK_LINES]
    except (OSError, ValueError, PlantError) as e:
        return f"its first lines cannot be read: {e}"
    if any(MARK in line.lower() for line in head):
        return None
    return f"none of its first {MARK_LINES} lines says it is a {MARK}"


def unmarked(copies) -> list[str]:
    """The (path, what) copies that no longer say they are deliberate test
    bugs, each named with why.  A copy its test has deleted since is passed
    over: it was read when written (_register), and it is gone."""
    return [f"{p}: {why} (planted: {what})" for p, what in copies
            if Path(p).exists() and (why := mark_problem(p))]


def _register(path: Path, what: str) -> Path:
    """Read a copy just written: without its mark, a PlantError; with it,
    listed in WRITTEN for the check after the test."""
    why = mark_problem(path)
    if why:
        raise PlantError(f"planted copy {path}: {why}")
    WRITTEN.append((Path(path), what))
    return Path(path)


def write_copy(path: Path, data: str | bytes, what: str) -> Path:
    """Write a planted copy of a project file (text, or the bytes of an
    ngspice raw file) to `path` with its mark (`marked`, by the path's
    suffix) saying that `what` was broken; read back and listed."""
    path = Path(path)
    out = marked(data, what, path.suffix)
    path.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(out, bytes):
        path.write_bytes(out)
    else:
        path.write_text(out)
    return _register(path, what)


def mark_file(path: Path, what: str) -> Path:
    """Mark in place a file that a patched copy of the project's code wrote
    (a GDS by its library name, anything else as write_copy would)."""
    path = Path(path)
    if path.suffix == ".gds":
        return _gds_copy(path, path, None, what, None)[0]
    return write_copy(path, path.read_bytes() if path.suffix == ".raw" else path.read_text(), what)


def write_unmarked(path: Path, data: str | bytes, case: str) -> Path:
    """Write a planted copy without its mark, under a case UNMARKED lists
    (the mark would change what its test reads); any other case is a
    PlantError."""
    if case not in UNMARKED:
        raise PlantError(f"no listed reason to leave a planted copy unmarked: {case!r} (planted.UNMARKED)")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(data, bytes):
        path.write_bytes(data)
    else:
        path.write_text(data)
    return path


# ------------------------------------------------------------- source patches
def touched(patch: str) -> list[str]:
    """Repository-relative files a unified diff changes (its +++ lines)."""
    return [m.group(1) for m in re.finditer(r"^\+\+\+ b/(\S+)", patch, re.M)]


def patched(name: str, dst: Path) -> Path:
    """Copy of the packages tests/cases/faults/<name>.patch touches, under dst, with
    the patch applied and every file it changed marked first (mark_file);
    returns dst (to go first on PYTHONPATH)."""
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
    for f in files:                 # the copy says it first, not only at the changed lines
        mark_file(dst / f, f"planted fault {name} (tests/cases/faults/{p.name}) applied to this copy of {f}")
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
    """Mark an xschem file in place: a text line saying `what` is a
    deliberate test bug, second (after its version line; text is not
    netlisted)."""
    return write_copy(sch, Path(sch).read_text(), what)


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
    return write_copy(sch, new, "M1 width halved")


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
    # the schematic is written from the marked copy as read back: its readers pass over the key
    bad = json.loads(write_copy(Path(dst) / "sizes.json", json.dumps(bad), what).read_text())
    return mark_sch(schematic.write(bad, Path(dst) / "atten.sch"), what)


# ------------------------------------------------------------- netlist copies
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
    return write_copy(dst, "\n".join(lines) + "\n", f"{device} {param}={value}")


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
    return write_copy(dst, "\n".join(lines) + "\n", f".subckt {subckt}: ports {a} and {b} swapped")


def metals_without_tc(view: Path, dst: Path, cell: str, how: str = "tc1_0") -> Path:
    """Copy of an extracted view whose metal resistors (`.SUBCKT cell`,
    written through the kit's Rparasitic by orla/metals.py) lose their
    temperature coefficient: how "tc1_0", each instance with TC1=0 (and
    TC2=0); "plain", each written back as a plain R at its 27 C value
    (orla/metals.py plain_text).  Marked; dst written."""
    from orla import metals
    text = Path(view).read_text()
    if how == "plain":
        new, n = metals.plain_text(text, cell)
    elif how == "tc1_0":
        lines = text.split("\n")
        i0, i1 = metals._subckt_span(lines, cell)
        n = 0
        for i in range(i0 + 1, i1):
            new_l, k = re.subn(rf"\b{metals.MODEL} R=", f"{metals.MODEL} TC1=0 TC2=0 R=", lines[i])
            lines[i], n = new_l, n + k
        new = "\n".join(lines)
    else:
        raise PlantError(f"metals_without_tc: how {how!r} (tc1_0 or plain)")
    if n == 0:
        raise PlantError(f"{Path(view).name}: no metal resistor of .SUBCKT {cell} through {metals.MODEL}")
    return write_copy(dst, new, f"{n} metal resistors of .SUBCKT {cell} without their temperature coefficient "
                                f"({how})")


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
    return write_copy(dst, new, f"{device} {param} x {factor:g}")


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
    opt.gds2_libname = _mark_line(what)
    ly.write(str(dst), opt)
    return _register(Path(dst), what), got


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
    return write_copy(dst, new, "the supply decoupling's ground connection cut")


# ------------------------------------------------------------- GDS records (PCell cells as stored)
GDS_LIBNAME, GDS_BGNSTR, GDS_STRNAME, GDS_ENDSTR, GDS_BOUNDARY, GDS_LAYER, GDS_DATATYPE, GDS_ENDEL = \
    0x02, 0x05, 0x06, 0x07, 0x08, 0x0D, 0x0E, 0x11


def _gds_records(data: bytes):
    """(offset, record type, record bytes) of every record of a GDS stream."""
    import struct
    i = 0
    while i < len(data):
        if i + 4 > len(data):
            raise PlantError(f"GDS record cut off at byte {i}")
        n, rtype = struct.unpack(">HB", data[i:i + 3])
        if n < 4 or i + n > len(data):
            raise PlantError(f"GDS record of length {n} at byte {i} (file of {len(data)} bytes)")
        yield i, rtype, data[i:i + n]
        i += n


def _gds_libname(name: str) -> bytes:
    """A LIBNAME record holding `name` (ASCII, padded to an even length)."""
    import struct
    body = name.encode("ascii")
    body += b"\0" * (len(body) % 2)
    return struct.pack(">HBB", 4 + len(body), GDS_LIBNAME, 0x06) + body


def gds_drop_boundary(gds: Path, dst: Path, kind: str, layer: tuple, count: int, what: str) -> dict:
    """Deliberate test bug, patched at the GDS record level: in the one
    structure named `kind` or `kind$<n>` (a PCell cell as KLayout stores
    it) that holds exactly `count` BOUNDARY elements on `layer`, the last
    of them (BOUNDARY .. ENDEL) is deleted; every other byte is kept,
    KLayout's $$$CONTEXT_INFO$$$ structure too (a plain read where the
    PCell library is registered rebuilds the cell from the library and
    does not see the change), and the library name (LIBNAME) says it is a
    deliberate test bug and what was broken.  Returns {"gds", "structure",
    "dropped_bytes"}; no such structure, or more than one, is a PlantError
    (nothing written)."""
    data = Path(gds).read_bytes()
    struct_name, el, elems = None, None, {}
    for off, rtype, rec in _gds_records(data):
        if rtype == GDS_STRNAME:
            struct_name = rec[4:].rstrip(b"\0").decode("ascii", "replace")
        elif rtype == GDS_BOUNDARY:
            el = {"start": off, "layer": None, "dt": None}
        elif el is not None and rtype == GDS_LAYER:
            el["layer"] = int.from_bytes(rec[4:6], "big", signed=True)
        elif el is not None and rtype == GDS_DATATYPE:
            el["dt"] = int.from_bytes(rec[4:6], "big", signed=True)
        elif el is not None and rtype == GDS_ENDEL:
            if (el["layer"], el["dt"]) == tuple(layer) and struct_name.split("$")[0] == kind:
                elems.setdefault(struct_name, []).append((el["start"], off + len(rec)))
            el = None
        elif rtype == GDS_ENDSTR:
            struct_name = None
    hit = [s for s, e in elems.items() if len(e) == count]
    if len(hit) != 1:
        raise PlantError(f"{Path(gds).name}: {len(hit)} structures {kind}[$n] with {count} BOUNDARY elements on "
                         f"{layer} ({ {s: len(e) for s, e in elems.items()} }), not one")
    a, b = elems[hit[0]][-1]
    out = bytearray()
    for off, rtype, rec in _gds_records(data[:a] + data[b:]):
        out += _gds_libname(_mark_line(what)) if rtype == GDS_LIBNAME else rec
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_bytes(bytes(out))
    return {"gds": _register(Path(dst), what), "structure": hit[0], "dropped_bytes": b - a}


def lna_m1_fingers(gds: Path, dst: Path, sz: dict, ng: int) -> Path:
    """Deliberate test bug: the LNA's M1 (the nmos PCell measured at the
    sizes' ng and W) drawn by the kit's nmos PCell with `ng` fingers at the
    same total width asked of the PCell (w = the sizes' W; the PCell puts
    each finger on the 5 nm grid), in a copy of the GDS; its wiring stays
    the generator's.  The copy stores the new PCell's geometry."""
    from lna.layout_checks import mos_devices
    from orla.pcells import PCELL_LOCK
    m1 = sz["m1"]

    def patch(ly, top, db):
        old = [d["cell"] for d in mos_devices(ly, top)
               if d["kind"] == "nmos" and d["ng"] == m1["ng"] and abs(d["w_um"] - m1["w_um"]) < 1e-3]
        if len(old) != 1:
            raise PlantError(f"lna_m1_fingers: {len(old)} nmos cells measured as M1, not one")
        with PCELL_LOCK:
            new = ly.create_cell("nmos", "SG13_dev", {"w": f"{m1['w_um']}u", "l": f"{m1['l_um']}u", "ng": str(ng)})
        n = 0
        for inst in list(top.each_inst()):
            if inst.cell.name == old[0]:
                inst.cell_index = new.cell_index()
                n += 1
        if n != 1:
            raise PlantError(f"lna_m1_fingers: M1's cell {old[0]} placed {n} times, not once")
    return _gds_copy(gds, dst, "lna", f"M1 drawn with {ng} fingers (W {m1['w_um']} um asked)", patch)[0]


# ------------------------------------------------------------- LVS run folders
def lvs_run(run_dir: Path, dst: Path, what: str, drop: tuple = (), edits: dict | None = None) -> Path:
    """Deliberate test bug: a copy at `dst` of a finished LVS run folder
    (what orla.signoff.judge_lvs_run judges) with the files matching the
    glob patterns `drop` left out and the one file matching each pattern of
    `edits` ({pattern: fn(text) -> text}) changed.  Every changed file says
    first that it is a deliberate test bug and `what` was broken
    (write_copy: a '#' line first in a .lvsdb, a first line in a log), and
    so does the run's summary log (lvs_run_*.log) when the fault is
    elsewhere, a file left out included.  A pattern that matches no file
    (or more than one, for an edit), an edit that changes nothing, or a
    copy with nothing to carry its mark is a PlantError."""
    src, dst = Path(run_dir), Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    for pat in drop:
        hit = sorted(dst.glob(pat))
        if not hit:
            raise PlantError(f"lvs_run: no file {pat} in {src} to leave out")
        for f in hit:
            f.unlink()
    marked_any = False
    for pat, fn in (edits or {}).items():
        hit = sorted(dst.glob(pat))
        if len(hit) != 1:
            raise PlantError(f"lvs_run: {len(hit)} files {pat} in {src}, one expected")
        text = hit[0].read_text()
        new = fn(text)
        if new == text:
            raise PlantError(f"lvs_run: the edit of {hit[0].name} changed nothing")
        write_copy(hit[0], new, what)
        marked_any = True
    logs = sorted(dst.glob("lvs_run_*.log"))
    if len(logs) == 1 and not any(logs[0] in sorted(dst.glob(p)) for p in (edits or {})):
        write_copy(logs[0], logs[0].read_text(), what)
        marked_any = True
    if not marked_any:
        raise PlantError(f"lvs_run: nothing in the copy {dst} carries its mark")
    return dst
