"""LNA benches: operating point + S-parameters/noise, and two-tone IIP3.

All sources, ports and loads are test harness (lna/netlist.harness); the block
itself holds kit devices and spiral models only."""
from __future__ import annotations

import hashlib
import json
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, ngspice, opcheck, twoport
from orla.spec import InputError, extreme, gate
from orla.ngspice import SimulationError
from lna import netlist

BAND_HZ = conditions.band_hz()
F0_HZ = conditions.f0_hz()


def nf_290(nf_db, temp_c):
    """ngspice refers NF to the analysis temperature T; refer it to the
    standard T0 = 290 K through the equivalent noise temperature
    T_e = (F_T - 1) T:  F_290 = 1 + T_e / 290."""
    t = temp_c + 273.15
    return 10 * np.log10(1 + (10 ** (np.asarray(nf_db) / 10) - 1) * t / 290.0)


def nf_at(nf290_db, temp_c):
    """Inverse of nf_290: a noise figure referred to T0 = 290 K, referred back
    to the analysis temperature (F_T = 1 + (F_290 - 1) 290 / T)."""
    t = temp_c + 273.15
    return 10 * np.log10(1 + (10 ** (np.asarray(nf290_db) / 10) - 1) * 290.0 / t)


def rn_290(rn_ohm, temp_c):
    """R_n (a noise power in units of 4kT) referred from the analysis
    temperature T to T0 = 290 K, like NF in nf_290: R_n,290 = R_n T / 290."""
    return np.asarray(rn_ohm, float) * (temp_c + 273.15) / 290.0


def op_vecs(m1="xdut.xm1.x1", m2="xdut.xm2.x1") -> dict:
    """Operating-point vectors; m1/m2 name the instance path of (a finger of) M1/M2."""
    v = {"ivdd": "-vdd#branch", "iref": "-vref#branch"}
    for tag, path in (("m1", m1), ("m2", m2)):
        for q in ("vds", "vdss", "vgs", "vth", "ids"):
            v[f"{tag}_{q}"] = f"@n.{path}.nsg13_lv_nmos[{q}]"
    return v


OP_VECS = op_vecs()


def _op_lines(vecs=None):
    """op, the named vectors as `let`s, and op.raw with every vector of the
    op (node voltages and branch currents too: orla/opcheck.py checks them)."""
    vecs = vecs or OP_VECS
    lets = "".join(f"let {k} = {v}\n" for k, v in vecs.items())
    return f"op\n{lets}write op.raw\n"


# ---------------------------------------------------------------- operating-point sanity
SUPPLIES = ("vdd", "vref")          # harness sources whose current is the LNA's supply current


def design_current_ma(sz: dict) -> float:
    """The schematic view's reference: the sized design current
    I(VDD) + I(IBIAS) (lna/sizes.json i_total_ma)."""
    return float(sz["i_total_ma"])


_REF_OPS: dict = {}
_REF_LOCK = threading.RLock()


def schematic_op_ma(sz: dict, workdir, corner="tt", vdd=None, temp_c=None, sch=None) -> float:
    """The extracted view's reference: I(VDD) + I(IBIAS) of the schematic
    view's own op at the same corner, supply and temperature (an op-only
    ngspice run of the schematic netlist, itself checked against the rails
    and the design current), cached per condition in this process."""
    vdd = sz["vdd_v"] if vdd is None else vdd
    temp_c = conditions.temp_or_nominal(temp_c)
    key = (hashlib.sha256(json.dumps(sz, sort_keys=True, default=str).encode()).hexdigest(),
           str(Path(sch).resolve()) if sch else None, corner, float(vdd), float(temp_c))
    with _REF_LOCK:
        if key not in _REF_OPS:
            wd = Path(workdir) / "schematic_op"
            deck = netlist.harness(sz, wd, corner, vdd, temp_c, sch=sch) + ".control\nop\nwrite op.raw\nquit\n.endc\n.end\n"
            ngspice.run(deck, wd, "op")
            ref = design_current_ma(sz) if sch is None or is_sized_schematic(sz, sch, wd) else \
                opcheck.Unreferenced(OTHER_SCHEMATIC)
            chk = opcheck.check_raw(wd / "op.raw", (0.0, vdd), f"LNA schematic (reference op) {_cond(corner, temp_c, vdd)}",
                                    SUPPLIES, ref)
            _REF_OPS[key] = chk["supply_ma"]
        return _REF_OPS[key]


_SIZED: dict = {}


def is_sized_schematic(sz: dict, sch, workdir) -> bool:
    """Whether the schematic file `sch` is the one lna/schematic.py writes
    from the sizes `sz` (the flow's and the committed one are; a planted
    fault's copy is not), cached per file content in this process."""
    text = Path(sch).read_text()
    key = (hashlib.sha256(json.dumps(sz, sort_keys=True, default=str).encode()).hexdigest(),
           hashlib.sha256(text.encode()).hexdigest())
    with _REF_LOCK:
        if key not in _SIZED:
            from lna import schematic
            _SIZED[key] = schematic.write(sz, Path(workdir) / "sized_sch" / "lna.sch").read_text() == text
        return _SIZED[key]


OTHER_SCHEMATIC = ("a schematic other than the one written from the sizes (a planted fault's copy, another "
                   "design): the sized design current is not its reference")


def _cond(corner, temp_c, vdd) -> str:
    return f"{corner} {temp_c:g} C {vdd:g} V"


def op_check(raw, sz: dict, workdir, corner="tt", vdd=None, temp_c=None, sch=None, post_layout=False,
             ref_ma=None, what="") -> dict:
    """Operating-point sanity of an LNA bench's op (orla/opcheck.py): every
    node within [0, VDD] and I(VDD) + I(IBIAS) against the reference, the
    design current for the schematic view or the schematic view's op at the
    same condition for an extracted view (post_layout) unless ref_ma is
    given.  A schematic other than the one written from `sz` (a planted
    fault, another design) has no reference: its supply current is recorded
    as not compared (orla.opcheck.Unreferenced, saying why) and only the
    rails are checked.  An error names the condition."""
    vdd = sz["vdd_v"] if vdd is None else vdd
    temp_c = conditions.temp_or_nominal(temp_c)
    if ref_ma is None:
        if post_layout:
            ref_ma = schematic_op_ma(sz, workdir, corner, vdd, temp_c, sch)
        elif sch is None or is_sized_schematic(sz, sch, workdir):
            ref_ma = design_current_ma(sz)
        else:
            ref_ma = opcheck.Unreferenced(OTHER_SCHEMATIC)
    where = f"LNA {'post-layout' if post_layout else 'schematic'} {_cond(corner, temp_c, vdd)}{what}"
    return opcheck.check_raw(raw, (0.0, vdd), where, SUPPLIES, ref_ma)


def sp(sz: dict, workdir, corner="tt", f_hz=(BAND_HZ[0], BAND_HZ[1]), n=21, vdd=None,
       temp_c=None, extra_sp=None, sch=None, netlist_file=None, op_devices=None, post_layout=None,
       ref_ma=None, env=None) -> dict:
    """Operating point and S-parameters with noise over f_hz (lin, n points).
    extra_sp=(f1, f2, n) adds a log sweep (stability) without noise.  The
    op is checked first (op_check; post_layout: the netlist_file is an
    extracted view, by default when one is given).  env: a point of the
    chip environment in the harness (lna/netlist.harness), None: ideal."""
    vecs = op_vecs(*op_devices) if op_devices else OP_VECS
    temp_c = conditions.temp_or_nominal(temp_c)
    ctl = [_op_lines(vecs), f"sp lin {n} {f_hz[0]} {f_hz[1]} 1\nwrite sp.raw\n"]
    if extra_sp:
        ctl.append(f"sp dec {extra_sp[2]} {extra_sp[0]} {extra_sp[1]} 0\nwrite spw.raw\n")
    deck = netlist.harness(sz, workdir, corner, vdd, temp_c, sch=sch, netlist=netlist_file, env=env) + ".control\n" + "".join(ctl) + "quit\n.endc\n.end\n"
    wd = ngspice.run(deck, workdir, "sp")
    chk = op_check(Path(wd) / "op.raw", sz, workdir, corner, vdd, temp_c, sch,
                   netlist_file is not None if post_layout is None else post_layout, ref_ma)
    raw = ngspice.load(Path(wd) / "op.raw")
    op = {k: float(np.real(raw[k][0])) for k in vecs}
    v = ngspice.load(Path(wd) / "sp.raw")
    res = {"op": op, "f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v),
           "nf_db": nf_290(np.real(v["nf"]), temp_c), "nfmin_db": nf_290(np.real(v["nfmin"]), temp_c),
           "rn_ohm": np.real(v["rn"]),
           "sopt": v["sopt"], "op_check": chk}
    if extra_sp:
        w = ngspice.load(Path(wd) / "spw.raw")
        res["wide"] = {"f_hz": np.real(w["frequency"]), "s": twoport.s_matrix(w)}
    return res


def band_mask(f_hz) -> np.ndarray:
    """The points of a sweep inside the band (an error if there are none)."""
    f = np.asarray(f_hz, float)
    m = (f >= BAND_HZ[0] - 1) & (f <= BAND_HZ[1] + 1)
    if not m.any():
        raise SimulationError("no point of the band in the sweep")
    return m


def band_extreme(f_hz, values, what: str, sense: str) -> float:
    """The greatest or least (sense) of `values` over the points of a band
    sweep; a value that is not a finite number (or no point at all) is a
    SimulationError naming `what` and the frequency."""
    vals = {f"{float(f) / 1e9:.9g} GHz": v for f, v in zip(np.asarray(f_hz, float), np.asarray(values, float))}
    if len(vals) != len(np.asarray(values)):
        raise SimulationError(f"{what}: {len(np.asarray(values))} values at {len(vals)} distinct frequencies")
    try:
        return extreme(vals, what, sense)[1]
    except InputError as e:
        raise SimulationError(str(e)) from e


def band_s_rows(f_hz, s) -> dict:
    """Worst-in-band S-parameter figures (dB): greatest |S11|, |S12|,
    |S22|, least |S21| over the band's points (one point alone past a limit
    is the figure); a point that is not a finite number is an error naming
    the figure and the frequency."""
    m = band_mask(f_hz)
    f = np.asarray(f_hz, float)[m]
    s = np.asarray(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        db = lambda x: 20 * np.log10(np.abs(x[m]))
        return {"s11": band_extreme(f, db(s[:, 0, 0]), "in-band s11", "greatest"),
                "gain": band_extreme(f, db(s[:, 1, 0]), "in-band gain", "least"),
                "s12": band_extreme(f, db(s[:, 0, 1]), "in-band s12", "greatest"),
                "s22": band_extreme(f, db(s[:, 1, 1]), "in-band s22", "greatest")}


def in_band(res: dict) -> dict:
    """Worst-in-band figures from an sp() result: band_s_rows(), the
    greatest NF and NF_min over the band, and the supply current; a figure
    that is not a finite number is an error naming it."""
    m = band_mask(res["f_hz"])
    f = np.asarray(res["f_hz"], float)[m]
    out = {**band_s_rows(res["f_hz"], res["s"]),
           "nf": band_extreme(f, np.asarray(res["nf_db"], float)[m], "in-band nf", "greatest"),
           "nfmin": band_extreme(f, np.asarray(res["nfmin_db"], float)[m], "in-band nfmin", "greatest"),
           "supply_current": (res["op"]["ivdd"] + res["op"]["iref"]) * 1e3}
    for k, val in out.items():
        if not math.isfinite(val):
            raise SimulationError(f"in-band {k} is not a number")
    return out


def zin(res: dict, f0=F0_HZ) -> complex:
    i = int(np.argmin(abs(res["f_hz"] - f0)))
    return complex(twoport.gamma2z(res["s"][i, 0, 0]))


# ---------------------------------------------------------------- two-tone IIP3
DF_HZ = 100e6                 # tone spacing
T_SETTLE_NS, T_WIN_NS, T_STEP_PS = 5.0, 10.0, 2.0


def two_tone_deck(harness: str, pin_dbm: float, pre: str = "", klu: bool = False, op: bool = True) -> str:
    """Two tones f0 -/+ 50 MHz, each pin_dbm available from 50 ohm, into the
    harness (ports=False); `pre` is control text run first (MC reseeding).
    op: an op first, every vector in op.raw (the operating-point check)."""
    f1, f2 = F0_HZ - DF_HZ / 2, F0_HZ + DF_HZ / 2
    va = math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)       # open-circuit amplitude per tone
    return (harness +
            f"VS src 0 dc 0 sin(0 {va} {f1})\nVS2 src2 src dc 0 sin(0 {va} {f2})\n"
            "RS src2 rfin 50\nRL rfout 0 50\n"
            ".options reltol=1e-5 abstol=1e-13 vntol=1e-9\n" + (netlist.KLU_OPTION if klu else "") +
            ".control\n" + pre + ("op\nwrite op.raw\n" if op else "") +
            f"tran {T_STEP_PS}p {T_SETTLE_NS + T_WIN_NS}n {T_SETTLE_NS}n {T_STEP_PS}p\n"
            "linearize v(rfout)\nwrite tt.raw v(rfout)\nquit\n.endc\n.end\n")


def two_tone_result(v: dict, pin_dbm: float) -> dict:
    """Output powers of a fundamental (the mean of the two tones, dBm) and
    of the larger IM3 product (2f1 - f2 or 2f2 - f1, named in im3_at) by a
    coherent DFT over the 10 ns window (an integer number of cycles of
    every tone and product), and the extrapolated IIP3.  A waveform that is
    missing, too short or not finite, or a tone of no power, is an error
    naming it."""
    f1, f2 = F0_HZ - DF_HZ / 2, F0_HZ + DF_HZ / 2
    if "time" not in v or "rfout" not in v:
        raise SimulationError(f"two-tone {pin_dbm:+g} dBm: no {'time' if 'time' not in v else 'rfout'} vector")
    t, y = np.real(v["time"]), np.real(v["rfout"])
    m = t >= T_SETTLE_NS * 1e-9 - 1e-15
    t, y = t[m][:-1], y[m][:-1]                                   # one window, last point excluded
    if t.size < 100:
        raise SimulationError("two-tone: transient window too short")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(t))):
        raise SimulationError(f"two-tone {pin_dbm:+g} dBm: v(rfout) is not a finite number in the window")

    def p_dbm(f, name):
        a = 2 * abs(np.mean(y * np.exp(-2j * math.pi * f * t)))  # amplitude of the tone at f
        if not (math.isfinite(a) and a > 0):
            raise SimulationError(f"two-tone {pin_dbm:+g} dBm: no power at {name} ({f / 1e9:.4g} GHz)")
        return 10 * math.log10(a ** 2 / (2 * 50) / 1e-3)
    fund = 0.5 * (p_dbm(f1, "f1") + p_dbm(f2, "f2"))
    im3_at, im3 = extreme({"2f1-f2": p_dbm(2 * f1 - f2, "2f1-f2"), "2f2-f1": p_dbm(2 * f2 - f1, "2f2-f1")},
                          f"two-tone {pin_dbm:+g} dBm IM3", "greatest")
    return {"pin_dbm": pin_dbm, "pout_fund_dbm": fund, "pout_im3_dbm": im3, "im3_at": im3_at,
            "iip3_dbm": pin_dbm + (fund - im3) / 2}


def two_tone(sz: dict, workdir, pin_dbm: float, corner="tt", vdd=None, temp_c=None, sch=None,
             netlist_file=None, env=None) -> dict:
    # KLU for the extracted view (lna/netlist.py KLU_OPTION): same result as
    # the default solver on the schematic to 1e-8 dB, 5x faster on the
    # extracted netlist
    deck = two_tone_deck(netlist.harness(sz, workdir, corner, vdd, temp_c, ports=False, sch=sch,
                                         netlist=netlist_file, env=env), pin_dbm, klu=netlist_file is not None)
    wd = ngspice.run(deck, workdir, "twotone")
    op_check(Path(wd) / "op.raw", sz, workdir, corner, vdd, temp_c, sch, netlist_file is not None,
             what=f", two-tone {pin_dbm:+g} dBm")
    return two_tone_result(ngspice.load(Path(wd) / "tt.raw"), pin_dbm)


def slopes_ok(im3_slope: float, fund_slope, where: str):
    """The two-tone's weakly nonlinear region: IM3 slope and fundamental
    slope (None: not measured) inside their windows (orla/gates.yaml), or the
    IIP3 is refused with an error naming both."""
    ok = gate("im3_slope").passes(im3_slope) and (fund_slope is None or gate("fund_slope").passes(fund_slope))
    if not ok:
        fs = "not measured" if fund_slope is None else f"{fund_slope:.3f}"
        raise SimulationError(f"{where}: IM3 slope {im3_slope:.3f} dB/dB ({gate('im3_slope').text()}), "
                              f"fundamental slope {fs} ({gate('fund_slope').text()}): "
                              "not in the weakly nonlinear region; no IIP3 reported")


def two_tone_slopes(pts: list, where: str) -> tuple:
    """IM3 and fundamental output slopes (dB/dB) between two two-tone
    levels (two_tone_result()s), checked by slopes_ok()."""
    if len(pts) != 2:
        raise SimulationError(f"{where}: {len(pts)} two-tone levels, two are needed")
    for p in pts:
        for k in ("pin_dbm", "pout_im3_dbm", "pout_fund_dbm"):
            if not isinstance(p.get(k), (int, float)) or not math.isfinite(p[k]):
                raise SimulationError(f"{where}: two-tone {k} of the level {p.get('pin_dbm')} is {p.get(k)!r}, "
                                      "not a finite number; no IIP3 reported")
    d = pts[1]["pin_dbm"] - pts[0]["pin_dbm"]
    if not d > 0:
        raise SimulationError(f"{where}: two-tone levels {pts[0]['pin_dbm']:g}, {pts[1]['pin_dbm']:g} dBm: "
                              "the second must be the higher")
    im3 = (pts[1]["pout_im3_dbm"] - pts[0]["pout_im3_dbm"]) / d
    fund = (pts[1]["pout_fund_dbm"] - pts[0]["pout_fund_dbm"]) / d
    slopes_ok(im3, fund, where)
    return im3, fund


def iip3(sz: dict, workdir, corner="tt", levels=(-50.0, -40.0), vdd=None, temp_c=None, sch=None,
         netlist_file=None, env=None) -> dict:
    """IIP3 at two input levels; the IM3 slope must be close to 3 or the
    figure is refused."""
    # the levels are independent transients: run side by side (the extracted
    # view's take minutes each; in a pool of conditions the slowest corner
    # would otherwise run its two levels one after the other alone)
    with ThreadPoolExecutor(len(levels)) as ex:
        pts = list(ex.map(lambda p: two_tone(sz, Path(workdir) / f"pin{p:+.0f}", p, corner, vdd, temp_c, sch,
                                             netlist_file, env), levels))
    slope, fslope = two_tone_slopes(pts, "IIP3")
    return {"iip3_dbm": pts[0]["iip3_dbm"], "iip3_hi_dbm": pts[1]["iip3_dbm"], "im3_slope": slope,
            "fund_slope": fslope, "points": pts}
