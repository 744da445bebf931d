"""Post-layout benches of the whole receive input: the extracted LNA and the
extracted rest (attenuator + register + wiring, rx/postlayout.py) between
50-ohm ports, for each of the four settings, at any condition of
orla/conditions.yaml named as orla/conditions.py names it (a named corner,
tt, at the nominal temperature and supply; any other condition
mos_cap_res_<T>C_<VDD>V, e.g. ss_bcs_bcs_+85C_1.14V): its model sections,
its `.temp` and its supply (the LNA's VDD and reference, the register's
VDDD and input levels) in every deck.  CI and the main job run the
specification's corners (tt/ff/ss); the main job runs the chain's
step-error extremes too (step_extremes, rx/flow.py).

Three benches per condition and setting:

  write   a transient of the extracted rest (C-only view, register
          transistors included): reset, the two bits clocked in serially
          (MSB first), `load` strobed (the protocol of
          atten/rtl/atten_reg.v at the serial timing of
          orla/conditions.yaml, as the co-simulated bench drives it).
          The four switch-control nets must end at the levels of the
          setting, or the bench stops with an error.
  sp      S-parameters of the chain with the full (R + C) view of the rest,
          the register's transistors taken out and its four outputs held by
          harness sources at the levels the write bench measured.  ac/sp keep
          no state of a transient and a flop has two DC solutions: seeding the
          register's nodes with `.nodeset`s held on the C-only view but not on
          the R + C view (ngspice fell into gmin stepping and came back with
          another setting; measured), so the register is represented by what
          it drives, DC levels through the 10 kohm gate resistors.
  rest    S-parameters of the rest alone (R + C view, the same held levels)
          between 50-ohm ports at the LNA's output and RFOUT.  With the
          extracted LNA's noise parameters from its own sign-off (Sparse),
          they give the chain's noise figure by the noise-correlation cascade
          of orla/noise.py (the rest is passive at thermal equilibrium); the
          cascade's S21 must agree with the chain's simulated S21.  ngspice's
          own NF of the extracted chain is not used: Sparse takes minutes per
          run of it, and KLU's noise was not credible (README: KLU vs Sparse).
          The LNA's sign-off runs its post-layout noise at the
          specification's corners: there the NF is computed (and required);
          at another condition it is computed where the LNA's noise
          parameters at that condition are in the file, and otherwise the
          condition's record states that the NF is not computed and why
          (its S-parameters and step errors stand without it).

Harness only (ideal): supply and reference current as the LNA's own bench,
VDDD, the register's input sources, the control-level sources of the sp
bench, the 50-ohm ports."""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, env, ngspice, noise, opcheck, twoport
from orla import spec as spec_mod
from orla.spec import InputError, extreme, farthest, gate, greatest
from orla.ngspice import SimulationError
from atten import bench as att_bench
from atten import cosim
from lna import bench as lna_bench
from lna import netlist as lna_netlist

ROOT = Path(__file__).resolve().parents[1]
LNA_SIZES = ROOT / "lna" / "sizes.json"
VDD_V = conditions.vdd_nominal()                     # orla/conditions.yaml
SERIAL = conditions.serial()                         # the serial interface's timing (SDC equivalent)
T_CLK_NS = SERIAL["clock_period_ns"]
T_EDGE_NS = SERIAL["edge_ns"]
T_SETUP_NS, T_HOLD_NS = SERIAL["data_setup_ns"], SERIAL["data_hold_ns"]
TEMP_C = conditions.temp_nominal()                   # the named corners' temperature (any other condition states its own)
ATTEN_RESULTS = ROOT / "atten" / "datasheet_results.json"   # the main job's chain results over the whole space
SETTINGS = att_bench.SETTINGS  # k -> (sw6_on, sw12_on)
CONTROL_NETS = ("sw6_on", "sw6_off", "sw12_on", "sw12_off")


def condition_of(name: str) -> dict:
    """The condition a post-layout bench runs at (orla/conditions.py
    parse_name: {name, corner, mos, cap, res, temp_c, vdd}): a named corner
    (tt: its sections at the nominal temperature and supply) or
    mos_cap_res_<T>C_<VDD>V.  A name that is not a condition of the file is
    a SetupError naming it."""
    if not isinstance(name, str):
        raise env.SetupError(f"{name!r} is not a condition name (a named corner, or mos_cap_res_<T>C_<VDD>V)")
    return conditions.parse_name(name)


def _label(c: dict) -> str:
    """A deck's title word for its condition: 'corner tt' for a named corner
    at the nominal temperature and supply, else 'condition <name>'."""
    return f"corner {c['name']}" if c["name"] == c["corner"] else f"condition {c['name']}"


def _where(c: dict) -> str:
    """'tt 27 C 1.2 V': the condition in an operating-point check's message."""
    return f"{c['corner']} {c['temp_c']:g} C {c['vdd']:g} V"


def step_extremes(results=ATTEN_RESULTS, doc=None) -> list[str]:
    """The chain's two step-error extremes, where the main job runs the
    post-layout benches beside the specification's corners: of the
    conditions file's ci_conditions.chain (the schematic chain's worst
    conditions over the whole space, orla/conditions.yaml), the one where
    the schematic chain's signed step error (any setting) is least (the
    steps short: hot, low supply, slow) and the one where it is greatest
    (the steps long: cold, high supply, fast), by the main job's chain
    results (atten/datasheet_results.json per_setting: every condition of
    the space; atten.flow writes it before rx.flow runs).  A file that
    cannot be read, no chain condition in the conditions file, a condition
    of the list or a setting missing from the results, or a step error that
    is not a finite number: an InputError naming it."""
    d = doc or conditions.load()
    names = [str(n) for n in (d.get("ci_conditions") or {}).get("chain") or []]
    if not names:
        raise InputError("step-error extremes: the conditions file lists no ci_conditions.chain")
    try:
        per = json.loads(Path(results).read_text())["per_setting"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise InputError(f"step-error extremes: the chain's results {Path(results).name} not read ({e!r})") from None
    if not isinstance(per, dict):
        raise InputError(f"step-error extremes: {Path(results).name} per_setting is not a mapping")
    vals = {}
    for n in names:
        if n not in per:
            raise InputError(f"step-error extremes: {n} (ci_conditions.chain) is not in {Path(results).name}")
        for k in SETTINGS:
            vals[(n, k)] = att_bench.setting_figures(per[n], k, n).get("step_error_db")
    lo = extreme(vals, "step-error extremes: step error", "least")[0][0]
    hi = extreme(vals, "step-error extremes: step error", "greatest")[0][0]
    return list(dict.fromkeys([lo, hi]))


def _rest_instance(ports: list[str]) -> str:
    nets = {"lna_out": "lnaout", "rfout": "rfout", "vss": "0", "vddd": "vddd"}
    return "XREST " + " ".join(nets.get(p.lower(), p.lower()) for p in ports) + " rx_rest\n"


def write_sequence(k: int, vdd: float = VDD_V) -> tuple[dict, float]:
    """PWL sources (clk, rst_n, sdata, load) that reset the register and
    write code k serially, and the end time (ns): the co-simulated bench's
    timing (atten/cosim.py serial_steps), every figure from the conditions
    file (clock period, data setup and hold, edge, reset and settle
    cycles), the register in reset from t = 0 (its DC operating point)
    until reset_cycles periods, the run ending after the settle cycles."""
    st = cosim.serial_steps([k], T_CLK_NS, T_SETUP_NS, T_HOLD_NS, SERIAL["settle_cycles"],
                            SERIAL["reset_cycles"], reset_from_start=True)
    t_end = st["t_stop"]

    def pwl(steps):
        """Piecewise-linear source of (time, level) steps, held to t_end."""
        pts = cosim.pwl_points(steps, vdd, T_EDGE_NS)
        if pts[-1][0] < t_end:
            pts.append((t_end, pts[-1][1]))
        return "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in pts) + ")"

    return {n: pwl(steps) for n, steps in st["waves"].items()}, t_end


def _models_and_rest(c: dict, rest_net) -> str:
    return ngspice.models(c["corner"], temp_c=c["temp_c"]) + f".include {Path(rest_net).resolve()}\n"


def write_deck(rest_net, ports, corner: str, k: int) -> tuple[str, float]:
    """Transient of the extracted rest alone (its RF ends in 50-ohm ports):
    reset, serial write of code k, load; all node voltages at the end.
    corner: the condition's name (condition_of), whose models, temperature
    and supply (VDDD and the register's input levels) the deck runs."""
    c = condition_of(corner)
    vdd = c["vdd"]
    src, t_end = write_sequence(k, vdd)
    d = [f"* rx_rest: serial write of setting {k}, {_label(c)}\n", _models_and_rest(c, rest_net),
         _rest_instance(ports), f"VDDD vddd 0 dc {vdd}\n",
         "V1 lnaout 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"]
    d += [f"V{n} {n} 0 {s}\n" for n, s in src.items()]
    d += [".options method=gear\n", ".control\n", f"tran 20p {t_end}n 0 20p\n",
          "write write.raw\n", "quit\n.endc\n.end\n"]
    return "".join(d), t_end


def _edited(deck: str, edit) -> str:
    """The deck as run: edit(deck) when an edit is given (the metal
    comparison's plain copy, rx/metals_compare.py), else the deck itself."""
    return deck if edit is None else edit(deck)


def state_after_write(rest_net, ports, corner, k, workdir, edit=None) -> dict:
    """The four control-net levels at the end of the serial write of code k
    (an error if the register did not take the word) at the condition
    `corner` (a condition name)."""
    c = condition_of(corner)
    deck, _ = write_deck(rest_net, ports, corner, k)
    wd = ngspice.run(_edited(deck, edit), workdir, "write")
    # the transient's t = 0 is its DC operating point; the rest alone has no
    # supply current to compare (VDDD feeds the register's leakage only)
    opcheck.check_raw(Path(wd) / "write.raw", (0.0, c["vdd"]),
                      f"rx rest post-layout (C view) {_where(c)}, serial write of setting {k}, t = 0")
    v = ngspice.load(Path(wd) / "write.raw")
    got = {}
    for n in CONTROL_NETS:
        vec = v.get(n, v.get(f"v({n})"))
        got[n] = None if vec is None else float(np.real(vec[-1]))
    if bad := att_bench.level_errors(got, k, c["vdd"]):
        raise SimulationError(f"serial write of setting {k} ({corner}): " + "; ".join(bad)
                              + " (register did not take the word)")
    return got


def _held_register(levels: dict, vdd=VDD_V) -> str:
    """Harness of the rest in an S-parameter run: VDDD, the register's
    inputs idle, its four outputs held at the levels a serial write left."""
    return (f"VDDD vddd 0 dc {vdd}\n"
            + "".join(f"V{n} {n} 0 dc {v:g}\n" for n, v in (("clk", 0), ("rst_n", vdd), ("sdata", 0), ("load", 0)))
            + "".join(f"VC{n} {n} 0 dc {v:.6g}\n" for n, v in levels.items()))


# The operating point of the extracted decks (orla/opcheck.py): an op after
# the sp, so that the sp runs exactly as it did without one.  The extracted
# rest holds nodes with no DC path (register nets whose transistors are taken
# out: "singular matrix, check node xrest.n_61"), so every DC solve of these
# decks ends in ngspice's fallback (gmin and source stepping fail, then a
# transient op), and an op run before the sp moved the rest's S-parameters by
# up to 4e-7 (5e-6 dB; measured, tt setting 1) through the state the sp's own
# solve starts from; after the sp it changes nothing.  The floating nodes
# themselves settle wherever the solve leaves them (0 or 0.64 V seen), within
# the rails.  Cost on the 24k-node chain: about 20 s per run (the sp alone
# about 14 s), on the rest alone under 1 s.
OP_AFTER_SP = "op\nwrite op.raw\n"


def sp_deck(lna_net, rest_net, ports, corner, levels: dict, workdir) -> str:
    """The chain (extracted LNA + extracted rest without the register's
    transistors) with the control nets at `levels`, at the condition
    `corner` (a condition name: its models, temperature and supply); sp in
    band (KLU: 8x faster than Sparse here, S21 within 2e-7 of it)."""
    c = condition_of(corner)
    vdd = c["vdd"]
    sz_lna = json.loads(LNA_SIZES.read_text())
    h = lna_netlist.harness(sz_lna, workdir, c["corner"], vdd=vdd, temp_c=c["temp_c"], ports=False, netlist=lna_net)
    if "XDUT rfin rfout " not in h:
        raise SimulationError("LNA harness changed: no 'XDUT rfin rfout' line to re-route")
    h = h.replace("XDUT rfin rfout ", "XDUT rfin lnaout ")
    h += f".include {Path(rest_net).resolve()}\n" + _rest_instance(ports) + _held_register(levels, vdd)
    h += "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n.options klu\n"
    # then an op, every vector in op.raw, checked before any figure is taken
    # (OP_AFTER_SP says why after the sp)
    ctl = [".control\n", f"sp lin {att_bench.N_F} {att_bench.BAND_HZ[0]} {att_bench.BAND_HZ[1]} 0\n",
           "write sp.raw\n", OP_AFTER_SP, "quit\n.endc\n.end\n"]
    return h + "".join(ctl)


def check_chain_op(raw, corner: str, k: int, workdir) -> dict:
    """Operating-point sanity of the extracted chain's op (orla/opcheck.py):
    every node within [0, VDD], and the LNA's I(VDD) + I(IBIAS) against the
    LNA's schematic view's op at the same corner, temperature and supply
    (those of the condition `corner`, a condition name)."""
    c = condition_of(corner)
    sz = json.loads(LNA_SIZES.read_text())
    ref = lna_bench.schematic_op_ma(sz, Path(workdir), c["corner"], c["vdd"], c["temp_c"])
    return opcheck.check_raw(raw, (0.0, c["vdd"]), f"rx chain post-layout {_where(c)}, setting {k}",
                             lna_bench.SUPPLIES, ref)


def rest_sp_deck(rest_net, ports, corner, levels: dict) -> str:
    """The extracted rest alone (register transistors out, control nets held
    at `levels`) between 50-ohm ports at the LNA's output and RFOUT, at the
    condition `corner` (a condition name)."""
    c = condition_of(corner)
    d = [f"* rx_rest alone, {_label(c)}\n", _models_and_rest(c, rest_net), _rest_instance(ports),
         _held_register(levels, c["vdd"]),
         "V1 lnaout 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n.options klu\n",
         ".control\n", f"sp lin {att_bench.N_F} {att_bench.BAND_HZ[0]} {att_bench.BAND_HZ[1]} 0\n",
         "write sp.raw\n", OP_AFTER_SP, "quit\n.endc\n.end\n"]
    return "".join(d)


def lna_noise(post_results: Path) -> dict:
    """The extracted LNA's S-parameters and noise parameters per corner from
    its sign-off (lna/signoff_flow.py: post_results.json)."""
    try:
        conds = json.loads(Path(post_results).read_text())["conditions"]
        out = {}
        for c in conds:
            b = c["band"]
            cx = lambda key: np.array([complex(*z) for z in b[key]])
            s = np.stack([np.stack([cx("s11"), cx("s12")], -1), np.stack([cx("s21"), cx("s22")], -1)], -2)
            out[c["name"]] = {"f_hz": np.array(b["f_ghz"]) * 1e9, "s": s, "nfmin_db": np.array(b["nfmin_db"]),
                              "rn_ohm": np.array(b["rn_ohm"]), "sopt": cx("sopt"), "temp_c": c["temp_c"]}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise env.SetupError(f"LNA noise parameters in {post_results}: {e!r} (re-run the LNA sign-off, "
                             "python -m lna.signoff_flow)")
    return out


def chain_noise(lna: dict, f_hz: np.ndarray, s_rest: np.ndarray) -> dict:
    """NF (T0 = 290 K) of the extracted LNA followed by the extracted rest,
    the cascade's S-parameters and its noise parameters (T0 = 290 K), at the
    rest's frequencies."""
    if f_hz.min() < lna["f_hz"].min() - 1 or f_hz.max() > lna["f_hz"].max() + 1:
        raise SimulationError("the LNA's noise parameters do not cover the band of the rest")
    at = lambda x: np.interp(f_hz, lna["f_hz"], np.real(x)) + 1j * np.interp(f_hz, lna["f_hz"], np.imag(x))
    s_lna = np.stack([np.stack([at(lna["s"][:, i, j]) for j in range(2)], -1) for i in range(2)], -2)
    t_c = lna["temp_c"]
    s, ca = noise.amp_then_passive(s_lna, lna_bench.nf_at(np.real(at(lna["nfmin_db"])), t_c),
                                   np.real(at(lna["rn_ohm"])), at(lna["sopt"]), s_rest)
    p = noise.params_from_ca(ca)
    return {"nf_db": lna_bench.nf_290(10 * np.log10(noise.noise_factor(ca)), t_c), "s": s,
            "params": {"nfmin_db": lna_bench.nf_290(10 * np.log10(p["fmin"]), t_c),
                       "rn_ohm": lna_bench.rn_290(p["rn_ohm"], t_c), "gamma_opt": p["gamma_opt"]}}


def run_setting(lna_net, rest_net, ports, corner, k, workdir, write_net, write_ports, edit=None) -> dict:
    """One setting at one condition (`corner`, a condition name): the serial
    write (C-only view), then the S-parameters of the chain (R + C view,
    register outputs at the written levels).  edit: a function every deck
    passes through before it runs (None: the decks as written; the metal
    comparison's plain copy, rx/metals_compare.py)."""
    c = condition_of(corner)
    wd = Path(workdir)
    t0 = time.time()
    levels = state_after_write(write_net, write_ports, corner, k, wd / "write", edit)
    t = {"write": time.time() - t0}
    t0 = time.time()
    run_ = ngspice.run(_edited(sp_deck(lna_net, rest_net, ports, corner, levels, wd / "sp"), edit), wd / "sp", "chain")
    check_chain_op(Path(run_) / "op.raw", corner, k, wd)
    v = ngspice.load(Path(run_) / "sp.raw")
    t["sp"] = time.time() - t0
    t0 = time.time()
    run_ = ngspice.run(_edited(rest_sp_deck(rest_net, ports, corner, levels), edit), wd / "rest", "rest")
    # the rest alone draws no supply current (ports, VDDD and the held
    # control levels only): the rails alone are checked
    opcheck.check_raw(Path(run_) / "op.raw", (0.0, c["vdd"]),
                      f"rx rest post-layout (R + C view) {_where(c)}, setting {k}")
    w = ngspice.load(Path(run_) / "sp.raw")
    t["rest sp"] = time.time() - t0
    return {"f_hz": np.real(v["frequency"]), "s": twoport.s_matrix(v), "s_rest": twoport.s_matrix(w),
            "levels": levels, "seconds": t}


def _condition(corner: str, per: dict, lna: dict | None, no_nf: str = "") -> dict:
    """Figures of one condition (`corner`, a condition name; atten/bench.py's
    figures: gain, step, step error, S11/S22 max, NF max by the noise
    cascade) and the band traces; per setting the cascade's largest |S21|
    and |S11| difference (dB) from the simulated chain.  lna None (the
    LNA's noise parameters not at this condition): no NF and no cascade,
    the record's "nf_not_computed" says why (no_nf)."""
    c = condition_of(corner)
    if lna is None and not no_nf:
        raise InputError(f"{corner}: no LNA noise parameters and no reason why the NF is not computed")
    casc = {k: chain_noise(lna, p["f_hz"], p["s_rest"]) for k, p in per.items()} if lna is not None else None
    figs = att_bench.figures({k: {"f_hz": p["f_hz"], "s": p["s"], **({"nf_db": casc[k]["nf_db"]} if casc else {})}
                              for k, p in per.items()})
    band = {}
    for k, p in per.items():
        band[k] = {"f_ghz": (p["f_hz"] / 1e9).tolist(), "s21_db": twoport.db20(p["s"][:, 1, 0]).tolist(),
                   "s11_db": twoport.db20(p["s"][:, 0, 0]).tolist(), "s22_db": twoport.db20(p["s"][:, 1, 1]).tolist(),
                   # the view of the block: simulated S (and the cascade's noise parameters: Touchstone)
                   "s": [[[[z.real, z.imag] for z in row] for row in m] for m in p["s"]]}
        if casc is None:
            continue
        band[k] = {**{x: band[k][x] for x in ("f_ghz", "s21_db", "s11_db", "s22_db")},
                   "nf_db": casc[k]["nf_db"].tolist(), "s": band[k]["s"],
                   "nfmin_db": casc[k]["params"]["nfmin_db"].tolist(),
                   "rn_ohm": casc[k]["params"]["rn_ohm"].tolist(),
                   "gamma_opt": [[z.real, z.imag] for z in casc[k]["params"]["gamma_opt"]]}
        figs[k]["cascade_diff_db"] = {
            term: att_bench.max_abs_diff(twoport.db20(casc[k]["s"][:, i, j]), twoport.db20(p["s"][:, i, j]),
                                         f"{corner}, setting {k}, cascade vs simulated |{term.upper()}|")
            for term, (i, j) in CASCADE_TERMS.items()}
    out = {"name": c["name"], "corner": c["corner"], "figures": figs, "band": band,
           "levels": {k: p["levels"] for k, p in per.items()},
           "seconds": {k: p["seconds"] for k, p in per.items()}}
    if c["name"] != c["corner"]:            # a condition other than a named corner states its own
        out.update(temp_c=c["temp_c"], vdd=c["vdd"])
    if casc is None:
        out["nf_not_computed"] = no_nf
    return out


# the terms of the cascade check: the cascade's S-parameter vs the simulated chain's
CASCADE_TERMS = {"s21": (1, 0), "s11": (0, 0)}


def cascade_verdict(conds: list) -> dict:
    """The cascade's worst |S21| / |S11| difference from the simulated chain
    over every corner and setting against the rx_cascade_db gate.  No
    condition, a setting or a term missing, or a value that is not a finite
    number: an InputError naming the corner, the setting and the term."""
    g = gate("rx_cascade_db")
    if not conds:
        raise InputError("noise cascade (rx_in): no condition")
    vals = {}
    for i, c in enumerate(conds):
        name = c.get("name") or f"condition {i}"
        for k in SETTINGS:
            d = att_bench.setting_figures(c.get("figures"), k, name).get("cascade_diff_db")
            if not isinstance(d, dict):
                raise InputError(f"noise cascade (rx_in): {name}, setting {k}: no cascade differences")
            vals.update({f"{name}, setting {k}, {t}": d.get(t) for t in CASCADE_TERMS})
    at, worst = extreme(vals, "noise cascade (rx_in)", "greatest")
    return {"worst_db": worst, "worst_at": at, "tol_db": g.limit, "pass": g.passes(worst)}


def no_nf_reason(name: str, lna: dict, lna_noise_file) -> str:
    """Why the cascade NF is not computed at condition `name`: the LNA's
    post-layout noise parameters are not there (the file's name and the
    conditions it holds)."""
    return (f"the cascade NF is not computed at {name}: the LNA's post-layout noise parameters are not at this "
            f"condition in its sign-off's {Path(lna_noise_file).name} (it holds {', '.join(lna) or 'none'})")


def run(lna_net, rest_net, ports, out, write_net, write_ports, lna_noise_file, corners=tuple(conditions.named_spec_corners()),
        jobs=None, edit=None) -> dict:
    """Every condition and setting in a thread pool; results.json in `out`.
    corners: condition names (condition_of: named corners or
    mos_cap_res_<T>C_<VDD>V; each checked before anything runs).
    lna_noise_file: the LNA sign-off's post_results.json (lna_noise()): the
    specification's corners must be in it (an error otherwise); at any
    other condition the NF is computed where the file holds it, else the
    condition's record says it is not ("nf_not_computed").  The cascade
    check runs over the conditions with an NF ("cascade": None without
    any).  The spec rows (atten/bench.py check) are judged when every
    corner of the specification is in the run; without them "check" is
    None and the caller judges the run beside them (check_over).  edit:
    run_setting's."""
    corners = list(corners)
    if not corners:
        raise env.SetupError("rx post-layout benches: no condition to run")
    conds_asked = [condition_of(c) for c in corners]
    if len({c["name"] for c in conds_asked}) != len(corners):
        raise env.SetupError(f"rx post-layout benches: a condition asked twice in {corners}")
    lna = lna_noise(lna_noise_file)
    spec = conditions.named_spec_corners()
    if missing := [c for c in corners if c in spec and c not in lna]:
        raise env.SetupError(f"{lna_noise_file}: no LNA post-layout results at {missing}")
    out = Path(out)
    jobs = jobs or env.jobs()
    t0 = time.time()
    tasks = [(c, k) for c in corners for k in SETTINGS]
    with ThreadPoolExecutor(jobs) as ex:
        futs = {t: ex.submit(run_setting, lna_net, rest_net, ports, t[0], t[1], out / t[0] / f"set{t[1]}",
                             write_net, write_ports, edit) for t in tasks}
        per = {t: f.result() for t, f in futs.items()}
    conds = [_condition(c, {k: per[(c, k)] for k in SETTINGS}, lna.get(c), no_nf_reason(c, lna, lna_noise_file))
             for c in corners]
    res = {"mode": "post-layout", "conditions": conds, "mc": None, "seconds": time.time() - t0}
    with_nf = [c for c in conds if "nf_not_computed" not in c]
    res["cascade"] = cascade_verdict(with_nf) if with_nf else None
    res["step_errors"] = att_bench.step_errors(res)
    res["check"] = att_bench.check(res) if all(c in corners for c in spec) else None
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(res, indent=1))
    return res


def check_over(results: list, names) -> dict:
    """atten/spec.yaml's rows over every post-layout condition of several
    runs (results of run(): the specification's corners' and one at further
    conditions `names`), by the attenuator's one checker (atten/bench.py
    check(): the specification's corners must be there, every condition
    with every setting, a condition twice fails).  Each condition of
    `names` must be in the runs too: one missing, or no name at all, fails
    every row and is named in "missing"."""
    conds = [c for r in results if isinstance(r, dict) for c in (r.get("conditions") or [])]
    chk = att_bench.check({"mode": "post-layout", "conditions": conds, "mc": None})
    got = [c.get("name") for c in conds if isinstance(c, dict)]
    names = list(names or [])
    lack = [f"condition {n}" for n in names if n not in got] or ([] if names else ["no further condition named"])
    if lack:
        chk["missing"] = list(chk["missing"]) + lack
        for r in chk["rows"].values():
            r["missing"] = list(r["missing"]) + lack
            r["pass"] = False
        chk["pass"] = False
    chk["conditions"] = [n for n in dict.fromkeys(got)]
    return chk


def conditions_table(res: dict, names=None) -> str:
    """Per condition and setting (the conditions `names` of a run's results,
    default all): the step at 5.25 GHz, the step error (signed, largest
    magnitude over the band), S11 and S22 max over the band, each row of
    atten/spec.yaml marked against its limit (PASS/FAIL).  A condition,
    setting or figure missing, or a value that is not a finite number: an
    InputError naming it."""
    by = {c.get("name"): c for c in res.get("conditions") or [] if isinstance(c, dict)}
    names = list(by) if names is None else list(names)
    if not names:
        raise InputError("conditions table (rx_in): no condition")
    spec = att_bench.load_spec()
    head = ["condition", "T (C)", "VDD (V)", "setting", "nominal dB", "step 5.25 GHz", "step error",
            "S11 max", "S22 max"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for n in names:
        if n not in by:
            raise InputError(f"conditions table (rx_in): condition {n} missing")
        cond = condition_of(n)
        for k in SETTINGS:
            f = att_bench.setting_figures(by[n].get("figures"), k, n)
            vals = {"step": (f.get("step_db") or {}).get("5.25"), "step_error_db": f.get("step_error_db"),
                    "s11_max_db": f.get("s11_max_db"), "s22_max_db": f.get("s22_max_db")}
            v = dict(spec_mod.finite_items(vals, f"conditions table (rx_in): {n}, setting {k}"))
            verdict = {row: "PASS" if spec[row].passes(v[att_bench.FIELD[row]]) else "FAIL"
                       for row in ("step_error", "s11")}
            out.append(f"| {n} | {cond['temp_c']:g} | {cond['vdd']:g} | {k} | {att_bench.NOMINAL_DB[k]:.0f} | "
                       f"{v['step']:.2f} | {v['step_error_db']:+.2f} {verdict['step_error']} | "
                       f"{v['s11_max_db']:.1f} {verdict['s11']} | {v['s22_max_db']:.1f} |")
    return "\n".join(out)


def table(res: dict) -> str:
    """Per setting: steps at 5.25 GHz per corner, worst (signed, largest
    magnitude) step error over the band and corners, S11/S22 max, gain at
    the first corner.  A figure missing or not a finite number: an
    InputError naming it."""
    conds = {c["name"]: c for c in res["conditions"]}
    names = [n for n in conditions.named_spec_corners() if n in conds]
    if not names:
        raise InputError("table (rx_in): none of the specification's corners in the results")
    head = (["setting", "nominal dB"] + [f"step {n}" for n in names] + ["worst err", "S11 max", "S22 max"]
            + ([f"gain {n} 5.15/5.25/5.35" for n in names[:1]]) + [f"NF {n}" for n in names])
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for k in SETTINGS:
        def fig(c):
            return att_bench.setting_figures(c["figures"], k, c["name"])

        def over(key):
            return {c["name"]: fig(c).get(key) for c in res["conditions"]}
        row = [str(k), f"{att_bench.NOMINAL_DB[k]:.0f}"] + [f"{fig(conds[n])['step_db']['5.25']:.2f}" for n in names]
        row.append(f"{farthest(over('step_error_db'), f'setting {k} step error'):+.2f}")
        row += [f"{greatest(over('s11_max_db'), f'setting {k} S11'):.1f}",
                f"{greatest(over('s22_max_db'), f'setting {k} S22'):.1f}"]
        g = fig(conds[names[0]])["gain_db"]
        row.append("/".join(f"{g[x]:.2f}" for x in att_bench.POINTS))
        row += [f"{fig(conds[n])['nf_max_db']:.2f}" for n in names]
        out.append("| " + " | ".join(row) + " |")
    return "\n".join(out)


def write_s2p(res: dict, out: Path) -> list[Path]:
    """Touchstone per corner and setting (5.15-5.35 GHz): the extracted
    block's simulated S-parameters and the cascade's noise parameters."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for c in res["conditions"]:
        for k, b in c["band"].items():
            s = np.array([[[complex(*z) for z in row] for row in m] for m in b["s"]])
            noise_ = {"nfmin_db": b["nfmin_db"], "rn_ohm": b["rn_ohm"],
                      "gamma_opt": [complex(*z) for z in b["gamma_opt"]]}
            files.append(twoport.write_touchstone(
                out / f"rx_in_{c['name']}_set{k}.s2p", np.array(b["f_ghz"]) * 1e9, s,
                f"ORLA rx_in (LNA + attenuator + register), setting {k} ({6 * int(k)} dB), corner {c['name']}, "
                f"{c.get('temp_c', TEMP_C):g} C, {c.get('vdd', VDD_V):g} V, post-layout\nS: extracted block (rx/bench.py); noise parameters (T0 = 290 K): "
                "cascade of the extracted LNA and the extracted rest (orla/noise.py)", noise_))
    return files
