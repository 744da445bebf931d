"""Stepped attenuator sizing as code: each equation beside the number it
produces, then simulation trims.  Writes build/atten/sizes.json; with
--publish also the committed copy atten/sizes.json.

Why bridged-T sections (two in cascade, 6 dB then 12 dB, in a 50-ohm
system; devices in atten/schematic.py): a bridged-T keeps
its ports at Z0 in both states with only two switches per section: in the
attenuating state the bypass switch is off and the shunt switch on
(R1*R2 = Z0^2, A = 20 log10(1 + R1/Z0)); in the through state the bypass
switch shorts R1 and the shunt leg is open.  Its attenuation depends only
on resistor ratios to Z0 at first order, so the rppd sheet-resistance corners
(+-10 %) move a step by < 0.03 dB; the shunt switch's on-resistance is
absorbed into R2, the bypass switch's off-capacitance across R1 is trimmed
out against the simulated step at tt.

Run: python -m atten.sizing [--publish]"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from orla import conditions, env, ngspice, opcheck, twoport
from orla.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "atten"
PUBLISHED = Path(__file__).with_name("sizes.json")

F0_HZ = conditions.f0_hz()                   # design centre (orla/conditions.yaml)
W0_RAD_S = 2 * math.pi * F0_HZ
Z0_OHM = 50.0
VDD_V = conditions.vdd_nominal()             # switch gates driven to the nominal supply
STEPS_DB = {"a6": 6.0, "a12": 12.0}          # the two sections
L_SW_UM = 0.13                               # switch length: minimum (lowest R_on * C_off)
WF_SW_UM = 2.0                               # switch finger width (as the LNA's characterised devices)
GRID_UM = 0.005                              # layout grid: resistor lengths snap to it
RPPD_L_MIN_UM = 1.0                          # rppd body at least 1 um long (contact/end effects small)
RPPD_RC_OHM_UM = 70.0                        # rppd contacts, both ends, kit symbol: 70e-6/w
RPPD_RSH_OHM = 260.0                         # rppd sheet resistance, typical
RHIGH_RSH_OHM = 1360.0


# ------------------------------------------------------------ 1. bridged-T
def bridged_t(a_db: float) -> dict:
    k = 10 ** (a_db / 20)                    # voltage ratio
    return {"k": k,
            "r0_ohm": Z0_OHM,                # the two series arms = Z0
            "r1_ohm": Z0_OHM * (k - 1),      # bridge:  A = 20 log10(1 + R1/Z0)
            "r2_ohm": Z0_OHM / (k - 1)}      # shunt:   R1 * R2 = Z0^2 (match in both states)


# ------------------------------------------------------------ 2. switch figures
def switch_deck(w_um: float, ng: int, op: bool = True) -> str:
    """The switch between 50-ohm ports, gate through 10 kohm: sp on (gate
    at VDD), then off (gate at 0); op: an op before each sp, every vector in
    on_op.raw / off_op.raw (the operating-point check)."""
    o = (lambda state: f"op\nwrite {state}_op.raw\n") if op else (lambda state: "")
    return (f"* switch characterisation\n{ngspice.models('tt')}"
            f"X1 d g s 0 sg13_lv_nmos w={w_um}u l={L_SW_UM}u ng={ng}\nRG g gc 10k\nVG gc 0 dc {VDD_V}\n"
            "V1 d 0 dc 0 ac 1 portnum 1 z0 50\nV2 s 0 dc 0 ac 1 portnum 2 z0 50\n"
            f".control\n{o('on')}sp lin 1 {F0_HZ} {F0_HZ} 0\nwrite on.raw\nalter vg dc = 0\n"
            f"{o('off')}sp lin 1 {F0_HZ} {F0_HZ} 0\nwrite off.raw\nquit\n.endc\n.end\n")


def characterise_switch(workdir, w_um=20.0) -> dict:
    """R_on, C_off (series) and C_j (shunt to VSS per side) per um of a
    sg13_lv_nmos switch at V_DS = 0, gate through 10 kohm at 1.2 V / 0 V,
    body at VSS, from its Y-parameters at 5.25 GHz (tt)."""
    ng = max(1, round(w_um / WF_SW_UM))
    wd = ngspice.run(switch_deck(w_um, ng), workdir, "switch")
    out = {"w_char_um": w_um}
    for state in ("on", "off"):
        # no supply current (the gate's 10 kohm and the ports only): the rails alone
        opcheck.check_raw(Path(wd) / f"{state}_op.raw", (0.0, VDD_V),
                          f"switch characterisation tt 27 C W={w_um:g} um, gate {state}")
        y = twoport.s2y(twoport.s_matrix(ngspice.load(Path(wd) / f"{state}.raw")))[0]
        y_ser, y_sh = -y[1, 0], y[0, 0] + y[1, 0]
        if state == "on":
            out["ron_ohm_um"] = float(np.real(1 / y_ser)) * w_um          # R_on * W
        else:
            out["coff_ff_per_um"] = float(np.imag(y_ser) / W0_RAD_S) * 1e15 / w_um
            out["cj_ff_per_um"] = float(np.imag(y_sh) / W0_RAD_S) * 1e15 / w_um
    out["fc_thz"] = 1 / (2 * math.pi * out["ron_ohm_um"] * out["coff_ff_per_um"] * 1e-15) / 1e12
    return out


def switch(w_um: float) -> dict:
    ng = max(1, math.ceil(w_um / WF_SW_UM))
    return {"w_um": ng * WF_SW_UM, "ng": ng, "l_um": L_SW_UM}


# ------------------------------------------------------------ 3. resistors
def rppd(r_ohm: float) -> dict:
    """rppd geometry for r_ohm: w so that the body is >= 1 um long (l/w and
    the contact share stay sane for the small shunt values), l from the kit's
    R = 70/w + 260 l/(w + 0.006) [um], snapped to the layout grid."""
    w_um = max(1.0, (RPPD_RC_OHM_UM + RPPD_RSH_OHM * RPPD_L_MIN_UM) / r_ohm)
    w_um = math.ceil(w_um / 0.1) * 0.1
    l_um = (r_ohm - RPPD_RC_OHM_UM / w_um) * (w_um + 0.006) / RPPD_RSH_OHM
    l_um = max(GRID_UM, round(l_um / GRID_UM) * GRID_UM)
    from atten.schematic import rppd_ohm
    return {"r_target_ohm": r_ohm, "w_um": round(w_um, 3), "l_um": round(l_um, 4),
            "r_ohm": rppd_ohm(w_um, l_um)}


def rhigh(r_ohm: float, w_um: float = 0.5) -> dict:
    l_um = (r_ohm - 160.0 / w_um) * (w_um - 0.04) / RHIGH_RSH_OHM
    l_um = round(l_um / GRID_UM) * GRID_UM
    from atten.schematic import rhigh_ohm
    return {"r_target_ohm": r_ohm, "w_um": w_um, "l_um": l_um, "r_ohm": rhigh_ohm(w_um, l_um)}


# ------------------------------------------------------------ 4. first cut
def first_cut(sw: dict) -> dict:
    s = {"f0_hz": F0_HZ, "z0_ohm": Z0_OHM, "vdd_v": VDD_V, "topology": "two cascaded bridged-T (6 dB, 12 dB)",
         "switch_char": sw, "sections": {}}
    # bypass (series) switch: its R_on is the through-state loss of a section
    # 0.4 dB: the switch's junction capacitance to VSS (C_j ~ 1.4 x C_off per
    # side) mismatches the through state; 0.2 dB (284 um) gave S11 = -9.8 dB
    # for the attenuator alone, 0.4 dB (142 um) -14 dB, 0.5 dB only 0.8 dB more
    il_bypass_db = 0.4                                                # budget per section
    ron_ser_ohm = 2 * Z0_OHM * (10 ** (il_bypass_db / 20) - 1)        # IL = 20 log10(1 + R/(2 Z0)) -> 2.33 ohm
    w_ser_um = sw["ron_ohm_um"] / ron_ser_ohm
    for key, a_db in STEPS_DB.items():
        bt = bridged_t(a_db)
        m_ser = switch(w_ser_um)
        ron_ser_act_ohm = sw["ron_ohm_um"] / m_ser["w_um"]
        coff_ser_ff = sw["coff_ff_per_um"] * m_ser["w_um"]
        x_coff_ohm = 1 / (W0_RAD_S * coff_ser_ff * 1e-15)             # off-state reactance across R1
        # shunt switch: R_on a third of R2, absorbed into the shunt resistor
        # (the resistor dominates R2, so the R_on corners move R2 by < 7 %;
        # a larger switch adds C_j at the midpoint and costs through-state S11)
        ron_sh_ohm = bt["r2_ohm"] / 3
        m_sh = switch(sw["ron_ohm_um"] / ron_sh_ohm)
        ron_sh_act_ohm = sw["ron_ohm_um"] / m_sh["w_um"]
        r2_res_ohm = bt["r2_ohm"] - ron_sh_act_ohm                    # R2 = R_res + R_on
        s["sections"][key] = {
            "atten_db": a_db, "ideal": bt,
            "il_bypass_db": il_bypass_db, "ron_ser_ohm": ron_ser_act_ohm, "coff_ser_ff": coff_ser_ff,
            "x_coff_ohm": x_coff_ohm, "r1_over_x_coff": bt["r1_ohm"] / x_coff_ohm,
            "ron_sh_ohm": ron_sh_act_ohm,
            "m_ser": m_ser, "m_sh": m_sh,
            "r0a": rppd(bt["r0_ohm"]), "r0b": rppd(bt["r0_ohm"]),
            "r1": rppd(bt["r1_ohm"]), "r2": rppd(r2_res_ohm)}
    # gate resistors: R_G >> 1/(w C_g) of the largest switch, so the gate
    # floats at RF (C_g ~ 1 fF/um)
    cg_max_ff = max(sec[m]["w_um"] for sec in s["sections"].values() for m in ("m_ser", "m_sh")) * 1.0  # C_g ~ 1 fF/um
    s["x_cg_ohm"] = 1 / (W0_RAD_S * cg_max_ff * 1e-15)               # ~210 ohm for 142 um
    r_gate_ohm = 10e3                                                 # >> x_cg_ohm; R_G C_g ~ 1 ns switching
    s["r_gate"] = rhigh(r_gate_ohm)
    # DC return of the RF nodes (0 V whatever drives IN/OUT): loss 20log(1+Z0/2/R) = 0.01 dB
    s["r_bleed"] = rhigh(20e3)
    return s


# ------------------------------------------------------------ 4b. the sizes file against its equations
GEOMETRY_TOL_UM = 1e-6       # a drawn w or l: the layout grid is 0.005 um, so one grid step is 5000x this
VALUE_TOL_REL = 1e-9         # a recorded value against its equation (float rounding only)


def check_sizes(sz: dict) -> dict:
    """The sizes file held against the sizing's own equations, so that a
    device changed in the file alone (schematic and layout regenerated from
    it, which LVS then cannot see) fails:

    * every resistor's drawn w and l are what rppd() / rhigh() give for its
      r_target_ohm (rhigh at the sizing's 0.5 um width), and its r_ohm is
      the kit symbol's value for that w and l;
    * every switch has the sizing's finger width and length (switch(): w =
      ng x 2 um, l = 0.13 um), and the on-resistance the section records
      (ron_ser_ohm, ron_sh_ohm) is the characterised R_on x W over its w.

    Returns {"pass", "rows": [{"device", "field", "file", "equation", "pass"}],
    "failing": [device.field, ...]}.  A sizes file without a section, a
    resistor, a switch or the switch characterisation, or a value that is
    not a finite number, is a SignoffError naming it (never a pass)."""
    from atten.schematic import rhigh_ohm, rppd_ohm
    from orla.signoff import SignoffError

    def num(d, k, where):
        v = d.get(k) if isinstance(d, dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SignoffError(f"attenuator sizes: {where}.{k} is {v!r}, not a finite number")
        return float(v)

    def sub(d, k, where):
        v = d.get(k) if isinstance(d, dict) else None
        if not isinstance(v, dict):
            raise SignoffError(f"attenuator sizes: no {where + '.' if where else ''}{k}")
        return v

    rows = []

    def row(device, field, got, want, tol, rel=False):
        ok = abs(got - want) <= (tol * abs(want) if rel else tol)
        rows.append({"device": device, "field": field, "file": got, "equation": want, "pass": bool(ok)})

    secs = sub(sz, "sections", "")
    if not secs:
        raise SignoffError("attenuator sizes: no section")
    ron_ohm_um = num(sub(sz, "switch_char", ""), "ron_ohm_um", "switch_char")
    for key, sec in secs.items():
        for r in ("r0a", "r0b", "r1", "r2"):
            where = f"sections.{key}.{r}"
            e = sub(sec, r, f"sections.{key}")
            w, l, target = num(e, "w_um", where), num(e, "l_um", where), num(e, "r_target_ohm", where)
            eq = rppd(target)
            row(where, "w_um", w, eq["w_um"], GEOMETRY_TOL_UM)
            row(where, "l_um", l, eq["l_um"], GEOMETRY_TOL_UM)
            row(where, "r_ohm", num(e, "r_ohm", where), rppd_ohm(w, l), VALUE_TOL_REL, rel=True)
        for m, ron in (("m_ser", "ron_ser_ohm"), ("m_sh", "ron_sh_ohm")):
            where = f"sections.{key}.{m}"
            e = sub(sec, m, f"sections.{key}")
            w, l, ng = num(e, "w_um", where), num(e, "l_um", where), num(e, "ng", where)
            row(where, "finger w_um", w / ng if ng else math.inf, WF_SW_UM, GEOMETRY_TOL_UM)
            row(where, "l_um", l, L_SW_UM, GEOMETRY_TOL_UM)
            row(f"sections.{key}", ron, num(sec, ron, f"sections.{key}"), ron_ohm_um / w, VALUE_TOL_REL, rel=True)
    for r in ("r_gate", "r_bleed"):
        e = sub(sz, r, "")
        w, l, target = num(e, "w_um", r), num(e, "l_um", r), num(e, "r_target_ohm", r)
        eq = rhigh(target)
        row(r, "w_um", w, eq["w_um"], GEOMETRY_TOL_UM)
        row(r, "l_um", l, eq["l_um"], GEOMETRY_TOL_UM)
        row(r, "r_ohm", num(e, "r_ohm", r), rhigh_ohm(w, l), VALUE_TOL_REL, rel=True)
    failing = [f"{x['device']}.{x['field']}" for x in rows if not x["pass"]]
    return {"pass": not failing, "rows": rows, "failing": failing}


# ------------------------------------------------------------ 5. trims
def trim(s: dict, workdir, tol_db=0.01, max_iter=12) -> dict:
    """Trim each section's bridge R1 so the simulated step of the chain
    (LNA + attenuator, 50-ohm ports, tt), averaged over 5.15-5.35 GHz, is
    exactly 6 / 12 dB: that centres the step error the spec limits, including
    the interaction with the LNA's output impedance (0.05-0.1 dB) which a trim
    of the attenuator alone leaves.  R2 follows the match condition
    R1 R2 = Z0^2 minus the shunt switch's R_on.  Newton with the ideal slope
    dA/dR1 = 20/ln10 / (Z0 + R1).

    The schematic view carries the layout's effective shunt-leg resistance
    (atten/layout_parasitics.json, fitted to the whole block's post-layout
    steps by rx/estimate.py and checked by rx.flow on every run): without
    it the trim centres the schematic steps and the extracted block comes
    out 0.4 / 0.8 / 1.3 dB short of the 6 / 12 / 18 dB steps at tt."""
    from atten import bench
    wd = Path(workdir)
    hist = []
    est = bench.load_estimate()
    for it in range(max_iter):
        nl = bench.prepare(wd / f"it{it}", s, estimate=est)
        r = bench.run_chain(nl, wd / f"it{it}", "tt", settings=(0, 1, 2))
        fig = bench.figures(r)
        g = {k: twoport.db20(r[k]["s"][:, 1, 0]) for k in r}
        errs = {"a6": float(np.mean(g[0] - g[1])) - 6.0, "a12": float(np.mean(g[0] - g[2])) - 12.0}
        hist.append({"iter": it, **{f"{k}_r1_ohm": s["sections"][k]["r1"]["r_ohm"] for k in errs},
                     **{f"{k}_step_err_db": e for k, e in errs.items()},
                     "s11_max_db": {k: fig[k]["s11_max_db"] for k in fig}})
        if all(abs(e) < tol_db for e in errs.values()):
            break
        for key, e in errs.items():
            sec = s["sections"][key]
            r1 = sec["r1"]["r_target_ohm"]
            slope_db_per_ohm = 20 / math.log(10) / (Z0_OHM + r1)
            r1_new = r1 - e / slope_db_per_ohm
            sec["r1"] = rppd(r1_new)
            sec["r2"] = rppd(Z0_OHM ** 2 / r1_new - sec["ron_sh_ohm"])
    else:
        raise SimulationError(f"attenuator trim did not converge: {hist[-1]}")
    s["trim"] = {"target": "chain step (LNA + attenuator, tt) averaged over 5.15-5.35 GHz",
                 "layout_estimate_ohm": est, "tol_db": tol_db, "history": hist}
    return s


def size(workdir=BUILD / "sizing") -> dict:
    wd = Path(workdir)
    sw = characterise_switch(wd / "switch")
    return trim(first_cut(sw), wd / "trim")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--publish", action="store_true", help="also write the committed atten/sizes.json")
    ap.add_argument("--out", default=str(BUILD / "sizes.json"))
    a = ap.parse_args(argv)
    try:
        s = size()
    except (env.SetupError, SimulationError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    text = json.dumps(s, indent=1) + "\n"
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    if a.publish:
        PUBLISHED.write_text(text)
        from atten import schematic
        schematic.write(s, schematic.SCH)
        print(f"wrote {PUBLISHED.relative_to(ROOT)} and {schematic.SCH.relative_to(ROOT)}")
    for k, sec in s["sections"].items():
        print(f"{k}: R0 {sec['r0a']['r_ohm']:.2f}  R1 {sec['r1']['r_ohm']:.2f}  R2 {sec['r2']['r_ohm']:.2f} ohm  "
              f"W_ser {sec['m_ser']['w_um']} um  W_sh {sec['m_sh']['w_um']} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
