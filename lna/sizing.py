"""LNA sizing as code (Chiu & Lu's method).  Each equation sits next to the
number it produces; build/lna/sizes.json is what netlist, schematic and layout
read.  Run: python -m lna.sizing (after lna.characterise and lna.fit)."""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

from orla import conditions, pucel, spiral
from lna import device
from lna.spec import load_spec

F0_HZ = conditions.f0_hz()                     # design centre (orla/conditions.yaml)
W0 = 2 * math.pi * F0_HZ
R0_OHM = 50.0
VDD_V = conditions.vdd_nominal()               # sized at the nominal supply


# Each spiral's family (conductor width, turns), as laid out and signed off:
# the search over every family of the PCell (orla/spiral.py design: widths
# 4-15 um, one to five turns) picked these with the spiral model taken from
# the drawn path alone.  With the model's three constants fitted on the
# measured SG13G2 spiral (orla/spiral_calibration.yaml) the same search picks
# L_g 8 um wide with three turns at the hand inductance (Q 12.2 at 5.25 GHz
# against 12.0 for the family below); the input trim's bracket then asks it
# for 0.6 x its inductance, below its smallest opening, and the trim's
# fallback search over every family (set_spiral) went on with L_g 4 um wide
# with four turns (Q 10.3 after the trim), which the layout generator draws
# with VSS shorted to nd (LVS: the netlists don't match).  The families stay
# as signed off while the models change, so that the figures measured on the
# fitted model are of the same design; the trims set every opening, within
# the family.  L_g is re-chosen on the fitted model (its width, turns and
# loss) as a design step of its own.
SPIRAL_FAMILY = {"lg": {"w_um": 6, "nr": 3}, "ls": {"w_um": 15, "nr": 1}, "ld": {"w_um": 6, "nr": 2}}


def family(key: str) -> dict:
    """spiral.design's options for one spiral: its SPIRAL_FAMILY alone."""
    f = SPIRAL_FAMILY[key]
    return {"w_options_um": (f["w_um"],), "nr_options": (f["nr"],)}


def per_um_curves(rows):
    """g_m/W, C_gs/W, C_gd/W and V_GS against current density, tt, V_DS=0.6 V.
    Every finger is 2 um wide, so these curves hold for any finger count."""
    by_v = {}
    for r in rows:
        by_v.setdefault(r["vgs_v"], []).append(r)
    v = sorted(by_v)
    mean = lambda k, vv: float(np.mean([r[k] / r["w_um"] for r in by_v[vv]]))
    return {"vgs_v": np.array(v),
            "j_ua_um": np.array([mean("id_ma", x) * 1e3 for x in v]),
            "gm_ms_um": np.array([mean("gm_ms", x) for x in v]),
            "cgs_ff_um": np.array([mean("cgs_ff", x) for x in v]),
            "cgd_ff_um": np.array([mean("cgd_ff", x) for x in v])}


def at_density(c, j_ua_um):
    lj = np.log(c["j_ua_um"])
    f = lambda k: float(np.interp(math.log(j_ua_um), lj, c[k]))
    return {k: f(k) for k in ("vgs_v", "gm_ms_um", "cgs_ff_um", "cgd_ff_um")}


def size(rows, fit, spec, w1_override_um: float | None = None, id1_override_ma: float | None = None) -> dict:
    k_g, k_r = fit["fit"]["K_g"], fit["fit"]["K_r"]
    c = per_um_curves(rows)
    s = {"f0_hz": F0_HZ, "vdd_v": VDD_V, "k_g": k_g, "k_r": k_r}

    # --- 1. current budget ------------------------------------------------
    i_max_ma = spec["supply_current"]["limit"]                    # 5 mA (requested)
    id1_ma = 0.80 * i_max_ma                                      # 4.0 mA: 20 % kept for ff/VDD/MC
    id1_ma = id1_override_ma or id1_ma
    s["id1_ma"] = id1_ma

    # --- 2. M1 width from eq. (1): R_opt(W) = 50 ohm at I_D1 ----------------
    def ropt_of_w(w_um):
        d = at_density(c, id1_ma * 1e3 / w_um)
        r = device.rg_ohm(w_um) + device.rs_model_ohm(w_um)
        return float(pucel.ropt(k_g, k_r, r, d["gm_ms_um"] * w_um * 1e-3,
                                d["cgs_ff_um"] * w_um * 1e-15, F0_HZ))
    grid = np.arange(40, 400, 2.0)
    ro = np.array([ropt_of_w(w) for w in grid])                   # falls with W (C_gs grows)
    w1_exact = float(np.interp(-R0_OHM, -ro, grid))
    ng1 = int(round((w1_override_um or w1_exact) / device.WF_UM))
    w1_um = ng1 * device.WF_UM
    d1 = at_density(c, id1_ma * 1e3 / w1_um)
    gm1 = d1["gm_ms_um"] * w1_um * 1e-3                           # S
    cgs1 = d1["cgs_ff_um"] * w1_um * 1e-15                        # F
    cgd1 = d1["cgd_ff_um"] * w1_um * 1e-15
    s["m1"] = {"w_um": w1_um, "ng": ng1, "l_um": device.L_UM, "wf_um": device.WF_UM,
               "vgs_v": d1["vgs_v"], "gm_ms": gm1 * 1e3, "cgs_ff": cgs1 * 1e15, "cgd_ff": cgd1 * 1e15,
               "rg_ohm": device.rg_ohm(w1_um, ng1), "rs_ohm": device.rs_model_ohm(w1_um),
               "ropt_eq1_ohm": ropt_of_w(w1_um), "w_exact_um": w1_exact}
    s["ropt_vs_w"] = {"w_um": grid.tolist(), "ropt_ohm": ro.tolist()}

    # --- 3. cascode and mirror ----------------------------------------------
    # Cascode twice as wide as M1: halves the swing of the cascode node, whose
    # modulation of M1's V_DS limited IIP3 to -13.3 dBm with W2 = W1 (first
    # cut, tt); with W2 = 2 W1 the first cut gives -2.6 dBm (lna/hand_analysis.md).
    w2_ratio = 2
    s["m2"] = {"w_um": w1_um * w2_ratio, "ng": ng1 * w2_ratio, "l_um": device.L_UM}
    d2 = at_density(c, id1_ma * 1e3 / (w1_um * w2_ratio))
    gm2 = d2["gm_ms_um"] * w1_um * w2_ratio * 1e-3
    ng3 = max(1, round(ng1 / 20))                                 # ~1:20 mirror, same 2 um fingers
    n_mirror = ng1 / ng3                                          # exact finger ratio
    ibias_ua = id1_ma / n_mirror * 1e3                            # reference current into IBIAS
    s["m3"] = {"w_um": ng3 * device.WF_UM, "ng": ng3, "l_um": device.L_UM}
    s.update(n_mirror=n_mirror, ibias_ua=round(ibias_ua, 2), i_total_ma=id1_ma + ibias_ua * 1e-3)

    # --- 4. source degeneration: w_T L_s = 50 ohm ---------------------------
    wt_paper = gm1 / cgs1                                         # rad/s, paper: w_T = g_m/C_gs
    ls_paper_nh = R0_OHM / wt_paper * 1e9
    # This model's C_gd is half of C_gs; in the cascode it appears at the gate
    # as C_gd (1 + gm1/gm2) = 2 C_gd, so Re(Z_in) = g_m L_s / C_in,eff.  Use the
    # same relation with w_T,eff = g_m / C_in,eff (else Re(Z_in) ~ 25 ohm):
    c_miller = cgs1 + cgd1 * (1 + gm1 / gm2)                      # Miller gain of the cascode = gm1/gm2
    wt = gm1 / c_miller
    ls_nh = R0_OHM / wt * 1e9
    s.update(ft_paper_ghz=wt_paper / (2 * math.pi) / 1e9, ls_paper_nh=ls_paper_nh,
             ft_eff_ghz=wt / (2 * math.pi) / 1e9, ls_hand_nh=ls_nh)

    # --- 5. DC block and gate inductor: resonate the input at f0 -------------
    cin_pf = 2.0                                                  # |X| = 15 ohm, absorbed by L_g
    c_series = 1 / (1 / c_miller + 1 / (cin_pf * 1e-12))
    lg_nh = (1 / (W0 ** 2 * c_series)) * 1e9 - ls_nh
    s["lg_hand_nh"] = lg_nh
    s["c_in_eff_ff"] = c_miller * 1e15

    # --- 6. output: L_D tank, series C_out L-match to 50 ohm -----------------
    # drain node: C_d ~ C_gd2 + C_db2 (~ C_gd2 again for this model) -> 2 C_gd2
    cd = 2 * cgd1 * w2_ratio
    q_ld = 12.0                                                   # first guess; refined by the spiral model
    # parallel tank R_p = Q w L; L-match: R_p = 50 (1 + Q_m^2), C_out = 1/(w Q_m 50)
    ld_nh = 3.0
    for _ in range(20):                                           # fixed point: L_D resonates C_d + C_out'
        rp = q_ld * W0 * ld_nh * 1e-9
        qm = math.sqrt(rp / R0_OHM - 1)
        cout = 1 / (W0 * qm * R0_OHM)
        cp_eq = cout * qm ** 2 / (1 + qm ** 2)
        ld_nh = 1 / (W0 ** 2 * (cd + cp_eq)) * 1e9
    s.update(ld_hand_nh=ld_nh, cout_hand_ff=cout * 1e15, rp_ld_hand_ohm=rp)

    # --- 6b. gain set by the tank resistance ----------------------------------
    # Matched output: G_T = G_m^2 R_p R_0 with G_m = w_T,eff / (2 R_0 w0).
    # With the spiral alone (R_p ~ 1 kohm) G_T is ~20 dB by hand (18 dB
    # simulated): 6 dB more than needed, at the cost of drain swing (IIP3) and
    # of S12 (-30.7 dB simulated, no margin).  A poly resistor R_D across L_D
    # sets R_p for a hand gain of 17 dB (~15 dB simulated).
    g_m_eff = wt / (2 * R0_OHM * W0)
    g_hand_db = 17.0
    rp_target = 10 ** (g_hand_db / 10) / (g_m_eff ** 2 * R0_OHM)
    rd_ohm = 1 / (1 / rp_target - 1 / rp)
    s.update(gm_eff_ms=g_m_eff * 1e3, g_hand_spiral_only_db=10 * math.log10(g_m_eff ** 2 * rp * R0_OHM),
             g_hand_db=g_hand_db, rp_target_ohm=rp_target)
    # the L-match with R_p = rp_target instead of the spiral's own R_p
    for _ in range(20):
        qm = math.sqrt(rp_target / R0_OHM - 1)
        cout = 1 / (W0 * qm * R0_OHM)
        cp_eq = cout * qm ** 2 / (1 + qm ** 2)
        ld_nh = 1 / (W0 ** 2 * (cd + cp_eq)) * 1e9
    s.update(ld_hand_nh=ld_nh, cout_hand_ff=cout * 1e15)
    rd_w = 2.0
    s["rd"] = {"r_ohm": rd_ohm, "w_um": rd_w, "l_um": round(rd_ohm / 260.0 * rd_w, 2)}

    # --- 7. spirals (geometry of the kit's inductor2) -----------------------
    # The highest-Q inner opening within each spiral's family (SPIRAL_FAMILY:
    # conductor width and turns), the opening then set by the trims below.
    s["spirals"] = {k: spiral.design(l_nh, **family(k)).summary()
                    for k, l_nh in (("lg", lg_nh), ("ls", ls_nh), ("ld", ld_nh))}

    # --- 8. passives --------------------------------------------------------
    s["cin"] = mim(cin_pf * 1e3)
    s["cout"] = mim(cout * 1e15)
    s["cb"] = mim(1000.0)                                         # 1 pF on the mirror gate
    # Supply decoupling for the chip environment (orla/conditions.yaml
    # environment: VDD through a 0-2 nH bondwire, VSS through 0-0.2 nH of
    # ground shared with the RF ports).  The bondwire and the ground
    # inductance close a loop through the decoupling: with the 5 pF of the
    # first design alone it resonated at f = 1/(2 pi sqrt((L_bw + L_gnd) C)),
    # 1.3-2.9 GHz with a bondwire and 5.0 GHz with 0.2 nH of ground and an
    # ideal supply, undamped (Q = sqrt(L/C)/R_bw ~ 300): the block's VSS and
    # VDD floated there and mu fell to -1.4 (lna/environment.md, before).
    #  * C_dmp in series with R_dmp damps the loop over the whole range:
    #    L_loop = 0.025-2.2 nH against C_dmp = 20 pF has sqrt(L/C) =
    #    1.1-10.5 ohm (geometric mean 3.4 ohm); R_dmp = 4.5 ohm holds the
    #    loop's Q = sqrt(L/C)/R between 0.24 and 2.3 (a scan of 10-30 pF x 2-10 ohm on the
    #    schematic view, 21 conditions x 30 points: 10 pF leaves mu < 0 at
    #    0.2 nH of ground; 20 pF with 3-4.5 ohm and 25-30 pF with 2-4 ohm
    #    are stable at every point; 10 ohm is stable only from 30 pF up).
    #    R_dmp = 4.5 ohm, not 3: on the extracted view with wiring
    #    inductance 3 ohm left mu' at 0.991 near 7.8 GHz (ss, -40 C, 1-2 nH
    #    of supply with 0.2 nH of ground; 5 of 630 points), where the loop
    #    through the drawn wiring is lower in Q with more R: with R_dmp
    #    changed in that extracted netlist, 2 ohm gave 0.970 there and
    #    4.5 or 6 ohm every point of that condition stable;
    #  * C_dec, 1 pF undamped beside M2, is the cascode gate's own
    #    high-frequency ground (M2's gate is VDD): its loop resonance stays
    #    above the band (11 GHz with 0.2 nH, lower Q where R_dmp's branch
    #    is in parallel); 5 pF there brought the 5 GHz resonance back.
    # R_dmp carries the tank's and the cascode gate's in-band return current:
    # at the environment's nominal point (1 nH bondwire, 0.05 nH of ground)
    # the schematic view's gain is 1.5 dB below the ideal supply's at
    # tt/ff/ss (0.3-0.9 dB with the undamped 5 pF before; lna/environment.md).
    s["cdec"] = mim(1000.0)                                       # 1 pF: cascode gate, local
    n_dmp = 3                                                     # the kit's MIM.g: <= 5625 um2 per MIM
    s["cdmp"] = {**mim(20000.0 / n_dmp), "n": n_dmp, "c_total_ff": 20000.0}   # 20 pF, damped
    rdmp_ohm, rdmp_l_um = 4.5, 0.5                                # rppd at its least length
    rdmp_w_um = round((70.0 + 260.0 * rdmp_l_um) / rdmp_ohm, 2)   # R = 70/w + 260 l/w (kit symbol)
    s["rdmp"] = {"r_ohm": rdmp_ohm, "w_um": rdmp_w_um, "l_um": rdmp_l_um}
    rb_ohm = 10e3                                                 # >> |Z| at the gate: little noise
    rb_w = 0.5
    s["rb"] = {"r_ohm": rb_ohm, "w_um": rb_w, "l_um": round(rb_ohm / 260.0 * rb_w, 2)}
    return s


def trim(s: dict, workdir) -> dict:
    """Simulation trims of what the hand equations leave out (C_gd Miller
    details, spiral parasitics, M2's drain capacitance, mirror V_DS mismatch):
      1. I_BIAS so that M1 carries I_D1 at tt;
      2. L_g (its inner opening d) so that Im Z_in(f0) = 0;
      3. L_D (its d) and C_out so that S22(f0) = 0 (output conjugate match).
    L_s, M1 and M2 stay as the Pucel sizing set them.  The spirals' own
    capacitance (orla/spiral.py) lowers Re Z_in, to 35.5 ohm at tt (UNMET
    figure:lna:input_resistance).  Two ways back were run (first cuts and
    schematic benches of python -m lna.flow at 4fba713 and cc23501,
    2026-12-18): L_s trimmed to Re Z_in = 50 ohm gave gain 12.7 dB and NF
    2.17 dB at tt (14.6 and 1.98 dB without); the 8 um wide L_g the search
    picked when ranked by Q alone gave 41.4 ohm and NF 2.10 dB at tt, and NF
    2.51 dB (over its 2.5 dB) at ss_typ_bcs +85 C 1.14 V.  The bench harness
    carries the layout's wiring capacitance between schematic nets
    (lna/layout_parasitics.json, from an extraction of lna/layout.py; e.g.
    ~25 fF g1-VSS, ~70 fF on nd), so L_g, L_D and C_out absorb it: without
    it the extracted block resonated at 4.5 GHz (S11 -7 dB, gain 9 dB)."""
    from scipy.optimize import brentq, least_squares
    from lna import bench
    wd = Path(workdir)
    s = json.loads(json.dumps(s))
    s["hand"] = {"ibias_ua": s["ibias_ua"], "lg_nh": s["spirals"]["lg"]["l_nh"],
                 "ld_nh": s["spirals"]["ld"]["l_nh"], "cout_ff": s["cout"]["c_ff"]}
    # operating-point check (lna/bench.py op_check): the bias search tries
    # I_BIAS from 0.7 to 1.5 x its hand value, so the reference current is the
    # design current at the I_BIAS tried, (1 + mirror ratio) x I_BIAS
    run = lambda tag: bench.sp(s, wd / tag, "tt", (F0_HZ, F0_HZ), 1,
                               ref_ma=(1 + s["n_mirror"]) * s["ibias_ua"] * 1e-3)

    def set_spiral(key, l_nh):
        g = s["spirals"][key]
        sp = spiral.solve_d(l_nh, g["w_um"], g["nr_r"], g["s_um"])       # keep w, turns if possible
        s["spirals"][key] = (sp or spiral.design(l_nh, f_hz=None, **family(key))).summary()   # l_nh: the DC inductance

    # 1. bias
    def id_err(ib):
        s["ibias_ua"] = ib
        return run("bias")["op"]["m1_ids"] * 1e3 - s["id1_ma"]
    ib0 = s["ibias_ua"]
    s["ibias_ua"] = round(brentq(id_err, 0.7 * ib0, 1.5 * ib0, xtol=0.05), 2)
    s["i_total_ma"] = s["id1_ma"] + s["ibias_ua"] * 1e-3
    for _ in range(2):
        # 2. input resonance
        def im_zin(lg):
            set_spiral("lg", lg)
            return bench.zin(run("lg")).imag
        lg0 = s["spirals"]["lg"]["l_nh"]
        brentq(im_zin, 0.6 * lg0, 1.4 * lg0, xtol=1e-3)
        # 3. output match
        def s22(x):
            set_spiral("ld", x[0])
            s["cout"] = mim(x[1])
            g = run("out")["s"][0, 1, 1]
            return [g.real, g.imag]
        x0 = [s["spirals"]["ld"]["l_nh"], s["cout"]["c_ff"]]
        r = least_squares(s22, x0, bounds=([0.3 * x0[0], 0.2 * x0[1]], [3 * x0[0], 5 * x0[1]]),
                          diff_step=1e-3, xtol=1e-6)
        s22(r.x)
    res = run("final")
    s["trimmed_zin_ohm"] = [bench.zin(res).real, bench.zin(res).imag]
    return s


MIM_SIDE_MIN_UM = 1.14            # cmim minimum side (kit PCell)


def mim(c_ff: float) -> dict:
    """Square cmim of capacitance c_ff (C_A = 1.5 fF/um^2 plus 40 aF/um perimeter)."""
    a, p = 1.5, 0.04
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * c_ff)) / (2 * a)
    side = max(round(side, 2), MIM_SIDE_MIN_UM)
    return {"c_ff": c_ff, "w_um": side, "l_um": side}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--char", default="build/lna/char")
    ap.add_argument("--out", default="build/lna/sizes.json")
    a = ap.parse_args(argv)
    d = Path(a.char)
    s = size(json.loads((d / "sweep.json").read_text()), json.loads((d / "fit.json").read_text()),
             load_spec())
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).with_name("sizes_hand.json").write_text(json.dumps(s, indent=1))
    s = trim(s, Path(a.out).parent / "trim")
    Path(a.out).write_text(json.dumps(s, indent=1))
    m1 = s["m1"]
    print(f"M1: W={m1['w_um']} um ({m1['ng']} x {m1['wf_um']} um), I_D={s['id1_ma']} mA, "
          f"R_opt(eq.1)={m1['ropt_eq1_ohm']:.1f} ohm; L_s={s['ls_hand_nh']:.3f} nH, "
          f"L_g={s['lg_hand_nh']:.3f} nH, L_D={s['ld_hand_nh']:.3f} nH, C_out={s['cout_hand_ff']:.0f} fF (hand); "
          f"trimmed: I_BIAS={s['ibias_ua']} uA, L_g={s['spirals']['lg']['l_nh']:.3f} nH, "
          f"L_D={s['spirals']['ld']['l_nh']:.3f} nH, C_out={s['cout']['c_ff']:.0f} fF, "
          f"Z_in={s['trimmed_zin_ohm'][0]:.1f}{s['trimmed_zin_ohm'][1]:+.1f}j ohm")


if __name__ == "__main__":
    main()
