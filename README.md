# ORLA — open RF blocks on IHP SG13G2

A 5.15–5.35 GHz receive input at 1.2 V on the IHP SG13G2 open PDK: an
inductively degenerated cascode LNA on `sg13_lv_nmos`, sized as code by the
Pucel noise-parameter method of Chiu and Lu, "A 2.17 dB NF, 5 GHz Band
Monolithic CMOS LNA with 10 mW DC Power Consumption" (section Circuit
design); a 0/6/12/18 dB stepped attenuator after it with its serial
register; and the whole block `rx_in`.  The reference documents are listed
in `../shared/references/INDEX.md`.

## Two commands (fresh machine)

```sh
make all     # main job: characterise M1, Pucel fit, size, first cut, schematic, benches over
             # the whole condition space (405 conditions of orla/conditions.yaml) + Monte
             # Carlo at tt and at each row's worst condition, layout, DRC, LVS, extraction
             # (full RC, again from kpex's own entry point and R + C merged, to compare),
             # post-layout benches, the chip environment (supply, ground and wiring
             # inductance: lna/environment.py, both views), spec check,
             # datasheet -> lna/
             # then the attenuator + serial register: sizing, chain benches (the whole
             # space + Monte Carlo), co-simulation, datasheet -> atten/
             # then the whole receive input rx_in (LNA + attenuator + register):
             # register cells + layout, block layout, DRC, LVS, extraction,
             # post-layout step/S11 checks at tt/ff/ss and at the chain's two
             # step-error extremes (orla/conditions.yaml ci_conditions.chain),
             # datasheet -> rx/; then every deck
             # it ran is checked against the conditions file (orla/conformance.py)
make test    # the tests (CI runs this through .ci/run): CI's conditions (the specification's corners
             # and each row's worst condition of the main job), Monte Carlo,
             # spec check, sign-off and post-layout benches, planted faults,
             # register (Icarus), co-simulation (Verilator + d_cosim), chain benches,
             # register cells/layout, rx_in DRC/LVS/extraction/post-layout
```

`make all` on the working tree of 9a57a20 with the spiral model fitted on the measured spiral and the
metals through the kit's model (2026-12-21, a machine of 8 cores, 4 machine-wide tool slots per
job, beside test runs on the other cores): lna.flow 8450 s (the schematic benches over the 405
conditions 3222 s and their Monte Carlo 1307 s beside the sign-off, whose reference extraction
took 2770 s of kpex; the benches and sign-off stage 5894 s, the post-layout benches at each row's
worst condition 1824 s, the chip environment 463 s); atten.flow 282 s and rx.flow 881 s (with its
benches at the chain's step-error extremes 183 s) ran in a second clone of the same tree on
lna.flow's published results and sign-off, started when the sign-off had finished; the
conformance check then read the three flows' decks together (5001 decks, 17 s).  At 8748c21
`make all` took 164.8 min in one run (lna.flow 9033 s); alone on the same machine at d98f26c,
53.8 min (lna.flow 2930 s, before the reference extraction).  It ends with its time per flow;
every flow prints its own stages.

`make test` took 82.4 min on 2 cores here (1406 tests, 4942 s; `.ci/run` 83.2 min in all, 143
CPU-minutes, on a clean clone of 4fd3c16 beside `../shared`, `taskset -c 0,1`, `HOME` empty,
alone on the machine, 2026-12-20).  The LNA sign-off ran in the background from the start and
wrote its results 42 min in: extraction 442 s, its post-layout corners with the two-tone
1387 s, the post-layout Monte Carlo 162 s, then the chip environment on the view with wiring
inductance 472 s more; rx_in's flow starts when the tests reach `tests/test_rx.py` and its
post-layout benches took 580 s on the sign-off's view.  This machine is slow for its kind: the
suite at dee07b1 took 84.1 min here (beside another CI run on two other cores) and 28.5 min on
the machine of that commit's CI.  The six two-tone transients of the extracted LNA (three
corners, two levels; about 7 min each on one core here) are the largest part, about 42 of the
143 CPU-minutes; the extracted view's chip-environment sweeps run ngspice's KLU solver
(`lna/netlist.py` KLU_OPTION), which took 19 CPU-minutes off.  The suite ends with a table of
the bench timings, its long chains (the sign-off's end from the session's start, rx_in's
post-layout benches, the session), the slowest tests and the UNMET list; `.ci/run` then
prints its time per stage.

The datasheets are `lna/datasheet.md`, `atten/datasheet.md` and `rx/datasheet.md` (the whole
receive input, post-layout); the milestone-1 sizing report is `lna/milestone1_report.md`.

Both create `.venv` (pinned packages from `requirements.txt`) on first use.
They need `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`, and
`ngspice`, `klayout`, `xschem`, `iverilog`/`vvp` and `verilator` on `PATH`; anything missing stops with an
error that names it.  The machine may export a `PDK` naming another kit: the Makefile and
every tool call force `PDK=ihp-sg13g2`.  Generated files go to `build/`
(git-ignored); the main job copies the short report and its figures into
`lna/`.

## One conditions file

`orla/conditions.yaml` holds every condition the blocks are specified over and
every bench, trim and flow reads it through `orla/conditions.py` (no module
restates a value: `tests/test_conditions.py` greps for them): the band and its
centre; the supply, 1.2 V ± 5 %; the temperatures −40/27/85 °C; the MOS,
MIM-capacitor and rppd-resistor corners and the rule that crosses them (all
combinations: the three are separate process modules; the reason is in the
file); the specification's named corners (tt, ff, ss = MOS corner with cap/res corners
in the same direction); which conditions CI runs; Monte Carlo seeds (one base,
1000, for every block and condition) and sample counts for CI and the main job;
the extraction (kpex 2.5D, the kit's one typical stack, one thread, and what it
leaves out); the serial interface's timing (clock period, data setup and hold,
edges: the SDC equivalent of the block).  A condition is named by its corners,
temperature and supply (`ff_bcs_wcs_-40C_1.14V`; a named corner at 27 °C and
1.2 V is just `tt`).  `orla/conformance.py` reads what was actually run (model
sections, `.temp`, every supply and reference source whatever its name, with or
without `dc`, every analysis line, the band sweeps and their point count per
block, Monte Carlo seeds, the serial timing of the register's PWL inputs and of
its RTL bench, which takes period, setup, hold and edge as parameters from the
file; kpex's command lines; the limits a check ran with) against the file, and
fails a deck that runs a noise analysis under ngspice's KLU solver (its noise
is wrong there: NF 1.36 dB against the default solver's 2.01 dB on the
extracted LNA; an extracted view's AC and transient decks use KLU, about 3x
faster with the same results, `lna/netlist.py` KLU_OPTION).  A
deck, record or log it cannot read, or a deck of no known bench, is an error,
never passed over, and a tree with nothing in it fails.  The main job ends
with it, CI runs it on the decks of its LNA, chain, co-simulation, environment,
register and rx_in benches, and planted decks (`tests/cases/conformance/`: no
model sections, `.temp 99`, a supply 0.3 V, no supply, a supply without `dc` or
named `Vsup`, no sweep, `sp lin 2`, a bare `sp dec`, a band point short, a
clock period 1 % off, a wrong MOS, cap or res section, a wrong VREF or VDDD, a
seed outside the file's, a wrong band or temperature, KLU beside a noise
analysis) must each fail it beside good decks.

## Broken input

Every gate (each spec row, each gate of `orla/gates.yaml`, DRC, LVS, guard
ring, area, operating point, conformance, UNMET coverage, the co-simulation's
levels, the noise cascade, the view comparisons) fails by name when its input
is missing or garbled: a missing file, report section, condition, setting,
row or sample, an unparsed line, NaN or infinity, a tool that exits without its
report.  The worst, least or greatest value of a set is taken by
`orla/spec.py` (`extreme`, `greatest`, `least`, `farthest`), which refuses an
empty set or a value that is not a finite number (`InputError`).  A Monte Carlo
block states the rows it judges and those it does not, with the reason; every
judged row must be in every sample.  The tests `tests/test_inputs_*.py` and
`tests/test_conformance.py` hold for each gate a broken-input case, a case
where one item alone (one condition, setting, sample, band point, corner or
layer) is just past its limit, and each worst-value helper on unequal inputs
with the extreme first and last.

## The chip environment

`orla/conditions.yaml` `environment` states how the block meets a chip: VDD
from an off-chip source through one bondwire (0-2 nH, 0.05 ohm per nH, no
off-chip decoupling) onto its pad (80 fF to VSS), VSS through a common
inductance of 0-0.2 nH to the ground the RF ports are referred to, IBIAS a
high-impedance reference with its pad, the RF ports 50 ohm at the block's
pins (the pads and ESD are a later block); nominal point 1 nH supply,
0.05 nH ground (the reasons are in the file).  `lna/environment.py` measures
the LNA in it: one ngspice run per condition gives the block's admittance
matrix between RFIN, RFOUT and VDD (three AC analyses, 0.1-40 GHz), the
environment is connected in closed form (indefinite admittance matrix, Kron
reduction), and mu and mu' come out for every point of the grid (6 supply x
5 ground values) at the nominal condition and every MOS corner at the
temperature and supply extremes; ngspice's own S-parameters of the harness
with the environment in it check the embedding at two points (gate
`environment_embedding_mu`), and give the spec rows at the nominal point
beside the ideal ones; the embedding also gives the spec's S-parameter rows
(gain, S11, S12) in band at every point of the grid.  The supply
decoupling is damped (20 pF in series with 4.5 ohm across the supply, against
the bondwire and ground loop's sqrt(L/C) of 1.1-10.5 ohm) beside 1 pF at the
cascode gate, and L_s returns to the VSS pin beside it (`lna/sizing.py`,
`lna/layout.py`): both the schematic view and the extracted view with wiring
inductance are stable at every point; `lna/environment.md` holds the
design before and after side by side.  The schematic view runs in CI
(`tests/test_environment.py`); the extracted view with wiring inductance in
the sign-off, beside its benches.  That view (`lna/postlayout.py`,
`orla/wiring.py`) adds to kpex's resistors of the supply, ground and RF nets
each drawn route's partial inductance (route found on the drawn layer,
Greenhouse/Grover sums, mutual coupling between routes on different
conductors) and attaches the spirals' supply and ground leads where they end
in the extracted wiring.  The signed-off view stays R and C; CI gates
stability on both views (mu and mu' above 1 at every point, no listed miss), and the rows
the environment's far points miss are listed in `UNMET`.  `python -m lna.environment [--signoff build/lna/signoff]` runs both
views and writes `lna/environment.md`'s report; the main job runs it as its
stage "chip environment".

## How every run is bounded and shared (any machine of this kind)

* **Counts, not seconds.**  No wall-clock limit decides a result
  (`tests/test_ci_rules.py` greps for one).  Every ngspice deck carries
  its iteration limits written out (`orla/ngspice.py` `LIMITS`: ITL1 100,
  ITL2 50, ITL4 10, GMINSTEPS 1, SRCSTEPS 1, ngspice 45's own defaults, so
  figures are unchanged); a DC point past them fails by gmin and source
  stepping, a transient point past ITL4 halves its step down to ngspice's
  minimum and the run stops ("timestep too small"); sweeps set their point
  counts, Monte Carlo its sample count, the DRC its retry count (2), P1dB
  its bisection to 0.1 dB.  A tool that hangs is bounded by CI's own job
  limit.
* **One thread per run, one cap per machine.**  Every tool process
  (ngspice, xschem, KLayout DRC/LVS, kpex, Verilator, Icarus) is started by
  `orla.env.run_tool`: `OMP_NUM_THREADS=1` (and OpenBLAS's),
  `OMP_WAIT_POLICY=passive` and `OMP_THREAD_LIMIT=1` forced over any
  inherited value (the kit's OSDI models are OpenMP code: two runs sharing
  two cores otherwise spin, 2-14 s instead of 0.25 s per chain run; and
  ngspice starts a second OpenMP thread per run whatever OMP_NUM_THREADS
  says, unless the thread limit stops it: the schematic's two-tone then took
  about twice its time, the two threads handing every load over by futex,
  120k context switches a run, with the same waveform bit for bit), inside one of min(cores, 4)
  machine-wide slots (flock'ed files in one folder of the system's
  temporary directory, shared by pytest, the background sign-off, the main
  job and any other clone; 8 concurrent runs on an 8-core machine here ran
  ~40x slower each).  Tools that take a thread count get one: the DRC deck's
  `threads` (`--density_thr=1 --mp=1`), kpex `--threads 1`, Verilator `-j 1`.
* **Own run folders.**  Every test writes into its pytest folder (numbered
  per session), the background LNA sign-off into the session's own, every
  condition and Monte Carlo sample into its own sub-folder.  Two ngspice
  runs in one folder at once are an error (`.run.lock`); the shared installs
  (`.venv`, `build/kpex_venv`) are built under a lock; the co-simulation's
  Verilator library is cached by source hash and renamed into place when
  finished; a second main job in one clone stops at once.
* **No HOME.**  `.ci/run` installs what the base machine lacks (Debian
  packages, only when missing), then runs the tests with `HOME` an empty
  folder and `PYENV_ROOT` unset, and prints the time per stage.

## Gates and the UNMET list

* **One checker.**  Every block's spec (`lna/spec.yaml`, `atten/spec.yaml`)
  and every internal gate (`orla/gates.yaml`: two-tone slope windows, the
  tolerances of comparisons between two measurements, the layout-estimate
  checks, the register's levels, the operating-point sanity) is a table of
  rows with a `kind` (min, max, abs_max, window, match) and a `bound`
  (strict or inclusive), read and applied by `orla/spec.py`, where the pass
  rules are written: "below -10 dB" is strict (-10.00 fails), "at least
  12 dB" inclusive (12.00 passes).  A missing or non-finite figure never
  passes.  Monte Carlo runs report yield and Cpk per row.
* **Post-layout is a gate.**  CI fails when any row of the LNA misses its
  limit on the extracted view at tt/ff/ss or in any of its 8 post-layout
  Monte Carlo samples, and when the attenuator's step error or S11 misses at
  any corner and setting of the extracted `rx_in`
  (`tests/test_signoff_lna.py`, `tests/test_rx.py`; forced 0.01 dB past the
  limit they fail).
* **Just-past cases.**  Every spec row and gate has a synthetic case just
  inside its limit (passes) and just past it (fails) on every side
  (`tests/test_gates.py`); the layout gates (DRC spacing and slit rules, the
  LVS deck's tolerances, the guard ring) in `tests/test_gates_layout.py`;
  LVS and DRC on copies of the blocks themselves in
  `tests/test_planted_layout.py` (below); the operating-point gates in
  `tests/test_opcheck.py`.
* **Operating point.**  Before any figure is taken, every bench checks its
  DC point: every node within the rails +- 0.1 V and the supply current
  within a factor 1.5 of the reference at the same condition (the sized
  design current for the schematic view, the schematic view's own op for an
  extracted view); otherwise the run is an error naming the condition
  (`orla/opcheck.py`).
* **`UNMET`** (the file at the repository root, YAML) lists every figure not met and every item of the requirements not
  built, with why and what closes it; `.ci/run` prints it on every run
  ("UNMET: none" when empty).  `tests/test_unmet.py` holds that every item
  of `orla/requirements.yaml` (each spec row at each view, each attenuator setting,
  each Monte Carlo run, each planted fault, each sign-off step of each block)
  is either exercised by a test CI runs (its `covers` marker) or listed, and
  never both.  No test may end without a verdict: a missing tool fails with
  its name, and the suite's plugin (`orla/ci_plugin.py`) fails a session in
  which any test did not run to one.
* **Planted faults** are deliberate test bugs made on copies, never a switch
  in product code (`tests/planted.py`); every copy of a project file a test
  makes wrong on purpose says in its first lines that it is a deliberate test
  bug and what was broken: a line first, a comment where the format has one
  (netlists, decks, Verilog, spec and conditions files, LVS databases and
  logs, and each file a fault patch changed, in the patched copy), a text
  line second in a schematic (after its version line), the first key of a
  sizes file, the Title line of a raw file, the library name of a GDS (a
  layout, or one a patched generator drew).  `tests/conftest.py`
  reads every copy again after its test, and one without its mark fails that
  test; a copy stays unmarked only where the mark would move what its test
  reads (the line numbers of a Touchstone file, a fault patch without its
  mark), each case listed with its reason (`planted.UNMARKED`):
  * layouts: the LNA's GDS as the sign-off draws it, patched with klayout.db
    (M1's guard ring deleted, g1 bridged to VDD, L_D's lead cut, one Metal1,
    Metal2 or TopMetal1 box one 5 nm grid step inside M1.b, M2.b or TM1.b
    and its twin at the rule, which is clean); devices the generator would
    draw at another size come from a copy of its source with a patch in
    `tests/cases/faults/` applied (LNA M1, attenuator switch and bridge
    resistor, the register's wiring), run ahead of the repository;
  * LVS netlists: one device's W or L (M1), w or l (R_D, C_in) one grid
    step off either way, L_D's w, s or d at 4.9 % (matches) and 5.1 %
    (fails) either way; two ports swapped in a block's `.subckt` line.  A
    top cell's own LVS pairs its pins by name and passes such a swap, so
    every block's LVS (`orla.signoff.lvs_block`) also checks the block
    placed by position in its declared port order (a wrapper cell naming
    each port at the block's pin label); rx_in, whose netlist holds each
    block with the block's own port order, catches a swap inside it too;
  * schematics and sizes: M1 at half width, an attenuator switch shrunk,
    seven attenuator devices two-fold off (LVS against the drawn layout);
  * the LNA's simulation netlist with the supply decoupling's ground cut
    (C_dec and every C_dmp): the chip-environment stability gate fails where
    the intact design is stable (`tests/test_environment.py`).
  `tests/test_ci_rules.py` fails a product source that takes a fault
  argument and a patch that no longer applies.

## Layout of the repository

| path | what |
|---|---|
| `orla/spec.py`, `orla/gates.yaml` | the one specification checker and the internal gates |
| `UNMET`, `orla/requirements.yaml`, `orla/unmet.py` | the list of what is not met or not built, and the items of the requirements it is held against |
| `orla/` | shared Python: tool/kit checks, ngspice runner and raw reader, metal resistances through the kit's model (`metals.py`), two-port maths, noise-correlation cascade (`noise.py`), Pucel fit, spiral model from the drawn path (`spiral.py`, partial inductance `partial_l.py`, the kit's stack read in `process.py`), its three constants fitted on and held against the measured SG13G2 spiral (`spiral_measured.py`, `spiral_calibration.yaml`), metal resistances through the kit's `Rparasitic` (`metals.py`), FOM, sign-off tool wrappers |
| `lna/spec.yaml` | the LNA specification (fixed at milestone 1, the requested figure beside every limit) |
| `lna/characterise.py` | width × bias sweep of M1: g_m, C_gs, C_gd, f_T, NF_min, R_n, Z_opt; cold-FET R_g, R_s |
| `lna/fit.py` | the paper's plot, K_g and K_r, held-out validation |
| `lna/sizing.py` | every sizing equation beside its number, then simulation trims |
| `lna/schematic.py`, `lna/xschem/` | the xschem schematic written from the sizes (kit symbols + own spiral symbol) and its sim/LVS netlisting by xschem |
| `orla/conditions.yaml`, `orla/conditions.py`, `orla/conformance.py` | the one conditions file, its loader, and the check of what the benches and the extraction actually ran against it |
| `lna/bench.py`, `lna/benches.py` | benches: S-parameters + NF, stability 0.1-20 GHz, two-tone IIP3 (slope-checked), P1dB, DC margins; the condition space and Monte Carlo |
| `lna/noise_bench.py` | the NF by ngspice's noise analysis (noisy 50-ohm source, noiseless 50-ohm load: total output noise over the source's share, referred to 290 K as the S-parameter NF is), held against the S-parameter NF at every band point (gate `nf_noise_vs_sp_db`) at the NF row's worst condition and tt, schematic view (`tests/test_nf_independent.py`) and the sign-off's extracted view (`tests/test_signoff_nf_independent.py`) |
| `lna/check.py` | the LNA's specification check through `orla/spec.py` (exit 1 on a failure, 2 on a missing figure) |
| `lna/datasheet.md`, `lna/s2p/` | generated datasheet, Touchstone files at tt/ff/ss: schematic (`lna_<corner>.s2p`) and post-layout with the in-band noise parameters (`lna_post_<corner>.s2p`) |
| `lna/layout.py` | the whole block from SG13_dev PCells (nmos, cmim, rppd, inductor2, via_stack), wired with klayout.db |
| `lna/layout_checks.py` | M1 enclosed by a closed p+ guard ring on VSS; active area excluding spirals; every MOS's fingers, W and L in the stored layout and in the LVS netlist against the sizes |
| `lna/signoff_flow.py`, `orla/signoff.py`, `orla/pex.py`, `orla/kpex_fast.py` | DRC (full deck + Slt.i), LVS (the match read from the run's `.lvsdb` cross-reference, held against the log's verdict), kpex extraction (full RC through `kpex_fast.py`; `--compare-rc`: R + C merged too, compared with it, and full RC from kpex's own entry point, which must be the same netlist), post-layout benches |
| `lna/postlayout.py` | extracted core + MIM models + spiral models = the post-layout netlist |
| `lna/layout_parasitics.json` | layout wiring capacitance between schematic nets (from an extraction), carried by the schematic view |
| `atten/` | next release: stepped attenuator (two bridged-T sections, 6 + 12 dB) sized as code (`sizing.py`), xschem schematic, chain bench LNA + attenuator (`bench.py`: S-parameters, NF, two-tone IIP3 per setting at tt/ff/ss, Monte Carlo, the noise-cascade check), spec (`spec.yaml`), datasheet |
| `atten/rtl/` | serial control register (Verilog) and its Icarus self-checking test bench |
| `atten/cosim.py`, `atten/cosim_bench.py` | register built by Verilator for XSPICE d_cosim; one transient writes each setting serially and measures the chain gain after each write |
| `atten/reg_cells.py`, `atten/xschem/atten_reg.sch` | the register as kit standard cells (4 × sg13g2_dfrbp_1, 2 × sg13g2_mux2_1): one netlist written as structural Verilog (run through the RTL's own Icarus bench with the kit's cell models), as an xschem schematic (kit symbols) and placed by the layout |
| `atten/reg_layout.py` | the register's layout: kit cells placed by reference in one row, wired on Metal2/Metal3 |
| `rx/layout.py` | the whole receive input `rx_in`: the LNA and attenuator generators pasted flat, the register, RF strip, VSS trunk, control lanes, pins |
| `rx/schematic.py`, `rx/xschem/` | `rx_in.sch` with generated symbols of the three blocks; xschem netlists it hierarchically |
| `rx/postlayout.py`, `rx/bench.py` | post-layout view (the LNA's own extraction + the rest extracted R-only and C-only, merged) and its benches at any condition of the conditions file: each setting written serially into the extracted register, then the chain's S-parameters, the rest's alone, and the NF by the noise cascade (where the LNA's post-layout noise parameters exist: tt/ff/ss) |
| `rx/metals_compare.py` | for the record, not in CI or the main job: the post-layout benches with the metal resistances through the kit's Rparasitic against the same views with them plain at their 27 C value |
| `rx/flow.py`, `rx/datasheet.py`, `rx/datasheet.md`, `rx/s2p/` | the whole block's main job, its datasheet, and its post-layout Touchstone views per corner and setting (S-parameters + noise parameters, 5.15-5.35 GHz) |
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
* **Spirals** (`orla/spiral.py`, `orla/partial_l.py`) are modelled from the kit
  PCell's own drawn path for the exact w, s, d and turns: the centre line of
  every TopMetal1/TopMetal2 strip the PCell draws, chained from LA to LB
  through its TopVia2 arrays and clipped at the IND marker.  L is the
  Greenhouse partial-inductance sum over that path; R(f) and L(f) are the PEEC
  solution of the path as filaments across width and thickness (skin and
  proximity effect), written as a passive R-L ladder fitted 0.1-40 GHz (within
  1 %); sheet resistances, heights and the TopVia2 resistance come from the
  kit's stack file; turn-to-turn and crossing capacitance by the energy method,
  to the substrate as the drawn metal's plate and outline fringe, behind the
  substrate's R || C (h_eff = 20 µm stated).  Three constants are fitted on
  IHP's measured SG13G2 2 nH octagon (`../shared/measured`, each file checked
  against its SHA-256; `orla/spiral_measured.py`, `orla/spiral_calibration.yaml`
  with each constant's basis): on one die's 2-port data alone, k_rsh (the
  winding's DC resistance over the drawn path's at the stack file's sheet
  resistance, 0.892) and k_crowd (the share of the filament solution's
  current crowding the coil shows, 0.672) on the series branch's resistance
  at 0.1-6 GHz, then k_rho_sub (the substrate's resistivity under the coil
  over the process's 50 ohm cm, 1.273) on the single-ended Q at 0.8-9 GHz.
  The other die and both dies' differential data are the check: L within
  3 %, Q within 10 % at 1, 2.4, 5.25 and 8 GHz, self-resonance within 5 %
  (`tests/test_spiral_measured.py`; before the fit Q was 12-24 % low at every
  one of them).  The netlist's ladder is the PEEC ladder transformed exactly
  by them (R0 times k_rsh, each section's R and L times k_crowd).  Range: one
  measured geometry (w 12 µm, two turns, 254 µm across); the designs' other
  spirals take the same constants, an extrapolation stated in the datasheet.
  The spirals' mutual inductances
  at the places the layout generator draws them (`lna/layout.spiral_places`,
  which both read) are K elements beside each spiral's winding inductance in
  the schematic and post-layout views (ngspice couples inductors of one
  subcircuit level only, so the winding L0 sits in the block, the rest of the
  model in `ind_<key>`).  L_D is drawn mirrored: the winding sense in which
  its coupling back to L_g opposes M1's C_gd feedback (the other sense puts
  S12 over its limit).  The sizing's spiral search matches the inductance at
  5.25 GHz (the spirals' capacitance raises it over the DC value).
  `tests/test_spiral.py` holds every term against a hand-computed case (one
  bar, two parallel bars, one square turn, a hairpin's and a crossing's
  capacitance), the path against the PCell's metal, the PEEC solution
  against its refinement, the ladder against the PEEC solution, the netlist
  against ngspice, the coupling against the far-field limit and the layout's
  own placement; the datasheet tabulates L, Q and SRF per spiral against the
  closed-form model it replaced, and the model against the measured coil.
* **NF** is referred to T0 = 290 K (ngspice refers it to the analysis
  temperature) through T_e = (F_T − 1)·T.
* **Monte Carlo** uses the kit's `*_mismatch` sections of the condition's
  corners, reseeded per sample with `setseed` + `mc_source` (seeds 1000…, one
  base for every block and condition), at tt and at each row's worst condition;
  CI's samples are the first of the main job's and must reproduce them.
  The `*_mismatch` sections hold the metal's `res_rpara` at 1.0: every
  Monte Carlo deck also takes the kit's statistical draw of it, the lines
  of `resistors_stat.lib` copied after the resistor section
  (`orla/metals.py` spread_lines; a later `.param res_rpara` overrides the
  section's, the same lines before it do not), without the poly resistors'
  global draw.  One draw per sample scales every metal resistance of the
  sample; a seed gives the same draw again.
* **Metal resistances** follow the analysis temperature and the metal
  spread through the kit's own model, `Rparasitic` of `resistors_mod.lib`
  (TC1 3.53e-3/K, scaled by `res_rpara`): a plain `R` keeps its 27 C value
  everywhere.  `orla/metals.py` writes each extracted resistor of the LNA
  core and of rx_in's rest (kpex's, after TICER and the wiring model) as an
  instance of it with the same nodes and value: the views the benches run
  are the files the extraction wrote plus this mapping, nothing else.  The
  spirals' winding resistors (`Spiral.subckt`) and the attenuator's
  layout-estimate resistors are written the same way.  A zero-ohm
  resistor is refused (ngspice makes it 1e-12 ohm with a warning, not a
  short).  `orla/conformance.py` reads every file a deck includes and fails
  a metal resistor written plain or an `Rparasitic` with its own TC, and a
  Monte Carlo deck without the spread.  Measured on the LNA's reduced view
  of the main job (8163 resistors), op + band sp with noise at tt, one
  core: 12.7 s plain, 13.7 s through `Rparasitic`; the same figures at
  27 C (S-parameters within 3e-8).  At ss_wcs_bcs, 85 C, 1.14 V the view's
  metals alone (spirals through the model in both) move S21 by 0.15 dB and
  NF by 0.04 dB (`tests/test_metals.py`).
* Only ideal elements in test harnesses: ports, supplies, the reference
  current source.  The block is kit devices and spiral models (a model's
  elements, named as the model of the drawn spiral).

* **Extraction.** kpex stops on the `inductor` device class, so the block is
  extracted without its spirals: their lead ends carry the labels `nlg`, `g1`,
  `ns`, `nd`, and the spiral models (with their coupling) are attached there.  kpex keeps the
  MIM capacitors as plate capacitance (C_in, C_out within 0.5 % of drawn), so
  they are not attached again.  kpex extracts the poly gate resistance of every
  finger; the post-layout view uses it instead of the schematic's geometric R_g.
* **Full RC at the speed of design.**  kpex 0.6.12's RC mode distributes every
  capacitance over the resistor networks' nodes three times per run (for its
  CSV, its netlist and its netlist check) and, inside each distribution,
  clips every area against the bisector of every candidate node site, one
  after the other: on the LNA core 1.0e8 clips, 96 % of a distribution's time
  (cProfile).  `orla/kpex_fast.py` runs kpex's own code with two
  shortcuts: one distribution per run (the same objects handed on), and each
  area clipped by the nearest sites only, until the next is more than twice
  the area's reach away (its bisector then cuts nothing; the same region,
  its corners from clips in another order, so equal to the last bits, not
  bit for bit).  The netlist (six significant digits) is kpex's, line for
  line.  The
  LNA core (`lna.postlayout.extract`'s GDS and CDL, the layout of 064a04b),
  each run on a core of its own of an 8-core machine here (up to five runs
  at once), 2026-12-17, `kpex extract --pdk ihp-sg13g2 ... --2.5D --mode RC
  --threads 1`:

  | started by | wall s | netlist |
  |---|---|---|
  | kpex's own entry point | 949 | reference |
  | `orla/kpex_fast.py`, one distribution only | 392 | identical but for kpex's date line |
  | `orla/kpex_fast.py` | 96 | identical but for kpex's date line |

  Again alone on one core (`taskset -c 1`), the same command through
  `orla.signoff.run_pex(..., runner="fast")` on the core GDS and CDL of the
  sign-off at 1bf59d8 (the layout 963e427 keeps), 2026-12-17: 91 s wall,
  89.6 s CPU.  The main job's sign-off at 963e427 (4 cores, beside its
  benches) took 111 s fast and 880 s from kpex's own entry point, the same
  netlist (`lna/datasheet.md`).

  Every kpex run starts through it (`orla/conditions.yaml` extraction.runner,
  recorded in `kpex_cmd.json` and read by the conformance check).  The main
  job extracts every view it signs off once more from kpex's own entry
  point and fails when kpex's two netlists differ, run for run (`orla/pex.py
  reference_diff`, `orla/signoff.py same_netlist`): the LNA core's RC run
  (`lna/signoff_flow.py`) and the R-only and C-only runs of rx_in's rest
  (`rx/flow.py`; the fast runner changes nothing in those modes, and took
  315 s and 364 s against kpex's 168 s and 220 s on the rest, the same
  netlists, measured 2026-12-21 on 2 cores beside other runs); CI does the
  same on a small cell in all three modes, shows that the
  shortcut's clipping was called there on areas with three or more node
  sites (it does not count the sites skipped), and fails a planted copy of
  `kpex_fast.py` whose clipping stops before the first site
  (`tests/test_signoff_tools.py`).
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
  extracted netlist use ngspice's KLU solver.  The S-parameter runs keep
  ngspice's default solver: with KLU the sp analysis's noise came out wrong
  on the extracted view (NF 1.49 dB and NF_min 0.07 dB at tt where the
  default solver gives 2.03 and 1.73 dB), measured here.
* **Reduced post-layout views.**  kpex's full RC view of the LNA core has
  7409 nodes, 12282 R and 27553 C, most of them on milliohm via and strap
  segments.  Every post-layout bench runs on it reduced by TICER
  (`orla/reduce.py`, `orla/conditions.yaml` extraction.reduction: nodes with
  a time constant of at most 0.1 ps and at most 5 resistors eliminated by
  the star-mesh transform, exact at DC, the capacitance between nets
  conserved; node names compared as ngspice compares them, without regard to
  case): 2515 nodes, 8163 R, 28650 C (measured at c8c9c75).  The sign-off
  holds the reduced view against the unreduced one (gates `pex_merged_*` and
  `pex_reduced_iip3_db`) wherever the benches use it: at tt, ff and ss
  in CI, at those and both MOS extremes (ss, wcs, wcs, hottest, lowest
  supply; ff, bcs, bcs, coldest, highest supply) with the two-tone at tt in
  the main job, and on one Monte Carlo sample in both (`orla/conditions.yaml`
  extraction.reduction_check; the record of where it ran is checked against
  the file), with the stability sweep to 40 GHz.  At ss it misses: S22
  differs by 1.071 dB near its in-band dip, against a 0.5 dB gate (listed
  in `UNMET` with what was measured at other values of tau; at 0.01 ps it
  is 0.107 dB).  The comparison can fail:
  the same view reduced with tau 100x too large (10 ps) misses the gates at
  tt through the real benches (S11 0.65 dB against 0.5, S21 0.117 dB
  against 0.1; `tests/test_views.py`).  The rest of rx_in (a merged view,
  capacitance at the nets' labels) loses only its nodes without capacitance
  (tau = 0, `extraction.rest_reduction`: Gaussian elimination of
  resistor-only nodes, exact at every frequency).
  One run each on its own core of this 8-core machine, `ngspice -b` on the
  sign-off's decks (tt, the LNA core as laid out at 1bf59d8, whose layout
  this commit keeps), 2026-12-17:

  | run | unreduced, s | reduced, s |
  |---|---|---|
  | op + band sp with noise (21 points) | 31.5 | 6.7 |
  | op + sp 0.1-20 GHz (47 points) | 29.5 | 6.6 |
  | two-tone, 15 ns, KLU | 248 | 129 |
* **Area** is the bounding box of every device except the spirals (guard
  rings included), measured on the GDS.
* **Register cells.**  The register is laid out from the kit's sg13g2
  standard cells, read from the kit's GDS and placed by reference (never
  edited); LVS matches them against the kit's CDL at transistor level.  The
  same gate-level netlist passes the RTL's self-checking bench with the kit's
  Verilog cell models, and a swapped mux input is caught by both the bench
  and LVS.
* **Whole-block post-layout.**  The LNA inside `rx_in` is the signed-off LNA
  layout, unchanged; its post-layout view is the LNA sign-off's own
  extraction (the flow checks by XOR that it is the same layout).  The rest
  (attenuator, register, wiring) is extracted separately.  kpex's RC mode
  spends its time distributing capacitance over the resistor nodes (511 s
  for the attenuator alone here), so the rest is extracted R-only and
  C-only and merged (each net's capacitance lumped at one node of its
  resistor network): 0.013 dB from full RC on the attenuator's S21, measured
  once here.  Capacitance alone is not enough: without the wiring R the
  attenuator's 18 dB step came out 1.0 dB larger than with it (before the
  VSS columns below).  The same merge does not hold on the LNA (the main
  job compares it with full RC every run, `lna/datasheet.md`): at tt its
  S11 moves 1.4 dB, S22 2.0 dB, gain 0.3 dB and NF 0.08 dB, because lumping a
  net's capacitance at its label drops the series resistance of the MIM
  plates and leads and the distribution along the 72-finger drain wiring.
  The LNA stays on full RC, through `orla/kpex_fast.py` (above).  The rest
  keeps the merged view its figures and the attenuator's layout estimate
  were measured on; it has not been extracted through `kpex_fast.py` in full
  RC yet.
* **Shunt-switch VSS return.**  Through the Metal1 guard ring alone the shunt
  switches saw 3.2 ohm to VSS (extracted), against a 9.9 ohm shunt resistor
  in the 12 dB section; Metal3..Metal5 columns beside the rings now take it
  to the trunk (0.7 ohm).  In `rx_in` the attenuator's VSS reaches the
  LNA's trunk through a 12 um TopMetal2 riser (4 um cost 0.26 dB of the
  18 dB step).
* **Layout estimate in the attenuator's trim.**  Trimmed on its bare
  schematic, the attenuator came out 0.4 / 0.8 / 1.3 dB short of its 6 / 12 /
  18 dB steps after extraction (tt; 1.5 dB at ff: the post-layout step check
  failed).  The LNA's schematic view in place of its extracted view moved the
  steps by < 0.05 dB, so the loss is the attenuator's own wiring.  A DC probe
  of the extracted view (1 mA into the input with only the 6 dB shunt leg on)
  reads 84.8 ohm against the schematic's 79.3: 1.2 ohm of VSS return, ~2 ohm
  from R2 to the switch fingers, ~2 ohm in the arms; the rest of the step
  shortfall at 5.25 GHz is capacitance across the sections.  The schematic
  view now carries one lumped resistor per section in series with the shunt
  switch's source (`atten/layout_parasitics.json`), *fitted* to the extracted
  block's band-mean steps at tt (`rx/estimate.py`; an effective value, larger
  than the DC wiring because it also stands for the capacitance), and the trim
  runs with it.  Every `rx.flow` checks the committed estimate against the
  post-layout steps at tt/ff/ss (0.15 dB) and writes a newly fitted one
  beside it; a stale estimate fails the flow with the file to copy.
* **Post-layout NF of the whole block.**  ngspice's noise on the 24k-node
  extracted chain is out of reach (Sparse > 8 min a run; KLU's NF is not
  credible, below).  The chain is two two-ports on one ground, so its NF
  follows from the extracted LNA's noise parameters (NF_min, R_n, Γ_opt from
  its own sign-off, Sparse) and the extracted rest's S-parameters: the rest
  is passive and at thermal equilibrium (no DC current), so its noise is
  Twiss's C_Y = 4kT Re Y, and the two cascade as noise-correlation matrices
  (Hillbrand & Russer; `orla/noise.py`).  On the schematic view, where
  ngspice simulates the chain's NF directly, the cascade must reproduce it
  and the attenuator's simulated NF must be its Twiss noise, each within
  0.05 dB (this run's differences are in `atten/datasheet.md`); post-layout,
  the cascade's S21/S11 must equal the simulated chain's within 0.05 dB.
  Both comparisons run every time, and tests show they fail when the
  first stage's R_n or the rest is wrong.
* **Register state in an S-parameter run.**  ac/sp keep no state of a
  transient, and a flop has two DC solutions.  Each setting is written
  serially into the extracted register in a transient (C-only view) and
  the four control nets must end at the setting's levels; the S-parameter
  run (R + C view) then holds the register's outputs at those levels with
  harness sources, its transistors taken out.  Seeding the register's nodes
  with `.nodeset`s held on the C-only view but not on the R + C view
  (ngspice fell into gmin stepping and came back with another setting).
* **KLU vs Sparse.**  KLU runs the extracted chain's S-parameters 8× faster
  and agrees with Sparse within 2e-7 on S21, but its noise figure on the
  extracted LNA was 0.6 dB lower than Sparse's and below the schematic's:
  NF runs on Sparse.
* **LVS verdict.**  The kit's deck appends to `<cell>.log` and its summary
  reads that file: a stale "Netlists match" from an earlier run in the same
  folder turned a mismatch into "Status | PASS".  `orla.signoff.run_lvs`
  clears its run folder and treats any "Netlists don't match" as a
  mismatch.  The match itself is read from the run's `.lvsdb` with the
  klayout module (`orla.signoff.judge_lvs_run`), and the log must say the
  same: a database missing, cut short (the reader takes a file cut before
  its cross-reference without complaint) or garbled, no extracted netlist,
  or a log and a database that disagree is an error, never a match.
* **A GDS read back is rebuilt.**  Where the kit's PCell library is
  registered (every generator and layout test), KLayout relinks the PCell
  cells of a GDS it wrote and regenerates them from the library's code; two
  threads doing so at once dropped two switches of the attenuator from a
  wrapper written for LVS (seen here).  `orla.pcells.read_stored` reads the
  file without KLayout's link structure, as the geometry it holds: every
  sign-off check of a layout reads it so (guard ring, area, devices, the
  XOR of rx_in's LNA against the extracted core, the LVS wrapper, the
  planted copies); `tests/test_layout_stored.py` deletes one gate finger
  inside a stored PCell cell and keeps the link structure, which a plain
  read rebuilds whole: the checks fail it.
* **Fingers are checked apart from LVS.**  The kit's LVS reads a MOS as
  W·m and L and never compares fingers: the LNA's netlist with M1 at 71 or
  73 fingers of the same total width matched both LVS runs.  The LNA's
  sign-off measures every MOS PCell of the stored layout (finger count,
  W, L, each finger's width) and reads every M line of its LVS netlist, and
  holds both against `lna/sizes.json` (`lna/layout_checks.devices`,
  `netlist_devices`); the attenuator's sign-off measures its switches in
  the layout, and rx_in's measures its LNA and attenuator in the layout and
  in its netlist.
* **The sizes file against its equations.**  A device changed in a sizes
  file alone reaches schematic and layout alike, so LVS cannot see it: a
  random draw on `atten/sizes.json` left the 12 dB arm resistor and the
  bleed resistor at twice their width passing every other check (the 18 dB
  step moved −0.19 dB, inside its limit).  The attenuator's sign-off holds
  every resistor's w and l against the sizing's equations for its target,
  every value against the kit symbol's, and every switch's finger width,
  length and recorded on-resistance (`atten/sizing.check_sizes`).
* **One PCell at a time.**  The kit's PCell code builds a PCell in one
  process-wide context: two threads instantiating `inductor2` at once failed
  ("Impl not set!", and a spiral drawn without its IND pins; seen here).
  Every PCell instance is made under `orla.pcells.PCELL_LOCK`.
* **Coupled inductors in ngspice** must sit in one subcircuit level: a K
  element naming an inductor inside an instance (`L.X1.L1`) works at the top
  level only and fails one level down (`l.xt.l.x1.l1` not found).  The
  spirals' winding inductances are therefore elements of the block, written
  by the spiral symbol's second netlist line (xschem: a `tcleval(...)` format
  with a real line break and no `spiceprefix`), beside the subcircuit that
  holds the rest of each model.
* **kpex and the spirals' metal.**  kpex's R mode counts squares along x and
  y only: a straight TopMetal2 bar reads 0.2200 ohm along x and 0.1115 ohm
  turned by 45 degrees (seen here), so the octagon's diagonal sides are
  counted short; the spirals' R_dc is held against KLayout's tesselation
  instead (`orla/spiral_pex.py`).  kpex's CC mode writes half the kit's
  sidewall coefficient (UNMET `check:pex:sidewall_coupling`).

## Packages

Python 3.11 venv: numpy, scipy, matplotlib, PyYAML, pytest, and the PyPI
`klayout` module (with psutil) for the kit's PCells in plain Python.
Extraction: `klayout-pex` 0.6.12 in its own venv (`build/kpex_venv`, created
on first use, under a lock) on a Python 3.12 or newer found from `PATH`
alone: pyenv's 3.12.x (its root read from the `shims` or `bin` folder on
`PATH`, not from `HOME` or `PYENV_ROOT`), else `python3.12`, `python3.13` or
`python3`.  The attenuator's R and CC extractions were identical line for
line under pyenv's 3.12.1 and Debian 13's 3.13.5.  pip runs with 5 retries;
its 60 s socket timeout only guards a stalled download.
