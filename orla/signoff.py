"""Physical sign-off wrappers for IHP SG13G2: the kit's KLayout DRC and LVS
decks, and klayout-pex (kpex) parasitic extraction.

All tools run as child processes with `orla.env.tool_env()` (PDK=ihp-sg13g2,
PDK_ROOT, KLAYOUT_PATH); a machine-wide PDK naming another kit is overridden.

Facts these wrappers rely on (see TOOLCHAIN.md in the shared folder beside the repo):
  * `run_drc.py --no_density` runs main + extra (sg13g2_maximal) + recommended
    rules into one `<gds>_<cell>_full.lyrdb`; `--density_only` runs
    `density.drc` into `<gds>_<cell>_density.lyrdb`.  The `Slt.*` slit rules
    are reported by the density run as well: count them as errors.  Density
    and fill rules (M1.j, AFil.g, ...) always fire on a small block.
  * `run_lvs.py` exits 0 even when the netlists don't match: the match is
    read from the run's `.lvsdb` cross-reference, and `lvs_run_*.log`
    ("Status | PASS" / "netlists match") must say the same.
A tool that stops or leaves its result out never passes: a DRC run without
its report, its <items> section or its verdict line is a SignoffError; so
is an LVS run that leaves no verdict in its log, no readable .lvsdb with a
cross-reference or no extracted netlist, or whose log and database
disagree (judge_lvs_run).
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from orla import conditions
from orla.env import SetupError, kit, run_tool, threads

ROOT = Path(__file__).resolve().parents[1]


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


DRC_RETRIES = 2                   # a KLayout crash (no merged report) is retried this often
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


def _run(cmd: list, run_dir: Path, log_name: str) -> subprocess.CompletedProcess:
    """Run `cmd` in `run_dir` with the IHP environment, in a machine-wide slot
    and without a wall-clock limit (orla/env.py); keep stdout+stderr in a log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    p = run_tool(cmd, run_dir, merge_stderr=True)
    (run_dir / log_name).write_text(f"$ {' '.join(map(str, cmd))}\n{p.stdout}\n"
                                    f"# exit {p.returncode} after {time.time() - t0:.1f} s\n")
    return p


def parse_lyrdb(path: Path) -> dict:
    """Count the items of a KLayout report database (.lyrdb) per category.

    Returns {category: count}; nested categories are joined with '.', the
    quotes KLayout puts around names are removed.  Categories without items
    are not listed.  A report that cannot be read, is not XML, is not a
    KLayout report database or lacks its <items> section is a SignoffError
    naming the file (a report without items would otherwise read as clean)."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise SignoffError(f"DRC report {path}: not readable as XML ({e})") from None
    if root.tag != "report-database":
        raise SignoffError(f"DRC report {path}: not a KLayout report database (root <{root.tag}>)")
    items = root.find("items")
    if items is None:
        raise SignoffError(f"DRC report {path}: no <items> section")
    counts: dict = {}
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip()
        cat = ".".join(part.strip("'") for part in re.findall(r"'[^']*'|[^.]+", cat)) or "?"
        counts[cat] = counts.get(cat, 0) + 1
    return counts


DRC_PASSED = "KLayout DRC Check Passed"      # run_drc.py's verdict lines (check_drc_results)
DRC_FAILED = "KLayout DRC Check Failed"


def drc_log_check(log: str, returncode: int, counts: dict, what: str) -> None:
    """The kit's run_drc.py output against the report it wrote: the run
    ended with its verdict, "Check Passed" with exit 0 and an empty report,
    or "Check Failed" with exit 1 and its "Violated rules are : {...}" line
    naming exactly the rules the report holds; no other ERROR line of the
    kit's script (a part of the deck whose report the merge skipped) and no
    traceback.  Anything else raises SignoffError naming `what` and the
    line: a run that stopped before its verdict, or a report that is not
    the one the run judged."""
    lines = log.splitlines()
    passed = any(DRC_PASSED in l for l in lines)
    failed = any(DRC_FAILED in l for l in lines)
    if "Traceback (most recent call last)" in log:
        raise SignoffError(f"{what}: the kit's DRC script stopped with a traceback (exit {returncode})")
    if passed == failed:
        raise SignoffError(f"{what}: no verdict line ('{DRC_PASSED}' or '{DRC_FAILED}') in its output "
                           f"(exit {returncode}): the run stopped before its end")
    for l in lines:
        if re.search(r"\|\s*ERROR\s*\|", l) and not re.search(
                rf"{DRC_FAILED}|Violated rules are|\|\s*ERROR\s*\|\s*=+\s*$", l):
            raise SignoffError(f"{what}: the kit's DRC script logged an error: {l.strip()}")
    if passed:
        if returncode != 0 or counts:
            raise SignoffError(f"{what}: the log says '{DRC_PASSED}' but the run exited {returncode} "
                               f"and its report holds {sorted(counts)}")
        return
    said = [l for l in lines if "Violated rules are" in l]
    if returncode != 1 or len(said) != 1:
        raise SignoffError(f"{what}: '{DRC_FAILED}' with exit {returncode} and {len(said)} "
                           "'Violated rules are' lines (exit 1 and one line expected)")
    rules = set(re.findall(r"'([^']*)'", said[0].split("Violated rules are", 1)[1]))
    if rules != set(counts):
        raise SignoffError(f"{what}: the log names the rules {sorted(rules)}, the report holds {sorted(counts)}")


# --------------------------------------------------------------------------- DRC
def run_drc(gds: Path, cell: str, run_dir: Path) -> dict:
    """Run the kit's full KLayout DRC deck on `cell` of `gds`.

    Two runs of `libs.tech/klayout/tech/drc/run_drc.py` with $PYTHON_EXE:
      ``--path=GDS --topcell=CELL --run_dir=RUN_DIR/main --no_density``
        (main + extra + recommended rules), and
      ``--path=GDS --topcell=CELL --run_dir=RUN_DIR/density --density_only``.
    The *.lyrdb files are parsed; each run's exit code (1 = violations) and
    verdict line are held against its report (drc_log_check).

    Returns::

        {"main":    {rule: count},   # main/extra/recommended violations
         "slit":    {rule: count},   # 'Slt.*' rules (from either run): real errors
         "density": {rule: count},   # density/fill rules: informational only
         "errors":  int,             # sum(main) + sum(slit)
         "run_dir": str}

    Raises SignoffError when a run produced no .lyrdb (deck did not run),
    when a report cannot be read (parse_lyrdb) or when the run's output does
    not end with the verdict that report gives (drc_log_check): each of the
    two runs, the density run's Slt rules included."""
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
        # 8 threads; the same GDS then ran clean): DRC_RETRIES more tries,
        # then an error.  `--density_thr` is the thread count of every part
        # of the deck (not only density): one run, one slot, threads().
        for attempt in range(1 + DRC_RETRIES):
            if d.exists():
                shutil.rmtree(d)
            p = _run([py, deck, f"--path={gds}", f"--topcell={cell}", f"--run_dir={d}", flag,
                      f"--density_thr={threads()}", "--mp=1"], run_dir, f"drc_{sub}.out")
            dbs = sorted(d.glob(want))
            if dbs and (DRC_PASSED in p.stdout or DRC_FAILED in p.stdout):
                break
        if not dbs:
            raise SignoffError(f"DRC ({flag}) wrote no {want} in {d} (exit {p.returncode}); "
                               f"see {run_dir / f'drc_{sub}.out'}")
        counts: dict = {}
        for db in dbs:
            for rule, n in parse_lyrdb(db).items():
                counts[rule] = counts.get(rule, 0) + n
        drc_log_check(p.stdout, p.returncode, counts, f"DRC ({flag}), see {run_dir / f'drc_{sub}.out'}")
        target.update(counts)
    slit = {}
    for src in (main, density):
        for rule in [r for r in src if r.startswith("Slt.")]:
            slit[rule] = slit.get(rule, 0) + src.pop(rule)
    return {"main": main, "slit": slit, "density": density,
            "errors": sum(main.values()) + sum(slit.values()), "run_dir": str(run_dir)}


# --------------------------------------------------------------------------- LVS
LVSDB_PAIRS = ("device", "net", "pin", "subcircuit")     # the pairs a circuit pair of a .lvsdb holds


def _lvsdb_error_messages(text: str) -> list:
    """The error entries (`M(E B('...'))`, long form `entry(error
    description('...'))`) of the cross-reference section of a .lvsdb's
    text.  The klayout module here reads a circuit pair's log but gives no
    access to it; the kit's strict port check (flag_missing_ports) records a
    port paired under another name only there, its pairs all Match."""
    m = re.search(r"^(?:Z|xref)\(", text, re.M)
    if m is None:
        return []
    q = r"'((?:[^'\\]|\\.)*)'|\"((?:[^\"\\]|\\.)*)\""
    out = []
    for e in re.finditer(rf"\b(?:M|entry)\(\s*(?:E|error)\b\s*(?:(?:B|description)\(\s*(?:{q}))?", text[m.start():]):
        msg = e.group(1) if e.group(1) is not None else (e.group(2) or "")
        out.append(re.sub(r"\\(.)", r"\1", msg) or "(no description)")
    return out


def lvsdb_verdict(lvsdb: Path, cell: str) -> tuple[bool, list]:
    """(match, details) that a finished run's .lvsdb records, read with the
    klayout module (LayoutVsSchematic.read, xref).

    A match needs a cross-reference with at least one circuit pair, the top
    cell `cell`'s among them; every circuit pair Match; every device, net,
    pin and subcircuit pair in them Match; and no error entry in the
    cross-reference (_lvsdb_error_messages: the kit's port check).
    `details` describe what is not matched: circuits, devices (with W/L/...
    on both sides), nets, pins, the error entries, and port nets paired
    under another name.

    A file the cross-reference of which cannot be trusted is a SignoffError
    naming it, never a match nor a mismatch: one that cannot be read
    (missing, cut short, garbled so that the reader stops), one without a
    cross-reference (a run cut before its comparison, or a file cut before
    that section: the reader takes it without complaint), without a circuit
    pair or without the top cell's.  So is a claimed match that does not
    account for everything: the reader skips words it does not know (a line
    of the file replaced by words loses its pair without an error), so
    where every circuit pair says Match, every circuit of both netlists
    must be in a pair and every device, net, pin and subcircuit of a Match
    pair's two circuits in one of its pairs."""
    import klayout.db as kdb  # the repo venv has the PyPI klayout package

    lvsdb = Path(lvsdb)
    try:
        text = lvsdb.read_text(errors="replace")
        lvs = kdb.LayoutVsSchematic()
        lvs.read(str(lvsdb))
    except Exception as e:  # noqa: BLE001 - klayout raises RuntimeError with the reader's message
        raise SignoffError(f"LVS database {lvsdb}: not readable with the klayout module ({e})") from None
    xref = lvs.xref()
    if xref is None:
        raise SignoffError(f"LVS database {lvsdb}: no cross-reference (the comparison did not run, "
                           "or the file was cut before it)")
    NX = kdb.NetlistCrossReference
    bad = {NX.NoMatch: "no match", NX.Mismatch: "mismatch", NX.MatchWithWarning: "warning",
           NX.Skipped: "skipped", NX.None_: "no status"}

    def dev(d):
        if d is None:
            return "-"
        pars = " ".join(f"{pd.name}={d.parameter(pd.name):.6g}"
                        for pd in d.device_class().parameter_definitions()
                        if pd.name in ("W", "L", "R", "C", "A", "P", "w", "l", "s", "d", "nr_r", "m"))
        return f"{d.expanded_name()} {d.device_class().name} {pars}".strip()

    def name(x):
        return x.expanded_name() if x is not None else "-"

    # the circuits of both netlists as the file holds them: their items are
    # counted from here (iterating the nets of a circuit reached through the
    # cross-reference corrupts memory with klayout 0.30.12: the process
    # aborts at its exit)
    layout, schematic = lvs.netlist(), lvs.reference
    out, circuits, top, gaps, unmatched = [], [], False, [], 0
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        an, bn = (a.name if a else None), (b.name if b else None)
        circuits.append((an, bn))
        top = top or an == cell or (bn or "").lower() == cell.lower()
        cname = an or bn
        ok = cp.status() == NX.Match
        if not ok:
            unmatched += 1
            out.append(f"circuit {cname}: {bad.get(cp.status(), str(cp.status()))}")
        pairs = {"device": list(xref.each_device_pair(cp)), "net": list(xref.each_net_pair(cp)),
                 "pin": list(xref.each_pin_pair(cp)), "subcircuit": list(xref.each_subcircuit_pair(cp))}
        for dp in pairs["device"]:
            if dp.status() != NX.Match:
                out.append(f"device {bad.get(dp.status(), dp.status())}: layout [{dev(dp.first())}]"
                           f" vs schematic [{dev(dp.second())}]")
        for np_ in pairs["net"]:
            if np_.status() != NX.Match:
                out.append(f"net {bad.get(np_.status(), np_.status())}: layout {name(np_.first())} "
                           f"vs schematic {name(np_.second())}")
            elif np_.first() and np_.second() and np_.first().pin_count() and np_.second().pin_count():
                # a port net paired by topology under another name: the kit's
                # strict port mode (flag_missing_ports) fails the run on it
                x, y = np_.first().expanded_name(), np_.second().expanded_name()
                if x.lower() != y.lower():
                    out.append(f"port net paired under another name: layout {x} vs schematic {y}")
        for kind in ("pin", "subcircuit"):
            for x in pairs[kind]:
                if x.status() != NX.Match:
                    out.append(f"{kind} {bad.get(x.status(), x.status())}: layout {name(x.first())} "
                               f"vs schematic {name(x.second())}")
        bad_pairs = sum(1 for ps in pairs.values() for p in ps if p.status() != NX.Match)
        unmatched += bad_pairs
        if ok and not bad_pairs:
            la, sb = layout.circuit_by_name(an), schematic.circuit_by_name(bn)
            if la is None or sb is None:
                gaps.append(f"circuit pair {an} / {bn} is Match but its netlists hold no such circuit")
                continue
            for kind, each in zip(LVSDB_PAIRS, ("each_device", "each_net", "each_pin", "each_subcircuit")):
                n_lay, n_sch = sum(1 for _ in getattr(la, each)()), sum(1 for _ in getattr(sb, each)())
                got_lay = sum(1 for p in pairs[kind] if p.first() is not None)
                got_sch = sum(1 for p in pairs[kind] if p.second() is not None)
                if (got_lay, got_sch) != (n_lay, n_sch):
                    gaps.append(f"circuit {cname} is Match but its {kind} pairs hold {got_lay} of the layout's "
                                f"{n_lay} and {got_sch} of the schematic's {n_sch} {kind}s")
    errors = _lvsdb_error_messages(text)
    out += [f"error entry: {e}" for e in errors]
    if not circuits:
        raise SignoffError(f"LVS database {lvsdb}: its cross-reference holds no circuit pair")
    if not top:
        raise SignoffError(f"LVS database {lvsdb}: no circuit pair of the top cell {cell} in its cross-reference "
                           f"(pairs: {circuits[:5]})")
    match = not (unmatched or errors)
    if match:
        lay_names = {c.name for c in layout.each_circuit()} - {a for a, _ in circuits}
        sch_names = {c.name for c in schematic.each_circuit()} - {b for _, b in circuits}
        if lay_names or sch_names:
            gaps.append(f"circuits in no pair: layout {sorted(lay_names)}, schematic {sorted(sch_names)}")
        if gaps:
            raise SignoffError(f"LVS database {lvsdb}: every pair says Match but the cross-reference does not "
                               f"account for every item (a line the reader skipped?): {'; '.join(gaps[:3])}")
    return match, out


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


def lvs_verdict(log: str, detail_log: str, returncode: int, log_name: str = "log") -> tuple[bool, list]:
    """(match, reasons) of one run of the kit's run_lvs.py from its summary
    log (`log`: the "| Status | PASS |" line), the deck's own log
    (`detail_log`: "Netlists don't match") and its exit code.  A match needs
    the Status line PASS, exit 0 and no "Netlists don't match"; a log
    without a Status line (the run stopped before its summary), a status
    other than PASS or FAIL, or PASS with a non-zero exit is no verdict:
    (False, [the reason]), which judge_lvs_run raises as an error."""
    status = re.findall(r"\|\s*Status\s*\|\s*(\w+)", log)
    if "Netlists don't match" in detail_log or "Netlists don't match" in log:
        return False, []
    if not status:
        return False, [f"no Status line in {log_name}: the LVS run stopped before its summary (exit {returncode})"]
    if status[-1] == "FAIL":
        return False, []
    if status[-1] != "PASS":
        return False, [f"Status {status[-1]} in {log_name}: the LVS run gave no comparison verdict (exit {returncode})"]
    if returncode != 0:
        return False, [f"Status PASS in {log_name} but the LVS run exited {returncode}"]
    return True, []


def judge_lvs_run(run_dir: Path, cell: str, netlist: Path, returncode: int) -> dict:
    """The verdict of a finished run of the kit's run_lvs.py in `run_dir`
    (top cell `cell`, schematic `netlist`, exit code `returncode`), from
    the files the run left there: the summary log `lvs_run_*.log` and the
    deck's log (lvs_verdict), the comparison database `<layout>.lvsdb`
    (lvsdb_verdict) and the extracted netlist `<layout>_extracted.cir`.

    The match is the database's and the log must say the same: PASS beside
    a database that records a match, FAIL (or "Netlists don't match") beside
    one that records a mismatch.  A mismatch both record is a result:
    {"match": False, "details": [...]}.  Anything else is a SignoffError
    naming the file, never a match nor a quiet mismatch: no summary log, a
    log that gives no verdict (lvs_verdict's reasons), no .lvsdb or more
    than one, a database that cannot be read or trusted (lvsdb_verdict), no
    extracted netlist or one without the top cell's .SUBCKT ... .ENDS, and
    the log and the database disagreeing.

    Returns {"match": bool, "details": [str, ...], "log": str, "lvsdb": str,
    "extracted": str}; `details` lists the database's unmatched circuits,
    devices (with W/L/... on both sides), nets, pins, subcircuits and error
    entries, then the ERROR/WARNING lines of the logs and, on a mismatch, the
    top ports of both netlists when they differ."""
    run_dir = Path(run_dir)
    logs = sorted(run_dir.glob("lvs_run_*.log"))
    if not logs:
        raise SignoffError(f"LVS wrote no lvs_run_*.log in {run_dir} (exit {returncode}); "
                           f"see {run_dir / 'lvs.out'}")
    log = logs[-1]
    text = log.read_text(errors="replace")
    detail_log = "\n".join(f.read_text(errors="replace") for f in sorted(run_dir.glob("*.log")) if f != log)
    log_match, reasons = lvs_verdict(text, detail_log, returncode, log.name)
    if reasons:
        raise SignoffError(f"LVS run {run_dir}: {reasons[0]}; see {log}")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if len(dbs) != 1:
        raise SignoffError(f"LVS run {run_dir}: " + (
            "no .lvsdb: the run wrote no comparison database" if not dbs else
            f"{len(dbs)} .lvsdb files ({', '.join(d.name for d in dbs)}), one expected"))
    lvsdb = dbs[0]
    match, details = lvsdb_verdict(lvsdb, cell)
    ext = run_dir / f"{lvsdb.stem}_extracted.cir"
    if not ext.is_file():
        raise SignoffError(f"LVS run {run_dir}: no extracted netlist {ext.name} beside {lvsdb.name}")
    ext_text = ext.read_text(errors="replace")
    head = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}(?:\s|$)", ext_text, re.M | re.I)
    if head is None or not re.search(r"^\.ENDS\b", ext_text[head.end():], re.M | re.I):
        raise SignoffError(f"LVS run {run_dir}: the extracted netlist {ext.name} holds no complete "
                           f".SUBCKT {cell} ... .ENDS")
    if match != log_match:
        said = "a match" if match else "a mismatch (" + "; ".join(details[:3]) + ")"
        raise SignoffError(f"LVS run {run_dir}: {log.name} says {'PASS' if log_match else 'FAIL'} but "
                           f"{lvsdb.name} records {said}: the run's two records disagree")
    for line in (text + "\n" + detail_log).splitlines():
        m = re.search(r"(?:ERROR|WARNING)\s*:\s*(.*)", line)
        if m and m.group(1).strip() and m.group(1).strip() not in details:
            details.append(m.group(1).strip())
    if not match:
        lp, sp = _subckt_ports(ext, cell), _subckt_ports(netlist, cell)
        if lp is not None and sp is not None and sorted(lp) != sorted(sp):
            details.append(f"top ports differ: layout {sorted(lp)} vs schematic {sorted(sp)} "
                           "(missing/misplaced pin label?)")
    return {"match": match, "details": details, "log": str(log), "lvsdb": str(lvsdb), "extracted": str(ext)}


def run_lvs(gds: Path, netlist: Path, cell: str, run_dir: Path, extra_args: tuple = ()) -> dict:
    """Run the kit's LVS (`libs.tech/klayout/tech/lvs/run_lvs.py`) with $PYTHON_EXE:
    ``--layout=GDS --netlist=NETLIST --topcell=CELL --run_dir=RUN_DIR --run_mode=deep``
    (+ `extra_args`, e.g. ``("--ignore_top_ports_mismatch",)``), and judge
    the run folder it leaves (judge_lvs_run).

    The schematic must use SPICE `M`/`R`/`C`/`L` device lines (CDL style), not
    `X` subcircuit calls to the models.  The exit code is 0 even on mismatch:
    the match is read from the run's .lvsdb and must agree with its log.

    Returns judge_lvs_run's {"match", "details", "log", "lvsdb",
    "extracted"}.  A run that leaves no verdict, a database that cannot be
    read or trusted, no extracted netlist, or a log and a database that
    disagree raise SignoffError (judge_lvs_run)."""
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
              f"--run_dir={run_dir}", "--run_mode=deep", *extra_args], run_dir, "lvs.out")
    return judge_lvs_run(run_dir, cell, netlist, p.returncode)


def run_lvs_instance(gds: Path, netlist: Path, cell: str, ports: list, run_dir: Path) -> dict:
    """LVS of the block as it is instantiated: a wrapper cell `<cell>_inst`
    places the block once and names each of its ports at the block's own pin
    label (a 10 nm box and a label on the label's layer, over the block's
    metal there); the wrapper's netlist instantiates the block BY POSITION in
    the declared order `ports` (the block's own pin list) ahead of the block's
    netlist.  A top cell's own LVS pairs its pins by name, so two ports
    swapped in its `.subckt` line pass it; here they connect the wrapper's
    nets to other pins and the run fails.  A port without a label in the
    block is an error.  Returns run_lvs's dict with "ports" and "top"."""
    import klayout.db as kdb
    from orla.pcells import read_stored
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    ly = read_stored(gds)              # the block as the file holds it, never rebuilt from the PCell library
    block = ly.cell(cell)
    if block is None:
        raise SignoffError(f"{gds}: no cell {cell}")
    texts = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for s in block.shapes(li).each():
            if s.is_text():
                texts.setdefault(s.text_string, (info.layer, s.text_pos))
    missing = [p for p in ports if p not in texts]
    if missing:
        raise SignoffError(f"{gds}: cell {cell} has no pin label for {missing}")
    top_name = f"{cell}_inst"
    top = ly.create_cell(top_name)
    top.insert(kdb.CellInstArray(block.cell_index(), kdb.Trans()))
    h = int(round(0.005 / ly.dbu))
    for p in ports:
        layer, pos = texts[p]
        top.shapes(ly.layer(layer, 0)).insert(kdb.Box(pos.x - h, pos.y - h, pos.x + h, pos.y + h))
        top.shapes(ly.layer(layer, 25)).insert(kdb.Text(p, kdb.Trans(pos)))
    wrap_gds = run_dir / f"{top_name}.gds"
    ly.write(str(wrap_gds))
    wrap_cdl = run_dir / f"{top_name}.spice"
    names = " ".join(ports)
    wrap_cdl.write_text(f"* {cell} placed by position in its declared port order\n.subckt {top_name} {names}\n"
                        f"X{cell} {names} {cell}\n.ends\n\n" + Path(netlist).read_text())
    r = run_lvs(wrap_gds, wrap_cdl, top_name, run_dir / "lvs")
    r.update(ports=list(ports), top=top_name)
    return r


def lvs_block(gds: Path, netlist: Path, cell: str, ports: list, run_dir: Path) -> dict:
    """A block's LVS: the kit's LVS of its top cell (run_lvs) and of the
    block placed by position in its declared port order (run_lvs_instance).
    "match" only when both match; "details" holds both runs' (the second's
    prefixed "as instance:"); "instance" the second run's dict."""
    r = run_lvs(gds, netlist, cell, Path(run_dir) / "top")
    inst = run_lvs_instance(gds, netlist, cell, ports, Path(run_dir) / "instance")
    r["details"] = r["details"] + [f"as instance: {d}" for d in inst["details"]]
    r["top_match"] = r["match"]
    r["match"] = bool(r["match"] and inst["match"])
    r["instance"] = inst
    return r


# --------------------------------------------------------------------------- PEX
KPEX_PY_MIN = (3, 12)     # klayout-pex needs Python 3.12 or newer
PIP_BOUNDS = ("--retries", "5", "--timeout", "60")   # pip: 5 retries; 60 s guards a stalled connection only


def _version(py) -> tuple | None:
    """(major, minor) of a Python executable, None if it does not run."""
    try:
        r = subprocess.run([str(py), "-c", "import sys, venv, ensurepip; print(*sys.version_info[:2])"],
                           text=True, capture_output=True)
    except OSError:
        return None
    return tuple(map(int, r.stdout.split())) if r.returncode == 0 and r.stdout.strip() else None


def _pyenv_roots() -> list:
    """pyenv installations found without HOME or PYENV_ROOT: $PYENV_ROOT when
    it is set, and the root of every pyenv whose `shims` or `bin` folder is on
    PATH (the shims hold their root themselves, so a user's PATH names it)."""
    roots = [Path(os.environ["PYENV_ROOT"])] if os.environ.get("PYENV_ROOT") else []
    for entry in os.environ.get("PATH", "").split(os.pathsep):
        e = Path(entry)
        if e.name in ("shims", "bin") and (e.parent / "versions").is_dir():
            roots.append(e.parent)
    exe = shutil.which("pyenv")
    if exe and (Path(exe).resolve().parent.parent / "versions").is_dir():
        roots.append(Path(exe).resolve().parent.parent)
    return list(dict.fromkeys(r.resolve() for r in roots))


def kpex_python() -> Path:
    """A Python for klayout-pex (3.12 or newer), found from PATH alone:
    pyenv's 3.12.x first (the version the extraction was set up with), then
    `python3.12`, then any newer one (pyenv's, `python3.13`, `python3`).  The
    attenuator's extraction (R and CC) was identical line for line under
    pyenv's 3.12.1 and Debian 13's 3.13.5 with the same kpex.  `.ci/run`
    installs Debian's python3 and python3-venv when none is found.  Raises
    SetupError naming what was looked at."""
    cands = []
    for root in _pyenv_roots():
        for v in sorted((root / "versions").glob("3.*"),
                        key=lambda d: [int(x) if x.isdigit() else -1 for x in d.name.split(".")]):
            cands.append(v / "bin" / "python")
    cands += [Path(w) for w in (shutil.which(n) for n in ("python3.12", "python3.13", "python3")) if w]
    found = []
    for c in cands:
        if c.is_file() and (v := _version(c)) and v >= KPEX_PY_MIN:
            found.append((v != KPEX_PY_MIN, c))
    if found:
        return min(found, key=lambda x: x[0])[1]
    raise SetupError("no Python >= 3.12 with venv for klayout-pex: looked at pyenv's versions "
                     f"({', '.join(map(str, _pyenv_roots())) or 'no pyenv on PATH'}) and python3.12, "
                     "python3.13, python3 on PATH; install one (Debian: apt-get install python3 python3-venv).")


KPEX_VENV = ROOT / "build" / "kpex_venv"     # one per clone, shared by its runs (built under a lock)


def setup_kpex_venv(venv: Path = KPEX_VENV) -> Path:
    """Create (if missing) a venv at `venv` with klayout-pex==KPEX_VERSION
    and return the path of its `kpex` executable.  An existing venv with
    `kpex` is reused (about 30 s to build); runs in one clone share it, so
    it is built under an exclusive lock (`venv`.lock), and only a finished
    build leaves `kpex` in place."""
    venv = Path(venv).resolve()
    kpex = venv / "bin" / "kpex"
    venv.parent.mkdir(parents=True, exist_ok=True)
    with open(venv.with_name(venv.name + ".lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)           # another run building it: wait for it
        if kpex.is_file():
            return kpex
        py = kpex_python()
        if not (venv / "bin" / "python").is_file():
            r = subprocess.run([str(py), "-m", "venv", str(venv)], text=True, capture_output=True)
            if r.returncode:
                raise SetupError(f"could not create venv {venv} with {py}: {r.stderr.strip()}")
        r = subprocess.run([str(venv / "bin" / "python"), "-m", "pip", "install", "-q", *PIP_BOUNDS,
                            "--disable-pip-version-check", f"klayout-pex=={KPEX_VERSION}"],
                           text=True, capture_output=True)
        if r.returncode or not kpex.is_file():
            raise SetupError(f"pip install klayout-pex=={KPEX_VERSION} into {venv} failed:\n"
                             f"{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return kpex


# How a kpex run is started (orla/conditions.yaml extraction.runner):
#   fast  orla/kpex_fast.py under kpex's Python: kpex with two shortcuts
#         in its RC mode's capacitance distribution, the same netlist
#   kpex  kpex's own entry point
KPEX_RUNNERS = ("fast", "kpex")
KPEX_FAST = ROOT / "orla" / "kpex_fast.py"


def kpex_argv(kpex: Path, runner: str) -> list:
    """The start of a kpex command line for a runner (KPEX_RUNNERS)."""
    if runner == "kpex":
        return [str(kpex)]
    if runner == "fast":
        return [str(Path(kpex).parent / "python"), str(KPEX_FAST)]
    raise SetupError(f"kpex runner {runner!r}: one of {', '.join(KPEX_RUNNERS)}")


def run_pex(gds: Path, cdl: Path, cell: str, out_dir: Path, kpex: Path,
            mode: str = "RC", runner: str | None = None) -> Path:
    """Run kpex's 2.5D engine:
    ``kpex extract --pdk ihp-sg13g2 --gds GDS --schematic CDL --cell CELL
    --out-dir OUT_DIR --2.5D --mode MODE -o OUT_DIR/CELL.pex.spice --threads N``
    (MODE: RC, R or CC; N: orla/conditions.yaml extraction.threads, one
    thread: the run holds one machine slot), started by `runner` (default:
    the conditions file's extraction.runner; "fast" runs the same command
    line through orla/kpex_fast.py, "kpex" through kpex's own entry point).

    kpex runs its own LVS first (the schematic must match).  Devices come out
    as `X... sg13_lv_nmos` subcircuit calls, one per finger.  The command is
    written to OUT_DIR/kpex_cmd.json ({"argv", "mode", "threads", "runner"})
    before it runs, so a check can read what extraction ran.  Returns the
    path of the extracted SPICE netlist; raises SignoffError if it is
    missing."""
    gds, cdl, out_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(out_dir).resolve()
    runner = runner or conditions.pex_runner()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.pex.spice"
    if out.exists():
        out.unlink()
    n = conditions.pex_threads()
    env_cmd = kpex_argv(kpex, runner) + [
        "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
        "--cell", cell, "--out-dir", str(out_dir), "--2.5D", "--mode", mode, "-o", str(out),
        "--threads", str(n)]
    (out_dir / "kpex_cmd.json").write_text(json.dumps({"argv": env_cmd, "mode": mode, "threads": n,
                                                       "runner": runner}, indent=1))
    p = _run(env_cmd, out_dir, "kpex.out")
    if not out.is_file() or out.stat().st_size == 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise SignoffError(f"kpex wrote no netlist {out} (exit {p.returncode}); log {out_dir / 'kpex.out'}:"
                           f"\n{tail}")
    return out


def _same_subckt_head(x: str, y: str) -> bool:
    """Two .SUBCKT lines of the same cell with the same ports in another
    order: KLayout's extraction numbers a top cell's pins in an order that
    can change from run to run, and every reader of an extracted netlist
    here takes its ports by name from this line (orla/pex.py)."""
    tx, ty = x.split(), y.split()
    return (len(tx) > 1 and tx[0].upper() == ".SUBCKT" and ty[0].upper() == ".SUBCKT"
            and tx[1] == ty[1] and sorted(tx[2:]) == sorted(ty[2:]) and len(set(tx[2:])) == len(tx[2:]))


def same_netlist(a: str, b: str) -> list[str]:
    """Two kpex netlists compared line by line, kpex's date line left out
    and a .SUBCKT line's ports taken as a set (_same_subckt_head): the
    differing lines (at most 10, numbered without the date line) and a
    differing line count; [] when the same.  An empty text is never the
    same (nothing was extracted)."""
    if not a.strip() or not b.strip():
        return [f"empty netlist ({'first' if not a.strip() else 'second'})"]
    la = [l for l in a.splitlines() if not l.startswith("***     Date:")]
    lb = [l for l in b.splitlines() if not l.startswith("***     Date:")]
    diff = [f"line {i + 1}: {x!r} / {y!r}" for i, (x, y) in enumerate(zip(la, lb))
            if x != y and not _same_subckt_head(x, y)][:10]
    if len(la) != len(lb):
        diff.append(f"{len(la)} lines / {len(lb)} lines")
    return diff
