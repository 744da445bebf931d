"""The LNA's noise figure by ngspice's noise analysis: a second figure beside
the S-parameter noise of lna/bench.py sp (`sp lin N f1 f2 1`, vector nf).

The harness is the block's own (lna/netlist.harness without its ports),
driven at RFIN by an AC voltage source VNS through a 50-ohm resistor RNS and
loaded at RFOUT by 50 ohm without noise:

  VNS ns 0 dc 0 ac 1        the input of the noise analysis
  RNS ns rfin 50            the source resistance: thermal noise at the
                            deck's temperature T, as every resistor of the deck
  RNL rfout 0 50 noisy=0    the load: ngspice lists no noise generator for it
                            (the bench checks that none is listed)

`noise v(rfout) vns lin N f1 f2 1` (one point per summary) gives, at each
frequency, the output noise density onoise_spectrum (V/sqrt(Hz)) and the
density due to each generator, RNS's as onoise_rns.  The noise factor with
the source at T is

  F_T = onoise_spectrum^2 / onoise_rns^2

(total output noise over the output noise due to the source alone; the load
adds none, as a noise figure counts none of the load's noise), and referred to T0 = 290 K as lna/bench.py nf_290 refers
ngspice's S-parameter NF: the equivalent noise temperature T_e = (F_T - 1) T,
F_290 = 1 + T_e / 290 = 1 + (F_T - 1) T / 290.

Every point is checked before it is used: both densities present and finite
numbers, the source's share positive and not above the total (F_T >= 1: a
ratio taken the wrong way round fails here), and the source's share equal to
the thermal noise of R_s at T through the gain, 4 k T R_s |H|^2, where |H| is
onoise_spectrum / inoise_spectrum (gate noise_source_share): this holds only
when the densities are V/sqrt(Hz), the source resistor sits at T and its
vector is the source's.  The two figures are held against each other point
by point (gate nf_noise_vs_sp_db, orla/gates.yaml).

The deck runs ngspice's default solver (a noise analysis under KLU stops, and
KLU's S-parameter noise is wrong): never KLU here, on either view."""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, ngspice
from orla.ngspice import SimulationError
from orla.spec import gate
from lna import bench, netlist

K_BOLTZMANN = 1.380649e-23          # J/K (SI, exact)
KELVIN = 273.15
R_SOURCE = 50.0
SOURCE = "rns"                      # the source resistor (ngspice's names are lower case)
LOAD = "rnl"                        # the noiseless load
SOURCE_GATE = "noise_source_share"
AGREE_GATE = "nf_noise_vs_sp_db"
_KLU = re.compile(r"^\s*\.opt\w*\b.*\bklu\b", re.I | re.M)


def terminations(r_ohm: float = R_SOURCE) -> str:
    """The source (VNS + RNS, noisy) at RFIN and the noiseless load RNL at RFOUT."""
    return (f"VNS ns 0 dc 0 ac 1\nRNS ns rfin {r_ohm:g}\n"
            f"RNL rfout 0 {r_ohm:g} noisy=0\n")


def noise_deck(body: str, f_hz=bench.BAND_HZ, n: int | None = None, op: bool = True) -> str:
    """A noise deck: `body` (title line, models, the circuit between the
    nodes rfin and rfout, its supplies; no ports) with terminations(), an op
    (every vector into op.raw, op: the operating-point check) and the noise
    analysis over f_hz (lin, n points; default the LNA's band points),
    the spectrum plot (noise1, every generator's density) into noise.raw."""
    n = conditions.band_points("lna") if n is None else n
    if _KLU.search(body):
        raise SimulationError("a noise deck with ngspice's KLU solver: its noise analysis stops there (and its "
                              "S-parameter noise is wrong); the noise bench runs the default solver")
    return (body + terminations() + ".control\n" + ("op\nwrite op.raw\n" if op else "") +
            f"noise v(rfout) vns lin {n} {f_hz[0]} {f_hz[1]} 1\n"
            "setplot noise1\nwrite noise.raw\nquit\n.endc\n.end\n")


def _vector(vecs: dict, name: str, what: str, n: int | None = None) -> np.ndarray:
    if name not in vecs:
        raise SimulationError(f"{what}: no vector '{name}' in the noise analysis' output")
    v = np.real(np.asarray(vecs[name])).astype(float)
    if v.ndim != 1 or v.size == 0 or (n is not None and v.size != n):
        raise SimulationError(f"{what}: vector '{name}' holds {v.size} points"
                              + (f", the sweep {n}" if n is not None else ""))
    bad = [i for i, x in enumerate(v) if not math.isfinite(x)]
    if bad:
        raise SimulationError(f"{what}: vector '{name}' is not a finite number at point {bad[0]}")
    return v


def nf_from_noise(vecs: dict, temp_c: float, r_ohm: float = R_SOURCE, what: str = "noise NF") -> dict:
    """Noise figure from the vectors of a noise analysis' spectrum plot
    (frequency, onoise_spectrum, inoise_spectrum, onoise_<source>): F_T, NF
    at T and referred to 290 K (lna/bench.py nf_290), per point.  Each check
    of the module's docstring failing is a SimulationError naming the point."""
    if not isinstance(vecs, dict):
        raise SimulationError(f"{what}: no noise vectors ({vecs!r})")
    if not (isinstance(temp_c, (int, float)) and math.isfinite(temp_c) and temp_c + KELVIN > 0):
        raise SimulationError(f"{what}: temperature {temp_c!r} C is not a temperature")
    f = _vector(vecs, "frequency", what)
    total = _vector(vecs, "onoise_spectrum", what, f.size)
    src = _vector(vecs, f"onoise_{SOURCE}", what, f.size)
    inoise = _vector(vecs, "inoise_spectrum", what, f.size)
    loads = [k for k in vecs if k == f"onoise_{LOAD}" or k.startswith(f"onoise_{LOAD}_")]
    if loads and any(np.any(np.abs(np.real(vecs[k])) > 0) for k in loads):
        raise SimulationError(f"{what}: the load {LOAD.upper()} adds noise ({', '.join(sorted(loads))}): "
                              "it must be noiseless (noisy=0)")
    t_k = temp_c + KELVIN
    g = gate(SOURCE_GATE)
    for i, fi in enumerate(f):
        at = f"{what} at {fi / 1e9:.6g} GHz"
        if not (src[i] > 0 and total[i] > 0 and inoise[i] > 0):
            raise SimulationError(f"{at}: output noise {total[i]:.4g}, the source's share {src[i]:.4g}, input-"
                                  f"referred {inoise[i]:.4g} V/sqrt(Hz): each must be positive")
        if total[i] < src[i]:
            raise SimulationError(f"{at}: the output noise {total[i]:.6g} V/sqrt(Hz) is below the source's share "
                                  f"{src[i]:.6g} (F < 1): total and source taken the wrong way round?")
        thermal = 4 * K_BOLTZMANN * t_k * r_ohm * (total[i] / inoise[i]) ** 2       # V^2/Hz at the output
        if not g.passes(src[i] ** 2, thermal):
            raise SimulationError(f"{at}: the source's share {src[i] ** 2:.6g} V^2/Hz is not the thermal noise of "
                                  f"{r_ohm:g} ohm at {t_k:.2f} K through the gain, {thermal:.6g} "
                                  f"({SOURCE_GATE}: {g.text()})")
    f_t = (total / src) ** 2
    nf_t = 10 * np.log10(f_t)
    return {"f_hz": f, "f_t": f_t, "nf_t_db": nf_t, "nf_db": bench.nf_290(nf_t, temp_c), "temp_c": float(temp_c),
            "onoise": total, "onoise_source": src}


def run_deck(deck: str, workdir, temp_c: float, name: str = "noise") -> dict:
    """Run a noise deck (noise_deck) and read its NF (nf_from_noise)."""
    wd = ngspice.run(deck, workdir, name)
    return read(Path(wd) / "noise.raw", temp_c)


def read(raw, temp_c: float) -> dict:
    """nf_from_noise of a noise analysis' output file; a file missing,
    garbled (cut off, not a raw file) or holding a value that is not a
    finite number is a SimulationError naming it."""
    raw = Path(raw)
    if not raw.is_file():
        raise SimulationError(f"{raw}: the noise analysis wrote no output")
    try:
        vecs = ngspice.load(raw)
    except (ValueError, KeyError, IndexError, UnicodeDecodeError) as e:
        raise SimulationError(f"{raw}: not a readable noise output ({type(e).__name__}: {e})") from None
    return nf_from_noise(vecs, temp_c, what=f"noise NF ({raw})")


def nf(sz: dict, workdir, corner="tt", vdd=None, temp_c=None, sch=None, netlist_file=None,
       n: int | None = None, ref_ma=None) -> dict:
    """The LNA's NF by the noise analysis at one condition, on the schematic
    view (written from sz, or the schematic sch) or an extracted view
    (netlist_file); the op is checked as the S-parameter bench checks its
    own (lna/bench.py op_check)."""
    temp_c = conditions.temp_or_nominal(temp_c)
    body = netlist.harness(sz, workdir, corner, vdd, temp_c, ports=False, sch=sch, netlist=netlist_file)
    deck = noise_deck(body, n=n)
    res = run_deck(deck, workdir, temp_c)
    res["op_check"] = bench.op_check(Path(workdir) / "op.raw", sz, workdir, corner, vdd, temp_c, sch,
                                     netlist_file is not None, ref_ma, what=", noise analysis")
    return res


def compare(f_noise, nf_noise_db, f_sp, nf_sp_db, what: str = "NF") -> dict:
    """The two figures (dB, both at 290 K) point by point: the same
    frequencies, each a finite number, |difference| within the gate
    nf_noise_vs_sp_db at every point.  {"rows": [{f_ghz, noise, sp, diff,
    pass}], "worst_diff", "worst_at_ghz", "rule", "pass"}; a point missing or
    not a number is a SimulationError naming it."""
    fa, fb = np.asarray(f_noise, float), np.asarray(f_sp, float)
    a, b = np.asarray(nf_noise_db, float), np.asarray(nf_sp_db, float)
    if not (fa.ndim == fb.ndim == a.ndim == b.ndim == 1) or not (fa.size == a.size and fb.size == b.size):
        raise SimulationError(f"{what}: frequencies and figures do not pair up ({fa.size}/{a.size} noise, "
                              f"{fb.size}/{b.size} S-parameter)")
    if fa.size == 0:
        raise SimulationError(f"{what}: no point to compare")
    if fa.size != fb.size or not np.allclose(fa, fb, rtol=1e-9, atol=1.0):
        raise SimulationError(f"{what}: the two analyses ran at different frequencies ({fa.size} and {fb.size} "
                              "points)")
    bench.band_mask(fa)                   # the band is in the sweep
    g = gate(AGREE_GATE)
    rows = []
    for fi, x, y in zip(fa, a, b):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise SimulationError(f"{what} at {fi / 1e9:.6g} GHz: noise analysis {x!r}, S-parameter {y!r} dB: "
                                  "not a finite number")
        rows.append({"f_ghz": fi / 1e9, "noise": float(x), "sp": float(y), "diff": float(x - y),
                     "pass": bool(g.passes(float(x), float(y)))})
    worst = max(rows, key=lambda r: abs(r["diff"]))
    return {"rows": rows, "worst_diff": worst["diff"], "worst_at_ghz": worst["f_ghz"], "rule": g.text(),
            "pass": all(r["pass"] for r in rows)}


def independent_nf(sz: dict, workdir, cond: dict, sch=None, netlist_file=None, op_devices=None) -> dict:
    """Both analyses at one condition (orla/conditions.py) on one view, side
    by side: the S-parameter bench (lna/bench.py sp, the band's points) and
    the noise bench, each referred to 290 K, and their comparison (compare)."""
    wd = Path(workdir)
    n = conditions.band_points("lna")
    netlist.coupling_of(sz)           # the spirals' coupling (cached per process): once, before both harnesses need it

    def timed(fn):
        t0 = time.time()
        return fn(), time.time() - t0
    with ThreadPoolExecutor(2) as ex:
        js = ex.submit(timed, lambda: bench.sp(sz, wd / "sp", cond["corner"], n=n, vdd=cond["vdd"],
                                               temp_c=cond["temp_c"], sch=sch, netlist_file=netlist_file,
                                               op_devices=op_devices))
        jz = ex.submit(timed, lambda: nf(sz, wd / "noise", cond["corner"], cond["vdd"], cond["temp_c"], sch,
                                         netlist_file, n))
        (s, t_sp), (z, t_noise) = js.result(), jz.result()
    cmp = compare(z["f_hz"], z["nf_db"], s["f_hz"], s["nf_db"], f"NF at {cond['name']}")
    return {"condition": cond["name"], "view": "post-layout" if netlist_file is not None else "schematic",
            "f_hz": z["f_hz"], "nf_noise_db": z["nf_db"], "nf_sp_db": np.asarray(s["nf_db"], float),
            "nf_noise_t_db": z["nf_t_db"], "compare": cmp, "seconds": {"sp": t_sp, "noise": t_noise},
            "workdir": wd}
