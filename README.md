# ORLA — open RF blocks on IHP SG13G2

A 5.15–5.35 GHz receive input at 1.2 V on the IHP SG13G2 open PDK.  First
release: an inductively degenerated cascode LNA on `sg13_lv_nmos`, sized as
code by the Pucel noise-parameter method of Chiu & Lu (reference paper in
`../shared/references/000_*.txt`).  Next release: a stepped attenuator with
its serial register.

## Two commands (fresh machine)

```sh
make all     # main job: characterise M1, Pucel fit, size, first cut, schematic, benches over
             # 45 corners + Monte Carlo 500, layout, DRC, LVS, extraction, post-layout
             # benches, spec check, datasheet -> lna/
             # then the attenuator + serial register: sizing, chain benches
             # (tt/ff/ss + Monte Carlo), co-simulation, datasheet -> atten/
make test    # the tests (CI runs this through .ci/run): all corners, Monte Carlo 50,
             # spec check, sign-off and post-layout benches, planted faults,
             # register (Icarus), co-simulation (Verilator + d_cosim), chain benches
```

The datasheets are `lna/datasheet.md` and `atten/datasheet.md`; the milestone-1 sizing report is
`lna/milestone1_report.md`.

Both create `.venv` (pinned packages from `requirements.txt`) on first use.
They need `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`, and
`ngspice`, `klayout`, `xschem`, `iverilog`/`vvp` and `verilator` on `PATH`; anything missing stops with an
error that names it.  The machine may export `PDK=sky130A`: the Makefile and
every tool call force `PDK=ihp-sg13g2`.  Generated files go to `build/`
(git-ignored); the main job copies the short report and its figures into
`lna/`.

## Layout of the repository

| path | what |
|---|---|
| `orla/` | shared Python: tool/kit checks, ngspice runner and raw reader, two-port maths, Pucel fit, spiral model, FOM |
| `lna/spec.yaml` | the LNA specification (fixed at milestone 1, brief's figure beside every limit) |
| `lna/characterise.py` | width × bias sweep of M1: g_m, C_gs, C_gd, f_T, NF_min, R_n, Z_opt; cold-FET R_g, R_s |
| `lna/fit.py` | the paper's plot, K_g and K_r, held-out validation |
| `lna/sizing.py` | every sizing equation beside its number, then simulation trims |
| `lna/schematic.py`, `lna/xschem/` | the xschem schematic written from the sizes (kit symbols + own spiral symbol) and its sim/LVS netlisting by xschem |
| `lna/bench.py`, `lna/benches.py` | benches: S-parameters + NF, stability 0.1-20 GHz, two-tone IIP3 (slope-checked), P1dB, DC margins; corners and Monte Carlo |
| `lna/check.py` | the specification check (exit 1 on a failure, 2 on a missing figure) |
| `lna/datasheet.md`, `lna/s2p/` | generated datasheet, Touchstone files at tt/ff/ss |
| `lna/layout.py` | the whole block from SG13_dev PCells (nmos, cmim, rppd, inductor2, via_stack), wired with klayout.db |
| `lna/layout_checks.py` | M1 enclosed by a closed p+ guard ring on VSS; active area excluding spirals |
| `lna/signoff_flow.py`, `orla/signoff.py` | DRC (full deck + Slt.i), LVS (verdict parsed from the log), kpex RC extraction, post-layout benches |
| `lna/postlayout.py` | extracted core + MIM models + spiral models = the post-layout netlist |
| `lna/layout_parasitics.json` | layout wiring capacitance between schematic nets (from an extraction), carried by the schematic view |
| `atten/` | next release: stepped attenuator (two bridged-T sections, 6 + 12 dB) sized as code (`sizing.py`), xschem schematic, chain bench LNA + attenuator (`bench.py`), spec (`spec.yaml`), datasheet |
| `atten/rtl/` | serial control register (Verilog) and its Icarus self-checking test bench |
| `atten/cosim.py`, `atten/cosim_bench.py` | register built by Verilator for XSPICE d_cosim; one transient writes each setting serially and measures the chain gain after each write |
| `lna/milestone1_report.md` | generated report: fit, sizes, spirals, spec decision row by row, FOM |
| `lna/sizes.json`, `lna/xschem/lna.sch` | the design as generated (CI checks they are what the code gives) |

## Design decisions worth knowing

* **Gate resistance.** M1/M2 use `rfmode=0` plus an explicit gate resistor
  computed from the layout geometry: each 2 µm finger contacted at one end,
  R_g = (R_sh·W_f/(3L) + R_cont)/n_g with the salicided-poly and contact figures
  of the process spec.  `rfmode=1` adds ~41 Ω per instance that does not scale
  with the finger count (IHP-Open-PDK #164).  The layout must contact the
  fingers the same way.
* **R_s and the check.** R_s is the model card's RSW1/2W.  Cold-FET Z-parameter
  extraction (V_DS = 0, V_GS → ∞ extrapolation) reproduces R_g + R_s within 2 %,
  but not the split (PSP's series resistance is inside the channel model), so
  the fit uses the geometric/model-card values.
* **PSP channel noise** is weak (IHP-Open-PDK #804): simulated NF_min follows
  Fukui's R_g+R_s-only expression and the fitted K_r ≈ 0.  The NF limit keeps
  margin for it.
* **L_s.** The paper's ω_T = g_m/C_gs ignores this model's large C_gd
  (≈ C_gs/2); Re Z_in would be ~25 Ω.  L_s uses ω_T,eff = g_m/C_in,eff with the
  cascode's Miller C_gd.
* **Spirals.** Own π-model (Yue & Wong) on the kit's `inductor2` geometry:
  L by Mohan's modified Wheeler formula, R from TopMetal2 sheet resistance and
  thickness with skin effect, oxide and substrate shunts (h_eff = 20 µm stated).
  Tests check the model's outer diameter and track length against the PCell
  itself, and that a too-small opening (which the PCell silently enlarges) is
  never used.
* **NF** is referred to T0 = 290 K (ngspice refers it to the analysis
  temperature) through T_e = (F_T − 1)·T.
* **Monte Carlo** uses the kit's `*_mismatch` sections, reseeded per sample
  with `setseed` + `mc_source` (seeds 1000…); CI's 50 samples are the first 50
  of the main job's 500 and must reproduce them.
* **Parallel runs**: at most 4 ngspice processes at once; 8 concurrent runs on
  an 8-core machine here ran ~40× slower each.
* Only ideal elements in test harnesses: ports, supplies, the reference
  current source.  The block is kit devices and spiral models.

* **Extraction.** kpex stops on the `inductor` device class, so the block is
  extracted without its spirals: their lead ends carry the labels `nlg`, `g1`,
  `ns`, `nd`, and the lumped spiral models are attached there.  kpex keeps the
  MIM capacitors as plate capacitance (C_in, C_out within 0.5 % of drawn), so
  they are not attached again.  kpex extracts the poly gate resistance of every
  finger; the post-layout view uses it instead of the schematic's geometric R_g.
* **Fingers of the extracted view.**  kpex writes every finger as a separate
  one-finger `sg13_lv_nmos`.  The kit model is not additive over fingers (outer
  fringe `cfrw/ng`, end-strip diffusion on every ng = 1 device): 72 one-finger
  devices carry C_gg 235 fF where the drawn ng = 72 device has 178 fF, and
  C_gd 88 fF against 60 fF (5.25 GHz, measured here).  Each extracted finger is
  therefore written as 1/ng of its drawn device (w, l, ng as drawn, m = 1/ng)
  at its own extracted terminals.
* **Layout capacitance in the schematic view.**  The schematic benches and the
  sizing trims carry the layout's wiring capacitance between schematic nets as
  test-harness capacitors (`lna/layout_parasitics.json`, written by an
  extraction).  Every sign-off compares a fresh extraction with it (15 % or
  1 fF per net pair) and fails when they differ: after a layout change, copy
  `build/lna/signoff/pex/layout_parasitics.json` into `lna/` and re-run.
* **Two-tone post-layout** at -40/-30 dBm: at -50 dBm the extracted view's
  IM3 sits on the transient's numerical floor; two-tone transients of the
  extracted netlist (~10k nodes) use ngspice's KLU solver.
* **OpenMP** in the kit's OSDI models: every ngspice runs with
  `OMP_NUM_THREADS=1` and `OMP_WAIT_POLICY=passive` (two runs sharing two
  cores otherwise spin: 2-14 s instead of 0.25 s per chain run).
* **Area** is the bounding box of every device except the spirals (guard
  rings included), measured on the GDS.

## Packages

Python 3.11 venv: numpy, scipy, matplotlib, PyYAML, pytest, and the PyPI
`klayout` module (with psutil) for the kit's PCells in plain Python.
Extraction: `klayout-pex` 0.6.12 in its own Python 3.12 venv
(`build/kpex_venv`, created on first use; needs pyenv's 3.12.1).
