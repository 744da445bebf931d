"""The LNA's simulation netlist, generated from the sizes (build/lna/sizes.json).

Subcircuit `lna` pins RFIN RFOUT VDD VSS IBIAS.  Every element is a kit device
(sg13_lv_nmos, cap_cmim, rppd) or the lumped model of a kit inductor2 spiral;
M1/M2 carry their geometric gate resistance (lna/device.py)."""
from __future__ import annotations

from orla.spiral import Spiral
from lna import device


def spiral_of(d: dict) -> Spiral:
    return Spiral(d["w_um"], d["s_um"], d["d_um"], d["nr_r"], d.get("r_scale", 1.0))


def cmim(name, a, b, c: dict) -> str:
    return f"X{name} {a} {b} cap_cmim w={c['w_um']}u l={c['l_um']}u\n"


def subckt(sz: dict) -> str:
    sp = {k: spiral_of(sz["spirals"][k]) for k in ("lg", "ls", "ld")}
    m1, m2, m3 = sz["m1"], sz["m2"], sz["m3"]
    rb = sz["rb"]
    out = [sp[k].subckt(f"ind_{k}") for k in ("lg", "ls", "ld")]
    out.append(".subckt lna RFIN RFOUT VDD VSS IBIAS\n")
    out.append(cmim("Cin", "RFIN", "nlg", sz["cin"]))
    out.append("XLg nlg g1 VSS ind_lg\n")
    out.append(device.instance("M1", "nc", "g1", "ns", "VSS", m1["w_um"], m1["ng"]))
    out.append("XLs ns VSS VSS ind_ls\n")
    out.append(device.instance("M2", "nd", "VDD", "nc", "VSS", m2["w_um"], m2["ng"]))
    out.append("XLd VDD nd VSS ind_ld\n")
    rd = sz["rd"]
    out.append(f"XRD VDD nd VSS rppd w={rd['w_um']}u l={rd['l_um']}u b=0\n")
    out.append(cmim("Cout", "nd", "RFOUT", sz["cout"]))
    # bias: M3 mirrors IBIAS into M1 through RB; Cb quiets M3's noise
    out.append(device.instance("M3", "IBIAS", "IBIAS", "VSS", "VSS", m3["w_um"], m3["ng"], rg=False))
    out.append(f"XRB IBIAS g1 VSS rppd w={rb['w_um']}u l={rb['l_um']}u b=0\n")
    out.append(cmim("Cb", "IBIAS", "VSS", sz["cb"]))
    out.append(cmim("Cdec", "VDD", "VSS", sz["cdec"]))
    out.append(".ends lna\n")
    return "".join(out)


def harness(sz: dict, corner: str = "tt", vdd: float | None = None, temp_c: float = 27.0,
            ports: bool = True) -> str:
    """Test harness (ideal sources belong here only): supply, reference
    current, 50-ohm ports."""
    from orla import ngspice
    vdd = sz["vdd_v"] if vdd is None else vdd
    p = [f"* LNA bench, corner {corner}, VDD={vdd}, T={temp_c}C\n", ngspice.models(corner),
         f".temp {temp_c}\n", subckt(sz),
         "XDUT rfin rfout vdd 0 ibias lna\n",
         f"VDD vdd 0 dc {vdd}\n",
         f"VREF vref 0 dc {vdd}\n",
         f"IREF vref ibias dc {sz['ibias_ua']}u\n"]
    if ports:
        p += ["V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\n",
              "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"]
    return "".join(p)
