"""Post-layout view of the whole receive input, extracted in two parts.

  * the LNA: its own sign-off's extraction (lna/postlayout.py: kpex 2.5D of
    the core in the mode orla/conditions.yaml names, spirals as lumped
    models).  The LNA is pasted into rx_in
    unchanged; `same_lna_layout` checks that the extracted LNA core is the
    layout this block holds (XOR of every layer is empty).
  * everything else (`rx_rest`: attenuator, register, the RF strip from the
    LNA's edge, the VSS trunk, the control lines, the pins): kpex 2.5D with
    the register's standard cells flattened (kpex does not connect a cell
    instance's pins to the extracted wiring above it).

Stated approximations: the coupling between the two parts is not extracted
(the attenuator sits 10 um from the LNA's edge, the nearest LNA conductor is
its RFOUT lead, which the RF strip continues); kpex's RC mode spends its time
distributing capacitance over the resistor network's nodes (Python, 16,000
resistors in the attenuator alone: 511 s), so the rest is extracted twice,
R only and C only, and merged with each net's capacitance lumped at one node
of its resistor network (`orla/pex.py merge_r_c`).
Each extracted switch finger is written as 1/ng of its drawn device, as in
the LNA (the kit model is not additive over one-finger devices)."""
from __future__ import annotations

import re
from pathlib import Path

from orla import conditions, metals, reduce, signoff
from orla.pex import extract_view, sanitize
from rx import layout, schematic

REST = layout.REST_CELL


def switches_as_drawn(text: str, att_sz: dict) -> tuple[str, int]:
    """Rewrite every extracted attenuator switch finger (w = W/ng of a drawn
    switch; fingers grouped by their gate net) as 1/ng of the drawn device.
    A group whose finger count and width match no drawn switch is an error.
    Returns the text and the number of fingers rewritten."""
    drawn = [sec[m] for sec in att_sz["sections"].values() for m in ("m_ser", "m_sh")]
    wf_set = {round(d["w_um"] / d["ng"], 4) for d in drawn}
    pat = re.compile(r"^(X\S+ \S+ (\S+) \S+ \S+) sg13_lv_nmos\s+w=(\S+)\s+l=(\S+)(.*)$")
    lines = text.splitlines()
    groups: dict = {}
    for i, l in enumerate(lines):
        m = pat.match(l)
        if m and round(float(m.group(3)) * 1e6, 4) in wf_set:
            groups.setdefault(m.group(2).split(".")[0], []).append(i)
    drop, n = set(), 0
    for gate, idx in groups.items():
        m0 = pat.match(lines[idx[0]])
        wf = round(float(m0.group(3)) * 1e6, 4)
        d = next((d for d in drawn if d["ng"] == len(idx) and round(d["w_um"] / d["ng"], 4) == wf), None)
        if d is None:
            raise signoff.SignoffError(f"{len(idx)} switch fingers of w={wf} um on gate {gate}: no drawn switch")
        for i in idx:
            m = pat.match(lines[i])
            lines[i] = f"{m.group(1)} sg13_lv_nmos w={d['w_um']}u l={d['l_um']}u ng={d['ng']} m={1 / d['ng']:.9g}"
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                drop.add(j)
                j += 1
            n += 1
    return "\n".join(l for k, l in enumerate(lines) if k not in drop) + "\n", n


def without_register(text: str) -> tuple[str, int]:
    """The R + C view for the S-parameter benches: the register's transistors
    (every MOS that is not a rewritten switch finger) taken out; the bench
    holds the register's four outputs at the levels the write bench measured
    (rx/bench.py says why).  Its wiring stays.  Returns text and count."""
    out, n = [], 0
    for l in text.splitlines():
        if re.match(r"^X\S+ .* sg13_lv_[np]mos\b", l) and " ng=" not in l:
            n += 1
            continue
        out.append(l)
    return "\n".join(out) + "\n", n


def same_lna_layout(lna_core_gds: Path, lna_sz: dict) -> bool:
    """The LNA core that was extracted (lna sign-off) equals the LNA this
    block is built from: empty XOR on every layer, hierarchy flattened.
    The file is compared as it stores it (its PCell cells are the file's
    geometry, never the PCell library's rebuild of them); a file that
    cannot be read is a SignoffError naming it, one without the cell lna
    is not the same layout."""
    from lna import layout as lna_layout
    from lna.layout_checks import read_cell
    b, _ = lna_layout.build(lna_sz, spirals=False)
    db = b.db
    ref, rtop = read_cell(lna_core_gds, "lna", required=False)
    if rtop is None:
        return False
    for li in b.ly.layer_indexes():
        info = b.ly.get_info(li)
        lj = ref.find_layer(info)
        a = db.Region(b.top.begin_shapes_rec(li))
        c = db.Region(rtop.begin_shapes_rec(lj)) if lj is not None else db.Region()
        if not (a ^ c).is_empty():
            return False
    for lj in ref.layer_indexes():
        if b.ly.find_layer(ref.get_info(lj)) is None and not db.Region(rtop.begin_shapes_rec(lj)).is_empty():
            return False
    return True


def rest_files(lna_sz: dict, att_sz: dict, rx_lvs: Path, out: Path) -> tuple[Path, Path]:
    """The rest's extraction inputs in out: its layout (rx_rest, cells
    flattened) and its CDL (from rx_in's LVS netlist)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = layout.write(lna_sz, att_sz, out / f"{REST}.gds", rest=True, flat_cells=True)
    return gds, schematic.rest_netlist(rx_lvs, out / f"{REST}.cdl")


def extract_rest(lna_sz: dict, att_sz: dict, rx_lvs: Path, out: Path, kpex: Path,
                 files: tuple[Path, Path] | None = None) -> dict:
    """rx_rest layout (cells flattened) -> kpex 2.5D in the conditions
    file's extraction.rest_mode (merged: R and C runs) -> post-layout
    netlist, reduced by extraction.rest_reduction (orla/reduce.py; its
    first line states it); every file written with its resistors through
    the kit's metal model (orla/metals.py view), the only change to what the
    extraction and the reduction wrote.  files: rest_files' (GDS, CDL),
    when already written (default: written under out).  Returns the netlists and the
    extraction's figures, "raw" (kpex's netlist per run), "kpex_s" and
    "runner"."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds, cdl = files or rest_files(lna_sz, att_sz, rx_lvs, out)
    runner = conditions.pex_runner()
    view = extract_view(gds, cdl, REST, out, kpex, conditions.load()["extraction"]["rest_mode"], runner)
    text, ports = view["text"], view["ports"]
    text, n_fix = switches_as_drawn(text, att_sz)
    missing = [p for p in schematic.REST_PORTS if p not in ports]
    if missing:
        raise signoff.SignoffError(f"extracted {REST} lacks ports {missing} (ports {ports})")
    text, n_reg = without_register(text)
    full = out / f"{REST}_postlayout_full.spice"
    full.write_text(metals.view(text, REST))
    n_r, n_c = len(re.findall(r"^R", text, re.M)), len(re.findall(r"^C", text, re.M))
    # the merged view's resistor networks carry their capacitance at the nets'
    # labels only: the nodes without capacitance are eliminated exactly
    # (orla/reduce.py with the file's tau = 0), which the benches' KLU solves
    # faster
    red = conditions.rest_reduction()
    text, stats = reduce.ticer(text, REST, red["tau_s"], red["max_degree"])
    net = out / f"{REST}_postlayout.spice"
    net.write_text(metals.view(text, REST))
    # the C-only view alone: the register's serial-write transient runs on it
    text_c, ports_c = sanitize(view["raw"]["CC"], REST)
    text_c, _ = switches_as_drawn(text_c, att_sz)
    net_c = out / f"{REST}_c.spice"
    net_c.write_text(metals.view(text_c, REST))
    return {"netlist": net, "netlist_full": full, "reduction": stats, "ports": ports, "netlist_c": net_c,
            "ports_c": ports_c, "fingers": n_fix,
            "register_mos_removed": n_reg,
            "n_c": n_c, "n_r": n_r,
            "n_mos": len(re.findall(r"^X\S+ .* sg13_lv_[np]mos", text_c, re.M)),
            "gds": gds, "cdl": cdl, "runner": runner, "raw": view["files"], "kpex_s": view["seconds"]}
