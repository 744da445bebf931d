"""kpex netlists made usable: names ngspice accepts, and one post-layout
netlist from two fast extractions.

kpex's 2.5D RC mode spends its time distributing every net's capacitance
over the nodes of the net's resistor network (Python; 919 s on the LNA core,
511 s on the rest of rx_in, with kpex's own entry point; on the LNA core
orla/kpex_fast.py gives the same netlist in about a tenth of that), while
its R-only and C-only modes take about 40 s each on the LNA core (on the
rest of rx_in, measured 2026-12-21 on two shared cores: R 95-135 s, C
325-381 s, either runner: the shortcuts are in RC only, and the fast
runner's R and C netlists are kpex's own line for line; the main job
compares them every run, reference_diff).  `merge_r_c` joins the two: the
R extraction's resistor network and devices, with each net's capacitance lumped at the node carrying the
net's own name.  The capacitance per pair of nets is the same in both modes
(LNA core: to 0.01 fF); where it sits on the resistor network is not, and
that is the approximation.  Measured against full RC: the attenuator's S21
within 0.013 dB (rx/postlayout.py).  On the LNA core it is not good enough
(lna/signoff_flow.py --compare-rc, gates pex_merged_* in orla/gates.yaml):
at tt the merged view's S21 is 0.32 dB higher, its NF 0.08 dB lower, S11
and S22 differ by 1.4 and 2.0 dB.  Lumped at the label, a net's capacitance
no longer reaches the signal through the net's own wiring: the plates of
the series MIM capacitors (C_in 2 pF between RFIN and nlg, C_out between nd
and RFOUT) lose the plate and lead resistance in series with them (most of
the S11 and NF difference), and the drain and cascode nets of the 72-finger
array load the label at the spiral's lead instead of the fingers (gain
0.1 dB, S22 0.5 dB).  And the LNA's two-tone transient does not start on
the merged view (its initial operating point fails, singular matrix, at
tt, ff and ss with the benches' iteration limits) where it runs on full RC.

Used by rx/postlayout.py (the rest of rx_in) and lna/postlayout.py (the LNA
core)."""
from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orla import signoff
from orla.env import SetupError
from orla.signoff import SignoffError

# kpex runs (--mode) behind each post-layout view: "merged", the R-only and
# C-only runs joined by merge_r_c; "RC", kpex's full RC mode
VIEW_RUNS = {"merged": ("R", "CC"), "RC": ("RC",)}


def sanitize(text: str, cell: str) -> tuple[str, list[str]]:
    """kpex names (`X$12`, `\\$22`) made ngspice-safe and continuation lines
    joined (kpex wraps a device line when its node names are long, and
    writes each finger's as/ad/ps/pd on a '+' line); returns the text and the
    port order of `.SUBCKT cell`.  Joining is SPICE-neutral: a netlist reads
    the same with its '+' lines joined or not."""
    text = re.sub(r"[ \t]*\n\+[ \t]*", " ", text.replace("\\$", "n_").replace("$", "_"))
    head = re.search(rf"^\.SUBCKT {re.escape(cell)} (.*)$", text, re.M | re.I)
    if not head:
        raise SignoffError(f"extracted netlist has no .SUBCKT {cell}")
    return text, head.group(1).split()


def merge_r_c(text_r: str, text_c: str, cell: str) -> tuple[str, list[str]]:
    """One netlist from kpex's R extraction (the resistor network of every
    net, devices on its nodes) and its C extraction (capacitance between
    whole nets): each net's capacitors are attached at the node that carries
    the net's own name in the R network.  Both runs read the same layout
    through the same LVS, so their net names agree; a capacitor on a net the
    R netlist does not have is an error.  Either text may come with its
    continuation lines joined or not (both are sanitized here).  Measured on
    the attenuator alone: S21 within 0.013 dB of kpex's full RC mode at
    every setting, in 45 + 57 s against 511 s (the LNA: see above).
    Returns the sanitized, joined text (subcircuit `cell`) and its port
    order."""
    tr, ports_r = sanitize(text_r, cell)
    tc, ports_c = sanitize(text_c, cell)
    if sorted(ports_r) != sorted(ports_c):
        raise SignoffError(f"R and C extractions have different ports: {ports_r} / {ports_c}")
    nodes = set()
    for l in tr.splitlines():
        tok = l.split()
        if tok and tok[0][:1] in "RX":
            nodes.update(t for t in tok[1:] if "=" not in t)
    caps = [l for l in tc.splitlines() if l[:1] == "C"]
    lost = sorted({n for l in caps for n in l.split()[1:3]} - nodes - {"0"})
    if lost:
        raise SignoffError(f"capacitance on nets the R extraction lacks: {lost[:8]}")
    caps = [f"Cx{l[1:]}" for l in caps]
    m = re.search(r"^\.ENDS\b.*$", tr, re.M | re.I)
    if not m:
        raise SignoffError("R extraction has no .ENDS")
    return tr[:m.start()] + "\n".join(caps) + "\n" + tr[m.start():], ports_r


def extract_view(gds: Path, cdl: Path, cell: str, out: Path, kpex: Path, mode: str,
                 runner: str | None = None) -> dict:
    """The kpex runs of a view (VIEW_RUNS[mode]) side by side, each single-
    threaded in its own machine slot and folder (out/kpex_<run>), started by
    `runner` (default: the conditions file's, orla/signoff.py run_pex), and
    the view's netlist text: merged (merge_r_c) or kpex's RC text sanitized.
    Returns {"text", "ports", "raw": {run: text}, "files": {run: kpex's
    netlist file}, "seconds": {run: s}}."""
    if mode not in VIEW_RUNS:
        raise SetupError(f"extraction mode {mode!r}: one of {', '.join(VIEW_RUNS)}")
    runs = VIEW_RUNS[mode]

    def one(k):
        t0 = time.time()
        p = signoff.run_pex(gds, cdl, cell, Path(out) / f"kpex_{k.lower()}", kpex, mode=k, runner=runner)
        return p, time.time() - t0
    with ThreadPoolExecutor(len(runs)) as ex:
        done = dict(zip(runs, ex.map(one, runs)))
    raw = {k: p.read_text() for k, (p, _) in done.items()}
    text, ports = merge_r_c(raw["R"], raw["CC"], cell) if mode == "merged" else sanitize(raw["RC"], cell)
    return {"text": text, "ports": ports, "raw": raw, "files": {k: p for k, (p, _) in done.items()},
            "seconds": {k: round(s, 1) for k, (_, s) in done.items()}}


def reference_diff(view_files: dict, ref_files: dict) -> list[str]:
    """kpex's netlists of a view and of the same view extracted again by the
    reference runner (extract_view "files": {kpex --mode: netlist file}),
    compared run for run by orla/signoff.py same_netlist (kpex's date line
    left out): every difference, named by its run.  No run at all, a run in
    one and not the other, or a file that cannot be read is a difference
    too (never the same)."""
    if not view_files or not ref_files:
        return [f"no kpex run in the {'view' if not view_files else 'reference'}"]
    out = [f"{k}: a run of the {'view' if k in view_files else 'reference'} alone"
           for k in sorted(set(view_files) ^ set(ref_files))]
    for k in sorted(set(view_files) & set(ref_files)):
        try:
            a, b = Path(view_files[k]).read_text(), Path(ref_files[k]).read_text()
        except OSError as e:
            out.append(f"{k}: not read ({e})")
            continue
        out += [f"{k}: {d}" for d in signoff.same_netlist(a, b)]
    return out
