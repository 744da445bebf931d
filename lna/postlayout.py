"""Post-layout view of the LNA.

kpex (2.5D, RC) extracts the block without its spirals (lna.layout with
spirals=False, whose spiral terminals carry the labels nlg, g1, ns, nd).  kpex
"whiteboxes" the MIM capacitors: it removes the device but extracts the plate
capacitance as wiring capacitance (measured: C_in 2003.7 fF for 2000 fF drawn,
C_out 268.7 fF for 267.5 fF), so the MIM capacitors are NOT attached again.
Stated approximation: the post-layout MIM values do not follow the kit's
capacitor corners.  The post-layout netlist is the extracted core (wiring R
and C, MIM plates, transistors per finger with their extracted poly gate
resistance, rppd resistors) + the spirals' lumped models at the spiral
terminals (the end of their leads on the IND marker edge)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from orla import signoff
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
    """kpex names: `X$12`, nodes like `\\$22.P1.nSD`.  Rename to plain
    ngspice-safe tokens; the core subcircuit becomes lna_core.  Returns the
    text and the core's port order."""
    text = text.replace("\\$", "n_").replace("$", "_")
    m = re.search(r"^\.SUBCKT lna (.*)$", text, re.M | re.I)
    if not m:
        raise signoff.SignoffError("extracted netlist has no .SUBCKT lna")
    ports = m.group(1).split()
    text = re.sub(r"^\.SUBCKT lna ", ".SUBCKT lna_core ", text, flags=re.M | re.I)
    text = re.sub(r"^\.ENDS lna\b", ".ENDS lna_core", text, flags=re.M | re.I)
    return text, ports


def finger_of(text: str, gate_prefix: str) -> str:
    """Instance name of one transistor finger whose gate node starts with gate_prefix."""
    for m in re.finditer(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos", text, re.M):
        if m.group(3).startswith(gate_prefix + "."):
            return m.group(1).lower()
    raise signoff.SignoffError(f"no transistor finger with gate {gate_prefix} in the extracted netlist")


def wrapper(sz: dict, core_ports: list[str]) -> str:
    return (".subckt lna RFIN RFOUT VDD VSS IBIAS\n"
            f"Xcore {' '.join(core_ports)} lna_core\n"
            "XLg nlg g1 VSS ind_lg\nXLs ns VSS VSS ind_ls\nXLd VDD nd VSS ind_ld\n.ends lna\n")


def net_caps(text: str) -> dict:
    """Extracted capacitance summed per pair of nets (fF), largest first."""
    tot = {}
    for m in re.finditer(r"^C\S+ (\S+) (\S+) (\S+)", text, re.M):
        a, b = sorted(n.split(".")[0] for n in m.group(1, 2))
        v = float(m.group(3).replace("f", "e-15").replace("a", "e-18").replace("p", "e-12"))
        tot[f"{a}-{b}"] = tot.get(f"{a}-{b}", 0.0) + v * 1e15
    return dict(sorted(tot.items(), key=lambda kv: -kv[1]))


def extract(sz: dict, lvs_netlist: Path, out: Path, kpex: Path) -> dict:
    """Core layout -> kpex RC -> post-layout netlist file (subckt `lna`)."""
    out.mkdir(parents=True, exist_ok=True)
    b, _ = layout.build(sz, spirals=False)
    gds = out / "lna_core.gds"
    b.ly.write(str(gds))
    cdl = core_cdl(lvs_netlist, out / "lna_core.cdl")
    raw = signoff.run_pex(gds, cdl, "lna", out / "kpex", kpex)
    text, ports = sanitize(raw.read_text())
    net = out / "lna_postlayout.spice"
    net.write_text(text + "\n" + wrapper(sz, ports))
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    caps = {k: round(v, 2) for k, v in list(net_caps(text).items())[:12]}
    return {"netlist": net, "m1_finger": f"xdut.xcore.{finger_of(text, 'g1')}",
            "m2_finger": f"xdut.xcore.{finger_of(text, 'VDD')}", "n_r": n_r, "n_c": n_c, "net_caps_ff": caps}
