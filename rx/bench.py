"""Post-layout benches of the whole receive input: the extracted LNA and the
extracted rest (attenuator + register + wiring, rx/postlayout.py) between
50-ohm ports, at tt/ff/ss, 27 C, 1.2 V, for each of the four settings.

Two benches per corner and setting:

  write   a transient of the extracted rest (C-only view, register
          transistors included): reset, the two bits clocked in serially
          (MSB first), `load` strobed (100 MHz clock, the protocol of
          atten/rtl/atten_reg.v).  The four switch-control nets must end at the
          levels of the setting, or the bench stops with an error.
  sp      S-parameters of the chain with the full (R + C) view of the rest,
          the register's transistors taken out and its four outputs held by
          harness sources at the levels the write bench measured.  ac/sp keep
          no state of a transient and a flop has two DC solutions: seeding the
          register's nodes with `.nodeset`s held on the C-only view but not on
          the R + C view (ngspice fell into gmin stepping and came back with
          another setting; measured), so the register is represented by what
          it drives, DC levels through the 10 kohm gate resistors.

Harness only (ideal): supply and reference current as the LNA's own bench,
VDDD, the register's input sources, the control-level sources of the sp
bench, the 50-ohm ports."""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import env, ngspice, twoport
from orla.ngspice import SimulationError
from atten import bench as att_bench
from lna import bench as lna_bench
from lna import netlist as lna_netlist

ROOT = Path(__file__).resolve().parents[1]
LNA_SIZES = ROOT / "lna" / "sizes.json"
VDD_V = 1.2
T_CLK_NS = 10.0                # 100 MHz serial clock
T_EDGE_NS = 0.1
SETTINGS = att_bench.SETTINGS  # k -> (sw6_on, sw12_on)
CONTROL_NETS = ("sw6_on", "sw6_off", "sw12_on", "sw12_off")


def _rest_instance(ports: list[str]) -> str:
    nets = {"lna_out": "lnaout", "rfout": "rfout", "vss": "0", "vddd": "vddd"}
    return "XREST " + " ".join(nets.get(p.lower(), p.lower()) for p in ports) + " rx_rest\n"


def write_sequence(k: int, vdd: float = VDD_V) -> tuple[dict, float]:
    """PWL sources (clk, rst_n, sdata, load) that reset the register and
    write code k serially, and the end time (ns).  Data and load change on
    the falling clock edge, half a period before the rising edge."""
    b1, b0 = (k >> 1) & 1, k & 1
    T, e = T_CLK_NS, T_EDGE_NS
    t_end = 5 * T

    def pwl(steps):
        """Piecewise-linear source from (time, level) steps, level 0 at t = 0."""
        pts, v = [(0.0, 0)], 0
        for t, new in steps:
            if new != v:
                pts += [(t, v), (t + e, new)]
                v = new
        pts.append((t_end, v))
        return "pwl(" + " ".join(f"{t:g}n {lv * vdd:g}" for t, lv in pts) + ")"

    clk = [(x, s) for n in (1, 2, 3) for x, s in ((n * T, 1), (n * T + T / 2, 0))]
    src = {"clk": pwl(clk),                                       # rising edges at T, 2T, 3T
           "rst_n": pwl([(T / 4, 1)]),                            # reset released after T/4
           "sdata": pwl([(T / 2, b1), (1.5 * T, b0), (2.5 * T, 0)]),
           "load": pwl([(2.5 * T, 1), (3.5 * T, 0)])}             # strobe on the third edge
    return src, t_end


def _models_and_rest(corner, rest_net) -> str:
    return ngspice.models(corner) + ".temp 27\n" + f".include {Path(rest_net).resolve()}\n"


def write_deck(rest_net, ports, corner: str, k: int, vdd=VDD_V) -> tuple[str, float]:
    """Transient of the extracted rest alone (its RF ends in 50-ohm ports):
    reset, serial write of code k, load; all node voltages at the end."""
    src, t_end = write_sequence(k, vdd)
    d = [f"* rx_rest: serial write of setting {k}, corner {corner}\n", _models_and_rest(corner, rest_net),
         _rest_instance(ports), f"VDDD vddd 0 dc {vdd}\n",
         "V1 lnaout 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"]
    d += [f"V{n} {n} 0 {s}\n" for n, s in src.items()]
    d += [".options method=gear\n", ".control\n", f"tran 20p {t_end}n 0 20p\n",
          "write write.raw\n", "quit\n.endc\n.end\n"]
    return "".join(d), t_end


def state_after_write(rest_net, ports, corner, k, workdir) -> dict:
    """The four control-net levels at the end of the serial write of code k
    (an error if the register did not take the word)."""
    deck, _ = write_deck(rest_net, ports, corner, k)
    wd = ngspice.run(deck, workdir, "write")
    v = ngspice.load(Path(wd) / "write.raw")
    got = {}
    for n in CONTROL_NETS:
        vec = v.get(n, v.get(f"v({n})"))
        got[n] = None if vec is None else float(np.real(vec[-1]))
    want = _levels(k, VDD_V)
    for n in CONTROL_NETS:
        if got[n] is None or abs(got[n] - want[n]) > 0.05 * VDD_V:
            raise SimulationError(f"serial write of setting {k} ({corner}): {n} = {got[n]} V, "
                                  f"expected {want[n]} V (register did not take the word)")
    return got


def _levels(k, vdd):
    on6, on12 = SETTINGS[k]
    return {"sw6_on": vdd * on6, "sw6_off": vdd * (1 - on6), "sw12_on": vdd * on12, "sw12_off": vdd * (1 - on12)}


def sp_deck(lna_net, rest_net, ports, corner, levels: dict, workdir, vdd=VDD_V) -> str:
    """The chain (extracted LNA + extracted rest without the register's
    transistors) with the control nets at `levels`; sp in band (KLU:
    8x faster than Sparse here, S21 within 2e-7 of it)."""
    sz_lna = json.loads(LNA_SIZES.read_text())
    h = lna_netlist.harness(sz_lna, workdir, corner, vdd=vdd, ports=False, netlist=lna_net)
    if "XDUT rfin rfout " not in h:
        raise SimulationError("LNA harness changed: no 'XDUT rfin rfout' line to re-route")
    h = h.replace("XDUT rfin rfout ", "XDUT rfin lnaout ")
    h += f".include {Path(rest_net).resolve()}\n" + _rest_instance(ports) + f"VDDD vddd 0 dc {vdd}\n"
    h += "".join(f"V{n} {n} 0 dc {v:g}\n" for n, v in (("clk", 0), ("rst_n", vdd), ("sdata", 0), ("load", 0)))
    h += "".join(f"VC{n} {n} 0 dc {v:.6g}\n" for n, v in levels.items())
    h += "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n.options klu\n"
    # no separate op: it cost 19 of the 47 s of a run on the 24k-node chain
    ctl = [".control\n", f"sp lin {att_bench.N_F} {att_bench.BAND_HZ[0]} {att_bench.BAND_HZ[1]} 0\n",
           "write sp.raw\n", "quit\n.endc\n.end\n"]
    return h + "".join(ctl)


def run_setting(lna_net, rest_net, ports, corner, k, workdir, write_net, write_ports) -> dict:
    """One setting at one corner: the serial write (C-only view), then the
    S-parameters of the chain (R + C view, register outputs at the written
    levels)."""
    wd = Path(workdir)
    t0 = time.time()
    levels = state_after_write(write_net, write_ports, corner, k, wd / "write")
    t = {"write": time.time() - t0}
    t0 = time.time()
    run_ = ngspice.run(sp_deck(lna_net, rest_net, ports, corner, levels, wd / "sp"), wd / "sp", "chain")
    v = ngspice.load(Path(run_) / "sp.raw")
    t["sp"] = time.time() - t0
    return {"f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v), "levels": levels, "seconds": t}


def _condition(corner: str, per: dict) -> dict:
    """Figures of one corner (atten/bench.py's figures: gain, step, step
    error, S11/S22 max; NF where it was simulated) and the band traces."""
    figs = att_bench.figures({k: {"f_hz": p["f_hz"], "s": p["s"]} for k, p in per.items()})
    band = {}
    for k, p in per.items():
        band[k] = {"f_ghz": (p["f_hz"] / 1e9).tolist(), "s21_db": twoport.db20(p["s"][:, 1, 0]).tolist(),
                   "s11_db": twoport.db20(p["s"][:, 0, 0]).tolist(), "s22_db": twoport.db20(p["s"][:, 1, 1]).tolist()}
    return {"name": corner, "corner": corner, "figures": figs, "band": band,
            "levels": {k: p["levels"] for k, p in per.items()},
            "seconds": {k: p["seconds"] for k, p in per.items()}}


def run(lna_net, rest_net, ports, out, write_net, write_ports, corners=("tt", "ff", "ss"), jobs=None) -> dict:
    """Every corner and setting in a thread pool; results.json in `out`."""
    out = Path(out)
    jobs = jobs or env.jobs()
    t0 = time.time()
    tasks = [(c, k) for c in corners for k in SETTINGS]
    with ThreadPoolExecutor(jobs) as ex:
        futs = {t: ex.submit(run_setting, lna_net, rest_net, ports, t[0], t[1], out / t[0] / f"set{t[1]}",
                             write_net, write_ports) for t in tasks}
        per = {t: f.result() for t, f in futs.items()}
    conds = [_condition(c, {k: per[(c, k)] for k in SETTINGS}) for c in corners]
    res = {"mode": "post-layout", "conditions": conds, "mc": None, "seconds": time.time() - t0}
    res["step_errors"] = att_bench.step_errors(res)
    res["check"] = att_bench.check(res)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(res, indent=1))
    return res


def table(res: dict) -> str:
    """Per setting: steps at 5.25 GHz per corner, worst step error over the
    band and corners, S11/S22 max, gain at tt."""
    conds = {c["name"]: c for c in res["conditions"]}
    names = [n for n in ("tt", "ff", "ss") if n in conds]
    head = (["setting", "nominal dB"] + [f"step {n}" for n in names] + ["worst err", "S11 max", "S22 max"]
            + ([f"gain {n} 5.15/5.25/5.35" for n in names[:1]]))
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for k in SETTINGS:
        def fig(c):
            return c["figures"][k] if k in c["figures"] else c["figures"][str(k)]
        row = [str(k), f"{att_bench.NOMINAL_DB[k]:.0f}"] + [f"{fig(conds[n])['step_db']['5.25']:.2f}" for n in names]
        row.append(f"{max((fig(c)['step_error_db'] for c in res['conditions']), key=abs):+.2f}")
        row += [f"{max(fig(c)['s11_max_db'] for c in res['conditions']):.1f}",
                f"{max(fig(c)['s22_max_db'] for c in res['conditions']):.1f}"]
        g = fig(conds[names[0]])["gain_db"]
        row.append("/".join(f"{g[x]:.2f}" for x in ("5.15", "5.25", "5.35")))
        out.append("| " + " | ".join(row) + " |")
    return "\n".join(out)
