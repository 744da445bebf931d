"""What was actually run, against what the conditions file and the spec files say.

Reads every `*.cir` under a run folder, kpex's command lines
(`kpex_cmd.json`, written by orla.signoff.run_pex), the register's Icarus
bench logs (`vvp.log`, atten/reg_cells.py) and the limits a results file
was checked against.  What it cannot read is an error, never skipped:

* Every `*.cir` is a deck of a known bench (BENCHES: its file name is the
  name the bench gives orla.ngspice.run) or the netlist KLayout's LVS
  extracted (its first line says so: `* Extracted by KLayout`).  A file that
  is not text, a deck without its `.end`, a `.control` without `.endc`, a
  card or a line this check does not know: an error.
* Metal resistances follow the analysis temperature and the process
  spread through the kit's model (orla/metals.py): every file a deck
  `.include`s is read (each once), and a metal resistor written plain in
  it (an extracted subcircuit's resistor, a spiral model's winding
  resistor, the attenuator's layout estimate) or an instance of the kit's
  Rparasitic with its own TC1/TC2 or no positive R is an error naming the
  file and the line; an include that cannot be read is an error.  A Monte
  Carlo deck holds the kit's statistical metal spread after its resistor
  section (orla/metals.py spread_lines, resistors_stat.lib's lines); any
  other deck none of it.
* A deck holds the kit's models: one section each of cornerMOSlv.lib,
  cornerCAP.lib and cornerRES.lib and one `.temp`, the condition's (the
  nearest folder above it named as a condition, orla/conditions.py) with
  the mismatch sections in a Monte Carlo folder (`s<seed>`, its `setseed`
  that seed, one of the file's); under no condition folder, corners and a
  temperature of the file.  The one deck without kit models is the
  register's co-simulation alone (a `d_cosim` model and no subcircuit or
  transistor instance): it has no `.lib` line at all.
* Every analysis line (op, sp, ac, tran, dc, noise; in `.control` or as a
  dot-card) is parsed in full; any other analysis is an error.  A deck with
  a noise analysis (noise, or sp with noise on) runs ngspice's default
  solver: KLU (`.options klu`) there is an error (its noise is wrong).
* The block a deck runs is the subcircuit it instantiates (BLOCKS): `lna`,
  or `atten` / `rx_rest` (the chain: the attenuator after the LNA, and
  rx_in's rest, the attenuator with its register).  A deck of kit devices
  alone (`sg13_*`: the characterisation and switch benches) runs no block.
  A deck with kit models and neither is an error.
* A linear sp/ac/noise sweep of two or more points that reaches into the
  band has points on both band edges and its block's point count
  (band_points) from edge to edge, whether it is the band or a wider sweep
  (a wider one's in-band points judge the band as well).  Every bench has
  its analysis (BENCHES); at a condition of the file (a condition or Monte
  Carlo folder) the S-parameter benches sweep the band in sp, the
  admittance bench in ac.  Log sweeps and single points are the bench's
  own (stability, spot points, a trim at the band centre).
* A supply is a voltage source from a supply or reference net (or one named
  so: SUPPLY_NET) to ground.  Its DC value, with or without `dc`, and every
  `alter` of it is the condition's supply (no condition: one of the file's,
  the same for all).  An lna deck needs a supply and a reference, an
  rx_rest deck its digital supply (vddd*).  Decks with none: the
  attenuator alone (a passive block, its control levels and ports its only
  sources), a device deck (its bias sources are the bench's), the register
  alone (its supply is its logic level: the dac_bridge's out_high).
* The register's inputs (clk, rst_n, sdata, load) sit at 0 or the supply.
  A deck that drives them (PWL; the write and co-simulation benches must)
  has the conditions file's serial timing: clock period between rising
  edges, data (sdata, load) setup to and hold from the rising edge, edge
  time of every input, cycles in reset before the first write (rising
  edges with rst_n low) and idle cycles after each load.  Times are the
  edges' 50 % points.  The Icarus bench prints the timing it ran with
  (its "serial timing:" line in vvp.log); a log without it is an error.
* A kpex command record that is not JSON, not a mapping or without its
  argv is an error; its engine, threads, kit, mode and runner are the
  extraction section's.
* A reduced post-layout netlist (`*.spice` whose first line is
  orla/reduce.py's: TICER tau, max degree, the subcircuit reduced) states
  the conditions file's reduction for its subcircuit (REDUCED_CELLS: the
  LNA core extraction.reduction, rx_in's rest extraction.rest_reduction);
  a netlist the benches run on (REDUCED_VIEWS) without that first line, a
  first line that names another subcircuit or cannot be read: an error.
* The limits a check ran with: every evaluated row a row of the spec with
  its limit, kind and bound, and every row of the spec evaluated.
* Where the sign-off held the LNA's reduced view against its unreduced one
  (its record's "ran_at"): the conditions and Monte Carlo seeds the file's
  extraction.reduction_check names for the job, each judged
  (check_reduction_compare).

A Python environment under the tree (pyvenv.cfg: build/kpex_venv) is a
tool's install, not a run: not read.  check_tree counts what it read by
kind: decks with kit models by where they ran (condition, monte_carlo,
unnamed), digital (the register alone), serial (decks whose serial timing
was measured), netlist, kpex, register_bench; a tree with nothing to read
is an error; reduced netlists are counted as reduced_view.

    python -m orla.conformance build   # every deck of the main job

prints the count of decks per kind and every disagreement; exit 1 on any,
and on a tree with no deck."""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import conditions as cond_mod
from . import metals
from .env import SetupError

_KIND = {"cornermoslv.lib": "mos", "cornercap.lib": "cap", "cornerres.lib": "res"}
# ngspice's KLU solver (`.options klu`): never beside a noise analysis, whose
# results it gets wrong (measured: lna/netlist.py KLU_OPTION)
_KLU = re.compile(r"\bklu\b", re.I)
_SEED_DIR = re.compile(r"^s(\d+)$")

# the benches, by the name they give orla.ngspice.run, and what each must run:
# "band-sp"/"band-ac": a sweep over the band; "op"; "tran"; "serial": a
# transient that drives the register's inputs; "device": a bench of kit
# devices alone (at least one analysis)
BENCHES = {
    "sp": "band-sp", "mc": "band-sp", "chain": "band-sp", "atten": "band-sp", "rest": "band-sp",
    "ymat": "band-ac",
    "op": "op",
    "twotone": "tran", "tt": "tran", "p1db": "tran",
    "write": "serial", "cosim": "serial",
    "char": "device", "cold": "device", "gm3": "device", "switch": "device",
}
# subcircuit -> the block whose band points its sweeps have
BLOCKS = {"lna": "lna", "atten": "chain", "rx_rest": "chain"}
# a folder of the chain's noise cascade (atten/bench.py noise_cascade_check):
# the LNA and the attenuator each alone, at the chain's band points
CASCADE_DIR = "noise_cascade"
DEVICE_PREFIX = "sg13_"                           # the kit's devices (sg13_lv_nmos, ...)
LVS_NETLIST = "* extracted by klayout"
# supply and reference nets (or source names): the role each plays
SUPPLY_NET = re.compile(r"^(?:(?P<digital>vddd)|(?P<reference>vref)|(?P<supply>vdd|vcc|vsup|avdd|vpwr))", re.I)
GROUND = {"0", "gnd"}
SERIAL_INPUTS = ("clk", "rst_n", "sdata", "load")
DATA_INPUTS = ("sdata", "load")
WORD_BITS = 2                                     # the register's word (atten/rtl/atten_reg.v), MSB first
ANALYSES = ("op", "sp", "ac", "tran", "dc", "noise")
OTHER_ANALYSES = ("pz", "tf", "disto", "sens", "pss", "hb", "sp2", "fourier", "four")
DOT_CARDS = {".lib", ".temp", ".include", ".inc", ".options", ".option", ".opt", ".model", ".nodeset",
             ".ic", ".param", ".subckt", ".ends", ".end", ".global", ".control", ".endc", ".save",
             ".func", ".csparam", ".title"}
_LEVEL_TOL_V = 1e-6


# reduced post-layout netlists (orla/reduce.py): the subcircuit a first line
# names -> the conditions file's key of its reduction; and the netlists the
# benches run on, which must be reduced, by file name -> their subcircuit
REDUCED_CELLS = {"lna_core": "reduction", "rx_rest": "rest_reduction"}
REDUCED_VIEWS = {"lna_postlayout.spice": "lna_core", "lna_postlayout_wl.spice": "lna_core",
                 "rx_rest_postlayout.spice": "rx_rest"}
_REDUCED_HEAD = re.compile(r"^\* reduced by orla/reduce\.py: TICER tau=(\S+) s, max degree (\d+); "
                           r"\d+ -> \d+ nodes of (\S+)\s*$")


class DeckError(ValueError):
    """A deck (or a line of it) this check cannot read."""


# ---------------------------------------------------------------- numbers
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)$", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def _num(x: str) -> float:
    """A SPICE number (scale suffix, unit letters after it ignored as SPICE
    does); anything else, NaN or infinity is a DeckError naming it."""
    m = _NUM.match(str(x).strip())
    if not m:
        raise DeckError(f"{x!r} is not a number")
    v = float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(v):
        raise DeckError(f"{x!r} is not a finite number")
    return v


def _close(a: float, b: float, rel=1e-9, abs_tol=1e-9) -> bool:
    return math.isclose(a, b, rel_tol=rel, abs_tol=abs_tol)


# ---------------------------------------------------------------- reading
def read_text(path) -> str:
    """A file's text; one that cannot be read or is not text (NUL bytes,
    not UTF-8) is a DeckError naming why."""
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise DeckError(f"cannot read ({e.strerror or e})") from None
    if b"\x00" in data:
        raise DeckError("not a text file (NUL bytes)")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise DeckError(f"not a text file (byte {e.start} is not UTF-8)") from None


def _lines(text: str) -> list[tuple[int, str]]:
    """(line number, line) with `+` continuations joined, comments and blank
    lines dropped; the title (first line) is not among them."""
    out: list[list] = []
    for n, raw in enumerate(text.splitlines()[1:], 2):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise DeckError(f"line {n}: a continuation with no line before it")
            out[-1][1] += " " + s[1:].strip()
            continue
        out.append([n, s])
    return [(n, s) for n, s in out]


def _source(name: str, nodes: tuple, rest: str, n: int) -> dict:
    """A voltage source's DC value (with or without `dc`), its PWL points,
    whether it has another waveform; what cannot be read is None with the
    reason in "unparsed"."""
    src = {"name": name, "nodes": nodes, "line": n, "dc": None, "pwl": None, "wave": None, "unparsed": None}
    low = rest.lower()
    m = re.search(r"\b(pwl|sin|pulse|exp|sffm|am|trrandom|trnoise)\s*\(", low)
    if m:
        src["wave"] = m.group(1)
        body = rest[m.end():]
        close = body.find(")")
        if close < 0:
            src["unparsed"] = f"{m.group(1)}( without its )"
        elif m.group(1) == "pwl":
            toks = body[:close].replace(",", " ").split()
            try:
                vals = [_num(t) for t in toks]
            except DeckError as e:
                src["unparsed"] = f"pwl: {e}"
            else:
                if len(vals) < 2 or len(vals) % 2:
                    src["unparsed"] = f"pwl with {len(vals)} numbers (time-value pairs expected)"
                else:
                    pts = list(zip(vals[::2], vals[1::2]))
                    if any(b[0] < a[0] for a, b in zip(pts, pts[1:])):
                        src["unparsed"] = "pwl times not in order"
                    else:
                        src["pwl"] = pts
        rest = rest[:m.start()] + " " + (body[close + 1:] if close >= 0 else "")
    toks = rest.split()
    try:
        if toks and toks[0].lower() == "dc":
            if len(toks) < 2:
                raise DeckError("dc without a value")
            src["dc"] = _num(toks[1])
        elif toks and _NUM.match(toks[0]):
            src["dc"] = _num(toks[0])
        elif "dc" in [t.lower() for t in toks]:
            i = [t.lower() for t in toks].index("dc")
            src["dc"] = _num(toks[i + 1]) if i + 1 < len(toks) else None
    except DeckError as e:
        src["unparsed"] = str(e)
    return src


def _supply_role(src: dict) -> str | None:
    """supply / reference / digital for a source from a supply or reference
    net (or named as one) to ground; None for any other source."""
    p, m = (x.lower() for x in src["nodes"])
    if m not in GROUND and p not in GROUND:
        return None
    net = m if p in GROUND else p
    for cand in (net, src["name"].lower()):
        r = SUPPLY_NET.match(cand)
        if r:
            return next(k for k, v in r.groupdict().items() if v)
    return None


def _sweep(tok: list, what: str) -> dict:
    """`lin|dec|oct N f1 f2` -> {"sweep", "n", "f1", "f2"} or a DeckError."""
    if len(tok) < 4:
        raise DeckError(f"{what}: needs lin|dec|oct N f_start f_stop")
    kind = tok[0].lower()
    if kind not in ("lin", "dec", "oct"):
        raise DeckError(f"{what}: sweep type {tok[0]!r} (lin, dec or oct)")
    try:
        n = int(tok[1])
    except ValueError:
        raise DeckError(f"{what}: point count {tok[1]!r} is not an integer") from None
    f1, f2 = _num(tok[2]), _num(tok[3])
    if n < 1 or f1 <= 0 or f2 < f1 or (kind != "lin" and f2 <= f1):
        raise DeckError(f"{what}: {kind} {n} {f1:g} {f2:g} is not a sweep (N >= 1, 0 < f_start <= f_stop)")
    return {"sweep": kind, "n": n, "f1": f1, "f2": f2}


def parse_analysis(line: str) -> dict:
    """One analysis line (op, sp, ac, tran, dc, noise; a leading dot
    allowed), parsed in full: {"type", ...}.  Anything it cannot read, extra
    tokens included, is a DeckError naming the line."""
    tok = line.split()
    typ = tok[0].lower().lstrip(".")
    what = f"`{line}`"
    if typ in OTHER_ANALYSES:
        raise DeckError(f"{what}: analysis {typ} is not one this check reads")
    if typ == "op":
        if len(tok) != 1:
            raise DeckError(f"{what}: op takes no arguments")
        return {"type": "op"}
    if typ in ("sp", "ac"):
        a = {"type": typ, **_sweep(tok[1:5], what)}
        extra = tok[5:]
        if typ == "sp" and len(extra) == 1 and extra[0] in ("0", "1"):
            a["noise"] = extra[0] == "1"
        elif extra:
            raise DeckError(f"{what}: unexpected {' '.join(extra)}")
        return a
    if typ == "tran":
        args = tok[1:]
        if args and args[-1].lower() == "uic":
            args = args[:-1]
        if not 2 <= len(args) <= 4:
            raise DeckError(f"{what}: tran needs t_step t_stop [t_start [t_max]]")
        v = [_num(x) for x in args]
        if v[0] <= 0 or v[1] <= 0 or (len(v) > 2 and not 0 <= v[2] < v[1]) or (len(v) > 3 and v[3] <= 0):
            raise DeckError(f"{what}: tran times out of order")
        return {"type": "tran", "t_step": v[0], "t_stop": v[1]}
    if typ == "dc":
        args = tok[1:]
        if len(args) not in (4, 8):
            raise DeckError(f"{what}: dc needs source start stop step (one or two sweeps)")
        for i in range(0, len(args), 4):
            if not re.match(r"^[a-z]\w*$", args[i], re.I):
                raise DeckError(f"{what}: {args[i]!r} is not a source name")
            if _num(args[i + 3]) == 0:
                raise DeckError(f"{what}: dc step 0")
            _num(args[i + 1]), _num(args[i + 2])
        return {"type": "dc", "source": args[0].lower()}
    if typ == "noise":
        m = re.match(r"^\.?noise\s+(v\([^)]*\))\s+(\S+)\s+(.*)$", line, re.I)
        if not m:
            raise DeckError(f"{what}: noise needs v(out[,ref]) source lin|dec|oct N f1 f2 [pts]")
        rest = m.group(3).split()
        a = {"type": "noise", **_sweep(rest[:4], what)}
        if len(rest) > 5 or (len(rest) == 5 and not rest[4].isdigit()):
            raise DeckError(f"{what}: unexpected {' '.join(rest[4:])}")
        return a
    raise DeckError(f"{what}: not an analysis")


def parse_deck(text: str) -> dict:
    """What a deck sets, read line by line: model sections per kind,
    temperatures, instances (subcircuit names, outside .subckt
    definitions), voltage sources (DC value, PWL points), analyses, seeds,
    `alter`s, XSPICE models.  A line it cannot read is recorded in
    "errors" (never skipped); so are a missing `.end` and an unterminated
    `.control`."""
    p = {"libs": {}, "temps": [], "instances": [], "devices": [],
         "sources": [], "analyses": [], "seeds": [], "mc_source": False, "alters": [], "models": {},
         "errors": [], "ended": False, "klu": False, "params": [], "includes": [], "lib_lines": {}}
    err = p["errors"]
    try:
        lines = _lines(text)
    except DeckError as e:
        err.append(str(e))
        return p
    in_ctl = False
    subckt = 0
    for n, s in lines:
        tok = s.split()
        head = tok[0].lower()
        if p["ended"]:
            err.append(f"line {n}: `{s}` after .end")
            continue
        try:
            if in_ctl:
                if head == ".endc":
                    in_ctl = False
                elif head.lstrip(".") in ANALYSES + OTHER_ANALYSES:
                    p["analyses"].append({**parse_analysis(s), "line": n})
                elif head == "setseed":
                    if len(tok) != 2 or not tok[1].isdigit():
                        raise DeckError(f"`{s}`: setseed needs one integer")
                    p["seeds"].append(int(tok[1]))
                elif head == "mc_source":
                    p["mc_source"] = True
                elif head == "alter":
                    m = re.match(r"^alter\s+(@?[\w.]+)(?:\[(\w+)\])?\s*(?:(dc)\s*)?=?\s*(\S+)$", s, re.I)
                    if not m:
                        raise DeckError(f"`{s}`: alter not understood")
                    param = (m.group(2) or m.group(3) or "dc").lower()
                    p["alters"].append({"name": m.group(1).lstrip("@").lower(), "param": param,
                                        "value": _num(m.group(4)), "line": n})
                elif head in ("option", "options", "set") and re.search(r"\btemp\s*=", s, re.I):
                    raise DeckError(f"`{s}`: sets the temperature (the deck's .temp line does)")
                elif head in ("option", "options") and _KLU.search(s):
                    p["klu"] = True
                elif head == ".control":
                    raise DeckError("`.control` inside .control")
                continue
            if head == ".control":
                in_ctl = True
            elif head == ".endc":
                raise DeckError("`.endc` without .control")
            elif head == ".end":
                p["ended"] = True
            elif head == ".subckt":
                subckt += 1
            elif head == ".ends":
                subckt -= 1
                if subckt < 0:
                    raise DeckError("`.ends` without .subckt")
            elif head == ".lib":
                if len(tok) != 3:
                    raise DeckError(f"`{s}`: .lib needs a file and a section")
                kind = _KIND.get(Path(tok[1].strip("'\"")).name.lower())
                if kind is None:
                    raise DeckError(f"`{s}`: not a corner library of the kit ({', '.join(_KIND)})")
                p["libs"].setdefault(kind, []).append(tok[2].lower())
                p["lib_lines"].setdefault(kind, []).append(n)
            elif head in (".include", ".inc"):
                if len(tok) != 2:
                    raise DeckError(f"`{s}`: {head} needs one file")
                p["includes"].append((n, tok[1].strip("'\"")))
            elif head == ".param" and not subckt:
                names = re.findall(r"(\w+)\s*=", s.split(None, 1)[1] if len(tok) > 1 else "")
                if not names:
                    raise DeckError(f"`{s}`: .param names no parameter")
                p["params"].append((n, s, [x.lower() for x in names]))
            elif head == ".temp":
                if len(tok) != 2:
                    raise DeckError(f"`{s}`: .temp needs one temperature")
                p["temps"].append(_num(tok[1]))
            elif head in (".options", ".option", ".opt"):
                if re.search(r"\btemp\s*=", s, re.I):
                    raise DeckError(f"`{s}`: sets the temperature (the deck's .temp line does)")
                p["klu"] = p["klu"] or _KLU.search(s) is not None
            elif head == ".model":
                if len(tok) < 3:
                    raise DeckError(f"`{s}`: .model needs a name and a type")
                typ = tok[2].split("(", 1)[0].lower()
                params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\"[^\"]*\"|[^\s)]+)", s)}
                p["models"][tok[1].lower()] = {"type": typ, "params": params, "line": n}
            elif head.startswith(".") and head.lstrip(".") in ANALYSES + OTHER_ANALYSES:
                p["analyses"].append({**parse_analysis(s), "line": n})
            elif head.startswith("."):
                if head not in DOT_CARDS:
                    raise DeckError(f"`{s}`: card {head} is not one this check reads")
            elif subckt:
                continue
            elif head[0] == "x":
                names = [t for t in tok[1:] if "=" not in t]
                if len(names) < 2:
                    raise DeckError(f"`{s}`: an instance needs nodes and a subcircuit")
                sub = names[-1].lower()
                (p["devices"] if sub.startswith(DEVICE_PREFIX) else p["instances"]).append(sub)
            elif head[0] == "m":
                p["devices"].append(head)
            elif head[0] == "v":
                if len(tok) < 3:
                    raise DeckError(f"`{s}`: a voltage source needs two nodes")
                p["sources"].append(_source(tok[0], (tok[1], tok[2]), s.split(None, 3)[3] if len(tok) > 3 else "",
                                            n))
        except DeckError as e:
            msg = str(e)
            err.append(msg if msg.startswith("line ") else f"line {n}: {msg}")
    if in_ctl:
        err.append(".control without .endc (truncated deck?)")
    if subckt:
        err.append(".subckt without .ends (truncated deck?)")
    if not p["ended"]:
        err.append("no .end line (truncated deck?)")
    return p


# ---------------------------------------------------------------- judging one deck
def _sections(corner: str, mismatch: bool) -> dict:
    mos, cap, res = cond_mod.corner_sections(corner)
    suf = "_mismatch" if mismatch else ""
    return {"mos": mos + suf, "cap": cap + suf, "res": res + suf}


def deck_class(p: dict) -> str:
    """kit (holds the kit's models), digital (the register's co-simulation
    alone: a d_cosim model, no subcircuit or transistor instance, no .lib),
    or unknown."""
    cosim = any(m["type"] == "d_cosim" for m in p["models"].values())
    if p["libs"]:
        return "kit"
    if cosim and not p["instances"] and not p["devices"]:
        return "digital"
    return "unknown"


def block_of(p: dict, folders=()) -> str | None:
    """The block whose band points the deck's band sweeps have: chain if it
    instantiates the attenuator or rx_in's rest or is a part of the chain's
    noise cascade (a folder CASCADE_DIR above it), else lna if it
    instantiates the LNA, else None (a deck of kit devices alone, or of
    nothing)."""
    blocks = {BLOCKS[i] for i in p["instances"] if i in BLOCKS}
    if blocks and CASCADE_DIR in folders:
        return "chain"
    return "chain" if "chain" in blocks else "lna" if "lna" in blocks else None


def check_deck(text: str, bench: str, cond: dict | None = None, seed: int | None = None, seeds_allowed=None,
               doc=None, folders=(), base=None) -> list[str]:
    """Disagreements of one deck (the text of `<bench>.cir`) with its
    condition (None: any condition of the file) and its Monte Carlo seed
    (None: not a Monte Carlo deck); folders: the folders above it (block_of);
    base: the deck's folder (a relative `.include` is read from there).
    A deck of an unknown bench, without the kit's models (but the
    register's co-simulation alone), or with a line it cannot parse is an
    error, never skipped."""
    return _judge(text, bench, cond, seed, seeds_allowed, doc or cond_mod.load(), folders, base)["errors"]


def _judge(text, bench, cond, seed, seeds_allowed, d, folders=(), base=None, cache=None) -> dict:
    """check_deck's verdict with the deck's class and whether its serial
    timing was measured: {"errors", "class", "serial"}."""
    if bench not in BENCHES:
        return {"errors": [f"{bench}.cir: not a deck of a known bench ({', '.join(sorted(BENCHES))}) nor an "
                           "LVS netlist"], "class": "unknown", "serial": False}
    p = parse_deck(text)
    err = list(p["errors"])
    cls = deck_class(p)
    mismatch = seed is not None
    if cls == "unknown":
        err.append("no model sections (.lib): a deck without the kit's models must be the register's "
                   "co-simulation alone (a d_cosim model, no subcircuit or transistor instance)")
    if cls == "kit":
        err += _check_models(p, cond, mismatch, d)
        err += _check_metal_spread(p, mismatch)
    err += _check_includes(p, base, {} if cache is None else cache)
    if cls == "kit" or p["temps"]:
        err += _check_temp(p, cond, d)
    block = block_of(p, folders)
    if cls == "kit" and block is None and not p["devices"]:
        err.append("instantiates no block (" + ", ".join(BLOCKS) + ") and no kit device")
    err += _check_analyses(p, BENCHES[bench], bench, block, d, cond is not None or seed is not None)
    noisy = [a for a in p["analyses"] if a["type"] == "noise" or a.get("noise")]
    if p["klu"] and noisy:
        err.append(f"KLU solver with a noise analysis (line {noisy[0]['line']}): ngspice's noise under KLU is "
                   "wrong; a noise deck runs the default solver")
    vhi, e = _check_supplies(p, cls, cond, d)
    err += e
    ser, measured = _check_serial(p, BENCHES[bench], bench, vhi, d)
    err += ser
    if mismatch:
        if p["seeds"] != [seed]:
            err.append(f"setseed {p['seeds']}, folder s{seed} needs [{seed}]")
        if not p["mc_source"]:
            err.append("Monte Carlo deck without mc_source (the seed draws nothing)")
        if seeds_allowed is not None and seed not in seeds_allowed:
            err.append(f"seed {seed} is not one of the file's seeds "
                       f"({min(seeds_allowed)}..{max(seeds_allowed)})")
    elif p["seeds"]:
        err.append(f"setseed {p['seeds']} outside a Monte Carlo folder")
    return {"errors": err, "class": cls, "serial": measured}


def _norm(line: str) -> str:
    return " ".join(line.split()).lower()


def _check_metal_spread(p, mismatch) -> list[str]:
    """A Monte Carlo deck's metal spread: after its cornerRES section, the
    lines orla/metals.py spread_lines gives for that section (the kit's
    statistical res_rpara, as resistors_stat.lib writes it), in order, and
    no other definition of their parameters; a deck of no Monte Carlo
    sample defines none of them (its metals stay at the corner's
    res_rpara)."""
    names = set(metals.SPREAD_PARAMS)
    got = [(n, _norm(s)) for n, s, defs in p["params"] if names & set(defs)]
    if not mismatch:
        return [f"line {n}: the metal spread ({s}) in a deck of no Monte Carlo sample" for n, s in got[:1]]
    secs, at = p["libs"].get("res", []), p["lib_lines"].get("res", [])
    if len(secs) != 1:
        return []                                   # named by _check_models
    try:
        want = [_norm(x) for x in metals.spread_lines(secs[0]) if not x.lstrip().startswith("*")]
    except SetupError as e:
        return [f"metal spread of resistor section {secs[0]} not known: {e}"]
    if [s for _, s in got] != want or any(n < at[0] for n, _ in got):
        return ["Monte Carlo deck without the kit's metal spread after its resistor section (orla/metals.py "
                f"spread_lines: {' | '.join(want)}); it has: {' | '.join(s for _, s in got) or 'none'}"]
    return []


def _check_includes(p, base, cache) -> list[str]:
    """Every file the deck includes, read once per check (cache: its
    errors by path): its metal resistors through the kit's model
    (orla/metals.py unmapped).  A file that cannot be read is an error."""
    err = []
    for n, name in p["includes"]:
        path = Path(name)
        if not path.is_absolute():
            path = Path(base or ".") / path
        key = str(path.resolve())
        if key not in cache:
            try:
                cache[key] = [f"metal resistance: {e}" for e in metals.unmapped(read_text(path))]
            except DeckError as e:
                cache[key] = [f"not read ({e})"]
        bad = cache[key]
        if bad:
            more = f" (and {len(bad) - 3} more)" if len(bad) > 3 else ""
            err.append(f"line {n}: included {name}: " + "; ".join(bad[:3]) + more)
    return err


def _check_models(p, cond, mismatch, d) -> list[str]:
    err = []
    for kind in ("mos", "cap", "res"):
        secs = p["libs"].get(kind, [])
        if len(secs) != 1:
            err.append(f"{kind}: {len(secs)} model sections {secs} (one expected)")
    got = {k: v[0] for k, v in p["libs"].items() if v}
    if cond is not None:
        want = _sections(cond["corner"], mismatch)
        for k in ("mos", "cap", "res"):
            if k in got and got[k] != want[k]:
                err.append(f"{k} section {got[k]}, condition {cond['name']} needs {want[k]}")
    else:
        lists = {"mos": d["mos_corners"], "cap": d["cap_corners"], "res": d["res_corners"]}
        for k, sec in got.items():
            base = sec.removesuffix("_mismatch").split("_", 1)[-1]
            if base not in lists[k] or sec.endswith("_mismatch") != mismatch:
                err.append(f"{k} section {sec} is not a {'mismatch ' if mismatch else ''}corner of the file")
    return err


def _check_temp(p, cond, d) -> list[str]:
    if len(p["temps"]) != 1:
        return [f"{len(p['temps'])} .temp lines (one expected)"]
    t = p["temps"][0]
    if cond is not None and not _close(t, cond["temp_c"]):
        return [f".temp {t:g}, condition {cond['name']} needs {cond['temp_c']:g}"]
    temps = cond_mod.temperatures(d)
    if cond is None and not any(_close(t, x) for x in temps):
        return [f".temp {t:g} is not a temperature of the file {temps}"]
    return []


def _check_analyses(p, need: str, bench: str, block, d, at_condition: bool) -> list[str]:
    """The analyses the bench needs (an S-parameter bench at a condition of
    the file, a sweep over the band; elsewhere, e.g. a sizing trim at the
    band centre, its own sweep), and every band sweep at the band with its
    block's point count."""
    err = []
    band = cond_mod.band_hz(d)
    types = {a["type"] for a in p["analyses"]}
    if not p["analyses"]:
        err.append("no analysis")
    band_types = []
    tol = 1e-9 * band[1]
    for a in p["analyses"]:
        if a["type"] not in ("sp", "ac", "noise") or a["sweep"] != "lin" or a["n"] < 2:
            continue
        text = f"{a['type']} lin {a['n']} {a['f1']:g} {a['f2']:g} (line {a['line']})"
        if a["f1"] > band[1] + tol or a["f2"] < band[0] - tol:
            continue                                  # not over the band
        step = (a["f2"] - a["f1"]) / (a["n"] - 1)
        inside = [f for f in (a["f1"] + i * step for i in range(a["n"])) if band[0] - tol <= f <= band[1] + tol]
        if not inside or abs(inside[0] - band[0]) > tol or abs(inside[-1] - band[1]) > tol:
            err.append(f"{text} does not span the band {band[0]:g}-{band[1]:g} Hz edge to edge with its points")
            continue
        band_types.append(a["type"])
        if block is not None:
            n = cond_mod.band_points(block, d)
            if len(inside) != n:
                err.append(f"{text}: {len(inside)} points in the band, block {block} runs {n} "
                           f"(orla/conditions.yaml band_points)")
    if need in ("band-sp", "band-ac"):
        typ = need[-2:]
        if typ not in types:
            err.append(f"no {typ} analysis (the {bench} bench is one)")
        elif at_condition and typ not in band_types:
            err.append(f"no {typ} sweep over the band (the {bench} bench at a condition of the file needs one)")
    if need in ("tran", "serial") and "tran" not in types:
        err.append(f"no tran (the {bench} bench is a transient)")
    if need == "op" and "op" not in types:
        err.append(f"no op (the {bench} bench is an operating point)")
    return err


def _check_supplies(p, cls, cond, d) -> tuple[float | None, list[str]]:
    """Every supply and reference source (and `alter` of one), the digital
    logic level and the register inputs' DC levels against the condition's
    supply; the sources a block needs.  Returns (the deck's supply, errors)."""
    err, vals = [], []
    roles = {}
    for s in p["sources"]:
        role = _supply_role(s)
        if role is None:
            continue
        roles.setdefault(role, []).append(s["name"])
        if s["unparsed"] or s["dc"] is None or s["wave"] is not None:
            why = s["unparsed"] or (f"a {s['wave']} waveform" if s["wave"] else "no DC value")
            err.append(f"line {s['line']}: {role} source {s['name']} not read as a DC source ({why})")
            continue
        vals.append((f"{s['name']} ({role})", s["dc"]))
        for a in p["alters"]:
            if a["name"] == s["name"].lower() and a["param"] == "dc":
                vals.append((f"{s['name']} ({role}, alter at line {a['line']})", a["value"]))
    for m, mod in p["models"].items():
        if mod["type"] == "dac_bridge":
            try:
                vals.append((f"dac_bridge {m} out_high (logic level)", _num(mod["params"].get("out_high", ""))))
            except DeckError:
                err.append(f"line {mod['line']}: dac_bridge {m}: out_high not read")
    blocks = set(p["instances"])
    if "lna" in blocks:
        err += [f"no {r} source (the LNA needs its supply and its reference)"
                for r in ("supply", "reference") if r not in roles]
    if "rx_rest" in blocks and "digital" not in roles:
        err.append("no digital supply source (vddd: rx_in's rest holds the register)")
    if cls == "digital" and not any(m["type"] == "dac_bridge" for m in p["models"].values()):
        err.append("no dac_bridge model: the register alone has no logic level to compare")
    sup = cond_mod.supplies(d)
    for what, v in vals:
        if cond is not None and not _close(v, cond["vdd"]):
            err.append(f"{what} = {v:g} V, condition {cond['name']} needs {cond['vdd']:g} V")
        elif cond is None and not any(_close(v, x) for x in sup):
            err.append(f"{what} = {v:g} V is not a supply of the file {sup}")
    if cond is None and len({round(v, 9) for _, v in vals}) > 1:
        err.append("supplies disagree within the deck: " + ", ".join(f"{w} {v:g} V" for w, v in vals))
    vhi = cond["vdd"] if cond is not None else (vals[0][1] if vals else None)
    # the register's inputs held at DC: 0 or the supply
    for s in p["sources"]:
        if s["nodes"][0].lower() in SERIAL_INPUTS and s["nodes"][1].lower() in GROUND and s["pwl"] is None:
            if s["dc"] is None or s["wave"] is not None:
                err.append(f"line {s['line']}: register input {s['name']} is neither DC nor PWL")
            elif vhi is not None and not (_close(s["dc"], 0.0, abs_tol=_LEVEL_TOL_V)
                                          or _close(s["dc"], vhi, abs_tol=_LEVEL_TOL_V)):
                err.append(f"register input {s['name']} at {s['dc']:g} V: 0 or the supply {vhi:g} V")
    return vhi, err


# ---------------------------------------------------------------- serial timing
def _edges(pts, vhi, name) -> tuple[list, list[str]]:
    """The edges of a 0/vhi PWL: [(t_start, t_end, rising)], and its errors
    (a level that is neither 0 nor the supply)."""
    err, out = [], []
    for t, v in pts:
        if not (abs(v) <= _LEVEL_TOL_V or abs(v - vhi) <= _LEVEL_TOL_V):
            err.append(f"{name}: level {v:g} V at {t * 1e9:g} ns, 0 or the supply {vhi:g} V")
            return [], err
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if abs(v1 - v0) > _LEVEL_TOL_V:
            out.append((t0, t1, v1 > v0))
    return out, err


def serial_timing(waves: dict, vhi: float) -> dict:
    """The serial timing a harness drives, from the PWL points of clk,
    rst_n, sdata and load ({net: [(t, v)]}, levels 0 / vhi), every time at
    an edge's 50 % point: clock periods (between rising edges), the setup
    and the hold of every data edge (sdata, load) to the next and from the
    previous rising edge, every edge time, the rising edges in the first
    reset (rst_n low), the idle cycles after each load (rising edges after
    its load edge until the next write's first bit, WORD_BITS before the
    next load edge; after the last one, to the end).  Returns the lists
    and "errors" for what cannot be measured."""
    out = {"periods": [], "setup": [], "hold": [], "edges": [], "reset_cycles": None, "settle": [], "errors": []}
    err = out["errors"]
    edges = {}
    for n in SERIAL_INPUTS:
        if n not in waves:
            err.append(f"no PWL source on {n}")
            continue
        e, bad = _edges(waves[n], vhi, n)
        err += bad
        edges[n] = e
        out["edges"] += [(n, t1 - t0, (t0 + t1) / 2) for t0, t1, _ in e]
    if err:
        return out
    mid = lambda e: (e[0] + e[1]) / 2
    rise = [mid(e) for e in edges["clk"] if e[2]]
    if len(rise) < 2:
        err.append(f"clk: {len(rise)} rising edge(s), no clock period to measure")
        return out
    out["periods"] = [(b - a, a, b) for a, b in zip(rise, rise[1:])]
    for n in DATA_INPUTS:
        for e in edges[n]:
            t = mid(e)
            nxt = [r for r in rise if r > t]
            prv = [r for r in rise if r < t]
            if nxt:
                out["setup"].append((nxt[0] - t, n, t))
            if prv:
                out["hold"].append((t - prv[-1], n, t))
    if not out["setup"] or not out["hold"]:
        err.append("no data edge both before and after a rising clock edge: setup and hold not measured")
    # the first reset: rst_n low from t = 0 or from its first falling edge to its release
    r0 = waves["rst_n"][0][1]
    rst = edges["rst_n"]
    start = 0.0 if abs(r0) <= _LEVEL_TOL_V else next((mid(e) for e in rst if not e[2]), None)
    end = next((mid(e) for e in rst if e[2] and (start is None or mid(e) > start)), None)
    if start is None or end is None:
        err.append("rst_n: no reset (low, then released) to count its cycles")
    else:
        out["reset_cycles"] = sum(1 for r in rise if start < r < end)
    # load pulses: one load edge each
    ld, hi_from, loads = edges["load"], None, []
    if abs(waves["load"][0][1]) > _LEVEL_TOL_V:
        hi_from = 0.0
    for e in ld:
        if e[2]:
            hi_from = mid(e)
        elif hi_from is not None:
            inside = [r for r in rise if hi_from < r < mid(e)]
            if len(inside) != 1:
                err.append(f"load high from {hi_from * 1e9:g} to {mid(e) * 1e9:g} ns over {len(inside)} rising "
                           "clock edges (one load edge expected)")
            loads += inside[:1]
            hi_from = None
    if hi_from is not None:
        err.append(f"load still high at the end ({hi_from * 1e9:g} ns on)")
    if not loads:
        err.append("no load edge: no write to count idle cycles after")
    for i, t in enumerate(loads):
        after = [r for r in rise if r > t and (i + 1 == len(loads) or r < loads[i + 1])]
        out["settle"].append((len(after) - (0 if i + 1 == len(loads) else WORD_BITS), t))
    return out


def _serial_errors(meas: dict, ser: dict, tol: float) -> list[str]:
    """The measured timing against the conditions file's serial_interface
    (seconds; tol: the deck's time resolution).  Each figure that is off is
    named with the first place it is off and how many more are."""
    err = list(meas["errors"])
    ns = lambda x: f"{x * 1e9:.6g} ns"

    def off(items, key, want, what):
        bad = [it for it in items if abs(it[0] - want) > tol]
        if bad:
            first = bad[0]
            where = {"periods": lambda it: f"between the rising edges at {ns(it[1])} and {ns(it[2])}",
                     "data": lambda it: f"{it[1]} edge at {ns(it[2])}"}[key](first)
            more = f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""
            err.append(f"{what} {ns(first[0])} {where}{more}, the file says {ns(want)}")

    off(meas["periods"], "periods", ser["clock_period_ns"] * 1e-9, "clock period")
    off(meas["setup"], "data", ser["data_setup_ns"] * 1e-9, "data setup")
    off(meas["hold"], "data", ser["data_hold_ns"] * 1e-9, "data hold")
    bad = [e for e in meas["edges"] if abs(e[1] - ser["edge_ns"] * 1e-9) > tol]
    if bad:
        n, dt, t = bad[0]
        err.append(f"edge time {ns(dt)} ({n} edge at {ns(t)}{f', and {len(bad) - 1} more' if len(bad) > 1 else ''})"
                   f", the file says {ns(ser['edge_ns'] * 1e-9)}")
    if meas["reset_cycles"] is not None and meas["reset_cycles"] != ser["reset_cycles"]:
        err.append(f"{meas['reset_cycles']} rising clock edges in reset, the file's reset_cycles is "
                   f"{ser['reset_cycles']}")
    for k, t in meas["settle"]:
        if k != ser["settle_cycles"]:
            err.append(f"{k} idle cycles after the load edge at {ns(t)}, the file's settle_cycles is "
                       f"{ser['settle_cycles']}")
    return err


def _check_serial(p, need, bench, vhi, d) -> tuple[list[str], bool]:
    """The serial timing of a deck that drives the register's inputs (the
    write and co-simulation benches must): (errors, whether it was measured)."""
    pwl = {s["nodes"][0].lower(): s for s in p["sources"]
           if s["nodes"][0].lower() in SERIAL_INPUTS and s["nodes"][1].lower() in GROUND and s["pwl"] is not None}
    bad = [f"line {s['line']}: register input {s['name']}: {s['unparsed']}" for s in p["sources"]
           if s["nodes"][0].lower() in SERIAL_INPUTS and s["unparsed"]]
    if bad:
        return bad, False
    if not pwl:
        return ([f"drives no register input (the {bench} bench writes the register)"] if need == "serial" else []), \
            False
    if vhi is None:
        return ["drives the register's inputs with no supply or logic level to compare their levels with"], False
    waves = {n: s["pwl"] for n, s in pwl.items()}
    t_last = max(t for pts in waves.values() for t, _ in pts)
    tol = max(1e-13, 1e-5 * t_last)               # the deck's own time resolution (6 digits)
    return [f"serial timing: {e}" for e in _serial_errors(serial_timing(waves, vhi), cond_mod.serial(d), tol)], True


# ---------------------------------------------------------------- register bench logs
_TB_TIMING = re.compile(r"^serial timing:((?:\s+\w+=\S+)+)\s*$", re.M)
TB_KEYS = ("clock_period_ns", "data_setup_ns", "data_hold_ns", "edge_ns")


def check_register_log(text: str, doc=None) -> list[str]:
    """The timing the register's Icarus bench ran with (its "serial timing:"
    line in vvp.log, atten/rtl/tb_atten_reg.v) against the file's; a log
    without the line, or without a figure, is an error."""
    d = doc or cond_mod.load()
    m = _TB_TIMING.findall(text)
    if len(m) != 1:
        return [f"{len(m)} 'serial timing:' lines (the bench states the timing it ran with once)"]
    got = dict(kv.split("=", 1) for kv in m[0].split())
    ser, err = cond_mod.serial(d), []
    for k in TB_KEYS:
        try:
            v = _num(got[k])
        except (KeyError, DeckError):
            err.append(f"serial timing: no {k} figure")
            continue
        if not _close(v, float(ser[k]), rel=1e-6, abs_tol=1e-9):
            err.append(f"serial timing: {k} {v:g}, the file says {ser[k]:g}")
    return err


# ---------------------------------------------------------------- the tree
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


def _files(root: Path, names=("*.cir", "kpex_cmd.json", "vvp.log", "*.spice")) -> dict:
    """{pattern: files} under root, none inside a Python environment (a
    folder with pyvenv.cfg, e.g. build/kpex_venv: a tool's install, not a
    run)."""
    venvs = {p.parent for p in root.rglob("pyvenv.cfg")}
    return {n: sorted(p for p in root.rglob(n) if not any(v in p.parents for v in venvs)) for n in names}


def _is_lvs_netlist(text: str) -> bool:
    return text.lstrip().lower().startswith(LVS_NETLIST)


def check_tree(root, doc=None) -> dict:
    """Every `*.cir` under root (each deck against its condition and seed;
    KLayout's LVS netlists counted), every kpex command line against the
    extraction section (the reference runner only in the main job's
    reference extraction, a folder pex_reference), every register bench
    log (none inside a Python environment: _files).  A file it cannot read
    is an error naming it; a tree with nothing to check is an error too."""
    d = doc or cond_mod.load()
    root = Path(root)
    s0 = d["monte_carlo"]["seed0"]
    n_max = max(v for b in ("lna", "chain") for v in d["monte_carlo"][b].values())
    allowed = set(range(s0, s0 + n_max))
    decks, errors = 0, []
    kinds = {"condition": 0, "monte_carlo": 0, "unnamed": 0, "digital": 0, "serial": 0, "netlist": 0,
             "kpex": 0, "register_bench": 0, "reduced_view": 0}
    if not root.is_dir():
        return {"decks": 0, "kinds": kinds, "errors": [f"{root}: not a folder"]}
    files = _files(root)
    included: dict = {}             # every included file's verdict, read once
    for path in files["*.cir"]:
        rel = path.relative_to(root)
        try:
            text = read_text(path)
        except DeckError as e:
            decks += 1
            errors.append(f"{rel}: {e}")
            continue
        if _is_lvs_netlist(text):
            kinds["netlist"] += 1
            if re.search(r"^\s*\.control\b", text, re.I | re.M) or not re.search(r"^\s*\.subckt\b", text, re.I | re.M):
                errors.append(f"{rel}: an LVS netlist with a .control block or without a .SUBCKT")
            continue
        cond, seed = _context(path, root, d)
        decks += 1
        j = _judge(text, path.stem, cond, seed, allowed, d, rel.parts[:-1], path.parent, included)
        if j["class"] == "digital":
            kinds["digital"] += 1
        else:
            kinds["monte_carlo" if seed is not None else "condition" if cond else "unnamed"] += 1
        kinds["serial"] += j["serial"]
        errors += [f"{rel}: {e}" for e in j["errors"]]
    ex = d["extraction"]
    for path in files["kpex_cmd.json"]:
        rel = path.relative_to(root)
        kinds["kpex"] += 1
        try:
            cmd = json.loads(read_text(path))
        except (DeckError, ValueError) as e:
            errors.append(f"{rel}: not a kpex command record ({e})")
            continue
        errors += [f"{rel}: {e}" for e in check_kpex(cmd, d)]
        if isinstance(cmd, dict) and cmd.get("runner") == ex["reference"]["runner"] != ex["runner"] \
                and "pex_reference" not in rel.parts:
            errors.append(f"{rel}: kpex runner {cmd['runner']!r} outside the reference "
                          f"extraction (pex_reference/); the file's runner is {ex['runner']!r}")
    for path in files["*.spice"]:
        rel = path.relative_to(root)
        try:
            with open(path, "rb") as f:
                first = f.readline(2000).decode("utf-8").rstrip("\r\n")
        except (OSError, UnicodeDecodeError) as e:
            errors.append(f"{rel}: first line not read ({e})")
            continue
        if not first.startswith("* reduced by orla/reduce.py") and path.name not in REDUCED_VIEWS:
            continue
        kinds["reduced_view"] += 1
        errors += [f"{rel}: {e}" for e in check_reduced_head(first, REDUCED_VIEWS.get(path.name), d)]
    for path in files["vvp.log"]:
        rel = path.relative_to(root)
        kinds["register_bench"] += 1
        try:
            errors += [f"{rel}: {e}" for e in check_register_log(read_text(path), d)]
        except DeckError as e:
            errors.append(f"{rel}: {e}")
    if not decks and not kinds["netlist"] and not kinds["kpex"] and not kinds["register_bench"] \
            and not kinds["reduced_view"]:
        errors.append(f"{root}: nothing to check (no deck, no kpex command line, no register bench log, "
                      "no reduced netlist)")
    return {"decks": decks, "kinds": kinds, "errors": errors}


def check_reduced_head(first: str, cell: str | None = None, doc=None) -> list[str]:
    """A reduced netlist's first line (orla/reduce.py HEADER and the
    subcircuit reduced) against the conditions file's reduction of that
    subcircuit (REDUCED_CELLS): tau and max degree.  cell: the subcircuit
    the file must reduce (a netlist the benches run on, REDUCED_VIEWS),
    None when only its first line says it is reduced.  A first line that is
    not orla/reduce.py's, or names a subcircuit without a reduction in the
    file or another than `cell`: an error."""
    d = doc or cond_mod.load()
    m = _REDUCED_HEAD.match(first)
    if not m:
        return [f"not a reduced netlist: its first line is not orla/reduce.py's ({first[:80]!r})"]
    try:
        tau, deg, got = float(m.group(1)), int(m.group(2)), m.group(3)
    except ValueError:
        return [f"reduced netlist: tau {m.group(1)!r} is not a number"]
    if cell is not None and got != cell:
        return [f"reduced netlist of {got}, the benches' view of {cell}"]
    key = REDUCED_CELLS.get(got)
    if key is None:
        return [f"reduced netlist of {got}: the conditions file has no reduction for it "
                f"({', '.join(REDUCED_CELLS)})"]
    want = d["extraction"][key]
    err = []
    if not _close(tau, float(want["tau_ps"]) * 1e-12, rel=1e-5, abs_tol=0.0):
        err.append(f"reduced with TICER tau {tau:g} s, the file's extraction.{key} says "
                   f"{float(want['tau_ps']) * 1e-12:g} s")
    if deg != int(want["max_degree"]):
        err.append(f"reduced with max degree {deg}, the file's extraction.{key} says {want['max_degree']}")
    return err


def check_reduction_compare(rc: dict, job: str, doc=None) -> list[str]:
    """Where a sign-off held the LNA's reduced view against its unreduced
    one (lna/signoff_flow.py reduction_compare's record) against the
    conditions file's extraction.reduction_check for the job: the
    recorded job, its conditions (in the file's order) and Monte Carlo
    condition and seeds, each judged (a result with its verdict).  A record
    without "ran_at", or one that is not a mapping: an error naming it."""
    d = doc or cond_mod.load()
    if not isinstance(rc, dict):
        return [f"reduction comparison: not a record ({type(rc).__name__})"]
    ran = rc.get("ran_at")
    if not isinstance(ran, dict):
        return ["reduction comparison: no record of where it ran (ran_at)"]
    want = cond_mod.reduction_check(job, d)
    names = [c["name"] for c in want["conditions"]]
    w_mc = {"condition": want["mc"]["condition"]["name"], "seeds": want["mc"]["seeds"]}
    err = []
    if ran.get("job") != job:
        err.append(f"reduction comparison of job {ran.get('job')!r}, checked as {job!r}")
    if ran.get("conditions") != names:
        err.append(f"reduction comparison at {ran.get('conditions')!r}, the file's "
                   f"extraction.reduction_check.{job} says {names}")
    if ran.get("mc") != w_mc:
        err.append(f"reduction comparison's Monte Carlo {ran.get('mc')!r}, the file says {w_mc}")
    per = rc.get("conditions") if isinstance(rc.get("conditions"), dict) else {}
    err += [f"reduction comparison: no verdict at {n}" for n in names
            if not isinstance(per.get(n), dict) or not isinstance(per[n].get("pass"), bool)]
    mc = rc.get("mc") if isinstance(rc.get("mc"), dict) else {}
    got = mc.get("samples") if isinstance(mc.get("samples"), dict) else {}
    got = {str(k): v for k, v in got.items()}
    err += [f"reduction comparison: no verdict on Monte Carlo seed {s}" for s in w_mc["seeds"]
            if not isinstance(got.get(str(s)), dict) or not isinstance(got[str(s)].get("pass"), bool)]
    return err


def check_kpex(cmd: dict, doc=None) -> list[str]:
    """A kpex command line (orla.signoff.run_pex's kpex_cmd.json) against the
    extraction section: engine, thread count, mode, the kit, the runner.  A
    record that is not a mapping, or without its argv (a list of strings),
    is an error."""
    d = doc or cond_mod.load()
    ex = d["extraction"]
    if not isinstance(cmd, dict):
        return [f"kpex command record is not a mapping ({type(cmd).__name__})"]
    raw = cmd.get("argv")
    if not isinstance(raw, list) or not raw or not all(isinstance(a, str) for a in raw):
        return [f"kpex command record without its argv (a list of strings): {raw!r}"]
    argv = list(raw)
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


def _limit_key(v):
    """A limit as compared: lists (a window read back from JSON) as tuples."""
    if isinstance(v, (list, tuple)):
        return tuple(_limit_key(x) for x in v)
    if isinstance(v, dict):
        return {k: _limit_key(x) for k, x in v.items()}
    return v


def check_limits(evaluated_rows: list, spec_limits: dict) -> list[str]:
    """The limits a check ran with (rows of an evaluation: row, limit, kind,
    bound) against the spec file's (orla.spec.load: {row: Limit}): every
    evaluated row is a row of the spec with its limit, kind and bound, and
    every row of the spec was evaluated.  No rows, a row without its fields,
    a row twice: errors naming them."""
    if not isinstance(spec_limits, dict) or not spec_limits:
        return ["the spec has no rows to compare with"]
    if not isinstance(evaluated_rows, list) or not evaluated_rows:
        return [f"the evaluation has no rows ({type(evaluated_rows).__name__}"
                f"{'' if not isinstance(evaluated_rows, list) else ', empty'})"]
    err, seen = [], []
    for i, r in enumerate(evaluated_rows):
        if not isinstance(r, dict) or any(k not in r for k in ("row", "limit", "kind", "bound")):
            err.append(f"evaluated row {i}: not a row with row, limit, kind and bound ({r!r:.80})")
            continue
        name = r["row"]
        if name in seen:
            err.append(f"{name}: evaluated twice")
        seen.append(name)
        lim = spec_limits.get(name)
        if lim is None:
            err.append(f"{name}: checked, but the spec has no such row")
            continue
        if (_limit_key(r["limit"]), r["kind"], r["bound"]) != (_limit_key(lim.limit), lim.kind, lim.bound):
            err.append(f"{name}: checked against {r['kind']} {r['bound']} {r['limit']}, "
                       f"the spec says {lim.kind} {lim.bound} {lim.limit}")
    err += [f"{name}: a row of the spec the evaluation lacks" for name in spec_limits if name not in seen]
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
    ok = not r["errors"] and r["decks"]
    if not r["decks"]:
        print("no deck under the folder: nothing was shown to run what the file says")
    print(f"RESULT: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
