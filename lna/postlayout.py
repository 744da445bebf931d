"""Post-layout view of the LNA.

kpex (2.5D) extracts the block without its spirals (lna.layout with
spirals=False, whose spiral terminals carry the labels nlg, g1, ns, nd), in
one of two modes (`extract`, the mode from orla/conditions.yaml
extraction.lna_mode):
  * "merged": kpex's R-only and C-only runs side by side (36-61 s and
    42-79 s on one core, measured on two machines of this kind), joined by
    orla/pex.py merge_r_c: every net's resistor network with the net's
    capacitance lumped at the node carrying its own name.
  * "RC": kpex's full RC mode, the capacitance distributed over every net's
    resistor nodes (919-1821 s on one core, the same two machines, with
    kpex's own entry point; 96 s through orla/kpex_fast.py, the same
    netlist: the conditions file's runner).
The sign-off runs on the CI job's view; lna/signoff_flow.py --compare-rc
extracts both and compares the benches' figures (gates pex_merged_* in
orla/gates.yaml; the merged view's error on this block is in orla/pex.py).
kpex "whiteboxes" the MIM capacitors: it removes the device but extracts the
plate capacitance as wiring capacitance (measured, the same in both modes:
C_in 2003.6 fF for 2000 fF drawn, C_out 256.2 fF for 254.3 fF), so the MIM
capacitors are NOT attached again.  Stated approximation: the post-layout
MIM values do not follow the kit's capacitor corners.  The post-layout
netlist is the extracted core (wiring R and C, MIM plates, transistors per
finger with their extracted poly gate resistance, rppd resistors) + the
spirals' lumped models at the spiral terminals (the end of their leads on
the IND marker edge).  The benches run on that netlist reduced by TICER
(orla/reduce.py); the unreduced one is kept beside it and the sign-off
holds the two against each other (lna/signoff_flow.py reduction_compare).
Every resistor of the extracted core is written as the kit's metal
resistance model Rparasitic (orla/metals.py view), so that the
wiring follows the analysis temperature and the Monte Carlo metal spread;
that mapping is the only change to the netlist the extraction wrote.
Stated approximation: kpex's network also holds the salicided gate poly's
and the contacts' resistance (on the LNA core 662 of 12282 resistors touch
a GatPoly node, 1332 an nSD node), and TICER merges them with the metal's:
they take the metal's TC1 (3.53e-3/K) and spread; the kit's salicided poly
resistor (rsil) has TC1 3.1e-3/K.

A second view from the same extraction, the view with wiring inductance
(lna_postlayout_wl.spice): each route of kpex's resistor network on the
supply, ground and RF nets carries its drawn partial inductance in series
and the routes on different conductors their mutual coupling (orla/wiring.py),
and the spirals' supply and ground leads (L_s to VSS, L_D to VDD) are
attached at the extracted nodes where the leads end (the core layout puts a
via there so that kpex makes a node), so their currents flow through the
drawn wiring to the pins.  The chip-environment benches run on it
(lna/environment.py); it is reduced and held against its unreduced netlist
the same way."""
from __future__ import annotations

import json
import math
import numbers
import re
import threading
import time
from pathlib import Path

import numpy as np

from orla import conditions, metals, pex, reduce, signoff, wiring
from orla.env import SetupError
from lna import layout, schematic

CORE_EXTRA_PORTS = ["nlg", "g1", "ns", "nd"]


def core_cdl(lvs_netlist: Path, out: Path) -> Path:
    """LVS netlist of the block without spirals; spiral terminals become ports."""
    lines = []
    for l in Path(lvs_netlist).read_text().splitlines():
        if l.lower().startswith(".subckt lna "):
            l = l + " " + " ".join(CORE_EXTRA_PORTS)
        if re.match(r"^L\S+\s", l):
            continue
        lines.append(l)
    out.write_text("\n".join(lines) + "\n")
    return out


def sanitize(text: str) -> tuple[str, list[str]]:
    """kpex names made ngspice-safe and continuation lines joined
    (orla/pex.py sanitize; a merged text passes through unchanged); the core
    subcircuit `lna` becomes lna_core.  Returns the text and the core's port
    order."""
    text, ports = pex.sanitize(text, "lna")
    text = re.sub(r"^\.SUBCKT lna ", ".SUBCKT lna_core ", text, flags=re.M | re.I)
    text = re.sub(r"^\.ENDS lna\b", ".ENDS lna_core", text, flags=re.M | re.I)
    return text, ports


def as_drawn_fingers(text: str, sz: dict) -> tuple[str, int]:
    """kpex writes each finger of a multi-finger transistor as its own
    sg13_lv_nmos (w = 2 um, ng = 1).  The kit model is not additive over
    fingers: its outer-fringe capacitance goes as cfrw/ng and its diffusion
    geometry assumes end strips on every ng = 1 device, so 72 one-finger
    devices carry 57 fF more gate and 28 fF more gate-drain capacitance than
    the drawn ng = 72 device (measured here at 5.25 GHz: C_gg 235 vs 178 fF,
    C_gd 88 vs 60 fF).  Every finger is therefore written as 1/ng of the
    drawn device (w, l, ng as drawn, m = 1/ng) at its own extracted
    terminals: the kit's model of the drawn transistor, distributed over the
    extracted finger nodes.  (m = 1/ng also keeps the mismatch sigma of one
    finger's area.)  Returns the text and the number of fingers rewritten."""
    dev = {"g1": sz["m1"], "VDD": sz["m2"], "IBIAS": sz["m3"]}
    n = 0
    out = []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        l = lines[i]
        m = re.match(r"^(X\S+ \S+ (\S+) \S+ \S+) sg13_lv_nmos (.*)$", l)
        if m:
            gate = m.group(2).split(".")[0]
            if gate not in dev:
                raise signoff.SignoffError(f"extracted transistor with gate net {gate}: not a drawn device")
            d = dev[gate]
            wf = float(re.search(r"\bw=(\S+)", m.group(3)).group(1)) * 1e6
            if abs(wf - d["w_um"] / d["ng"]) > 1e-3:
                raise signoff.SignoffError(f"finger of {gate} with w={wf} um, drawn {d['w_um'] / d['ng']} um")
            out.append(f"{m.group(1)} sg13_lv_nmos w={d['w_um']}u l={d['l_um']}u ng={d['ng']} m={1 / d['ng']:.9g}")
            n += 1
            i += 1
            while i < len(lines) and lines[i].startswith("+"):   # kpex's per-finger as/ad/ps/pd
                i += 1
            continue
        out.append(l)
        i += 1
    return "\n".join(out) + "\n", n


def finger_of(text: str, gate_prefix: str) -> str:
    """Instance name of one transistor finger whose gate node starts with gate_prefix."""
    for m in re.finditer(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos", text, re.M):
        if m.group(3).startswith(gate_prefix + "."):
            return m.group(1).lower()
    raise signoff.SignoffError(f"no transistor finger with gate {gate_prefix} in the extracted netlist")


# the spirals' terminals (LA, LB, substrate) in the view's top: at the
# block's pins in the extracted view; in the view with wiring inductance the
# supply and ground leads of L_D and L_s at their ends in the extracted
# wiring (layout.LEAD_PORTS; lead_<spiral>_<port>, a port of the extracted
# core); the substrate at the block's VSS in both
SPIRAL_PINS = {"lg": ("nlg", "g1", "VSS"), "ls": ("ns", "VSS", "VSS"), "ld": ("VDD", "nd", "VSS")}
SPIRAL_PINS_LEADS = {"lg": ("nlg", "g1", "VSS"), "ls": ("ns", "lead_ls_LB", "VSS"), "ld": ("lead_ld_LA", "nd", "VSS")}
LEAD_NODES = ("lead_ls_LB", "lead_ld_LA")
# nets whose wiring carries the wiring inductance model (orla/wiring.py):
# supply, ground and the RF path
WIRING_NETS = ("VDD", "VSS", "RFIN", "RFOUT", "nlg", "g1", "ns", "nd")
LEAD_TOL_UM = 2.0                    # a lead's end and the extraction's node there


def wrapper(sz: dict, core_ports: list[str], leads: bool = False) -> str:
    """The post-layout view's top: the extracted core and the spirals'
    models at the spiral terminals, each spiral's winding inductance beside
    its subcircuit and the spirals' mutual inductances (orla/spiral.py, at
    the layout's places), as the schematic holds them.  core_ports: the
    core's ports as the top names them; leads: the supply and ground leads
    at the core's lead-end ports (LEAD_NODES, the view with wiring
    inductance) instead of the block's pins."""
    from lna.netlist import SPIRAL_NAMES, coupling_lines, spiral_of
    from orla.spiral import winding_lines
    pins = SPIRAL_PINS_LEADS if leads else SPIRAL_PINS
    if leads and not set(LEAD_NODES) <= set(core_ports):
        raise signoff.SignoffError(f"the core has no lead-end ports {LEAD_NODES}")
    out = [".subckt lna RFIN RFOUT VDD VSS IBIAS", f"Xcore {' '.join(core_ports)} lna_core"]
    for key in ("lg", "ls", "ld"):
        la, lb, sub = pins[key]
        name = SPIRAL_NAMES[key]
        out += [f"X{name} {la} {lb} {sub} {name}_w ind_{key}",
                winding_lines(name, la, spiral_of(sz["spirals"][key]))]
    return "\n".join(out + coupling_lines(sz) + [".ends lna", ""])


def attach_leads(text: str, ports: list[str], parsed: tuple, leads: dict) -> tuple[str, list[str], dict]:
    """The extracted nodes at the ends of the spirals' supply and ground
    leads (leads: layout info "lead_ends", {"ls_LB": {"net", "layer",
    "xy"}}) made ports of lna_core: the node of the lead's net on the
    lead's layer nearest the lead's end (the via the core layout puts
    there), within LEAD_TOL_UM.  parsed: kpex's report as
    orla/wiring.py read_report gives it.  Returns the text, the core's
    ports as the top names them (the leads as LEAD_NODES) and {lead:
    (node, distance um)}."""
    nodes, elems = parsed
    name_of = wiring.netlist_names(text, elems)
    found, names = {}, []
    for lead in ("ls_LB", "ld_LA"):
        if lead not in leads:
            raise signoff.SignoffError(f"the core layout does not place the lead end {lead}")
        d = leads[lead]
        best = min(((float(np.hypot(*(np.array(wiring.centre(v["box"])) - d["xy"]))), k)
                    for k, v in nodes.items() if k[0] == d["net"] and v["layer"] == d["layer"]), default=None)
        if best is None or best[0] > LEAD_TOL_UM:
            raise signoff.SignoffError(f"no extracted node of {d['net']} on {d['layer']} within {LEAD_TOL_UM} um "
                                       f"of the lead end {lead} at {d['xy']}")
        node = name_of(*best[1])
        if node in ports:
            raise signoff.SignoffError(f"the lead end {lead} is the extracted node of the pin {node} itself: no "
                                       "wiring between them to model (the layout must keep the pin apart)")
        found[lead] = (node, round(best[0], 3))
        names.append(node)
    head = re.search(r"^\.SUBCKT lna_core (.*)$", text, re.M | re.I)
    if not head:
        raise signoff.SignoffError("extracted netlist has no .SUBCKT lna_core")
    text = text[:head.end()] + " " + " ".join(names) + text[head.end():]
    return text, list(ports) + [f"lead_{k}" for k in ("ls_LB", "ld_LA")], found


def report_file(kpex_netlist: Path) -> Path:
    """kpex's extraction report in the run's folder (the folder of its netlist)."""
    got = sorted(Path(kpex_netlist).parent.rglob("*_pex_report.rdb*"))
    if len(got) != 1:
        raise signoff.SignoffError(f"{len(got)} kpex reports (*_pex_report.rdb*) beside {kpex_netlist}")
    return got[0]


def _finite(x) -> bool:
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)


def _cap_value(text: str) -> float:
    """A capacitor's value as kpex writes it (SI number or an f/a/p suffix), in F."""
    return float(text.replace("f", "e-15").replace("a", "e-18").replace("p", "e-12"))


def net_caps(text: str) -> dict:
    """Extracted capacitance summed per pair of nets (fF), largest first.  A
    capacitor line without two nodes and a value, or whose value is not a
    finite number, is a SignoffError naming the line (never left out)."""
    tot = {}
    for line in re.findall(r"^C.*$", text, re.M):
        m = re.match(r"^C\S+ (\S+) (\S+) (\S+)", line)
        try:
            v = _cap_value(m.group(3)) if m else float("nan")
        except ValueError:
            v = float("nan")
        if not math.isfinite(v):
            raise signoff.SignoffError(f"extracted capacitor line not read (no finite value): {line.strip()!r}")
        a, b = sorted(n.split(".")[0] for n in m.group(1, 2))
        tot[f"{a}-{b}"] = tot.get(f"{a}-{b}", 0.0) + v * 1e15
    return dict(sorted(tot.items(), key=lambda kv: -kv[1]))


# nets of the schematic whose wiring capacitance the schematic view carries
# as an estimate (lna/layout_parasitics.json); the capacitors that are devices
# (C_in, C_out, C_b, C_dec as whiteboxed MIM plates) and pairs of supply/bias
# nets are left out.
SIGNAL_NETS = ("RFIN", "nlg", "g1", "ns", "nc", "nd", "RFOUT")
DEVICE_PAIRS = {("RFIN", "nlg"), ("RFOUT", "nd")}
ESTIMATE_MIN_FF = 0.5
ESTIMATE_FILE = Path(__file__).parent / "layout_parasitics.json"


def estimate(text: str) -> dict:
    """Lumped estimate of the layout's wiring capacitance between schematic
    nets (fF): substrate (VSUBS) counts as VSS; pairs below 0.5 fF dropped."""
    tot = {}
    for k, v in net_caps(text).items():
        a, b = ("VSS" if n in ("VSUBS", "VSS") else n for n in k.split("-"))
        if a == b or not ({a, b} & set(SIGNAL_NETS)) or tuple(sorted((a, b))) in DEVICE_PAIRS:
            continue
        known = SIGNAL_NETS + ("VSS", "VDD", "IBIAS")
        if not all(n in known for n in (a, b)):
            raise signoff.SignoffError(f"extracted net {a if a not in known else b} "
                                       "has no schematic name: label it in lna/layout.py")
        key = "-".join(sorted((a, b)))
        tot[key] = tot.get(key, 0.0) + v
    return {k: round(v, 2) for k, v in sorted(tot.items()) if v >= ESTIMATE_MIN_FF}


def compare_estimate(extracted: dict, committed: dict) -> list[str]:
    """Pairs where the committed estimate (used by the schematic view and the
    sizing trims) and this extraction disagree beyond the lna_layout_estimate
    gate (orla/gates.yaml: 15 % or 1 fF, whichever is larger).  A pair in
    one and not the other, a value that is not a finite number, or an empty
    side is a mismatch naming the pair (never compared as 0)."""
    from orla.spec import gate
    g, bad = gate("lna_layout_estimate"), []
    for side, d in (("this extraction", extracted), ("the committed estimate", committed)):
        if not d:
            bad.append(f"no net pair in {side}")
    for k in sorted(set(extracted or {}) | set(committed or {})):
        if k not in (extracted or {}):
            bad.append(f"{k}: in the committed estimate ({committed[k]!r} fF), not in this extraction")
            continue
        if k not in (committed or {}):
            bad.append(f"{k}: in this extraction ({extracted[k]!r} fF), not in the committed estimate")
            continue
        a, b = extracted[k], committed[k]
        if not (_finite(a) and _finite(b)):
            bad.append(f"{k}: extracted {a!r} fF, estimate {b!r} fF: not a number")
        elif not g.passes(a, b):
            bad.append(f"{k}: extracted {a:.2f} fF, estimate {b:.2f} fF ({g.text()})")
    return bad


# the sign-off extracts two views at once (--compare-rc): one layout build
# (KLayout PCells) at a time
_BUILD = threading.Lock()


def core_files(sz: dict, lvs_netlist: Path, out: Path) -> tuple[Path, Path]:
    """The extraction's inputs in out: the core layout (spirals left out,
    their terminals labelled) and its CDL."""
    out.mkdir(parents=True, exist_ok=True)
    with _BUILD:
        b, info = layout.build(sz, spirals=False)
        gds = out / "lna_core.gds"
        b.ly.write(str(gds))
    (out / "lna_core_leads.json").write_text(json.dumps(info["lead_ends"], indent=1))
    return gds, core_cdl(lvs_netlist, out / "lna_core.cdl")


def extract(sz: dict, lvs_netlist: Path, out: Path, kpex: Path, mode: str | None = None,
            runner: str | None = None, core: tuple[Path, Path] | None = None) -> dict:
    """Core layout -> kpex -> post-layout netlist file (subckt `lna`).
    The benches' view ("netlist", lna_postlayout.spice) is the extracted
    one reduced by TICER (orla/reduce.py, the conditions file's
    extraction.reduction); "netlist_full" (lna_postlayout_full.spice) is
    the same view unreduced, "reduction" the reduction's statistics.  Every
    view file written here is what the extraction (and TICER, and the
    wiring model) wrote, with one change: the core's resistors through the
    kit's metal model (orla/metals.py view).
    mode "merged": kpex R and CC side by side (two threads, each run holds
    one machine slot), joined by orla/pex.py merge_r_c; "RC": kpex's full RC
    mode.  Default: the CI job's mode (orla/conditions.yaml
    extraction.lna_mode).  runner: how kpex is started (default: the
    conditions file's, orla/signoff.py run_pex).  Returns the view's
    figures, its "mode", its "runner", the seconds of each kpex run
    ("kpex_s", by kpex --mode) and kpex's own netlist files ("raw", by
    kpex --mode).  core: the (GDS, CDL) of core_files, when already written
    (default: written under out)."""
    mode = mode or conditions.pex_modes("lna", "ci")[0]
    if mode not in pex.VIEW_RUNS:
        raise SetupError(f"extraction mode {mode!r}: one of {', '.join(pex.VIEW_RUNS)}")
    out.mkdir(parents=True, exist_ok=True)
    gds, cdl = core or core_files(sz, lvs_netlist, out)
    runner = runner or conditions.pex_runner()
    view = pex.extract_view(gds, cdl, "lna", out, kpex, mode, runner)
    text, ports = sanitize(view["text"])
    text, n_fix = as_drawn_fingers(text, sz)
    whole = text + "\n" + wrapper(sz, ports)
    full = out / "lna_postlayout_full.spice"
    full.write_text(metals.view(whole, "lna_core"))
    red = conditions.pex_reduction()
    reduced, stats = reduce.ticer(whole, "lna_core", red["tau_s"], red["max_degree"])
    net = out / "lna_postlayout.spice"
    net.write_text(metals.view(reduced, "lna_core"))
    # the view with wiring inductance: the supply, ground and RF nets' wires
    # (orla/wiring.py), the spirals' supply and ground leads attached where
    # they end in the extracted wiring; reduced the same way
    report = report_file(view["files"]["R" if mode == "merged" else "RC"])
    t0 = time.time()
    parsed = wiring.read_report(report)
    text_wl, wrec = wiring.model(text, report, gds, "lna", WIRING_NETS, parsed=parsed)
    leads = json.loads((Path(gds).parent / "lna_core_leads.json").read_text())
    text_wl, ports_wl, found = attach_leads(text_wl, ports, parsed, leads)
    wrec.update(seconds=round(time.time() - t0, 2), leads=found)
    (out / "wiring_model.json").write_text(json.dumps(wrec, indent=1))
    whole_wl = text_wl + "\n" + wrapper(sz, ports_wl, leads=True)
    full_wl = out / "lna_postlayout_wl_full.spice"
    full_wl.write_text(metals.view(whole_wl, "lna_core"))
    reduced_wl, stats_wl = reduce.ticer(whole_wl, "lna_core", red["tau_s"], red["max_degree"])
    net_wl = out / "lna_postlayout_wl.spice"
    net_wl.write_text(metals.view(reduced_wl, "lna_core"))
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    caps = {k: round(v, 2) for k, v in list(net_caps(text).items())[:12]}
    est = estimate(text)
    (out / "layout_parasitics.json").write_text(json.dumps({"caps_ff": est}, indent=1))
    return {"mode": mode, "runner": runner, "kpex_s": view["seconds"], "raw": view["files"],
            "estimate_ff": est, "fingers": n_fix, "netlist": net, "netlist_full": full, "reduction": stats,
            "netlist_wl": net_wl, "netlist_wl_full": full_wl, "reduction_wl": stats_wl,
            "wiring": {**{k: wrec[k] for k in ("total_l_ph", "left_out", "leads", "seconds")},
                       "routes": len(wrec["elements"]), "couplings": len(wrec["couplings"]),
                       "file": str(out / "wiring_model.json")},
            "m1_finger": f"xdut.xcore.{finger_of(text, 'g1')}",
            "m2_finger": f"xdut.xcore.{finger_of(text, 'VDD')}", "n_r": n_r, "n_c": n_c, "net_caps_ff": caps}


def _sweep_db(res: dict, sweep: str, key: str, what: str) -> np.ndarray:
    """|S| in dB (or NF as it is, key "nf") per point of a result's "band"
    or "wide" sweep; a missing sweep or figure, a point count other than the
    sweep's, or a value that is not a finite number is a SignoffError naming
    `what`, the figure and the frequency."""
    sw = res.get(sweep) if isinstance(res, dict) else None
    if not isinstance(sw, dict) or not sw.get("f_ghz"):
        raise signoff.SignoffError(f"{what}: no {sweep} sweep (no frequency point)")
    src = "nf_db" if key == "nf" else key
    if src not in sw:
        raise signoff.SignoffError(f"{what}: {key} missing from the {sweep} sweep")
    try:
        z = np.asarray(sw[src], float)
        if key == "nf":
            x = z
        else:
            if z.ndim != 2 or z.shape[1:] != (2,):
                raise ValueError(f"shape {z.shape}")
            with np.errstate(divide="ignore", invalid="ignore"):
                x = 20 * np.log10(np.hypot(z[:, 0], z[:, 1]))
    except (TypeError, ValueError) as e:
        raise signoff.SignoffError(f"{what}: {key} of the {sweep} sweep not read ({e})") from e
    f = sw["f_ghz"]
    if x.ndim != 1 or len(x) != len(f):
        raise signoff.SignoffError(f"{what}: {key} has {x.size} points, the {sweep} sweep {len(f)}")
    bad = [fi for fi, xi in zip(f, x) if not np.isfinite(xi)]
    if bad:
        raise signoff.SignoffError(f"{what}: {key} not a number at {', '.join(f'{fi:g}' for fi in bad[:4])} GHz")
    return x


def _worst_difference(f_ghz, a: np.ndarray, b: np.ndarray, what: str) -> float:
    """The greatest |a - b| over a sweep's points (orla/spec.py greatest)."""
    from orla.spec import greatest
    return greatest({f: abs(float(x) - float(y)) for f, x, y in zip(f_ghz, a, b)}, what)


def _same_frequencies(a: dict, b: dict, sweep: str, what: str) -> list:
    """The frequencies (GHz) of two results' `sweep`, which must be the same
    points; a result without the sweep or a frequency that is not a number
    is a SignoffError naming `what`."""
    fa, fb = (r.get(sweep, {}).get("f_ghz") if isinstance(r, dict) and isinstance(r.get(sweep), dict) else None
              for r in (a, b))
    if not fa or not fb:
        raise signoff.SignoffError(f"{what}: a view without its {sweep} sweep (no frequency point)")
    if list(fa) != list(fb) or not all(_finite(x) for x in fa):
        raise signoff.SignoffError(f"{what}: the two views' {sweep} sweeps are at different frequencies")
    return list(fa)


def wide_difference_db(a: dict, b: dict) -> dict:
    """Worst |difference| in dB of |S11|, |S21|, |S12|, |S22| over two
    results' wide sweeps (benches.run_condition "wide"), which must be at the
    same frequencies: {"s11": dB, ..., "f_max_ghz": top of the sweep}.  A
    sweep or parameter missing in either, or a point that is not a number,
    is a SignoffError naming it."""
    f = _same_frequencies(a, b, "wide", "wide sweep")
    out = {}
    for k in ("s11", "s21", "s12", "s22"):
        what = f"wide sweep {k}"
        out[k] = _worst_difference(f, _sweep_db(a, "wide", k, f"{what}, first view"),
                                   _sweep_db(b, "wide", k, f"{what}, second view"), what)
    from orla.spec import greatest
    out["f_max_ghz"] = greatest(f, "wide sweep frequencies")
    return out


# ---------------------------------------------------------------- merged vs full RC
# Figures of one condition's bench result (lna.benches.run_condition) compared
# between the merged view and kpex's full RC view, and the gate of each
# (orla/gates.yaml).  S-parameters and NF: the worst |difference| over the
# band's points (not of the worst-in-band figures, which may sit at different
# frequencies); the rest: the figure of each view.
PEX_COMPARE = (("s11", "pex_merged_reflection_db"), ("s21", "pex_merged_transmission_db"),
               ("s12", "pex_merged_transmission_db"), ("s22", "pex_merged_reflection_db"),
               ("nf", "pex_merged_nf_db"), ("supply_current", "pex_merged_current"),
               ("vds_margin", "pex_merged_vds_margin_v"), ("rollett_k_min", "pex_merged_stability"),
               ("stability_mu", "pex_merged_stability"))
BAND_FIGURE = {"s11": "s11", "s21": "gain", "s12": "s12", "s22": "s22", "nf": "nf"}   # in_band's name


def _band_db(res: dict, key: str, what: str = "band") -> np.ndarray:
    """A band figure per band point in dB (|S| of s11..s22, NF as it is);
    broken input is a SignoffError naming `what` (_sweep_db)."""
    return _sweep_db(res, "band", key, what)


def figure_of(res: dict, key: str, what: str) -> float:
    """A bench result's figure; missing or not a finite number: a SignoffError naming `what` and the figure."""
    figs = res.get("figures") if isinstance(res, dict) else None
    if not isinstance(figs, dict) or key not in figs:
        raise signoff.SignoffError(f"{what}: {key} missing")
    if not _finite(figs[key]):
        raise signoff.SignoffError(f"{what}: {key} is not a number ({figs[key]!r})")
    return float(figs[key])


def compare_views(merged: dict, rc: dict, names=("merged", "rc")) -> dict:
    """One condition's figures on the merged view against the full-RC view
    (or any faster view against its reference: `names` are the two keys of
    each row, e.g. ("reduced", "full")):
    {"rows": [{figure, merged, rc, diff, unit, gate, rule, pass}], "pass"}.
    merged/rc: worst-in-band figures (S-parameters, NF) or the figure;
    diff: worst |difference| over the band points (dB) for S-parameters and
    NF (a max gate); for the others (match gates, RC the reference) the
    relative difference (merged - RC) / RC where the gate is relative only,
    else merged - RC.  Broken input is a SignoffError naming the view, the
    condition and the figure: results of two conditions, a band at other
    frequencies or without a point, a figure or band point missing in one
    view or not a finite number (never left out of the worst)."""
    from orla.spec import gate
    ca, cb = (r.get("name") if isinstance(r, dict) else None for r in (merged, rc))
    if ca is not None and cb is not None and ca != cb:
        raise signoff.SignoffError(f"{names[0]} vs {names[1]}: results of two conditions ({ca}, {cb})")
    where = f"{names[0]} vs {names[1]}" + (f" at {ca or cb}" if (ca or cb) else "")
    va, vb = (f"{where}, the {n} view" for n in names)
    f = _same_frequencies(merged, rc, "band", where)
    rows = []
    for fig, gname in PEX_COMPARE:
        g = gate(gname)
        if fig in BAND_FIGURE:
            a, b = figure_of(merged, BAND_FIGURE[fig], va), figure_of(rc, BAND_FIGURE[fig], vb)
            diff = _worst_difference(f, _band_db(merged, fig, va), _band_db(rc, fig, vb),
                                     f"{where}: {fig} |difference| over the band")
            ok = g.passes(diff)
        else:
            a, b = figure_of(merged, fig, va), figure_of(rc, fig, vb)    # a match gate: merged held against RC
            diff = (a - b) / b if not g.limit["abs"] and b != 0 else a - b
            ok = g.passes(a, b)
        rows.append({"figure": fig, names[0]: a, names[1]: b, "diff": diff, "unit": g.unit, "gate": gname,
                     "rule": g.text(), "pass": bool(ok)})
    return {"rows": rows, "pass": all(r["pass"] for r in rows)}
