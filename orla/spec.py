"""The one specification checker of ORLA.

Every block's specification (`lna/spec.yaml`, `atten/spec.yaml`) and every
internal gate (`orla/gates.yaml`: slope windows, tolerances of comparisons
between two measurements, operating-point sanity) is a table of rows read by
`load()` into `Limit`s, and every pass/fail in the flows and tests is
`Limit.passes()`.  A row states its kind and its bound; nothing is implied.

Pass rules (the semantics of `kind` and `bound`):

  kind     bound       passes when              as the requirements say it
  -------  ----------  -----------------------  ------------------------------
  max      strict      value <  limit           "below -10 dB"  (-10.00 fails)
  max      inclusive   value <= limit           "at most 5 mA"  (5.00 passes)
  min      inclusive   value >= limit           "at least 12 dB" (12.00 passes)
  min      strict      value >  limit           "above 1"       (1.00 fails)
  abs_max  inclusive   |value| <= limit         "within +-1 dB" (+-1.00 passes)
  abs_max  strict      |value| <  limit
  window   inclusive   lo <= value <= hi        "between 2.5 and 3.5"
  window   strict      lo <  value <  hi
  match    inclusive   |a - b| <= max(abs, rel * |ref|)
                       two measurements of one quantity agree ("within 15 %
                       or 1 fF"); limit is {rel: .., abs: ..} and
                       `relative_to` says what ref is: `larger`, max(|a|, |b|)
                       (two measurements alike), or `second`, |b| (a value b
                       that a is held against: committed, drawn, written)
  match    strict      |a - b| <  max(abs, rel * |ref|)

"At the limit" means within floating-point rounding (1e-12 of the limit's
size).  A missing, non-numeric or non-finite value never passes.  `margin()` is the
distance to the limit in the row's unit, positive inside; a strict row fails
at margin 0.  `cpk()` is the process capability of a Monte Carlo sample
against the row's limit(s)."""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from orla.env import SetupError

KINDS = ("min", "max", "abs_max", "window", "match")
BOUNDS = ("strict", "inclusive")
GATES_PATH = Path(__file__).with_name("gates.yaml")
ROUNDING = 1e-12          # relative: a value at the limit up to rounding is at the limit


def _num(x) -> bool:
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)


class InputError(ValueError):
    """A check's input is missing, empty, not a number or not finite: the
    check cannot run, and says what it lacks (never a pass, a zero or a skip)."""


def finite_items(values, what: str) -> list:
    """[(key, float)] of a mapping {key: value} or a sequence (keys are the
    positions); an InputError naming `what` and the keys at fault when there
    is no value at all or any value is not a finite number (NaN, infinity,
    None, a string)."""
    if values is None:
        raise InputError(f"{what}: no values (None)")
    if isinstance(values, dict):
        items = list(values.items())
    else:
        try:
            items = list(enumerate(values))
        except TypeError as e:
            raise InputError(f"{what}: not a set of values ({values!r})") from e
    if not items:
        raise InputError(f"{what}: no values")
    bad = [k for k, v in items if not _num(v)]
    if bad:
        shown = ", ".join(f"{k}: {dict(items)[k]!r}" for k in bad[:6]) + (" ..." if len(bad) > 6 else "")
        raise InputError(f"{what}: not a finite number at {shown}")
    return [(k, float(v)) for k, v in items]


SENSES = ("greatest", "least", "farthest")


def extreme(values, what: str, sense: str) -> tuple:
    """(key, value) of the greatest, the least or the farthest from zero
    (largest magnitude, sign kept) of `values` (finite_items: every value
    must be a finite number, or an InputError names `what`).  Ties: the
    first in order."""
    items = finite_items(values, what)
    if sense == "greatest":
        return max(items, key=lambda kv: kv[1])
    if sense == "least":
        return min(items, key=lambda kv: kv[1])
    if sense == "farthest":
        return max(items, key=lambda kv: abs(kv[1]))
    raise ValueError(f"sense must be one of {', '.join(SENSES)}, not {sense!r}")


def greatest(values, what: str) -> float:
    return extreme(values, what, "greatest")[1]


def least(values, what: str) -> float:
    return extreme(values, what, "least")[1]


def farthest(values, what: str) -> float:
    return extreme(values, what, "farthest")[1]


@dataclass(frozen=True)
class Limit:
    name: str
    kind: str
    limit: object                 # number; [lo, hi] for window; {rel, abs} for match
    bound: str
    unit: str = ""
    description: str = ""
    requested: object = None
    extra: dict = field(default_factory=dict, compare=False)

    # ------------------------------------------------------------ construction
    @classmethod
    def from_row(cls, name: str, row: dict, where: str = "spec") -> "Limit":
        if not isinstance(row, dict):
            raise SetupError(f"{where}: row '{name}' is not a mapping")
        kind, bound = row.get("kind"), row.get("bound")
        if kind not in KINDS:
            raise SetupError(f"{where}: row '{name}' kind must be one of {', '.join(KINDS)}, not {kind!r}")
        if bound not in BOUNDS:
            raise SetupError(f"{where}: row '{name}' bound must be strict or inclusive, not {bound!r} "
                             "(say whether a value exactly at the limit passes)")
        lim = row.get("limit")
        if kind == "window":
            if not (isinstance(lim, (list, tuple)) and len(lim) == 2 and all(_num(x) for x in lim)
                    and lim[0] < lim[1]):
                raise SetupError(f"{where}: window row '{name}' limit must be [lo, hi] numbers with lo < hi, "
                                 f"not {lim!r}")
            lim = (float(lim[0]), float(lim[1]))
        elif kind == "match":
            if not (isinstance(lim, dict) and set(lim) <= {"rel", "abs"} and lim
                    and all(_num(v) and v >= 0 for v in lim.values())):
                raise SetupError(f"{where}: match row '{name}' limit must be {{rel: .., abs: ..}} (>= 0), "
                                 f"not {lim!r}")
            if row.get("relative_to") not in ("larger", "second"):
                raise SetupError(f"{where}: match row '{name}' relative_to must be larger or second, "
                                 f"not {row.get('relative_to')!r}")
            lim = {"rel": float(lim.get("rel", 0.0)), "abs": float(lim.get("abs", 0.0)),
                   "relative_to": row["relative_to"]}
        else:
            if not _num(lim):
                raise SetupError(f"{where}: row '{name}' limit must be a number, not {lim!r}")
            if kind == "abs_max" and lim <= 0:
                raise SetupError(f"{where}: abs_max row '{name}' needs a positive limit, not {lim!r}")
        return cls(name, kind, lim, bound, str(row.get("unit", "")), str(row.get("description", "")),
                   row.get("requested"), {k: v for k, v in row.items()
                                      if k not in ("kind", "bound", "limit", "unit", "description", "requested")})

    def __getitem__(self, key):
        """Read like the spec file's row (row["limit"], row["unit"], ...)."""
        if key in ("name", "kind", "limit", "bound", "unit", "description", "requested"):
            return getattr(self, key)
        return self.extra[key]

    def get(self, key, default=None):
        try:
            return self[key]
        except KeyError:
            return default

    def views(self) -> tuple:
        """Where the row is measured: the schematic and the post-layout view
        unless the row says otherwise (`views:`)."""
        return tuple(self.extra.get("views", ("schematic", "post_layout")))

    # ------------------------------------------------------------ the pass rule
    def margin(self, value, ref=None) -> float:
        """Distance to the limit, positive inside (for match: the allowed
        difference minus the difference of value and ref)."""
        v = float(value)
        if self.kind == "max":
            return self.limit - v
        if self.kind == "min":
            return v - self.limit
        if self.kind == "abs_max":
            return self.limit - abs(v)
        if self.kind == "window":
            return min(v - self.limit[0], self.limit[1] - v)
        if ref is None:
            raise ValueError(f"match row '{self.name}' needs the value it is compared with")
        r = float(ref)
        return self.tolerance(v, r) - abs(v - r)

    def tolerance(self, a: float, b: float) -> float:
        """Allowed |a - b| of a match row."""
        ref = max(abs(a), abs(b)) if self.limit["relative_to"] == "larger" else abs(b)
        return max(self.limit["abs"], self.limit["rel"] * ref)

    def passes(self, value, ref=None) -> bool:
        if not _num(value) or (self.kind == "match" and not _num(ref)):
            return False
        m = self.margin(value, ref)
        # "at the limit" holds to floating-point rounding (1.25 - 1.2 is
        # 0.05000000000000004): 1e-12 of the limit's size
        r = ROUNDING * (self.tolerance(float(value), float(ref)) if self.kind == "match" else self.eps() * 1e3)
        return m > r if self.bound == "strict" else m >= -r

    def text(self) -> str:
        """The pass rule in words of the unit, e.g. '< -10 dB'."""
        u = f" {self.unit}" if self.unit else ""
        s = self.bound == "strict"
        if self.kind == "max":
            return f"{'<' if s else '<='} {self.limit:g}{u}"
        if self.kind == "min":
            return f"{'>' if s else '>='} {self.limit:g}{u}"
        if self.kind == "abs_max":            # no '|' (the text goes into Markdown tables)
            return f"{'strictly ' if s else ''}within ±{self.limit:g}{u}"
        if self.kind == "window":
            op = "<" if s else "<="
            return f"{self.limit[0]:g} {op} x {op} {self.limit[1]:g}{u}"
        parts = [f"{100 * self.limit['rel']:g} %" if self.limit["rel"] else "",
                 f"{self.limit['abs']:g}{u}" if self.limit["abs"] else ""]
        return "abs(a - b) " + ("<" if s else "<=") + " max(" + ", ".join(p for p in parts if p) + ")"

    def worst(self, values):
        """(key, value) of the value with the smallest margin ({key: value}
        or a sequence, keys its positions; ties: the first in order).  An
        empty set or a value that is not a finite number is an InputError
        naming the row and the key."""
        items = finite_items(values, f"row '{self.name}'")
        return min(items, key=lambda kv: self.margin(kv[1]))

    def cpk(self, mean: float, sigma: float):
        """Process capability of a sample with this mean and sigma against the
        row's limit(s): distance from the mean to the nearer limit over 3
        sigma (None when sigma is 0)."""
        if self.kind == "match":
            raise ValueError("Cpk of a match row is not defined")
        if not sigma or sigma <= 0:
            return None
        return self.margin(mean) / (3 * sigma)

    def just_inside(self, eps: float | None = None) -> list:
        """Values just inside the limit on each side it has (synthetic pass
        cases): at the limit for an inclusive bound, eps inside for a strict one."""
        e = self.eps() if eps is None else eps
        if self.kind == "max":
            return [self.limit if self.bound == "inclusive" else self.limit - e]
        if self.kind == "min":
            return [self.limit if self.bound == "inclusive" else self.limit + e]
        d = 0.0 if self.bound == "inclusive" else e
        if self.kind == "abs_max":
            return [self.limit - d, -(self.limit - d)]
        if self.kind == "window":
            return [self.limit[0] + d, self.limit[1] - d]
        raise ValueError("use match_cases() for a match row")

    def just_past(self, eps: float | None = None) -> list:
        """Values just past the limit on each side (synthetic fail cases); for
        a strict bound the limit itself is one of them."""
        e = self.eps() if eps is None else eps
        if self.kind == "max":
            return [self.limit + e] + ([self.limit] if self.bound == "strict" else [])
        if self.kind == "min":
            return [self.limit - e] + ([self.limit] if self.bound == "strict" else [])
        if self.kind == "abs_max":
            return [self.limit + e, -(self.limit + e)] + \
                ([self.limit, -self.limit] if self.bound == "strict" else [])
        if self.kind == "window":
            return [self.limit[0] - e, self.limit[1] + e] + \
                (list(self.limit) if self.bound == "strict" else [])
        raise ValueError("use match_cases() for a match row")

    def match_cases(self, eps: float = 1e-3) -> dict:
        """Synthetic (a, b) pairs of a match row on each side of its
        relative part and of its absolute part: {'inside': [...], 'past': [...]}."""
        rel, ab = self.limit["rel"], self.limit["abs"]
        out = {"inside": [], "past": []}
        if rel:      # large values: rel * |ref| is the tolerance
            big = max(1.0, 10 * ab / rel)
            for f, key in ((1 - eps, "inside"), (1 + eps, "past")):
                if self.limit["relative_to"] == "larger":     # the smaller one below the larger, either order
                    b = big * (1 - rel * f)
                    out[key] += [(big, b), (b, big)]
                else:                                          # a above and below the reference b
                    out[key] += [(big * (1 + rel * f), big), (big * (1 - rel * f), big)]
        if ab:       # small values: the absolute part is the tolerance
            small = 0.1 * ab
            for f, key in ((1 - eps, "inside"), (1 + eps, "past")):
                out[key] += [(small, small + ab * f), (small + ab * f, small)]
        return out

    def eps(self) -> float:
        """'Just' for this row: 0.1 % of the limit's size, at least 0.001 of
        the unit (0.01 dB at -10 dB, 0.001 at K = 1)."""
        size = max(abs(x) for x in self.limit) if self.kind == "window" else abs(self.limit)
        return 1e-3 * max(size, 1.0)


# --------------------------------------------------------------------------- files
def load(path, section: str = "rows", required=(), block_fields=()) -> dict:
    """Rows of a spec/gates file as {name: Limit}; a malformed file is a
    SetupError that names the file and the row."""
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SetupError(f"spec {path}: cannot read ({e})") from e
    if not isinstance(doc, dict) or not isinstance(doc.get(section), dict):
        raise SetupError(f"spec {path}: no '{section}' mapping")
    for k in block_fields:
        if k not in doc:
            raise SetupError(f"spec {path}: '{k}' is missing")
    rows = doc[section]
    for name in required:
        if name not in rows:
            raise SetupError(f"spec {path}: row '{name}' is missing")
    out = {}
    for name, r in rows.items():
        lim = Limit.from_row(name, r, f"spec {path}")
        if "requested" in r and r["requested"] is not None:
            if not _num(r["requested"]) and not isinstance(r["requested"], list):
                raise SetupError(f"spec {path}: row '{name}' requested must be a number, not {r['requested']!r}")
            if r["requested"] != r["limit"] and not str(r.get("reason", "")).strip():
                raise SetupError(f"spec {path}: row '{name}' limit differs from the requested figure without a reason")
        out[name] = lim
    return out


_GATES: dict | None = None


def gates(path=GATES_PATH) -> dict:
    """The internal gates (orla/gates.yaml) as {name: Limit}."""
    global _GATES
    if path != GATES_PATH:
        return load(path, "gates")
    if _GATES is None:
        _GATES = load(GATES_PATH, "gates")
    return _GATES


def gate(name: str) -> Limit:
    g = gates()
    if name not in g:
        raise SetupError(f"orla/gates.yaml: no gate '{name}'")
    return g[name]


# --------------------------------------------------------------------------- evaluation
def evaluate_row(lim: Limit, values: dict, missing=()) -> dict:
    """One row over {where: value}: worst value, its place, margin, pass.  A
    value that is not a finite number is missing, and a row with anything
    missing (or nothing at all) fails; values that are not a mapping are an
    InputError naming the row."""
    if not isinstance(values, dict):
        raise InputError(f"row '{lim.name}': values must be {{where: value}}, not {values!r}")
    good, miss = {}, list(missing)
    for k, v in values.items():
        if _num(v):
            good[k] = float(v)
        else:
            miss.append(k)
    out = {"row": lim.name, "unit": lim.unit, "requested": lim.requested, "limit": lim.limit, "kind": lim.kind,
           "bound": lim.bound, "rule": lim.text(), "values": good, "missing": miss,
           "margins": {k: lim.margin(v) for k, v in good.items()}}
    if not good:
        return {**out, "worst": None, "worst_at": None, "margin": None, "pass": False}
    where, worst = lim.worst(good)
    ok = not miss and all(lim.passes(v) for v in good.values())
    return {**out, "worst": worst, "worst_at": where, "margin": lim.margin(worst), "pass": bool(ok)}


def mc_stats(lim: Limit, values) -> dict:
    """Yield and Cpk of a Monte Carlo sample against one row: values is
    {seed: value} or a sequence; `worst` is the value with the least margin
    and `worst_at` its key.  An empty sample or a value that is not a finite
    number is an InputError naming the row (never dropped)."""
    import numpy as np
    items = finite_items(values, f"Monte Carlo of '{lim.name}'")
    v = np.asarray([x for _, x in items], float)
    ok = np.array([lim.passes(x) for _, x in items])
    mean = float(v.mean())
    sigma = float(v.std(ddof=1)) if v.size > 1 else 0.0
    where, worst = lim.worst(dict(items))
    return {"n": int(v.size), "mean": mean, "sigma": sigma, "worst": float(worst), "worst_at": where,
            "yield_pct": float(100 * ok.mean()), "n_fail": int((~ok).sum()), "cpk": lim.cpk(mean, sigma),
            "rule": lim.text()}


def _sample_key(s, i):
    return s.get("seed", i) if isinstance(s, dict) else i


def mc_table(limits: dict, samples, judged=None) -> dict:
    """mc_stats() of every judged row (default: every row of `limits`) over
    the samples ([{"seed", "figures": {row: value}}]).  A judged row must be
    present and finite in every sample, and a row judged has a limit: an
    empty sample set, a sample without figures, a judged row absent from a
    sample or not a finite number there is an InputError naming the row and
    the seed (a sample is never dropped)."""
    rows = list(limits) if judged is None else list(judged)
    if not isinstance(samples, (list, tuple)) or not samples:
        raise InputError(f"Monte Carlo: no samples ({samples!r})")
    unknown = [r for r in rows if r not in limits]
    if unknown:
        raise InputError(f"Monte Carlo: judged rows without a limit: {', '.join(map(str, unknown))}")
    if not rows:
        raise InputError("Monte Carlo: no row judged")
    out = {}
    for name in rows:
        vals, lack = {}, []
        for i, s in enumerate(samples):
            key = _sample_key(s, i)
            figs = s.get("figures") if isinstance(s, dict) else None
            if not isinstance(figs, dict) or name not in figs:
                lack.append(key)
            else:
                vals[key] = figs[name]
        if lack:
            raise InputError(f"Monte Carlo: row '{name}' absent from sample(s) "
                             f"{', '.join(map(str, lack[:6]))}{' ...' if len(lack) > 6 else ''} "
                             f"({len(lack)} of {len(samples)})")
        if len(vals) != len(samples):
            raise InputError(f"Monte Carlo: row '{name}': two samples share a seed")
        out[name] = mc_stats(limits[name], vals)
    return out


def mc_verdict(limits: dict, block, what: str) -> dict:
    """Judge one Monte Carlo block against `limits` (every pass in it is
    orla.spec's).  A block states the rows it judges (`judged`) and, for
    every other row of `limits`, why it is not judged (`not_judged`:
    {row: reason}); `n` equals the number of samples, the seeds are
    distinct (seed0 .. seed0 + n - 1 when seed0 is stated), and every judged
    row is present and finite in every sample.  Returns {"stats", "fail":
    [rows with a sample outside the limit], "missing": [what the block
    lacks, by name], "judged", "not_judged"}; broken input is listed in
    `missing` (never a pass), `what` names the block (e.g. "Monte Carlo at
    tt")."""
    out = {"stats": {}, "fail": [], "missing": [], "judged": [], "not_judged": {}}
    miss = out["missing"]
    if not isinstance(block, dict) or not block:
        miss.append(f"{what}: no block")
        return out
    judged, nj = block.get("judged"), block.get("not_judged", {})
    if not isinstance(judged, (list, tuple)) or not judged or not all(isinstance(r, str) for r in judged):
        miss.append(f"{what}: the block states no rows it judges ('judged')")
        judged = []
    if not isinstance(nj, dict) or not all(isinstance(v, str) and v.strip() for v in nj.values()):
        miss.append(f"{what}: 'not_judged' must give each row not judged with its reason")
        nj = {}
    out["judged"], out["not_judged"] = list(judged), dict(nj)
    miss += [f"{what}: row '{r}' judged and stated not judged" for r in judged if r in nj]
    miss += [f"{what}: judged row '{r}' has no limit" for r in judged if r not in limits]
    if judged:
        miss += [f"{what}: row '{r}' neither judged nor stated not judged" for r in limits
                 if r not in judged and r not in nj]
    samples, n = block.get("samples"), block.get("n")
    if not isinstance(samples, (list, tuple)) or not samples:
        miss.append(f"{what}: no samples")
        return out
    if not _num(n) or n != len(samples):
        miss.append(f"{what}: n = {n!r} but {len(samples)} samples")
    seeds = [_sample_key(s, i) for i, s in enumerate(samples)]
    distinct = len(set(map(str, seeds))) == len(seeds)
    if not distinct:
        miss.append(f"{what}: a seed appears twice")
    elif _num(block.get("seed0")) and all(isinstance(s, dict) and "seed" in s for s in samples):
        s0 = int(block["seed0"])
        if set(map(str, seeds)) != {str(s0 + i) for i in range(len(samples))}:
            miss.append(f"{what}: the seeds are not seed0 .. seed0 + n - 1 ({s0} .. {s0 + len(samples) - 1})")
    for r in judged:
        if r not in limits:
            continue
        lack = []
        for i, s in enumerate(samples):
            figs = s.get("figures") if isinstance(s, dict) else None
            if not isinstance(figs, dict) or not _num(figs.get(r)):
                lack.append(f"{r}@seed {_sample_key(s, i)}" + ("" if isinstance(figs, dict) and r in figs
                                                                else " (absent)"))
        if lack:
            miss += [f"{what}: {x}" for x in lack]
            continue
        vals = [s["figures"][r] for s in samples]
        st = mc_stats(limits[r], dict(zip(seeds, vals)) if distinct else vals)
        out["stats"][r] = st
        if st["n_fail"]:
            out["fail"].append(r)
    return out


def results_json(obj, max_depth: int = 3, digits: int = 6) -> str:
    """A committed results file (datasheet_results.json) that stays readable
    and diffable at hundreds of conditions: a mapping that holds mappings is
    written one key per line down to max_depth, anything below on one line,
    floats to `digits` significant digits."""
    import json

    def rnd(x):
        if isinstance(x, float):
            return float(f"{x:.{digits}g}")
        if isinstance(x, dict):
            return {str(k): rnd(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [rnd(v) for v in x]
        return x

    def dump(x, depth, ind):
        if depth < max_depth and isinstance(x, dict) and x and any(isinstance(v, dict) for v in x.values()):
            pad = " " * (ind + 1)
            return "{\n" + ",\n".join(f"{pad}{json.dumps(k)}: {dump(v, depth + 1, ind + 1)}" for k, v in x.items()) + \
                "\n" + " " * ind + "}"
        return json.dumps(x, separators=(", ", ": "))
    return dump(rnd(obj), 0, 0) + "\n"
