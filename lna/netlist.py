"""Test harness around the LNA's xschem netlist (lna/schematic.py).

Subcircuit `lna` pins RFIN RFOUT VDD VSS IBIAS.  Every element is a kit device
(sg13_lv_nmos, cap_cmim, rppd) or the lumped model of a kit inductor2 spiral;
M1/M2 carry their geometric gate resistance (lna/device.py)."""
from __future__ import annotations

import json

from orla.spiral import Spiral, coupling


SPIRAL_NAMES = {"lg": "Lg", "ls": "Ls", "ld": "Ld"}        # instance names in the schematic and views


def spiral_of(d: dict) -> Spiral:
    return Spiral(d["w_um"], d["s_um"], d["d_um"], d["nr_r"], d.get("r_scale", 1.0))


_COUPLING: dict = {}


def coupling_of(sz: dict) -> dict:
    """Mutual inductance and coupling coefficient of every pair of the
    block's spirals at the places the layout generator draws them
    (lna/layout.spiral_places; orla/spiral.coupling), cached per geometry:
    {(key_a, key_b): {"m_h", "k"}}."""
    from lna.layout import spiral_places
    key = (json.dumps(sz["spirals"], sort_keys=True), json.dumps(sz["m1"], sort_keys=True))
    if key not in _COUPLING:
        sps = {k: spiral_of(v) for k, v in sz["spirals"].items()}
        _COUPLING[key] = coupling(sps, spiral_places(sz))
    return _COUPLING[key]


def coupling_lines(sz: dict) -> list[str]:
    """The K elements between the spirals' winding inductances (L<name>)."""
    return [f"K{SPIRAL_NAMES[a]}{SPIRAL_NAMES[b]} L{SPIRAL_NAMES[a]} L{SPIRAL_NAMES[b]} {c['k']:.6g}"
            for (a, b), c in sorted(coupling_of(sz).items())]


# ngspice's KLU solver, for an extracted view's AC and transient decks (the
# chip environment's admittances, the two-tone): on the tens of thousands of
# elements of an extracted netlist it factors each frequency point and time
# step about 3x faster than the default sparse solver, with the same results
# to the solver's tolerance (the environment's admittances of the extracted
# LNA with wiring inductance at tt within 5e-8, its op within 3 nV).  Never
# in a deck with a noise analysis: ngspice's noise under KLU is wrong (sp
# with noise on the extracted LNA at tt: NF 1.36 dB against 2.01 dB, the
# S-parameters the same); orla/conformance.py fails such a deck.
KLU_OPTION = ".options klu\n"

# M1's gate node in the harness (the block's g1 inside XDUT): an extracted
# view's op starts there at the design's V_GS (harness)
NODESET_NODE = "xdut.g1"


def harness(sz: dict, workdir, corner: str = "tt", vdd: float | None = None, temp_c: float | None = None,
            ports: bool = True, sch=None, mc: bool = False, netlist=None, parasitics: bool = True,
            env: dict | None = None, supply_ac: bool = False) -> str:
    """Test harness (ideal sources belong here only): supply, reference
    current, 50-ohm ports, around the xschem netlist of the block.  The
    schematic is written from `sz` unless `sch` (a schematic file, e.g. a
    copy with a planted fault) is given.  The schematic view carries the
    layout's wiring capacitance as an estimate (parasitics=True): capacitors
    between its nets, values from lna/layout_parasitics.json (written by the
    extraction, checked against every new extraction by the sign-off).
    env: a point of the chip environment (orla/conditions.py
    environment_point): the supply through its bondwire (L, R) onto the
    pad (C to the block's VSS), the block's VSS through the common ground
    inductance to the ground the ports and sources are referred to (node
    0), the bias pad's capacitance; None: ideal supply and ground.
    supply_ac: the supply source carries an AC magnitude (0; an analysis
    alters it) for AC analyses that excite VDD.  An extracted view's op
    starts with M1's gate node at the design's V_GS (NODESET_NODE): the
    gate reaches its bias only through R_bias, an rppd (r3_cmc model) whose
    pinched-off state at volts far outside the rails is a second solution
    of the DC equations, one Newton's method can fall into on a large
    unreduced netlist; the op found is checked for being physical as
    always (lna/bench.py op_check)."""
    from pathlib import Path
    from orla import conditions, ngspice
    from lna import schematic
    xs = Path(workdir).resolve() / "xs"
    xs.mkdir(parents=True, exist_ok=True)
    if netlist is not None:                   # e.g. the post-layout (extracted) view
        sim = Path(netlist).resolve()
    else:
        if sch is None:
            sch = schematic.write(sz, xs / "lna.sch")
        sim = schematic.netlist(sch, xs / "lna_sim.spice")
        if parasitics:
            sim = with_estimate(sim, xs / "lna_sim_est.spice")
    (xs / "lna_models.spice").write_text(schematic.models_spice(sz))
    vdd = sz["vdd_v"] if vdd is None else vdd
    temp_c = conditions.temp_or_nominal(temp_c)
    p = [f"* LNA bench, corner {corner}{' mismatch' if mc else ''}, VDD={vdd}, T={temp_c}C\n",
         ngspice.models(corner, mismatch=mc, temp_c=temp_c),
         f".include {xs / 'lna_models.spice'}\n.include {sim}\n",
         "XDUT rfin rfout vdd 0 ibias lna\n" if env is None else "XDUT rfin rfout vdd vss_chip ibias lna\n",
         f"VDD {'vdd' if env is None else 'vdd_src'} 0 dc {vdd}{' ac 0' if supply_ac else ''}\n",
         f"VREF vref 0 dc {vdd}\n",
         f"IREF vref ibias dc {sz['ibias_ua']}u\n"]
    if netlist is not None:
        p.append(f".nodeset v({NODESET_NODE})={sz['m1']['vgs_v']:.4f}\n")
    if env is not None:
        p += environment_lines(env)
    if ports:
        p += ["V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\n",
              "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"]
    return "".join(p)


def with_estimate(sim, out):
    """Copy of the schematic netlist with the layout capacitance estimate
    (test-harness capacitors, named Cest_*) inside subckt lna."""
    import json
    from pathlib import Path
    from lna.postlayout import ESTIMATE_FILE
    caps = json.loads(ESTIMATE_FILE.read_text())["caps_ff"]
    lines, inside = [], False
    for l in Path(sim).read_text().splitlines():
        if l.lower().startswith(".subckt lna "):
            inside = True
        elif inside and l.lower().startswith(".ends"):
            lines += [f"Cest_{k.replace('-', '_')} {k.split('-')[0]} {k.split('-')[1]} {v}f"
                      for k, v in caps.items()]
            inside = False
        lines.append(l)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def environment_lines(env: dict) -> list[str]:
    """The environment's harness models (see harness): bondwire R and L from
    the supply source (vdd_src) to the pad (vdd), pad capacitances to the
    block's VSS (vss_chip), the common ground inductance from vss_chip to
    node 0.  A zero inductance is a short (0-volt source)."""
    out = [f"RBW vdd_src vdd_bw {max(env['r_supply_ohm'], 1e-6):.6g}\n",
           f"LBW vdd_bw vdd {env['supply_nh']:.6g}n\n" if env["supply_nh"] > 0 else "VBW vdd_bw vdd dc 0\n",
           f"CPADV vdd vss_chip {env['pad_ff']:.6g}f\n",
           bias_pad_line(env["bias_pad_ff"], "vss_chip"),
           f"LGND vss_chip 0 {env['ground_nh']:.6g}n\n" if env["ground_nh"] > 0 else "VGND vss_chip 0 dc 0\n"]
    return out


def bias_pad_line(pad_ff: float, vss: str) -> str:
    """The IBIAS pad's capacitance to the block's VSS (node `vss`): a harness model."""
    return f"CPADI ibias {vss} {pad_ff:.6g}f\n"
