"""For the record (neither CI nor the main job runs it): rx_in's post-layout
benches (rx/bench.py run) on one set of views at the same conditions twice,

  mapped  the views as the benches run them: every metal resistance (the
          extracted wiring of the LNA core and of the rest, the spirals'
          winding resistances) through the kit's Rparasitic
          (orla/metals.py), so it follows the analysis temperature;
  plain   copies of every file the decks include with those resistances
          written plain at their 27 C value (orla/metals.py plain_text, the
          inverse of map_text, on each subcircuit that holds an instance of
          Rparasitic: the extracted subcircuits and the spirals' ind_*
          models alike), the decks themselves unchanged but for the paths
          of their includes;

and the step errors, S11 and S22 per condition and setting side by side.
The attenuator's layout estimate (atten/bench.py with_estimate) is in no
deck of these benches: the rest is extracted, the estimate lives in the
schematic view only.  The plain decks break the rule that metal resistances
go through the kit's model on purpose: write them outside the main job's
build folder (orla/conformance.py reads every deck under it).

Run: python -m rx.metals_compare --lna-signoff DIR --rest-pex DIR --out DIR [--conditions NAME ...]
  --lna-signoff: the LNA sign-off's folder (pex/lna_postlayout.spice, post_results.json)
  --rest-pex:    the rest's extraction folder (rx_rest_postlayout.spice, rx_rest_c.spice)
  --conditions:  condition names (default: the chain's step-error extremes, rx/bench.py step_extremes)"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import sys
import threading
import time
from pathlib import Path

from orla import env, metals
from orla.ngspice import SimulationError
from orla.spec import InputError
from rx import bench

REST = "rx_rest"
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
_INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I | re.M)
_MODEL = re.compile(rf"\b{metals.MODEL}\b", re.I)


def plain(text: str) -> tuple[str, int]:
    """The netlist with every instance of the kit's metal model written as
    the plain resistor it was (orla/metals.py plain_text on each subcircuit
    that holds one).  Returns the text and the count.  An instance that
    plain_text does not know, or one left outside a subcircuit: an
    InputError."""
    n = 0
    for cell in dict.fromkeys(_SUBCKT.findall(text)):
        i0 = re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text, re.I | re.M).start()
        end = re.search(r"^\.ends\b", text[i0:], re.I | re.M)
        if end and _MODEL.search(text[i0:i0 + end.start()]):
            text, k = metals.plain_text(text, cell)
            n += k
    left = [l for l in text.splitlines() if _MODEL.search(l) and not l.lstrip().startswith("*")]
    if left:
        raise InputError(f"{len(left)} lines still use {metals.MODEL} after the plain copy: {left[0][:100]!r}")
    return text, n


class PlainIncludes:
    """A deck edit (rx/bench.py run_setting's `edit`): every `.include`d
    file that holds the kit's metal model is replaced by its plain copy
    (plain()), written once per content into `folder`; the count of
    resistors made plain per included file name is kept in `counts`."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.copies: dict = {}
        self.counts: dict = {}
        self._lock = threading.Lock()

    def _copy(self, path: str) -> str:
        src = Path(path)
        text = src.read_text()
        nested = self(text)                 # a file it includes in turn, plain as well
        if not _MODEL.search(nested) and nested == text:
            return path
        key = hashlib.sha256(nested.encode()).hexdigest()[:16]
        with self._lock:
            if key not in self.copies:
                out, n = plain(nested)
                dst = self.folder / f"{src.stem}_plain_{key}{src.suffix}"
                dst.write_text(out)
                self.copies[key] = str(dst)
                self.counts[src.name] = n
            return self.copies[key]

    def __call__(self, deck: str) -> str:
        return _INCLUDE.sub(lambda m: m.group(1) + self._copy(m.group(2)), deck)


def ports_of(netlist: Path, cell: str = REST) -> list[str]:
    """The port list of `.SUBCKT cell` in a netlist (as the extraction wrote it)."""
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.I | re.M)
    if not m:
        raise InputError(f"{Path(netlist).name}: no .SUBCKT {cell}")
    return m.group(1).split()


def views(lna_signoff: Path, rest_pex: Path) -> dict:
    """The view files of a main job's (or CI's) run, checked to be there."""
    v = {"lna": Path(lna_signoff) / "pex" / "lna_postlayout.spice",
         "lna_post": Path(lna_signoff) / "post_results.json",
         "rest": Path(rest_pex) / f"{REST}_postlayout.spice", "rest_c": Path(rest_pex) / f"{REST}_c.spice"}
    if missing := [str(p) for p in v.values() if not p.is_file()]:
        raise env.SetupError(f"views missing: {', '.join(missing)}")
    return v


FIGS = ("step_error_db", "s11_max_db", "s22_max_db")


def compare(lna_signoff, rest_pex, out, names=None) -> dict:
    """Both runs into out/mapped and out/plain (the plain copies in
    out/plain_views); compare.json in out: per condition and setting the
    step error, S11 and S22 max mapped and plain and their difference."""
    out = Path(out)
    v = views(lna_signoff, rest_pex)
    names = list(names) if names else bench.step_extremes()
    ports, ports_c = ports_of(v["rest"]), ports_of(v["rest_c"])
    runs, seconds = {}, {}
    edit = PlainIncludes(out / "plain_views")
    for mode, ed in (("mapped", None), ("plain", edit)):
        t0 = time.time()
        runs[mode] = bench.run(v["lna"].resolve(), v["rest"].resolve(), ports, out / mode, v["rest_c"].resolve(),
                               ports_c, v["lna_post"], corners=names, edit=ed)
        seconds[mode] = time.time() - t0
    if not edit.counts:
        raise InputError("the plain run made no resistor plain: the views hold no metal model (nothing compared)")
    rows = []
    for n in names:
        c = {m: next(x for x in runs[m]["conditions"] if x["name"] == n) for m in runs}
        for k in bench.SETTINGS:
            f = {m: bench.att_bench.setting_figures(c[m]["figures"], k, f"{m} {n}") for m in runs}
            row = {"condition": n, "setting": k}
            for key in FIGS:
                row[key] = {"mapped": f["mapped"][key], "plain": f["plain"][key],
                            "diff": f["mapped"][key] - f["plain"][key]}
            rows.append(row)
    res = {"conditions": names, "rows": rows, "plain_resistors": edit.counts, "seconds": seconds,
           "step_errors": {m: r["step_errors"] for m, r in runs.items()}}
    (out / "compare.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def table(res: dict) -> str:
    head = ["condition", "setting", "step error mapped", "plain", "diff", "S11 max mapped", "plain",
            "S22 max mapped", "plain"]
    L = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in res["rows"]:
        e, s11, s22 = r["step_error_db"], r["s11_max_db"], r["s22_max_db"]
        L.append(f"| {r['condition']} | {r['setting']} | {e['mapped']:+.3f} | {e['plain']:+.3f} | {e['diff']:+.3f} | "
                 f"{s11['mapped']:.2f} | {s11['plain']:.2f} | {s22['mapped']:.2f} | {s22['plain']:.2f} |")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lna-signoff", required=True)
    ap.add_argument("--rest-pex", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--conditions", nargs="*")
    a = ap.parse_args(argv)
    try:
        env.require("ngspice")
        res = compare(Path(a.lna_signoff), Path(a.rest_pex), Path(a.out), a.conditions)
    except (env.SetupError, SimulationError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(res))
    print("metal resistors made plain per file: " + ", ".join(f"{k} {v}" for k, v in res["plain_resistors"].items()))
    print("seconds: " + ", ".join(f"{k} {v:.0f}" for k, v in res["seconds"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
