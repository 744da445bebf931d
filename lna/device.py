"""M1 as the sizing code and the benches see it: the kit's sg13_lv_nmos with
rfmode=0 plus an explicit gate resistance computed from the layout geometry.

Why rfmode=0 + explicit R_g: with rfmode=1 the model adds ~41 ohm of gate
resistance per instance that does not scale with the finger count, so a
50-finger M1 would carry the gate resistance of a single finger.  The layout
contacts every finger's poly at one end; the distributed poly resistance of a
finger contacted at one end is R_sh*W_f/(3L) (the 1/3 of a distributed RC
line), plus one poly contact per finger; ng fingers in parallel."""
from __future__ import annotations

from orla import process

L_UM = 0.13            # channel length: minimum, highest f_T
WF_UM = 2.0            # finger width: keeps each finger's poly R small (see rg_ohm)


def fingers(w_um: float, wf_um: float = WF_UM) -> int:
    return max(1, round(w_um / wf_um))


def rg_ohm(w_um: float, ng: int | None = None, l_um: float = L_UM) -> float:
    ng = ng or fingers(w_um)
    wf = w_um / ng
    r_poly_finger = process.RSH_GATPOLY_SAL_OHM * wf / (3.0 * l_um)   # distributed, one side
    r_cont_finger = process.R_CONT_POLY_OHM                           # one contact per finger
    return (r_poly_finger + r_cont_finger) / ng


def rs_model_ohm(w_um: float) -> float:
    """Source series resistance implied by the model card: PSP RSW1 = 130 ohm
    at W = 1 um for source+drain together; half of it on the source side."""
    return 0.5 * 130.0 / w_um


def instance(name: str, d: str, g: str, s: str, b: str, w_um: float, ng: int | None = None,
             l_um: float = L_UM, rg: bool = True) -> str:
    """Netlist lines for the device with its gate resistance (node {name}_gi)."""
    ng = ng or fingers(w_um)
    if not rg:
        return f"X{name} {d} {g} {s} {b} sg13_lv_nmos w={w_um}u l={l_um}u ng={ng} rfmode=0\n"
    gi = f"{name}_gi"
    return (f"R{name}g {g} {gi} {rg_ohm(w_um, ng, l_um):.4g}\n"
            f"X{name} {d} {gi} {s} {b} sg13_lv_nmos w={w_um}u l={l_um}u ng={ng} rfmode=0\n")
