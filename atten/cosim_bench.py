"""Co-simulated bench of the receive chain LNA + stepped attenuator with its
serial register: ONE ngspice transient in which

* the register (atten/rtl/atten_reg.v, Verilator, one d_cosim instance) is
  reset and then written serially (default codes 1, 2, 3, 0) by ideal PWL
  harness sources on clk / rst_n / sdata / load through adc_bridges
  (atten/cosim.py);
* its decoded outputs sw6_on/off, sw12_on/off drive the attenuator's switch
  gates through dac_bridges (0 / 1.2 V);
* the chain runs the whole time exactly as the small-signal bench builds it
  (atten/bench.py chain_deck: LNA schematic netlist + attenuator schematic
  netlist, kit models, VDD 1.2 V, IBIAS reference current), driven by a
  50-ohm source with a sine at 5.25 GHz (-40 dBm available, on from t = 0)
  into a 50-ohm load.

Gain is measured in the transient because ac/sp analyses only see the
digital state at t = 0 (../shared/TOOLCHAIN.md).  In a window of an integer
number of RF cycles (42 cycles = 8.0 ns) that ends 2 ns before the next load
edge (or the end of the run) -- i.e. >= 15 ns after the write's own load
edge, whose switch transient has a ~1.4 ns gate time constant -- a coherent
DFT at 5.25 GHz of v(rfout) and of the open-circuit source v(src) gives

    G = 20 log10(2 |V_out| / |V_src|)    (= |S21| for 50-ohm source and load).

The first window (setting 0, after reset) ends 2 ns before the first load
edge; reset_cycles = 4 gives the chain 40 ns from t = 0 to settle first.

Each window's G is compared with S21 at 5.25 GHz of the same setting from
the small-signal chain bench (atten/bench.py run_chain, same netlists and
corner).  Tolerance TOL_DB = 0.3 dB on the gain and on the step vs setting 0:
the two analyses differ only by numerical integration (tmax = T_RF/40,
trapezoidal), the residual switching / bias transient in the window, and
compression at -40 dBm; together these are below 0.05 dB here (the
half-window difference in the results bounds the transient part), so 0.3 dB
leaves a 6x margin against false alarms while staying well below the
smallest wrong-state error of the register (a wrong section state moves the
gain by >= 6 dB, a half-on section by several dB), and below a third of the
+-1 dB step-error limit of atten/spec.yaml.

Run: python -m atten.cosim_bench [--corner tt] [--codes 1 2 3 0]
  -> build/atten/cosim/bench/results.json and cosim_trace.png"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import env, twoport
from orla.spec import gate
from orla.ngspice import SimulationError
from atten import bench, cosim
from lna import bench as lna_bench

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "atten" / "cosim" / "bench"

F0_HZ = bench.F0_HZ
T_RF = 1 / F0_HZ
PIN_DBM = -40.0                     # available from the 50-ohm source
WIN_CYCLES = 42                     # 42 / 5.25 GHz = 8.0 ns
T_GUARD = 2e-9                      # window ends this long before the next load edge
T_MIN_SETTLE = 10e-9                # window must start at least this long after its load edge
TMAX = T_RF / 40                    # max. time step (<= T_RF/20 asked)
PERIOD = cosim.PERIOD_S             # register clock period (orla/conditions.yaml serial_interface)
SETTLE_CYCLES = cosim.SERIAL["settle_cycles"]   # idle cycles after each load
RESET_CYCLES = cosim.SERIAL["reset_cycles"]     # chain settles in reset before the first write
TOL_DB = gate("cosim_gain_db").limit   # co-sim vs small-signal (gain and step), see module doc
STEP_TOL_DB = bench.load_spec()["step_error"].limit   # step vs nominal 6k dB (atten/spec.yaml step_error)
CODES = (1, 2, 3, 0)
OPTIONS = ".options reltol=1e-5 abstol=1e-13 vntol=1e-9\n"   # as the LNA's two-tone bench


def source_amplitude(pin_dbm: float = PIN_DBM) -> float:
    """Open-circuit amplitude of a 50-ohm source with pin_dbm available."""
    return math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)


def windows(seq: cosim.Sequence) -> list[dict]:
    """Measurement windows: setting 0 after reset, then one per write.  Each
    ends T_GUARD before the next load edge (or the end of the run) and spans
    WIN_CYCLES RF periods."""
    ends = [seq.t_load[0]] + list(seq.t_load[1:]) + [seq.t_stop]
    starts_after = [0.0] + list(seq.t_load)
    codes = [0] + list(seq.codes)
    out = []
    for i, (c, t_end, t_prev) in enumerate(zip(codes, ends, starts_after)):
        t1 = t_end - T_GUARD
        t0 = t1 - WIN_CYCLES * T_RF
        if t0 - t_prev < T_MIN_SETTLE:
            raise ValueError(f"window {i}: starts {(t0 - t_prev) * 1e9:.1f} ns after its load edge "
                             f"(< {T_MIN_SETTLE * 1e9:.0f} ns): lengthen period/settle cycles")
        out.append({"index": i, "code": c, "write": i > 0, "t_load_s": t_prev if i else None,
                    "t0_s": t0, "t1_s": t1})
    return out


def phasor(t, y, f, t0, t1) -> complex:
    """Coherent DFT bin at f over [t0, t1] (an integer number of periods):
    (2/T) * integral y exp(-j w t) dt, trapezoidal on the simulator's own
    (non-uniform) time points with the window ends interpolated."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return complex(2 / (t1 - t0) * np.trapezoid(yy * np.exp(-2j * math.pi * f * tt), tt))


def measure(vec: dict, win: dict) -> dict:
    t, out, src = vec["time"], np.real(vec["rfout"]), np.real(vec["src"])
    t0, t1 = win["t0_s"], win["t1_s"]

    def gain(a, b):
        return 20 * math.log10(2 * abs(phasor(t, out, F0_HZ, a, b)) / abs(phasor(t, src, F0_HZ, a, b)))
    g = gain(t0, t1)
    tm = t0 + (WIN_CYCLES // 2) * T_RF                 # 21 cycles each half
    g1, g2 = gain(t0, tm), gain(tm, t1)
    n_pts = int(np.count_nonzero((t >= t0) & (t <= t1)))
    dt_max = float(np.max(np.diff(t[(t >= t0) & (t <= t1)])))
    return {"gain_db": g, "half_window_diff_db": g2 - g1, "points": n_pts, "dt_max_s": dt_max}


def small_signal(nl: dict, workdir, corner: str, mc_seed=None) -> dict:
    """S21 (dB) at 5.25 GHz per setting from the chain's sp bench."""
    per = bench.run_chain(nl, workdir, corner, mc_seed=mc_seed)
    return {k: float(np.interp(F0_HZ, r["f_hz"], twoport.db20(r["s"][:, 1, 0]))) for k, r in per.items()}


def transient(nl: dict, workdir, codes=CODES, corner: str = "tt", so=None,
              pin_dbm: float = PIN_DBM) -> cosim.Result:
    wd = Path(workdir)
    header = bench.chain_deck(nl, wd, corner, ports=False, controls=False)
    extra = (f"* RF harness: 50-ohm source, {pin_dbm} dBm available at {F0_HZ / 1e9} GHz, 50-ohm load\n"
             f"VS src 0 dc 0 sin(0 {source_amplitude(pin_dbm):.6g} {F0_HZ:.6g})\n"
             "RS src rfin 50\nRL rfout 0 50\n" + OPTIONS)
    # operating point: the chain's LNA current against the LNA schematic
    # view's design current, as the small-signal chain bench checks it
    return cosim.run(list(codes), workdir=wd, period=PERIOD, settle=SETTLE_CYCLES, reset_cycles=RESET_CYCLES,
                     header=header, extra_netlist=extra, extra_save=["rfout", "src", "lnaout"],
                     tstep=TMAX, tmax=TMAX, so=so,
                     where=f"co-simulated chain (LNA schematic + attenuator + register) {corner} 27 C "
                           f"{bench.VDD_V:g} V", supplies=lna_bench.SUPPLIES, ref_ma=bench.lna_reference_ma())


# a window's gates: its figure -> the gate it is held against (orla/gates.yaml)
ROW_GATES = {"gain_diff_db": "cosim_gain_db", "step_diff_db": "cosim_step_db",
             "half_window_diff_db": "cosim_settled_db"}


def row_failures(r: dict) -> list[str]:
    """What one window misses, named: gain and step against the small-signal
    bench (cosim_gain_db, cosim_step_db), the window settled
    (cosim_settled_db), and the step within the spec's step_error row; a
    figure missing or not a finite number is a miss."""
    lims = {key: gate(g) for key, g in ROW_GATES.items()}
    lims["step_error_db"] = bench.load_spec()["step_error"]
    out = []
    for key, lim in lims.items():
        v = r.get(key)
        if not lim.passes(v):
            out.append(f"window {r.get('index')} (code {r.get('code')}): {key} = {v!r} ({lim.name} {lim.text()})")
    return out


def row_pass(r: dict) -> bool:
    """One window's verdict (row_failures() empty)."""
    return not row_failures(r)


def levels_pass(after: dict, code: int) -> bool:
    """The control nets after a write of `code` at its 0 / VDD levels
    (atten/bench.py level_errors)."""
    return not bench.level_errors(after, code)


def verdict(rows: list, writes: list, codes) -> dict:
    """The bench's verdict: every window (reset, then one per write) and
    every write's control levels (register_level_v); a window or a write
    missing, or any of them past its gate, fails, named in "failures"."""
    codes = list(codes)
    fails = []
    if [r.get("code") for r in rows] != [0] + codes:
        fails.append(f"windows of codes {[r.get('code') for r in rows]}, expected {[0] + codes} (reset, then "
                     "each write)")
    if [w["code"] for w in writes] != codes:
        fails.append(f"writes of codes {[w['code'] for w in writes]}, expected {codes}")
    for r in rows:
        fails += row_failures(r)
    levels = [{"code": w["code"], "errors": bench.level_errors(w["after"], w["code"])} for w in writes]
    for i, lv in enumerate(levels):
        fails += [f"write {i + 1} (code {lv['code']}): {e}" for e in lv["errors"]]
    return {"control_levels": levels, "control_levels_ok": bool(writes) and not any(lv["errors"] for lv in levels),
            "failures": fails, "pass": not fails}


def run(out=BUILD, codes=CODES, corner: str = "tt", sz_att: dict | None = None, sch=None, rtl=None,
        plot: bool = True) -> dict:
    """The co-simulated bench.  rtl: a register source to use instead of
    atten/rtl/atten_reg.v (a planted fault; built under out/so)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    if sz_att is None and sch is None:
        sz_att = json.loads(Path(__file__).with_name("sizes.json").read_text())
    nl = bench.prepare(out, sz_att, sch)
    so = cosim.build(out / "so", rtl=rtl) if rtl else cosim.build()
    with ThreadPoolExecutor(2) as ex:                  # the sp reference beside the tran
        f_ss = ex.submit(small_signal, nl, out / "sp", corner)
        t0 = time.time()
        res = transient(nl, out / "tran", codes, corner, so)
        t_tran = time.time() - t0
        s21 = f_ss.result()
    rows = []
    for w in windows(res.sequence):
        m = measure(res.vectors, w)
        rows.append({**w, **m, "s21_db": s21[w["code"]]})
    g0, s0 = rows[0]["gain_db"], rows[0]["s21_db"]
    for r in rows:
        r["step_db"] = g0 - r["gain_db"]
        r["s21_step_db"] = s0 - r["s21_db"]
        r["nominal_db"] = bench.NOMINAL_DB[r["code"]]
        r["gain_diff_db"] = r["gain_db"] - r["s21_db"]
        r["step_diff_db"] = r["step_db"] - r["s21_step_db"]
        r["step_error_db"] = r["step_db"] - r["nominal_db"]
        r["pass"] = row_pass(r)
    # the register itself: levels after each write (the control nodes as the
    # switches see them), part of the verdict with every window
    v = verdict(rows, [{"code": w.code, "after": w.after} for w in res.writes], codes)
    result = {"corner": corner, "codes": list(codes), "pin_dbm": PIN_DBM, "f0_hz": F0_HZ,
              "tmax_s": TMAX, "period_s": PERIOD, "t_stop_s": res.sequence.t_stop,
              "window_cycles": WIN_CYCLES, "tol_db": TOL_DB, "step_tol_db": STEP_TOL_DB,
              "rtl": str(Path(rtl).resolve().relative_to(ROOT)) if rtl and Path(rtl).resolve().is_relative_to(ROOT)
              else ("planted" if rtl else "atten/rtl/atten_reg.v"),
              "rows": rows, "control_levels": v["control_levels"], "control_levels_ok": v["control_levels_ok"],
              "failures": v["failures"], "pass": v["pass"],
              "tran_seconds": t_tran, "seconds": time.time() - t_start}
    (out / "results.json").write_text(json.dumps(result, indent=1))
    if plot:
        result["figure"] = str(trace_plot(res, rows, out / "cosim_trace.png").name)
        (out / "results.json").write_text(json.dumps(result, indent=1))
    return result


def trace_plot(res: cosim.Result, rows: list[dict], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    v = res.vectors
    t = v["time"] * 1e9
    fig, ax = plt.subplots(3, 1, figsize=(10, 7.5), sharex=True,
                           gridspec_kw={"height_ratios": [1.3, 1, 1.6]})
    for i, n in enumerate(("rst_n", "clk", "sdata", "load")):
        ax[0].plot(t, np.real(v[n]) / cosim.VDD * 0.8 + 1.1 * (3 - i), lw=0.7)
        ax[0].text(-2, 1.1 * (3 - i) + 0.3, n, ha="right", fontsize=8)
    ax[0].set_yticks([])
    ax[0].set_title("register harness (ideal PWL, via adc_bridge) and decoded controls (dac_bridge)")
    for n, st in (("sw6_on", "-"), ("sw6_off", ":"), ("sw12_on", "-"), ("sw12_off", ":")):
        ax[1].plot(t, np.real(v[n]), st, lw=1, label=n)
    ax[1].set_ylabel("V")
    ax[1].legend(ncol=4, fontsize=8, loc="upper left")
    ax[2].plot(t, np.real(v["rfout"]) * 1e3, lw=0.3, color="C0", label="v(rfout)")
    for r in rows:
        ax[2].axvspan(r["t0_s"] * 1e9, r["t1_s"] * 1e9, color="C1", alpha=0.25)
        ax[2].text(0.5 * (r["t0_s"] + r["t1_s"]) * 1e9, ax[2].get_ylim()[1] * 0.75,
                   f"code {r['code']}\n{r['gain_db']:.2f} dB\n(S21 {r['s21_db']:.2f})", ha="center", fontsize=7)
    for w in res.writes:
        for a in ax:
            a.axvline(w.t_load * 1e9, color="k", lw=0.5, ls="--")
    ax[2].set_ylabel("mV")
    ax[2].set_xlabel("time (ns)   (dashed: load edges; shaded: DFT windows, 42 RF cycles)")
    ax[2].set_title(f"chain output at {F0_HZ / 1e9} GHz, {PIN_DBM:.0f} dBm in: gain per window "
                    "(co-sim) vs small-signal S21")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def table(result: dict) -> str:
    out = ["| window | code | load edge (ns) | window (ns) | gain co-sim (dB) | S21 sp (dB) | diff | "
           "step co-sim | step sp | step diff | nominal | pass |", "|" + "---|" * 12]
    for r in result["rows"]:
        tl = f"{r['t_load_s'] * 1e9:.1f}" if r["t_load_s"] is not None else "reset"
        out.append(f"| {r['index']} | {r['code']} | {tl} | {r['t0_s'] * 1e9:.1f}-{r['t1_s'] * 1e9:.1f} | "
                   f"{r['gain_db']:.3f} | {r['s21_db']:.3f} | {r['gain_diff_db']:+.3f} | {r['step_db']:.3f} | "
                   f"{r['s21_step_db']:.3f} | {r['step_diff_db']:+.3f} | {r['nominal_db']:.0f} | "
                   f"{'yes' if r['pass'] else 'NO'} |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    ap.add_argument("--out", default=str(BUILD))
    a = ap.parse_args(argv)
    try:
        env.require("ngspice", "xschem", "verilator")
        res = run(Path(a.out), a.codes, a.corner)
    except (env.SetupError, SimulationError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(res))
    print(f"\ntolerance {TOL_DB} dB (co-sim vs sp), step within {STEP_TOL_DB} dB of 6k dB; "
          f"tran {res['tran_seconds']:.1f} s, total {res['seconds']:.1f} s")
    for f in res["failures"]:
        print(f"  FAIL {f}")
    print(f"RESULT: {'PASS' if res['pass'] else 'FAIL'}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
