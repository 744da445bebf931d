"""SG13G2 process figures used by hand models (SG13G2 process specification
Rev. 1.2, in the kit's libs.doc): target values; and the kit's interconnect
stack as its extraction file states it (read_itf, stack)."""
import math

RSH_GATPOLY_SAL_OHM = 7.0       # salicided n+ GatPoly sheet, ohm/sq (RSNRSIL, sect. 2.7)
R_CONT_POLY_OHM = 15.0          # Metal1-to-silicide contact on GatPoly, ohm/contact (RCM1NPLY)
RSH_TM2_OHM = 0.011             # TopMetal2 sheet, ohm/sq (RSTM2)
T_TM2_UM = 3.0                  # TopMetal2 thickness (TTM2)
RSH_TM1_OHM = 0.018             # TopMetal1 sheet (RSTM1)
T_TM1_UM = 2.0                  # TopMetal1 thickness (TTM1)
# Height of the TopMetal2 bottom above the substrate: ILD0 0.64 + M1 0.42 +
# 4 x (ILD 0.54 + Mx 0.49) + ILD(M5-TM1) 0.85 + TM1 2.0 + ILD(TM1-TM2) 2.8 um
H_TM2_UM = 0.64 + 0.42 + 4 * (0.54 + 0.49) + 0.85 + 2.0 + 2.8
T_TM1_TM2_UM = 2.8              # TopMetal1-TopMetal2 isolator (TILTM2)
EPS_OX = 4.1                    # effective ILD permittivity (process spec sect. 2.2)
EPS_SI = 11.9
RHO_SUB_OHM_CM = 50.0           # substrate resistivity (RSBLK target)
C_MIM_F_PER_UM2 = 1.5e-15       # CMIMA
RSH_RPPD_OHM = 260.0            # RSRPPD


# ---------------------------------------------------------------- the kit's stack
# The interconnect stack as the kit states it for extraction
# (libs.tech/parasitics/itf/sg13g2_typ.itf, its only stack): layers listed from
# the top down; a CONDUCTOR lies in the DIELECTRIC listed above it, its bottom
# at that dielectric's bottom; a VIA states its resistance per cut (RPV).
ITF_REL = "libs.tech/parasitics/itf/sg13g2_typ.itf"


class StackError(ValueError):
    """The kit's stack file is missing, garbled or lacks a layer."""


def read_itf(text: str) -> dict:
    """Parse an ITF stack: {"dielectrics": [(name, z_bottom_um, t_um, er)],
    "conductors": {name: {"z_bottom_um", "t_um", "rsh_ohm"}},
    "vias": {name: {"from", "to", "rpv_ohm", "area_um2"}}} with z measured
    from the bottom of the lowest dielectric."""
    import re
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("TECHNOLOGY"):
            continue
        m = re.match(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}\s*$", line)
        if not m:
            raise StackError(f"stack file line {n}: not a DIELECTRIC, CONDUCTOR or VIA: {line!r}")
        kv = dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(3)))
        rows.append((m.group(1), m.group(2), kv, n))

    def num(kv, k, n):
        try:
            v = float(kv[k])
        except (KeyError, ValueError):
            raise StackError(f"stack file line {n}: {k} missing or not a number") from None
        if not math.isfinite(v) or v < 0:
            raise StackError(f"stack file line {n}: {k} = {kv[k]} is not a finite non-negative number")
        return v

    layers = [(k, name, kv, n) for k, name, kv, n in rows if k != "VIA"]
    diel, cond, z = [], {}, 0.0
    pending = []                                   # conductors waiting for the dielectric above them
    for kind, name, kv, n in reversed(layers):     # bottom up
        if kind == "CONDUCTOR":
            pending.append((name, kv, n))
            continue
        t = num(kv, "THICKNESS", n)
        for cname, ckv, cn in pending:
            cond[cname] = {"z_bottom_um": z, "t_um": num(ckv, "THICKNESS", cn), "rsh_ohm": num(ckv, "RPSQ", cn)}
        pending = []
        diel.append((name, z, t, num(kv, "ER", n)))
        z += t
    if pending:
        raise StackError(f"stack file: conductor {pending[0][0]} has no dielectric above it")
    vias = {name: {"from": kv.get("FROM"), "to": kv.get("TO"), "rpv_ohm": num(kv, "RPV", n),
                   "area_um2": num(kv, "AREA", n)} for kind, name, kv, n in rows if kind == "VIA"}
    return {"dielectrics": diel, "conductors": cond, "vias": vias}


_STACK = {}


def stack() -> dict:
    """The kit's stack (read once per process)."""
    if "s" not in _STACK:
        from orla.env import kit
        p = kit() / ITF_REL
        if not p.is_file():
            raise StackError(f"the kit's stack file {ITF_REL} is missing")
        s = read_itf(p.read_text())
        for need in ("TopMetal1", "TopMetal2"):
            if need not in s["conductors"]:
                raise StackError(f"the kit's stack file has no conductor {need}")
        if "TopVia2" not in s["vias"]:
            raise StackError("the kit's stack file has no via TopVia2")
        _STACK["s"] = s
    return _STACK["s"]


def eps_between(st: dict, z0_um: float, z1_um: float) -> float:
    """Effective relative permittivity of the dielectric slabs between two
    heights (slabs in series: thickness over the sum of thickness / er)."""
    lo, hi = min(z0_um, z1_um), max(z0_um, z1_um)
    if hi <= lo:
        raise StackError("eps_between: an empty interval")
    acc = 0.0
    for _, zb, t, er in st["dielectrics"]:
        part = min(hi, zb + t) - max(lo, zb)
        if part > 0:
            acc += part / er
    return (hi - lo) / acc
