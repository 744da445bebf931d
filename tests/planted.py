"""Planted faults: deliberate test bugs, for the tests that prove a check can
fail.  Product code has no fault switch: every fault is made here, on a copy.

* Source faults are patches in tests/cases/faults/ (each says in its first lines
  that it is a deliberate test bug).  `patched` copies the packages a patch
  touches into a scratch folder and applies it there (`patch`, no fuzz: a
  patch that no longer applies is an error that fails the test); `run` and
  `layout` run the copy in a fresh interpreter, the copy ahead of the
  repository on the path.
* Design faults are copies of a committed schematic or sizes file with one
  value changed (`m1_width_halved`, `shrunk_switch`); each copy carries a
  line saying it is a deliberate test bug."""
from __future__ import annotations

import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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
    return gds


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
