"""What was actually run, against what the conditions file and the spec files say.

Reads the decks the benches wrote (every `*.cir` under a run folder): their
model sections (`.lib cornerMOSlv.lib mos_ff` ...), `.temp`, the supply and
reference sources (VDD, VREF), the band sweeps (`sp lin N f1 f2`), the
Monte Carlo seeds (`setseed N` with the *_mismatch sections); kpex's command
lines (`kpex_cmd.json`, written by orla.signoff.run_pex); the limits a
results file was checked against.  Each deck's condition is the nearest
folder above it whose name is a condition name (orla/conditions.py) and a
Monte Carlo deck's seed the nearest `s<seed>` folder; a deck under no
condition folder must still use corners, a temperature and a supply of the
file.

    python -m orla.conformance build   # every deck of the main job

prints the count of decks per kind and every disagreement; exit 1 on any."""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import conditions as cond_mod
from .env import SetupError

_LIB = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.I | re.M)
_TEMP = re.compile(r"^\s*\.temp\s+(\S+)", re.I | re.M)
_SRC = re.compile(r"^\s*(VDDD|VDD|VREF)\s+\S+\s+\S+\s+dc\s+(\S+)", re.I | re.M)
_SEED = re.compile(r"^\s*setseed\s+(\d+)", re.I | re.M)
_SP = re.compile(r"^\s*sp\s+lin\s+(\d+)\s+(\S+)\s+(\S+)", re.I | re.M)
_KIND = {"cornermoslv.lib": "mos", "cornercap.lib": "cap", "cornerres.lib": "res"}
_SEED_DIR = re.compile(r"^s(\d+)$")


def _num(x: str) -> float:
    x = x.strip().lower()
    for suf, f in (("meg", 1e6), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if x.endswith(suf):
            return float(x[:-len(suf)]) * f
    return float(x)


def parse_deck(text: str) -> dict:
    """The conditions a deck sets: model sections per kind, mismatch,
    temperature, VDD/VREF source values, seeds, band sweeps."""
    libs = {}
    for f, sec in _LIB.findall(text):
        kind = _KIND.get(Path(f).name.lower())
        if kind:
            libs.setdefault(kind, []).append(sec.lower())
    temps = [float(t) for t in _TEMP.findall(text)]
    src = {}
    for name, v in _SRC.findall(text):
        src.setdefault(name.upper(), []).append(_num(v))
    return {"libs": libs, "temps": temps, "sources": src,
            "seeds": [int(s) for s in _SEED.findall(text)],
            "band_sweeps": [(int(n), _num(a), _num(b)) for n, a, b in _SP.findall(text)]}


def _sections(corner: str, mismatch: bool) -> dict:
    mos, cap, res = cond_mod.corner_sections(corner)
    suf = "_mismatch" if mismatch else ""
    return {"mos": mos + suf, "cap": cap + suf, "res": res + suf}


def check_deck(text: str, cond: dict | None, seed: int | None, seeds_allowed=None, doc=None) -> list[str]:
    """Disagreements of one deck with its condition (None: any condition of
    the file) and its Monte Carlo seed (None: not a Monte Carlo deck)."""
    d = doc or cond_mod.load()
    p = parse_deck(text)
    err = []
    mismatch = seed is not None
    if not p["libs"]:
        return ["no model sections"]
    for kind in ("mos", "cap", "res"):
        secs = p["libs"].get(kind, [])
        if len(secs) != 1:
            err.append(f"{kind}: {len(secs)} model sections {secs} (one expected)")
    got = {k: v[0] for k, v in p["libs"].items() if v}
    if cond is not None:
        want = _sections(cond["corner"], mismatch)
        for k in ("mos", "cap", "res"):
            if got.get(k) != want[k]:
                err.append(f"{k} section {got.get(k)}, condition {cond['name']} needs {want[k]}")
    else:
        lists = {"mos": d["mos_corners"], "cap": d["cap_corners"], "res": d["res_corners"]}
        for k, sec in got.items():
            base = sec.removesuffix("_mismatch").split("_", 1)[-1]
            if base not in lists[k] or sec.endswith("_mismatch") != mismatch:
                err.append(f"{k} section {sec} is not a {'mismatch ' if mismatch else ''}corner of the file")
    temps = cond_mod.temperatures(d)
    if len(p["temps"]) != 1:
        err.append(f"{len(p['temps'])} .temp lines (one expected)")
    else:
        t = p["temps"][0]
        if cond is not None and not math.isclose(t, cond["temp_c"], abs_tol=1e-9):
            err.append(f".temp {t:g}, condition {cond['name']} needs {cond['temp_c']:g}")
        elif cond is None and not any(math.isclose(t, x, abs_tol=1e-9) for x in temps):
            err.append(f".temp {t:g} is not a temperature of the file {temps}")
    sup = cond_mod.supplies(d)
    for name, vals in p["sources"].items():
        for v in vals:
            if cond is not None and not math.isclose(v, cond["vdd"], abs_tol=1e-9):
                err.append(f"{name} = {v:g} V, condition {cond['name']} needs {cond['vdd']:g} V")
            elif cond is None and not any(math.isclose(v, x, abs_tol=1e-9) for x in sup):
                err.append(f"{name} = {v:g} V is not a supply of the file {sup}")
    band = cond_mod.band_hz(d)
    for n, f1, f2 in p["band_sweeps"]:
        if n > 1 and not (math.isclose(f1, band[0], rel_tol=1e-9) and math.isclose(f2, band[1], rel_tol=1e-9)) \
                and not (f1 <= band[0] and f2 >= band[1]):
            err.append(f"sp lin {n} {f1:g} {f2:g} does not span the band {band[0]:g}-{band[1]:g} Hz")
    if mismatch:
        if p["seeds"] != [seed]:
            err.append(f"setseed {p['seeds']}, folder s{seed} needs [{seed}]")
        if seeds_allowed is not None and seed not in seeds_allowed:
            err.append(f"seed {seed} is not one of the file's seeds")
    elif p["seeds"]:
        err.append(f"setseed {p['seeds']} outside a Monte Carlo folder")
    return err


def _context(path: Path, root: Path, doc) -> tuple[dict | None, int | None]:
    cond, seed = None, None
    for part in reversed(path.relative_to(root).parts[:-1]):
        m = _SEED_DIR.match(part)
        if m and seed is None and cond is None:
            seed = int(m.group(1))
            continue
        try:
            cond = cond_mod.parse_name(part, doc)
            break
        except SetupError:
            continue
    if seed is None:
        for part in path.relative_to(root).parts[:-1]:
            m = _SEED_DIR.match(part)
            if m:
                seed = int(m.group(1))
    return cond, seed


def check_tree(root, doc=None) -> dict:
    """Every deck under root against its condition and seed; every kpex
    command line against the extraction section, the reference runner only
    in the main job's reference extraction (a folder pex_reference)."""
    d = doc or cond_mod.load()
    root = Path(root)
    s0 = d["monte_carlo"]["seed0"]
    n_max = max(v for b in ("lna", "chain") for v in d["monte_carlo"][b].values())
    allowed = set(range(s0, s0 + n_max))
    decks, errors, kinds = 0, [], {"condition": 0, "monte_carlo": 0, "unnamed": 0, "kpex": 0}
    for path in sorted(root.rglob("*.cir")):
        text = path.read_text(errors="replace")
        if not _LIB.search(text):
            continue                      # a deck without kit models (digital-only, a unit deck)
        cond, seed = _context(path, root, d)
        decks += 1
        kinds["monte_carlo" if seed is not None else "condition" if cond else "unnamed"] += 1
        errors += [f"{path.relative_to(root)}: {e}" for e in check_deck(text, cond, seed, allowed, d)]
    ex = d["extraction"]
    for path in sorted(root.rglob("kpex_cmd.json")):
        kinds["kpex"] += 1
        cmd = json.loads(path.read_text())
        errors += [f"{path.relative_to(root)}: {e}" for e in check_kpex(cmd, d)]
        if cmd.get("runner") == ex["reference"]["runner"] != ex["runner"] \
                and "pex_reference" not in path.relative_to(root).parts:
            errors.append(f"{path.relative_to(root)}: kpex runner {cmd['runner']!r} outside the reference "
                          f"extraction (pex_reference/); the file's runner is {ex['runner']!r}")
    return {"decks": decks, "kinds": kinds, "errors": errors}


def check_kpex(cmd: dict, doc=None) -> list[str]:
    """A kpex command line (orla.signoff.run_pex's kpex_cmd.json) against the
    extraction section: engine, thread count, mode, the kit."""
    d = doc or cond_mod.load()
    ex = d["extraction"]
    argv = [str(a) for a in cmd.get("argv", [])]
    err = []

    def opt(name):
        return argv[argv.index(name) + 1] if name in argv and argv.index(name) + 1 < len(argv) else None
    if f"--{ex['engine']}" not in argv:
        err.append(f"kpex without --{ex['engine']}")
    if opt("--threads") != str(ex["threads"]):
        err.append(f"kpex --threads {opt('--threads')}, the file says {ex['threads']}")
    if opt("--pdk") != d["process"]:
        err.append(f"kpex --pdk {opt('--pdk')}, the file says {d['process']}")
    from .pex import VIEW_RUNS
    if opt("--mode") not in {k for runs in VIEW_RUNS.values() for k in runs}:
        err.append(f"kpex --mode {opt('--mode')}")
    # how it was started: the file's runner, or (the main job's second
    # extraction) its reference runner; the command line must be that runner's
    from .signoff import kpex_argv
    runner = cmd.get("runner")
    if runner not in (ex["runner"], ex["reference"]["runner"]):
        err.append(f"kpex runner {runner!r}, the file says {ex['runner']!r} "
                   f"(reference {ex['reference']['runner']!r})")
    else:
        head = [Path(a).name for a in kpex_argv(Path("kpex"), runner)]      # kpex / python kpex_fast.py
        if [Path(a).name for a in argv[:len(head)]] != head \
                or argv[len(head):len(head) + 1] != ["extract"]:
            err.append(f"kpex command line {' '.join(argv[:3])} ... is not the {runner} runner's")
    return err


def check_limits(evaluated_rows: list, spec_limits: dict) -> list[str]:
    """The limits a check ran with (rows of an evaluation: row, limit, kind,
    bound) against the spec file's (orla.spec.load: {row: Limit})."""
    err = []
    for r in evaluated_rows:
        lim = spec_limits.get(r["row"])
        if lim is None:
            continue
        if (r["limit"], r["kind"], r["bound"]) != (lim.limit, lim.kind, lim.bound):
            err.append(f"{r['row']}: checked against {r['kind']} {r['bound']} {r['limit']}, "
                       f"the spec says {lim.kind} {lim.bound} {lim.limit}")
    return err


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("root", nargs="?", default="build")
    a = ap.parse_args(argv)
    try:
        r = check_tree(a.root)
    except (SetupError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"decks checked: {r['decks']} ({', '.join(f'{k} {v}' for k, v in r['kinds'].items())})")
    for e in r["errors"]:
        print(f"DISAGREES: {e}")
    print(f"RESULT: {'PASS' if not r['errors'] and r['decks'] else 'FAIL'}")
    return 0 if not r["errors"] and r["decks"] else 1


if __name__ == "__main__":
    sys.exit(main())
