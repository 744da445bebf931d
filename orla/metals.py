"""Metal resistances through the kit's own model: temperature and process spread.

The kit models a metal (wiring) resistance with the subcircuit `Rparasitic`
of resistors_mod.lib (loaded by every deck's `.lib cornerRES.lib res_<x>`
line, orla/ngspice.py models()): `R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2`,
TC1 3.53e-3/K.  res_rpara is 1.0 in every corner and *_mismatch section;
only the statistical library resistors_stat.lib gives it a Monte Carlo
spread (`mc_res_rpara = gauss(res_rpara_norm, <sigma>, num_sigmas)`).  A
metal resistance written as a plain `R` line keeps its 27 C value at every
temperature and in every Monte Carlo sample.

Here:
  * map_text: the resistor lines of an extracted subcircuit
    (`R<name> n1 n2 <value>`) written as instances of the kit's model
    (`XR<name> n1 n2 Rparasitic R=<value>`); nothing else changes (device
    lines, capacitors, inductors, the lines outside the subcircuit, the
    value as the extraction wrote it).  A view's netlist for the benches is
    the file the extraction wrote plus this mapping.  element: one such line
    (the spirals' ladder resistors, the attenuator's layout estimate).
    The temperature coefficients are the kit's (never written here).
  * spread_lines: the kit's statistical res_rpara draw, the lines of
    resistors_stat.lib copied as the kit writes them (never retyped), for a
    Monte Carlo deck after its *_mismatch resistor section: the metal spread
    without the poly resistors' global spread (mc_rsh_*, mc_res_area are not
    drawn), every metal resistor of one sample scaled by one draw.  A later
    `.param res_rpara` overrides the section's 1.0 (measured in ngspice 45:
    the same lines before the section's `.lib` line leave it at 1.0).
  * unmapped: what a view holds where a metal resistance must go through
    the kit's model (orla/conformance.py reads every view a deck includes).

A 0-ohm resistor is refused (InputError), not mapped: ngspice 45 takes a zero
resistance, plain or through Rparasitic (whose R defaults to 0), as 1e-12 ohm
with a warning only, and that element is not a short: in a small sp deck here
it moved S21 by 1e-3 and NF by 0.004 dB against a 0-volt source.  No writer
hands one over: kpex joins the nodes of a zero-ohm link under one name,
orla/reduce.py refuses R <= 0, the spiral's ladder ends on its last section,
and the attenuator's estimate writes no element for a zero value."""
from __future__ import annotations

import functools
import math
import re

from . import env
from .spec import InputError

MODEL = "Rparasitic"
MODELS_DIR = ("libs.tech", "ngspice", "models")
MOD_LIB = "resistors_mod.lib"
STAT_LIB = "resistors_stat.lib"
CORNER_LIB = "cornerRES.lib"
# the kit's statistical names of the metal spread (resistors_stat.lib)
SPREAD_PARAMS = ("num_sigmas", "res_rpara_norm", "mc_res_rpara", "res_rpara")
SPREAD_HEAD = "* metal spread: res_rpara of the kit's resistors_stat.lib (orla/metals.py)"

# the extracted subcircuits whose every resistor is wiring (kpex's R lines,
# TICER's reduced ones, the wiring model's split ones)
EXTRACTED_CELLS = ("lna_core", "rx_rest")
SPIRAL_PREFIX = "ind_"              # a spiral's model (orla/spiral.py): every R but the substrate's
SPIRAL_SUBSTRATE = re.compile(r"^rsi\d*$", re.I)
ESTIMATE_CELL, ESTIMATE_PREFIX = "atten", "rest_"   # the attenuator's layout estimate (atten/bench.py)

_MAPPED = re.compile(rf"^X(R\S*)\s+(\S+)\s+(\S+)\s+{MODEL}\s+R=(\S+)\s*$", re.I)


# ---------------------------------------------------------------- the kit
def _kit_file(name: str):
    p = env.kit().joinpath(*MODELS_DIR, name)
    try:
        return p.read_text()
    except OSError as e:
        raise env.SetupError(f"the kit's {name} not read ({e.strerror or e}): {p}") from None


@functools.lru_cache(maxsize=None)
def kit_tc() -> dict:
    """The temperature coefficients of the kit's Rparasitic (its .param line
    in resistors_mod.lib): {"tc1": 1/K, "tc2": 1/K^2}."""
    text = _kit_file(MOD_LIB)
    m = re.search(rf"^\.subckt\s+{MODEL}\b.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise env.SetupError(f"the kit's {MOD_LIB} has no subcircuit {MODEL}")
    body = m.group(1)
    out = {}
    for k in ("tc1", "tc2"):
        v = re.search(rf"^\.param\b.*\b{k}\s*=\s*(\S+)", body, re.I | re.M)
        if not v:
            raise env.SetupError(f"the kit's {MODEL} ({MOD_LIB}) has no {k.upper()} parameter")
        out[k] = float(v.group(1))
    if not re.search(r"\bR\s*=\s*r\s*\*\s*res_rpara\b", body, re.I):
        raise env.SetupError(f"the kit's {MODEL} ({MOD_LIB}) no longer scales its R by res_rpara")
    return out


@functools.lru_cache(maxsize=None)
def kit_spread() -> dict:
    """The kit's statistical metal spread (resistors_stat.lib): its lines
    {"num_sigmas", "mc_res_rpara", "res_rpara"} as the kit writes them, and
    the relative sigma of the draw ("sigma", read from the gauss line)."""
    text = _kit_file(STAT_LIB)
    out = {}
    for name in ("num_sigmas", "mc_res_rpara", "res_rpara"):
        hits = re.findall(rf"^\.param\s+{name}\s*=.*$", text, re.I | re.M)
        if len(hits) != 1:
            raise env.SetupError(f"the kit's {STAT_LIB}: {len(hits)} '.param {name}' lines (one expected)")
        out[name] = hits[0].strip()
    g = re.search(r"gauss\(\s*res_rpara_norm\s*,\s*([^,\s]+)\s*,\s*num_sigmas\s*\)", out["mc_res_rpara"], re.I)
    if not g or not re.search(r"=\s*mc_res_rpara\s*$", out["res_rpara"], re.I):
        raise env.SetupError(f"the kit's {STAT_LIB}: res_rpara is no longer gauss(res_rpara_norm, sigma, "
                             "num_sigmas)")
    out["sigma"] = float(g.group(1))
    return out


@functools.lru_cache(maxsize=None)
def section_rpara(section: str) -> float:
    """res_rpara of a section of the kit's cornerRES.lib (1.0 in every
    corner and *_mismatch section of this kit)."""
    text = _kit_file(CORNER_LIB)
    m = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.I | re.M | re.S)
    if not m:
        raise env.SetupError(f"the kit's {CORNER_LIB} has no section {section}")
    v = re.search(r"^\s*\.param\s+res_rpara\s*=\s*(\S+)", m.group(1), re.I | re.M)
    if not v:
        raise env.SetupError(f"the kit's {CORNER_LIB} section {section} sets no res_rpara")
    return float(v.group(1))


def spread_lines(section: str) -> list[str]:
    """The lines that give a Monte Carlo deck the kit's metal spread, to
    follow its `.lib cornerRES.lib <section>` line (a *_mismatch section):
    the kit's statistical draw of res_rpara around the section's own
    res_rpara, resistors_stat.lib's lines as the kit writes them."""
    k = kit_spread()
    return [SPREAD_HEAD, k["num_sigmas"], f".param res_rpara_norm = {section_rpara(section)!r}",
            k["mc_res_rpara"], k["res_rpara"]]


def spread_text(section: str) -> str:
    return "\n".join(spread_lines(section)) + "\n"


# ---------------------------------------------------------------- the mapping
def ohms(token: str, what: str = "resistor") -> float:
    """A resistor line's value (a SPICE number, read by orla/reduce.py
    value) in ohm; not a number, not finite, zero or negative: an
    InputError naming `what`."""
    from .reduce import value
    from .signoff import SignoffError
    try:
        v = value(token)
    except SignoffError as e:
        kind = "a number" if str(e).startswith("not a SPICE number") else "a finite number"
        raise InputError(f"{what}: value {token!r} is not {kind}") from None
    if v <= 0:
        raise InputError(f"{what}: {v:g} ohm; a metal resistance is positive (a short is no resistor: "
                         "ngspice would make it 1e-12 ohm)")
    return v


def element(name: str, a: str, b: str, ohm: float) -> str:
    """One metal resistance through the kit's model: `X<name> a b Rparasitic
    R=<ohm>` (name starts with R)."""
    if not re.match(r"^R\S*$", name, re.I) or not a or not b or any(c.isspace() for c in a + b):
        raise InputError(f"metal resistor {name!r} between {a!r} and {b!r}: not a resistor's name and two nodes")
    if isinstance(ohm, bool) or not isinstance(ohm, (int, float)) or not math.isfinite(ohm):
        raise InputError(f"metal resistor {name}: value {ohm!r} is not a finite number")
    if ohm <= 0:
        raise InputError(f"metal resistor {name}: {ohm:g} ohm; a metal resistance is positive (a short is no "
                         "resistor: ngspice would make it 1e-12 ohm)")
    return f"X{name} {a} {b} {MODEL} R={ohm:.6g}"


def map_line(line: str) -> str:
    """`R<name> n1 n2 <value>` -> `XR<name> n1 n2 Rparasitic R=<value>`,
    the value as written when it is a plain number (else in ohm).  A line
    with fields missing or more than these, or a value that is not a
    positive finite number, is an InputError naming it."""
    tok = line.split()
    if not tok or not re.match(r"^R\S*$", tok[0], re.I):
        raise InputError(f"not a resistor line: {line.strip()!r}")
    if len(tok) != 4 or "=" in line:
        raise InputError(f"resistor line not read (R<name> node node value expected): {line.strip()!r}")
    v = ohms(tok[3], f"resistor line {line.strip()!r}")
    try:
        plain = math.isfinite(float(tok[3]))
    except ValueError:
        plain = False
    return f"X{tok[0]} {tok[1]} {tok[2]} {MODEL} R={tok[3] if plain else repr(v)}"


def _subckt_span(lines: list[str], cell: str) -> tuple[int, int]:
    head = [i for i, l in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)]
    if len(head) != 1:
        raise InputError(f"{len(head)} '.SUBCKT {cell}' lines in the netlist (one needed)")
    end = next((i for i in range(head[0] + 1, len(lines)) if re.match(r"^\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise InputError(f".SUBCKT {cell} has no .ENDS")
    return head[0], end


def map_text(text: str, cell: str) -> tuple[str, int]:
    """The netlist with every resistor line of `.SUBCKT cell` (an extracted
    subcircuit: all of its resistors are wiring) mapped by map_line; every
    other line as it was.  Returns the text and the number of lines mapped.
    A resistor line continued on a `+` line, or one map_line cannot read,
    is an InputError (never passed over)."""
    lines = text.split("\n")
    i0, i1 = _subckt_span(lines, cell)
    names = {l.split()[0].lower() for l in lines[i0 + 1:i1] if l.split()}
    n = 0
    for i in range(i0 + 1, i1):
        l = lines[i]
        if l[:1] in "Rr":
            if i + 1 < i1 and lines[i + 1].startswith("+"):
                raise InputError(f"resistor line continued on a '+' line: {l.strip()!r}")
            lines[i] = map_line(l)
            if "x" + l.split()[0].lower() in names:
                raise InputError(f"{l.split()[0]}: the mapped name X{l.split()[0]} is taken in .SUBCKT {cell}")
            n += 1
    return "\n".join(lines), n


def view(text: str, cell: str) -> str:
    """A view's netlist as the benches run it: the text the extraction wrote
    (reduced or not, with or without a wiring model) with every resistor of
    the extracted `.SUBCKT cell` through the kit's model (map_text), the
    only change; the reduction and the wiring model run on the plain
    resistors before it.  What map_text cannot read is the sign-off's
    SignoffError, naming the cell."""
    from .signoff import SignoffError
    try:
        return map_text(text, cell)[0]
    except InputError as e:
        raise SignoffError(f"the extracted {cell}'s metal resistors not mapped: {e}") from e


def plain_text(text: str, cell: str) -> tuple[str, int]:
    """The inverse of map_text: every `XR<name> a b Rparasitic R=<v>` line of
    `.SUBCKT cell` back to the extraction's `R<name> a b <v>` (e.g. a view
    written for the benches reduced again by orla/reduce.py, which reads
    plain resistors).  Returns the text and the number of lines."""
    lines = text.split("\n")
    i0, i1 = _subckt_span(lines, cell)
    n = 0
    for i in range(i0 + 1, i1):
        m = _MAPPED.match(lines[i])
        if m:
            lines[i] = f"{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)}"
            n += 1
        elif re.match(rf"^X\S*\s.*\b{MODEL}\b", lines[i], re.I):
            raise InputError(f"an instance of {MODEL} not written by map_text: {lines[i].strip()!r}")
    return "\n".join(lines), n


# ---------------------------------------------------------------- the check
def _is_metal(cell: str, name: str) -> bool:
    c, n = cell.lower(), name.lower()
    if c in EXTRACTED_CELLS:
        return True
    if c.startswith(SPIRAL_PREFIX):
        return not SPIRAL_SUBSTRATE.match(n)
    return c == ESTIMATE_CELL and n.startswith(ESTIMATE_PREFIX)


def unmapped(text: str) -> list[str]:
    """Where a netlist holds a metal resistance that does not go through the
    kit's model as it is: a plain resistor line in an extracted subcircuit
    (EXTRACTED_CELLS), in a spiral's model (but its substrate resistors) or
    among the attenuator's layout-estimate resistors; and any instance of
    Rparasitic that sets its own TC1/TC2 or holds no positive finite R.
    Each as "line <n>: <why>: <line>"; none: []."""
    out = []
    cell = None
    joined: list[list] = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+") and joined:
            joined[-1][1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            joined.append([n, s])
    for n, s in joined:
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1:
            cell = tok[1]
            continue
        if head.startswith(".ends"):
            cell = None
            continue
        if head[0] == "r" and cell is not None and _is_metal(cell, tok[0]):
            out.append(f"line {n}: a metal resistor of .SUBCKT {cell} written plain (not through the kit's "
                       f"{MODEL}): {s[:120]}")
        elif head[0] == "x" and any(t.lower() == MODEL.lower() for t in tok[1:] if "=" not in t):
            params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", s)}
            own = sorted(k for k in params if k in ("tc1", "tc2"))
            if own:
                out.append(f"line {n}: {MODEL} with its own {', '.join(x.upper() for x in own)} (the kit's "
                           f"temperature coefficient overridden): {s[:120]}")
            try:
                ohms(params.get("r", ""), f"{MODEL} instance {tok[0]}")
            except InputError as e:
                out.append(f"line {n}: {e}")
    return out
