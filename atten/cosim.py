"""Co-simulation of the attenuator's serial register in ngspice (XSPICE
d_cosim + Verilator).

* `build()` compiles atten/rtl/atten_reg.v with ngspice's `vlnggen` script
  into build/atten/cosim/<source hash>/atten_reg.so (+ atten_reg_obj_dir/).
  vlnggen exits 0 even when Verilator fails, so the .so must exist after.
* The d_cosim port order is Verilator's: it is read from the generated
  `atten_reg_obj_dir/inputs.h` / `outputs.h`, never assumed.  A vector port
  (gain_sel[1:0]) occupies msb..lsb consecutive digital pins.
* `write_sequence(codes)` gives the PWL stimulus of ideal harness sources on
  the analog nodes clk, rst_n, sdata, load: a reset, then for every code two
  data bits (MSB first), one load cycle and `settle` idle cycles.
* `deck(...)` is the transient netlist: the PWL sources, adc_bridges, ONE
  d_cosim instance (two instances crashed ngspice here) and dac_bridges back
  to 0 / vdd analog nodes  sw6_on sw6_off sw12_on sw12_off gain_sel1 gain_sel0.
  A caller adds the analog attenuator with `extra_netlist` (e.g. `.include`
  of its subckt and an instance wired to the node names above, RF sources and
  probes) and names further vectors to save with `extra_save`.
* `run(codes, ...)` runs it and returns, for every write, its load-edge time
  and the analog control levels just before the load edge and after it
  settled, plus all saved vectors (for RF measurements after each write).

Timing (orla/conditions.yaml serial_interface, every figure read from there
by serial_steps(), the one timing of both PWL writers, this one and
rx/bench.py's): clock period T, data and load change at n*T (the falling
clock edge), clk rises a data setup time later and the data hold until the
next change (at least the data hold time), edges of edge_ns, reset_cycles
cycles in reset before the first write and settle_cycles idle cycles after
each load.
adc_bridge + d_cosim + dac_bridge delay the outputs by ~2 ns after the edge,
so T >= 10 ns leaves margin.  Only tran sees the register state: ac/sp/noise
analyses see the digital state at t = 0 (see ../shared/TOOLCHAIN.md)."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from orla import conditions, env, ngspice, opcheck

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "atten" / "rtl" / "atten_reg.v"
TOP = "atten_reg"
BUILD = ROOT / "build" / "atten" / "cosim"

IN_PORTS = ("clk", "rst_n", "sdata", "load")          # harness-driven inputs
CONTROLS = ("sw6_on", "sw6_off", "sw12_on", "sw12_off")
VDD = conditions.vdd_nominal()                         # orla/conditions.yaml
SERIAL = conditions.serial()                            # the serial interface's timing (SDC equivalent)
PERIOD_S = SERIAL["clock_period_ns"] * 1e-9
SETUP_S = SERIAL["data_setup_ns"] * 1e-9
HOLD_S = SERIAL["data_hold_ns"] * 1e-9
EDGE_S = SERIAL["edge_ns"] * 1e-9
SETTLE_CYCLES = int(SERIAL["settle_cycles"])
RESET_CYCLES = int(SERIAL["reset_cycles"])
# Choices of this harness, not timings of the interface (fractions of the
# clock period): where in the first reset cycle rst_n falls (it starts high
# so that the asynchronous reset sees a real negedge), and how long before
# the load edge, and before the end of the last idle cycle, the control
# levels are sampled ("before" and "after" a write).
RESET_ASSERT_FRACTION = 0.2
SAMPLE_LEAD_FRACTION = 0.1


# --------------------------------------------------------------- build
def vlnggen_script() -> Path:
    """ngspice's vlnggen, found beside the ngspice on PATH."""
    ng = Path(env.require_tool("ngspice")).resolve()
    script = ng.parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.is_file():
        raise env.SetupError(f"ngspice's 'vlnggen' script not found at share/ngspice/scripts beside "
                             f"the ngspice on PATH ({ng}): an ngspice built with XSPICE/d_cosim is needed.")
    return script


def build(builddir=BUILD, rtl=RTL) -> Path:
    """Compile `rtl` (top module = file stem) with vlnggen into
    builddir/<sha256 of the source, 16 hex>/<stem>.so and return it; a
    finished build of the identical source is reused.  Runs in one clone
    share builddir: each builds in a folder of its own and renames it into
    place when finished (an entry, once there, never changes), so a run
    never sees another's half-built library."""
    env.require_tool("verilator")
    script = vlnggen_script()
    rtl = Path(rtl).resolve()
    stem = rtl.stem
    digest = hashlib.sha256(rtl.read_bytes()).hexdigest()[:16]
    final = Path(builddir).resolve() / digest
    so = final / f"{stem}.so"
    if so.is_file():
        return so
    final.parent.mkdir(parents=True, exist_ok=True)
    bd = Path(tempfile.mkdtemp(prefix=f".{digest}-", dir=final.parent))
    # the `--` stops ngspice from taking the Verilator options as its own;
    # -j: Verilator's build threads, one per run (orla/env.py)
    p = env.run_tool(["ngspice", "--", script, "-j", str(env.threads()), rtl], bd, log=bd / "vlnggen.log")
    if not (bd / so.name).is_file():   # vlnggen exits 0 even when Verilator failed
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise env.SetupError(f"vlnggen did not produce {so.name} (Verilator/g++ failed?), "
                             f"see {bd / 'vlnggen.log'}:\n{tail}")
    try:
        os.rename(bd, final)
    except OSError:                    # another run finished the same build first: use it
        if not so.is_file():
            raise
        shutil.rmtree(bd, ignore_errors=True)
    return so


_VL = re.compile(r"VL_DATA\(\s*\d+\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")


def ports(so) -> tuple[list[str], list[str]]:
    """d_cosim pin names in Verilator's order from <stem>_obj_dir/inputs.h and
    outputs.h; a vector port name[msb:lsb] gives pins name<msb> .. name<lsb>."""
    obj = Path(so).with_name(Path(so).stem + "_obj_dir")
    out = []
    for h in ("inputs.h", "outputs.h"):
        f = obj / h
        if not f.is_file():
            raise env.SetupError(f"{f} missing: rebuild the co-simulation library")
        pins = []
        for name, msb, lsb in _VL.findall(f.read_text()):
            msb, lsb = int(msb), int(lsb)
            if msb == 0 and lsb == 0:
                pins.append(name)
            else:
                pins += [f"{name}{i}" for i in range(msb, lsb - 1, -1)]
        out.append(pins)
    if (obj / "inouts.h").is_file() and _VL.search((obj / "inouts.h").read_text()):
        raise env.SetupError("the register has inout ports: not supported by this harness")
    return out[0], out[1]


# --------------------------------------------------------------- stimulus
@dataclass
class Sequence:
    codes: list[int]
    period: float
    text: str                       # netlist lines of the harness sources
    t_load: list[float]             # rising clk edge with load = 1, per write
    t_before: list[float]           # sample time just before that edge
    t_after: list[float]            # sample time after the write settled
    t_stop: float
    waves: dict = field(default_factory=dict)   # port -> [(t, v)]

    def __str__(self):
        return self.text


def pwl_points(points, vdd, tr):
    """PWL from a list of (time, level 0/1) steps with edge time tr."""
    pts = [(0.0, points[0][1] * vdd)]
    for t, b in points[1:]:
        v_prev = pts[-1][1]
        if b * vdd == v_prev:
            continue
        pts.append((t, v_prev))
        pts.append((t + tr, b * vdd))
    return pts


def serial_steps(codes, period: float, setup: float, hold: float, settle: int = SETTLE_CYCLES,
                 reset_cycles: int = RESET_CYCLES, reset_from_start: bool = False) -> dict:
    """The serial writes of `codes` (each 0..3) as level steps of clk, rst_n,
    sdata and load, in the unit of `period` (seconds here, ns in rx/bench.py).

    Cycle n spans [n*T, (n+1)*T); sdata and load change at n*T (the falling
    clock edge), clk rises `setup` later and falls at (n+1)*T; the data hold
    until the next change, T - setup >= `hold` after the edge (a period
    shorter than setup + hold is refused).  rst_n is low for the first
    `reset_cycles` cycles and released at reset_cycles*T: from t = 0 when
    reset_from_start, else it starts high and falls RESET_ASSERT_FRACTION
    into the first cycle (a real negedge for the asynchronous reset).  Each
    write: a cycle with sdata = bit1, one with bit0, one with load = 1
    (sdata 0), then `settle` idle cycles.  Returns {"waves": {port: steps},
    "t_load": rising edge with load = 1 per write, "t_done": end of each
    write's last idle cycle, "t_stop", "setup_fraction"}."""
    codes = [int(c) for c in codes]
    if not codes or any(c not in (0, 1, 2, 3) for c in codes):
        raise ValueError(f"codes must be a non-empty list of 0..3, got {codes}")
    T, su, ho = float(period), float(setup), float(hold)
    if not 0 < su < T or ho < 0 or su + ho > T * (1 + 1e-12):
        raise ValueError(f"setup {su:g} + hold {ho:g} do not fit in the clock period {T:g}")
    if int(settle) < 0 or int(reset_cycles) < 1:
        raise ValueError(f"settle {settle} and reset cycles {reset_cycles}: >= 0 and >= 1")
    f = su / T                                            # rising edge at (n + f) T
    sd, ld = [(0.0, 0)], [(0.0, 0)]
    t_load, t_done = [], []
    n = int(reset_cycles)
    for c in codes:
        for bit in ((c >> 1) & 1, c & 1):
            sd.append((n * T, bit)); ld.append((n * T, 0)); n += 1
        sd.append((n * T, 0)); ld.append((n * T, 1))
        t_load.append((n + f) * T)
        n += 1
        ld.append((n * T, 0))
        n += int(settle)
        t_done.append(n * T)
    clk = [(0.0, 0)]
    for k in range(n):
        clk += [((k + f) * T, 1), ((k + 1) * T, 0)]
    rst = ([(0.0, 0)] if reset_from_start else [(0.0, 1), (RESET_ASSERT_FRACTION * T, 0)]) + \
        [(reset_cycles * T, 1)]
    return {"waves": {"clk": clk, "rst_n": rst, "sdata": sd, "load": ld}, "t_load": t_load, "t_done": t_done,
            "t_stop": n * T, "setup_fraction": f}


def write_sequence(codes, period: float = PERIOD_S, vdd: float = VDD, settle: int = SETTLE_CYCLES,
                   reset_cycles: int = RESET_CYCLES, t_edge: float = EDGE_S, setup: float | None = None,
                   hold: float | None = None) -> Sequence:
    """PWL harness for serial writes of `codes` (each 0..3): serial_steps()
    at the conditions file's period, setup and hold (at another period the
    setup and hold keep their fractions of it), rst_n asserted
    RESET_ASSERT_FRACTION into the first cycle.  The "before" sample of a
    write is SAMPLE_LEAD_FRACTION of a period before its load edge, the
    "after" sample as long before the end of its last idle cycle."""
    T = float(period)
    su = SETUP_S / PERIOD_S * T if setup is None else float(setup)
    ho = HOLD_S / PERIOD_S * T if hold is None else float(hold)
    st = serial_steps(codes, T, su, ho, settle, reset_cycles)
    lead = SAMPLE_LEAD_FRACTION * T
    codes = [int(c) for c in codes]
    lines = ["* serial-write harness (ideal sources): codes " + " ".join(map(str, codes))]
    for name, steps in st["waves"].items():
        pts = pwl_points(steps, vdd, t_edge)
        body = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
        lines.append(f"V_{name} {name} 0 PWL({body})")
    return Sequence(codes, T, "\n".join(lines) + "\n", st["t_load"], [t - lead for t in st["t_load"]],
                    [t - lead for t in st["t_done"]], st["t_stop"], st["waves"])


# --------------------------------------------------------------- deck
def deck(seq: Sequence, so, workdir, extra_netlist: str = "", extra_save=(),
         vdd: float = VDD, tstep: float | None = None, tmax: float | None = None,
         header: str = "", op: bool = True) -> str:
    """Transient netlist: harness -> adc_bridge -> one d_cosim -> dac_bridge.
    `header` goes first (e.g. model .lib lines for the analog part).
    op: an op before the transient (its t = 0 point), every vector in op.raw
    (the operating-point check), run before `save` narrows what is kept."""
    ins, outs = ports(so)
    if sorted(ins) != sorted(IN_PORTS):
        raise env.SetupError(f"register inputs {ins} do not match the harness {IN_PORTS}")
    so_rel = os.path.relpath(Path(so).resolve(), Path(workdir).resolve())
    tstep = tstep or seq.period / 100
    tmax = tmax or seq.period / 50
    save = ["clk", "rst_n", "sdata", "load"] + outs + list(extra_save)
    save = list(dict.fromkeys(save))
    dac_lines = "\n".join(f"A_dac_{p} [d_{p}] [{p}] dac_ctl" for p in outs)
    op_lines = "op\nwrite op.raw\n" if op else ""
    return f"""* atten_reg co-simulation (d_cosim + Verilator)
{header}
{seq.text}
* digital side: d_cosim pin order as Verilator's inputs.h / outputs.h
A_adc [{' '.join(ins)}] [{' '.join('d_' + p for p in ins)}] adc_h
.model adc_h adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g})
A_reg [{' '.join('d_' + p for p in ins)}] [{' '.join('d_' + p for p in outs)}] reg_model
.model reg_model d_cosim(simulation="{so_rel}")
{dac_lines}
.model dac_ctl dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=100p t_fall=100p)
* ---- caller's analog circuit and probes
{extra_netlist}
* ----
.control
set noaskquit
{op_lines}save {' '.join(save)}
tran {tstep:.4g} {seq.t_stop:.6g} 0 {tmax:.4g}
write cosim.raw
quit
.endc
.end
"""


@dataclass
class Write:
    code: int
    t_load: float
    before: dict      # control node -> V just before the load edge
    after: dict       # control node -> V after the write settled


@dataclass
class Result:
    sequence: Sequence
    writes: list[Write]
    vectors: dict     # all saved vectors; 'time' is the axis
    workdir: Path

    def at(self, name: str, t: float) -> float:
        return float(np.interp(t, self.vectors["time"], self.vectors[name]))


def run(codes, workdir, period: float = PERIOD_S, extra_netlist: str = "", extra_save=(),
        header: str = "", vdd: float = VDD, settle: int = SETTLE_CYCLES, tstep=None, tmax=None,
        so=None, reset_cycles: int = RESET_CYCLES, where: str = "register co-simulation",
        supplies=(), ref_ma=None) -> Result:
    """Build (if needed), write the deck, run the tran, sample each write.
    reset_cycles: idle cycles in reset before the first write (time for an
    analog circuit on the control nodes to settle).  The operating point
    (the op before the transient: every node; the transient's own t = 0:
    the saved nodes) is checked first (orla/opcheck.py): within [0, vdd],
    and the current of the `supplies` sources against ref_ma (a number, or
    opcheck.Unreferenced(reason); supplies without either are an error).
    The register alone has no supply current: no supplies, rails only."""
    so = Path(so) if so else build()
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    seq = write_sequence(codes, period, vdd, settle, reset_cycles)
    text = deck(seq, so, wd, extra_netlist, extra_save, vdd, tstep, tmax, header)
    ngspice.run(text, wd, "cosim")
    opcheck.check_raw(wd / "op.raw", (0.0, vdd), f"{where}, op before the transient", supplies, ref_ma)
    opcheck.check_raw(wd / "cosim.raw", (0.0, vdd), f"{where}, transient t = 0")
    vecs = ngspice.load(wd / "cosim.raw")
    vecs = {k.lower(): np.real(v) if k.lower() == "time" else v for k, v in vecs.items()}
    # plain node names: v(sw6_on) -> sw6_on
    for k in list(vecs):
        m = re.fullmatch(r"v\((.+)\)", k)
        if m:
            vecs.setdefault(m.group(1), vecs[k])
    res = Result(seq, [], vecs, wd)
    missing = [n for n in CONTROLS if n not in vecs]
    if missing:
        raise ngspice.SimulationError(f"co-simulation saved no vector for {missing}")
    for i, c in enumerate(seq.codes):
        res.writes.append(Write(
            c, seq.t_load[i],
            {n: res.at(n, seq.t_before[i]) for n in CONTROLS},
            {n: res.at(n, seq.t_after[i]) for n in CONTROLS}))
    return res


def expected_levels(code: int, vdd: float = VDD) -> dict:
    """Control levels the decode must give for setting `code`."""
    b0, b1 = code & 1, (code >> 1) & 1
    return {"sw6_on": b0 * vdd, "sw6_off": (1 - b0) * vdd,
            "sw12_on": b1 * vdd, "sw12_off": (1 - b1) * vdd}
