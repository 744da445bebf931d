"""Physical sign-off wrappers for IHP SG13G2: the kit's KLayout DRC and LVS
decks, and klayout-pex (kpex) parasitic extraction.

All tools run as child processes with `orla.env.tool_env()` (PDK=ihp-sg13g2,
PDK_ROOT, KLAYOUT_PATH); the machine-wide PDK=sky130A is overridden.

Facts these wrappers rely on (see TOOLCHAIN.md in the shared folder beside the repo):
  * `run_drc.py --no_density` runs main + extra (sg13g2_maximal) + recommended
    rules into one `<gds>_<cell>_full.lyrdb`; `--density_only` runs
    `density.drc` into `<gds>_<cell>_density.lyrdb`.  The `Slt.*` slit rules
    are reported by the density run as well: count them as errors.  Density
    and fill rules (M1.j, AFil.g, ...) always fire on a small block.
  * `run_lvs.py` exits 0 even when the netlists don't match: the verdict is
    read from `lvs_run_*.log` ("Status | PASS" / "netlists match").
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from orla.env import SetupError, kit, tool_env

PY312 = "3.12.1"


def layout_png(gds: Path, path: Path, box=None, size=(1200, 1100)) -> Path:
    """Picture of a layout with the kit's layer colours (optionally zoomed on
    `box`, (x1, y1, x2, y2) in um)."""
    import klayout.db as kdb
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.load_layer_props(str(kit() / "libs.tech/klayout/tech/sg13g2.lyp"))
    v.max_hier()
    if box:
        v.zoom_box(kdb.DBox(*box))
    else:
        v.zoom_fit()
    v.save_image(str(path), *size)
    return Path(path)


def _pyenv_root() -> Path:
    """$PYENV_ROOT, else ~/.pyenv; with HOME empty or elsewhere (CI), the
    user's own home directory from the password database."""
    if os.environ.get("PYENV_ROOT"):
        return Path(os.environ["PYENV_ROOT"])
    import pwd
    homes = [Path.home(), Path(pwd.getpwuid(os.getuid()).pw_dir)]
    return next((h / ".pyenv" for h in homes if (h / ".pyenv").is_dir()), homes[0] / ".pyenv")
KPEX_VERSION = "0.6.12"          # `pip index versions klayout-pex` with Python 3.12 here


class SignoffError(RuntimeError):
    """A sign-off tool did not run or did not produce its result files."""


# --------------------------------------------------------------------------- helpers
def _python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3") or "python3"
    if not Path(exe).is_file() and shutil.which(exe) is None:
        raise SetupError(f"Python for the kit's KLayout tools not found: '{exe}' "
                         "(set PYTHON_EXE to a python with the klayout module).")
    return exe


def _run(cmd: list, run_dir: Path, log_name: str, timeout: float) -> subprocess.CompletedProcess:
    """Run `cmd` in `run_dir` with the IHP environment; keep stdout+stderr in a log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    p = subprocess.run([str(c) for c in cmd], cwd=run_dir, env=tool_env(), text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    (run_dir / log_name).write_text(f"$ {' '.join(map(str, cmd))}\n{p.stdout}\n"
                                    f"# exit {p.returncode} after {time.time() - t0:.1f} s\n")
    return p


def parse_lyrdb(path: Path) -> dict:
    """Count the items of a KLayout report database (.lyrdb) per category.

    Returns {category: count}; nested categories are joined with '.', the
    quotes KLayout puts around names are removed.  Categories without items
    are not listed."""
    counts: dict = {}
    root = ET.parse(path).getroot()
    items = root.find("items")
    if items is None:
        return counts
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip()
        cat = ".".join(part.strip("'") for part in re.findall(r"'[^']*'|[^.]+", cat)) or "?"
        counts[cat] = counts.get(cat, 0) + 1
    return counts


# --------------------------------------------------------------------------- DRC
def run_drc(gds: Path, cell: str, run_dir: Path, timeout: float = 1800) -> dict:
    """Run the kit's full KLayout DRC deck on `cell` of `gds`.

    Two runs of `libs.tech/klayout/tech/drc/run_drc.py` with $PYTHON_EXE:
      ``--path=GDS --topcell=CELL --run_dir=RUN_DIR/main --no_density``
        (main + extra + recommended rules), and
      ``--path=GDS --topcell=CELL --run_dir=RUN_DIR/density --density_only``.
    The exit code (1 = violations) is not used; the *.lyrdb files are parsed.

    Returns::

        {"main":    {rule: count},   # main/extra/recommended violations
         "slit":    {rule: count},   # 'Slt.*' rules (from either run): real errors
         "density": {rule: count},   # density/fill rules: informational only
         "errors":  int,             # sum(main) + sum(slit)
         "run_dir": str}

    Raises SignoffError when a run produced no .lyrdb (deck did not run)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SetupError(f"GDS not found: {gds}")
    deck = kit() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    py = _python_exe()
    main: dict = {}
    density: dict = {}
    for sub, flag, target in (("main", "--no_density", main), ("density", "--density_only", density)):
        d = run_dir / sub
        want = "*_full.lyrdb" if sub == "main" else "*_density.lyrdb"
        # the merged report exists only when every part of the deck ran; KLayout
        # crashed here (exit 11, in the maximal deck, twice in a row once, on
        # 8 threads; the same GDS then ran clean): at most 4 threads, two
        # retries, then an error
        from orla.env import jobs
        for attempt in (1, 2, 3):
            if d.exists():
                shutil.rmtree(d)
            p = _run([py, deck, f"--path={gds}", f"--topcell={cell}", f"--run_dir={d}", flag,
                      f"--density_thr={jobs()}"], run_dir, f"drc_{sub}.out", timeout)
            dbs = sorted(d.glob(want))
            if dbs:
                break
        if not dbs:
            raise SignoffError(f"DRC ({flag}) wrote no {want} in {d} (exit {p.returncode}); "
                               f"see {run_dir / f'drc_{sub}.out'}")
        for db in dbs:
            for rule, n in parse_lyrdb(db).items():
                target[rule] = target.get(rule, 0) + n
    slit = {}
    for src in (main, density):
        for rule in [r for r in src if r.startswith("Slt.")]:
            slit[rule] = slit.get(rule, 0) + src.pop(rule)
    return {"main": main, "slit": slit, "density": density,
            "errors": sum(main.values()) + sum(slit.values()), "run_dir": str(run_dir)}


# --------------------------------------------------------------------------- LVS
def _lvsdb_details(lvsdb: Path) -> list:
    """Mismatch descriptions from a .lvsdb, read with the klayout module."""
    import klayout.db as kdb  # the repo venv has the PyPI klayout package

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return []
    NX = kdb.NetlistCrossReference
    bad = {NX.NoMatch: "no match", NX.Mismatch: "mismatch", NX.MatchWithWarning: "warning",
           NX.Skipped: "skipped"}

    def dev(d):
        if d is None:
            return "-"
        pars = " ".join(f"{pd.name}={d.parameter(pd.name):.4g}"
                        for pd in d.device_class().parameter_definitions()
                        if pd.name in ("W", "L", "R", "C", "A", "P", "w", "l", "s", "d", "nr_r", "m"))
        return f"{d.expanded_name()} {d.device_class().name} {pars}".strip()

    out = []
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        cname = (lay or sch).name
        if cp.status() != NX.Match:
            out.append(f"circuit {cname}: {bad.get(cp.status(), str(cp.status()))}")
        try:
            for le in xref.each_log_entry(cp):
                out.append(f"circuit {cname}: {le.message}")
        except AttributeError:  # older klayout without log entries
            pass
        for dp in xref.each_device_pair(cp):
            if dp.status() != NX.Match:
                out.append(f"device {bad.get(dp.status(), dp.status())}: layout [{dev(dp.first())}]"
                           f" vs schematic [{dev(dp.second())}]")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != NX.Match:
                a = np_.first().expanded_name() if np_.first() else "-"
                b = np_.second().expanded_name() if np_.second() else "-"
                out.append(f"net {bad.get(np_.status(), np_.status())}: layout {a} vs schematic {b}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() != NX.Match:
                a = pp.first().expanded_name() if pp.first() else "-"
                b = pp.second().expanded_name() if pp.second() else "-"
                out.append(f"pin {bad.get(pp.status(), pp.status())}: layout {a} vs schematic {b}")
    return out


def _lvsdb_messages_text(lvsdb: Path) -> list:
    """Fallback: the B('...') messages of the cross-reference section."""
    text = lvsdb.read_text(errors="replace")
    return [f"message: {m}" for m in re.findall(r"B\('([^']*)'\)", text)]


def _subckt_ports(path: Path, cell: str):
    """Port names of `.SUBCKT cell ...` in a SPICE/CDL file (None if absent)."""
    lines, cur = [], ""
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
        else:
            lines.append(cur)
            cur = raw
    lines.append(cur)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    return None


def run_lvs(gds: Path, netlist: Path, cell: str, run_dir: Path, timeout: float = 1800,
            extra_args: tuple = ()) -> dict:
    """Run the kit's LVS (`libs.tech/klayout/tech/lvs/run_lvs.py`) with $PYTHON_EXE:
    ``--layout=GDS --netlist=NETLIST --topcell=CELL --run_dir=RUN_DIR --run_mode=deep``
    (+ `extra_args`, e.g. ``("--ignore_top_ports_mismatch",)``).

    The schematic must use SPICE `M`/`R`/`C`/`L` device lines (CDL style), not
    `X` subcircuit calls to the models.  The exit code is 0 even on mismatch:
    the verdict is read from `lvs_run_*.log`.

    Returns {"match": bool, "details": [str, ...], "log": str, "lvsdb": str|None,
    "extracted": str|None}; `details` lists non-matching circuits, devices
    (with W/L/... on both sides), nets and pins from the .lvsdb cross reference
    plus the ERROR lines of the log.  Raises SignoffError if no log verdict is found."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for f in (gds, netlist):
        if not f.is_file():
            raise SetupError(f"LVS input not found: {f}")
    if run_dir.exists():
        # the kit's deck appends to <cell>.log, and its summary reads that
        # file: a stale "Netlists match" from an earlier run in the same
        # folder turned a mismatch into "Status | PASS" (seen here)
        shutil.rmtree(run_dir)
    deck = kit() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    p = _run([_python_exe(), deck, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
              f"--run_dir={run_dir}", "--run_mode=deep", *extra_args], run_dir, "lvs.out", timeout)
    logs = sorted(run_dir.glob("lvs_run_*.log"))
    if not logs:
        raise SignoffError(f"LVS wrote no lvs_run_*.log in {run_dir} (exit {p.returncode}); "
                           f"see {run_dir / 'lvs.out'}")
    log = logs[-1]
    text = log.read_text(errors="replace")
    detail_log = "\n".join(f.read_text(errors="replace") for f in run_dir.glob("*.log") if f != log)
    if "Netlists don't match" in detail_log or "Netlists don't match" in text:
        match = False
    elif re.search(r"Status\s*\|\s*PASS", text):
        match = True
    elif re.search(r"Status\s*\|\s*FAIL", text):
        match = False
    elif "Netlists don't match" in detail_log:
        match = False
    elif "Netlists match" in detail_log:
        match = True
    else:
        raise SignoffError(f"no LVS verdict in {log}")
    details = []
    lvsdbs = sorted(run_dir.glob("*.lvsdb"))
    if lvsdbs:
        try:
            details += _lvsdb_details(lvsdbs[-1])
        except Exception as e:  # noqa: BLE001 - fall back to the raw messages
            details += [f"(lvsdb not readable with klayout module: {e})"]
            details += _lvsdb_messages_text(lvsdbs[-1])
    for line in (text + "\n" + detail_log).splitlines():
        m = re.search(r"(?:ERROR|WARNING)\s*:\s*(.*)", line)
        if m and m.group(1).strip() and m.group(1).strip() not in details:
            details.append(m.group(1).strip())
    ext = sorted(run_dir.glob("*_extracted.cir"))
    if not match and ext:
        lp, sp = _subckt_ports(ext[-1], cell), _subckt_ports(netlist, cell)
        if lp is not None and sp is not None and sorted(lp) != sorted(sp):
            details.append(f"top ports differ: layout {sorted(lp)} vs schematic {sorted(sp)} "
                           "(missing/misplaced pin label?)")
    return {"match": match, "details": details, "log": str(log),
            "lvsdb": str(lvsdbs[-1]) if lvsdbs else None,
            "extracted": str(ext[-1]) if ext else None}


# --------------------------------------------------------------------------- PEX
def python312() -> Path:
    """The Python 3.12 that klayout-pex needs: `pyenv prefix 3.12.1`, else
    $PYENV_ROOT (default ~/.pyenv)/versions/3.12.1/bin/python, else
    python3.12 on PATH.  Raises SetupError naming it."""
    cands = []
    root_pyenv = _pyenv_root() / "bin" / "pyenv"
    pyenv = shutil.which("pyenv") or (str(root_pyenv) if root_pyenv.exists() else None)
    if pyenv:
        try:
            pre = subprocess.run([pyenv, "prefix", PY312], text=True, capture_output=True, timeout=30)
            if pre.returncode == 0 and pre.stdout.strip():
                cands.append(Path(pre.stdout.strip().splitlines()[0]) / "bin" / "python")
        except (OSError, subprocess.TimeoutExpired):
            pass
    fallback = _pyenv_root() / "versions" / PY312 / "bin" / "python"
    cands.append(fallback)
    if shutil.which("python3.12"):
        cands.append(Path(shutil.which("python3.12")))
    for c in cands:
        if c.is_file():
            return c
    raise SetupError(f"Python {PY312} for klayout-pex not found (looked at `pyenv prefix {PY312}` and "
                     f"{fallback} and python3.12 on PATH); install it with `pyenv install {PY312}`.")


def setup_kpex_venv(venv: Path) -> Path:
    """Create (if missing) a Python 3.12 venv at `venv` with
    klayout-pex==KPEX_VERSION and return the path of its `kpex` executable.
    Idempotent: an existing venv with `kpex` is reused (about 30 s to build)."""
    venv = Path(venv).resolve()
    kpex = venv / "bin" / "kpex"
    if kpex.is_file():
        return kpex
    py = python312()
    if not (venv / "bin" / "python").is_file():
        r = subprocess.run([str(py), "-m", "venv", str(venv)], text=True, capture_output=True)
        if r.returncode:
            raise SetupError(f"could not create venv {venv} with {py}: {r.stderr.strip()}")
    r = subprocess.run([str(venv / "bin" / "python"), "-m", "pip", "install", "-q",
                        f"klayout-pex=={KPEX_VERSION}"], text=True, capture_output=True)
    if r.returncode or not kpex.is_file():
        raise SetupError(f"pip install klayout-pex=={KPEX_VERSION} into {venv} failed:\n"
                         f"{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return kpex


def run_pex(gds: Path, cdl: Path, cell: str, out_dir: Path, kpex: Path,
            mode: str = "RC", timeout: float = 1800) -> Path:
    """Run kpex's 2.5D engine:
    ``kpex extract --pdk ihp-sg13g2 --gds GDS --schematic CDL --cell CELL
    --out-dir OUT_DIR --2.5D --mode RC -o OUT_DIR/CELL.pex.spice``.

    kpex runs its own LVS first (the schematic must match).  Devices come out
    as `X... sg13_lv_nmos` subcircuit calls, one per finger.  Returns the path
    of the extracted SPICE netlist; raises SignoffError if it is missing."""
    gds, cdl, out_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.pex.spice"
    if out.exists():
        out.unlink()
    env_cmd = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
               "--cell", cell, "--out-dir", str(out_dir), "--2.5D", "--mode", mode, "-o", str(out)]
    p = _run(env_cmd, out_dir, "kpex.out", timeout)
    if not out.is_file() or out.stat().st_size == 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise SignoffError(f"kpex wrote no netlist {out} (exit {p.returncode}); log {out_dir / 'kpex.out'}:"
                           f"\n{tail}")
    return out
