# ORLA — open RF blocks on IHP SG13G2

A 5.15–5.35 GHz receive input at 1.2 V on the IHP SG13G2 open PDK.  First
release: an inductively degenerated cascode LNA on `sg13_lv_nmos`, sized as
code by the Pucel noise-parameter method of Chiu & Lu (reference paper in
`../shared/references/000_*.txt`).  Next release: a stepped attenuator with
its serial register.

## Two commands (fresh machine)

```sh
make all     # main job: characterise M1, Pucel fit, size, first cut at tt/ff/ss, report -> lna/
make test    # the tests (CI runs this through .ci/run)
```

Both create `.venv` (pinned packages from `requirements.txt`) on first use.
They need `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`, and
`ngspice`, `klayout` and `xschem` on `PATH`; anything missing stops with an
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
| `lna/netlist.py`, `lna/bench.py` | the block's netlist and its benches (S-parameters + noise, two-tone IIP3) |
| `lna/milestone1_report.md` | generated report: fit, sizes, spirals, spec decision row by row, FOM |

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
* Only ideal elements in test harnesses: ports, supplies, the reference
  current source.  The block is kit devices and spiral models.

## Packages

Python 3.11 venv: numpy, scipy, matplotlib, PyYAML, pytest, and the PyPI
`klayout` module (with psutil) for the kit's PCells in plain Python.
