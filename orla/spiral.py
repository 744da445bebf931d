"""Lumped model of the kit's octagonal `inductor2` spiral, parameterised by the
PCell's own geometry (w, s, d, nr_r), so layout and model describe one spiral.

Geometry (checked against the PCell in tests): the spiral is drawn in
TopMetal2 (TopMetal1 underpass), `d` is the inner opening across flats, turns
grow outwards:  d_out = d + 2 n w + 2 (n-1) s.

Model: the single-pi model of C. P. Yue and S. S. Wong, "Physical modeling of
spiral inductors on silicon", IEEE Trans. Electron Devices 47(3), 2000:

    LA --[ L_s -- R_s ]-- LB      C_p across L_s/R_s (underpass overlap)
    each end: C_ox to a node, that node to `sub` through R_si || C_si

  * L_s: modified Wheeler formula, S. S. Mohan et al., "Simple accurate
    expressions for planar spiral inductances", IEEE JSSC 34(10), 1999:
      L = K1 mu0 n^2 d_avg / (1 + K2 rho),  octagon K1 = 2.25, K2 = 3.55
  * R_s: TopMetal2 sheet resistance and thickness from the process spec,
    with skin effect (Yue & Wong):  R = rho_m l / (w delta (1 - exp(-t/delta)))
    evaluated at f_eval (5.25 GHz), held constant over frequency.
  * C_p = n w^2 eps_ox / t(TM1-TM2);  C_ox = l w eps_ox / (2 h_TM2);
    C_si = l w C_sub / 2,  R_si = 2 / (l w G_sub), with
    G_sub = 1/(rho_sub h_eff), C_sub = eps_si/h_eff, h_eff = 20 um (stated
    assumption: effective depth of substrate current under the coil).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

from . import conditions, process

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
TAN22 = math.tan(math.pi / 8)
H_EFF_SUB_UM = 20.0
F_EVAL_HZ = conditions.f0_hz()      # the band centre (orla/conditions.yaml)
LEAD_UM = 30.0             # PCell lead from the coil to each port


@dataclass(frozen=True)
class Spiral:
    w_um: float
    s_um: float
    d_um: float
    nr: int
    r_scale: float = 1.0         # multiplies R_s (used only to force a stated Q)

    # --- geometry -------------------------------------------------------
    @property
    def d_out_um(self) -> float:
        return self.d_um + 2 * self.nr * self.w_um + 2 * (self.nr - 1) * self.s_um

    @property
    def d_avg_um(self) -> float:
        return 0.5 * (self.d_out_um + self.d_um)

    @property
    def fill(self) -> float:
        return (self.d_out_um - self.d_um) / (self.d_out_um + self.d_um)

    @property
    def length_um(self) -> float:
        """Centre-line length of the octagonal turns (perimeter 8 D tan(22.5
        deg)) plus the PCell's two 30 um leads to its ports."""
        return 2 * LEAD_UM + sum(8 * TAN22 * (self.d_um + self.w_um + 2 * k * (self.w_um + self.s_um))
                                 for k in range(self.nr))

    # --- elements ---------------------------------------------------------
    @property
    def l_nh(self) -> float:
        k1, k2 = 2.25, 3.55
        return k1 * MU0 * self.nr ** 2 * self.d_avg_um * 1e-6 / (1 + k2 * self.fill) * 1e9

    def r_ohm(self, f_hz: float = F_EVAL_HZ) -> float:
        rho = process.RSH_TM2_OHM * process.T_TM2_UM * 1e-6          # ohm m
        t = process.T_TM2_UM * 1e-6
        delta = math.sqrt(rho / (math.pi * f_hz * MU0))
        r_dc = process.RSH_TM2_OHM * self.length_um / self.w_um
        t_eff = delta * (1 - math.exp(-t / delta))
        return self.r_scale * r_dc * t / t_eff

    @property
    def cp_ff(self) -> float:
        return self.nr * self.w_um ** 2 * process.EPS_OX * EPS0 / (process.T_TM1_TM2_UM * 1e-6) * 1e-12 * 1e15

    @property
    def area_um2(self) -> float:
        return self.length_um * self.w_um

    @property
    def cox_ff(self) -> float:      # each end
        return 0.5 * self.area_um2 * 1e-12 * process.EPS_OX * EPS0 / (process.H_TM2_UM * 1e-6) * 1e15

    @property
    def csi_ff(self) -> float:      # each end
        csub = process.EPS_SI * EPS0 / (H_EFF_SUB_UM * 1e-6)         # F/m^2
        return 0.5 * self.area_um2 * 1e-12 * csub * 1e15

    @property
    def rsi_ohm(self) -> float:     # each end
        gsub = 1.0 / (process.RHO_SUB_OHM_CM * 1e-2 * H_EFF_SUB_UM * 1e-6)  # S/m^2
        return 2.0 / (self.area_um2 * 1e-12 * gsub)

    # --- figures ----------------------------------------------------------
    def z_oneport(self, f_hz: float = F_EVAL_HZ) -> complex:
        """Impedance at LA with LB (and sub) grounded."""
        w = 2 * math.pi * f_hz
        zs = complex(self.r_ohm(), w * self.l_nh * 1e-9)
        ys = 1 / zs + 1j * w * self.cp_ff * 1e-15
        zsh = 1 / (1j * w * self.cox_ff * 1e-15) + 1 / (1 / self.rsi_ohm + 1j * w * self.csi_ff * 1e-15)
        return 1 / (ys + 1 / zsh)

    def q(self, f_hz: float = F_EVAL_HZ) -> float:
        z = self.z_oneport(f_hz)
        return z.imag / z.real

    def q_series(self, f_hz: float = F_EVAL_HZ) -> float:
        return 2 * math.pi * f_hz * self.l_nh * 1e-9 / self.r_ohm(f_hz)

    def with_q(self, q_target: float, f_hz: float = F_EVAL_HZ) -> "Spiral":
        """Same spiral with R_s scaled so that q() equals q_target (bisection)."""
        lo, hi = 1e-3, 1e3
        for _ in range(100):
            mid = math.sqrt(lo * hi)
            if replace(self, r_scale=mid).q(f_hz) > q_target:
                lo = mid
            else:
                hi = mid
        return replace(self, r_scale=math.sqrt(lo * hi))

    def subckt(self, name: str) -> str:
        """ngspice subcircuit (pins LA LB SUB) of this spiral's lumped model."""
        return f"""* {name}: inductor2 w={self.w_um}u s={self.s_um}u d={self.d_um}u nr_r={self.nr}
* L={self.l_nh:.4f} nH R={self.r_ohm():.4f} ohm Q(5.25GHz)={self.q():.2f}
.subckt {name} LA LB SUB
Ls LA n1 {self.l_nh:.6g}n
Rs n1 LB {self.r_ohm():.6g}
Cp LA LB {self.cp_ff:.6g}f
Cox1 LA s1 {self.cox_ff:.6g}f
Rsi1 s1 SUB {self.rsi_ohm:.6g}
Csi1 s1 SUB {self.csi_ff:.6g}f
Cox2 LB s2 {self.cox_ff:.6g}f
Rsi2 s2 SUB {self.rsi_ohm:.6g}
Csi2 s2 SUB {self.csi_ff:.6g}f
.ends {name}
"""

    def summary(self) -> dict:
        return {"w_um": self.w_um, "s_um": self.s_um, "d_um": self.d_um, "nr_r": self.nr,
                "d_out_um": round(self.d_out_um, 3), "length_um": round(self.length_um, 2),
                "l_nh": self.l_nh, "r_ohm": self.r_ohm(), "cp_ff": self.cp_ff,
                "cox_ff": self.cox_ff, "csi_ff": self.csi_ff, "rsi_ohm": self.rsi_ohm,
                "q_series": self.q_series(), "q": self.q(), "r_scale": self.r_scale}


def d_min_um_of(w_um: float, s_um: float, nr: int) -> float:
    """Smallest inner opening the inductor2 PCell draws for (w, s, nr); a
    smaller d is silently enlarged by the PCell, so the model must not use one.
    Closed form of the PCell's geometry (crossing and via room), +0.1 um."""
    r2 = math.sqrt(2)
    x_cross = w_um / r2 + s_um / 2
    if nr == 1:
        d = (s_um + 2 * w_um) * (1 + r2)
    elif nr == 2:
        d = (x_cross + s_um * 0.4143 + 0.02 + w_um) * 2 * (1 + r2)
    else:
        d = ((x_cross + s_um * 0.4143) * 2 + 2 * s_um + 4 * w_um) * (1 + r2)
    return d + 0.1


def solve_d(l_target_nh: float, w_um: float, nr: int, s_um: float = 2.1,
            d_min_um: float = 30.0, d_max_um: float = 400.0) -> Spiral | None:
    """Inner opening d that gives l_target with w, nr (bisection), or None."""
    lo, hi = max(d_min_um, d_min_um_of(w_um, s_um, nr)), d_max_um
    if lo >= hi:
        return None
    if Spiral(w_um, s_um, hi, nr).l_nh < l_target_nh or Spiral(w_um, s_um, lo, nr).l_nh > l_target_nh:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if Spiral(w_um, s_um, mid, nr).l_nh < l_target_nh:
            lo = mid
        else:
            hi = mid
    return Spiral(w_um, s_um, round(hi, 2), nr)


def design(l_target_nh: float, w_options_um=(4, 6, 8, 10, 12, 15), nr_options=(1, 2, 3, 4, 5),
           d_out_max_um: float = 250.0, s_um: float = 2.1) -> Spiral:
    """Highest-Q spiral (at 5.25 GHz) that reaches l_target within an outer
    diameter of d_out_max: a search over the PCell's own parameters."""
    cands = [sp for w in w_options_um for n in nr_options
             if (sp := solve_d(l_target_nh, w, n, s_um)) is not None and sp.d_out_um <= d_out_max_um]
    if not cands:
        raise ValueError(f"no inductor2 geometry reaches {l_target_nh} nH within d_out <= {d_out_max_um} um")
    return max(cands, key=lambda sp: sp.q())
