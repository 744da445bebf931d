# The LNA in its chip environment

The chip environment (orla/conditions.yaml `environment`): VDD through a bondwire of 0/0.25/0.5/1/1.5/2 nH (0.05 ohm per nH) onto a pad of 80 fF to VSS; VSS through a common inductance of 0/0.025/0.05/0.1/0.2 nH to the RF ports' ground; IBIAS with 80 fF to VSS; RF ports 50 ohm.  Nominal point: 1 nH supply, 0.05 nH ground.  Stability: mu (input) and mu' (output) over 0.1-40 GHz (100 points per decade), limit > 1.  Each cell: the least of mu and mu' (a prime marks mu') @ its frequency in GHz.

Run: `python -m lna.environment --sizes build/lna/sizes.json --signoff build/lna/signoff --out build/lna/environment` at 9a57a20+changes, 8 cores, 2026-12-21.

![least mu and mu' per point of the environment](figures/environment_mu.png)

### schematic view

21 conditions x 30 environment points: 7 of 630 points NOT stable; least mu' = 0.988 at 8.71 GHz (ss_wcs_wcs_-40C_1.26V, 2 nH supply, 0.2 nH ground).

| condition | points not stable | least mu or mu' (f GHz) | where (supply / ground nH) |
|---|---|---|---|
| tt | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| tt_typ_typ_-40C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| tt_typ_typ_-40C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| tt_typ_typ_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| tt_typ_typ_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ff_bcs_bcs_-40C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ff_bcs_bcs_-40C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ff_bcs_bcs_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ff_bcs_bcs_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ss_wcs_wcs_-40C_1.14V | 3 of 30 | 0.992' @ 8.71 | 2 / 0.2 |
| ss_wcs_wcs_-40C_1.26V | 4 of 30 | 0.988' @ 8.71 | 2 / 0.2 |
| ss_wcs_wcs_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ss_wcs_wcs_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| sf_typ_typ_-40C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| sf_typ_typ_-40C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| sf_typ_typ_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| sf_typ_typ_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| fs_typ_typ_-40C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| fs_typ_typ_-40C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| fs_typ_typ_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| fs_typ_typ_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |

At tt:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.25 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 2 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |

At ss_wcs_wcs_-40C_1.26V (the least mu or mu' over the grid of the other conditions):

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.25 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.991' @ 29.51 |
| 0.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.998' @ 8.71 |
| 1.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.991' @ 8.71 |
| 2 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.988' @ 8.71 |

Stable at every condition: 0 nH supply / 0 nH ground, 0 nH supply / 0.025 nH ground, 0 nH supply / 0.05 nH ground, 0 nH supply / 0.1 nH ground, 0 nH supply / 0.2 nH ground, 0.25 nH supply / 0 nH ground, 0.25 nH supply / 0.025 nH ground, 0.25 nH supply / 0.05 nH ground, 0.25 nH supply / 0.1 nH ground, 0.5 nH supply / 0 nH ground, 0.5 nH supply / 0.025 nH ground, 0.5 nH supply / 0.05 nH ground, 0.5 nH supply / 0.1 nH ground, 0.5 nH supply / 0.2 nH ground, 1 nH supply / 0 nH ground, 1 nH supply / 0.025 nH ground, 1 nH supply / 0.05 nH ground, 1 nH supply / 0.1 nH ground, 1.5 nH supply / 0 nH ground, 1.5 nH supply / 0.025 nH ground, 1.5 nH supply / 0.05 nH ground, 1.5 nH supply / 0.1 nH ground, 2 nH supply / 0 nH ground, 2 nH supply / 0.025 nH ground, 2 nH supply / 0.05 nH ground, 2 nH supply / 0.1 nH ground.

The spec's S-parameter rows at every condition and point of the grid (the embedding, 21 points in band):

| row | limit | worst | where (condition, supply / ground nH) | points failing |
|---|---|---|---|---|
| gain | >= 12 dB | 11.38 | ff_bcs_bcs_+85C_1.14V, 2 / 0.2 | 30 of 630 |
| s11 | < -10 dB | -7.34 | sf_typ_typ_-40C_1.26V, 0 / 0.2 | 23 of 630 |
| s12 | < -30 dB | -26.51 | ss_wcs_wcs_-40C_1.14V, 0 / 0.2 | 146 of 630 |

| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |
|---|---|---|---|---|---|---|---|
| vdd1nH_gnd0.05nH | tt | mu | 1.0000 | 1.0000 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | mu' | 1.0072 | 1.0072 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S21| dB | 13.7120 | 13.7116 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S11| dB | -22.6227 | -22.6199 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | mu | 0.9944 | 0.9944 | 8.71 / 8.71 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | mu' | 0.9876 | 0.9876 | 8.71 / 8.71 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | |S21| dB | 13.2095 | 13.2088 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | |S11| dB | -13.9578 | -13.9579 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |

Spec rows, ideal supply and ground vs the nominal point (vdd1nH_gnd0.05nH):

| corner | s11 ideal | s11 env. | gain ideal | gain env. | nf ideal | nf env. | s12 ideal | s12 env. | s22 ideal | s22 env. | supply_current ideal | supply_current env. | stability_mu ideal | stability_mu env. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -13.238 | -19.129 | 15.204 | 13.631 | 1.792 | 1.851 | -33.846 | -45.865 | -18.214 | -14.645 | 4.232 | 4.232 | 1.000 | 1.000 |
| ff | -13.541 | -18.941 | 14.991 | 13.399 | 1.780 | 1.835 | -34.622 | -45.153 | -11.399 | -10.062 | 4.438 | 4.438 | 1.000 | 1.000 |
| ss | -12.767 | -19.781 | 15.420 | 13.805 | 1.787 | 1.852 | -32.587 | -44.822 | -13.087 | -16.042 | 4.054 | 4.054 | 1.000 | 1.000 |

Spec check of these conditions (delta_max, gain, nf, rollett_k_min, s11, s12, supply_current, vds_margin): ideal PASS; nominal environment PASS.

### post-layout view

21 conditions x 30 environment points: 111 of 630 points NOT stable; least mu' = 0.882 at 7.59 GHz (ss_wcs_wcs_-40C_1.26V, 2 nH supply, 0.2 nH ground).

| condition | points not stable | least mu or mu' (f GHz) | where (supply / ground nH) |
|---|---|---|---|
| tt | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| tt_typ_typ_-40C_1.14V | 11 of 30 | 0.934' @ 7.59 | 2 / 0.2 |
| tt_typ_typ_-40C_1.26V | 12 of 30 | 0.925' @ 7.59 | 2 / 0.2 |
| tt_typ_typ_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| tt_typ_typ_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ff_bcs_bcs_-40C_1.14V | 6 of 30 | 0.950' @ 7.59 | 2 / 0.2 |
| ff_bcs_bcs_-40C_1.26V | 6 of 30 | 0.942' @ 7.59 | 2 / 0.2 |
| ff_bcs_bcs_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ff_bcs_bcs_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ss_wcs_wcs_-40C_1.14V | 13 of 30 | 0.894' @ 7.59 | 2 / 0.2 |
| ss_wcs_wcs_-40C_1.26V | 15 of 30 | 0.882' @ 7.59 | 2 / 0.2 |
| ss_wcs_wcs_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ss_wcs_wcs_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| sf_typ_typ_-40C_1.14V | 12 of 30 | 0.924' @ 7.59 | 2 / 0.2 |
| sf_typ_typ_-40C_1.26V | 12 of 30 | 0.914' @ 7.59 | 2 / 0.2 |
| sf_typ_typ_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| sf_typ_typ_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| fs_typ_typ_-40C_1.14V | 12 of 30 | 0.934' @ 7.59 | 2 / 0.2 |
| fs_typ_typ_-40C_1.26V | 12 of 30 | 0.925' @ 7.59 | 2 / 0.2 |
| fs_typ_typ_+85C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| fs_typ_typ_+85C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |

At tt:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.25 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 2 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |

At ss_wcs_wcs_-40C_1.26V (the least mu or mu' over the grid of the other conditions):

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 0.999' @ 7.59 | 0.993' @ 7.59 | 0.975' @ 7.59 | 0.944' @ 7.41 |
| 0.25 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000' @ 7.59 | 0.969' @ 7.59 | 0.913' @ 7.59 |
| 0.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.969' @ 7.59 | 0.900' @ 7.59 |
| 1 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.968' @ 7.59 | 0.889' @ 7.59 |
| 1.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.968' @ 7.59 | 0.884' @ 7.59 |
| 2 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.968' @ 7.59 | 0.882' @ 7.59 |

Stable at every condition: 0 nH supply / 0 nH ground, 0.25 nH supply / 0 nH ground, 0.25 nH supply / 0.025 nH ground, 0.5 nH supply / 0 nH ground, 0.5 nH supply / 0.025 nH ground, 0.5 nH supply / 0.05 nH ground, 1 nH supply / 0 nH ground, 1 nH supply / 0.025 nH ground, 1 nH supply / 0.05 nH ground, 1.5 nH supply / 0 nH ground, 1.5 nH supply / 0.025 nH ground, 1.5 nH supply / 0.05 nH ground, 2 nH supply / 0 nH ground, 2 nH supply / 0.025 nH ground, 2 nH supply / 0.05 nH ground.

The spec's S-parameter rows at every condition and point of the grid (the embedding, 21 points in band):

| row | limit | worst | where (condition, supply / ground nH) | points failing |
|---|---|---|---|---|
| gain | >= 12 dB | 10.95 | ff_bcs_bcs_+85C_1.14V, 2 / 0.2 | 52 of 630 |
| s11 | < -10 dB | -8.07 | ff_bcs_bcs_-40C_1.14V, 0 / 0 | 51 of 630 |
| s12 | < -30 dB | -27.54 | ss_wcs_wcs_-40C_1.14V, 0 / 0.2 | 29 of 630 |

| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |
|---|---|---|---|---|---|---|---|
| vdd1nH_gnd0.05nH | tt | mu | 1.0000 | 1.0000 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | mu' | 1.0071 | 1.0071 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S21| dB | 13.5446 | 13.5441 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S11| dB | -18.5402 | -18.5383 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | mu | 0.9551 | 0.9551 | 7.76 / 7.76 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | mu' | 0.8817 | 0.8818 | 7.59 / 7.59 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | |S21| dB | 13.3185 | 13.3178 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd2nH_gnd0.2nH | ss_wcs_wcs_-40C_1.26V | |S11| dB | -14.2021 | -14.2017 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |

Spec rows, ideal supply and ground vs the nominal point (vdd1nH_gnd0.05nH):

| corner | s11 ideal | s11 env. | gain ideal | gain env. | nf ideal | nf env. | s12 ideal | s12 env. | s22 ideal | s22 env. | supply_current ideal | supply_current env. | stability_mu ideal | stability_mu env. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -9.741 | -15.416 | 14.844 | 13.426 | 1.986 | 2.076 | -34.634 | -41.480 | -12.246 | -13.380 | 4.213 | 4.212 | 1.000 | 1.000 |
| ff | -9.445 | -14.374 | 14.725 | 13.398 | 1.982 | 2.063 | -34.902 | -43.192 | -11.966 | -12.521 | 4.417 | 4.416 | 1.000 | 1.000 |
| ss | -9.887 | -16.731 | 15.212 | 13.644 | 1.977 | 2.076 | -33.576 | -38.851 | -12.599 | -14.789 | 4.039 | 4.039 | 1.000 | 1.000 |

Spec check of these conditions (delta_max, gain, nf, rollett_k_min, s11, s12, supply_current, vds_margin): ideal FAIL (s11 -9.741 at tt, -9.445 at ff, -9.887 at ss); nominal environment PASS.

Reduced view against its unreduced netlist at tt (abs(a - b) <= max(0.02)): vdd0nH_gnd0nH mu 1.0000 / 1.0000; vdd0nH_gnd0nH mu' 1.0072 / 1.0072; vdd1nH_gnd0.05nH mu 1.0000 / 1.0000; vdd1nH_gnd0.05nH mu' 1.0071 / 1.0071 - agree.

### Before and after

Before: the design at b8608bf (5 pF of undamped decoupling at the far end of a 250 um VDD trunk, M2's gate on that trunk, L_s returned to a VSS pin 150 um down the left edge, the decoupling through an 830 um ground trunk round L_s; `python -m lna.environment --signoff build/lna/signoff --out build/lna/environment`, 8 cores, 2026-12-18).  After: this run.  Least mu or mu' over the grid (a prime marks mu'), its frequency in GHz and its point (supply / ground nH):

| condition | schematic before | schematic after | post-layout before | post-layout after |
|---|---|---|---|---|
| tt | -1.252 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.033' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| tt_typ_typ_-40C_1.14V | -1.256 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 18.62 (0 / 0) | 0.934' @ 7.59 (2 / 0.2) |
| tt_typ_typ_-40C_1.26V | -1.275 @ 5.13 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 19.05 (0 / 0) | 0.925' @ 7.59 (2 / 0.2) |
| tt_typ_typ_+85C_1.14V | -1.221 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.031' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| tt_typ_typ_+85C_1.26V | -1.241 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.030' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| ff_bcs_bcs_-40C_1.14V | -1.392 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.964' @ 19.05 (0 / 0.025) | 0.950' @ 7.59 (2 / 0.2) |
| ff_bcs_bcs_-40C_1.26V | -1.429 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.986' @ 19.05 (0 / 0.025) | 0.942' @ 7.59 (2 / 0.2) |
| ff_bcs_bcs_+85C_1.14V | -1.316 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.636 @ 1.15 (2 / 0) | 1.000 @ 0.10 (0 / 0) |
| ff_bcs_bcs_+85C_1.26V | -1.357 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.728 @ 1.15 (2 / 0) | 1.000 @ 0.10 (0 / 0) |
| ss_wcs_wcs_-40C_1.14V | -1.212 @ 4.79 (0 / 0.2) | 0.992' @ 8.71 (2 / 0.2) | -1.037' @ 17.78 (0 / 0) | 0.894' @ 7.59 (2 / 0.2) |
| ss_wcs_wcs_-40C_1.26V | -1.225 @ 4.79 (0 / 0.2) | 0.988' @ 8.71 (2 / 0.2) | -1.037' @ 17.78 (0 / 0) | 0.882' @ 7.59 (2 / 0.2) |
| ss_wcs_wcs_+85C_1.14V | -1.181 @ 4.79 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.62 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| ss_wcs_wcs_+85C_1.26V | -1.196 @ 4.79 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.62 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| sf_typ_typ_-40C_1.14V | -1.243 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.20 (0 / 0) | 0.924' @ 7.59 (2 / 0.2) |
| sf_typ_typ_-40C_1.26V | -1.260 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.62 (0 / 0) | 0.914' @ 7.59 (2 / 0.2) |
| sf_typ_typ_+85C_1.14V | -1.205 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| sf_typ_typ_+85C_1.26V | -1.225 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| fs_typ_typ_-40C_1.14V | -1.279 @ 5.13 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.029' @ 19.05 (0 / 0) | 0.934' @ 7.59 (2 / 0.2) |
| fs_typ_typ_-40C_1.26V | -1.304 @ 5.13 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.029' @ 19.05 (0 / 0) | 0.925' @ 7.59 (2 / 0.2) |
| fs_typ_typ_+85C_1.14V | -1.241 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.002' @ 19.05 (0 / 0.025) | 1.000 @ 0.10 (0 / 0) |
| fs_typ_typ_+85C_1.26V | -1.261 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.008' @ 19.05 (0 / 0.025) | 1.000 @ 0.10 (0 / 0) |

schematic view at tt, each point before / after:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | -0.465 @ 7.08 / 1.000 @ 0.10 | -1.252 @ 5.01 / 1.000 @ 0.10 |
| 0.25 | 0.577' @ 4.90 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 0.620 @ 3.72 / 1.000 @ 0.10 | -0.955 @ 3.47 / 1.000 @ 0.10 |
| 0.5 | -0.369 @ 2.75 / 1.000 @ 0.10 | 0.152 @ 2.75 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | -0.716 @ 2.75 / 1.000 @ 0.10 |
| 1 | -0.846 @ 1.91 / 1.000 @ 0.10 | -0.806 @ 1.91 / 1.000 @ 0.10 | -0.733 @ 1.91 / 1.000 @ 0.10 | 0.136 @ 1.95 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 1.5 | -0.922 @ 1.51 / 1.000 @ 0.10 | -0.908 @ 1.51 / 1.000 @ 0.10 | -0.890 @ 1.55 / 1.000 @ 0.10 | -0.822 @ 1.55 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 2 | -0.950 @ 1.29 / 1.000 @ 0.10 | -0.944 @ 1.29 / 1.000 @ 0.10 | -0.936 @ 1.29 / 1.000 @ 0.10 | -0.912 @ 1.32 / 1.000 @ 0.10 | -0.697 @ 1.35 / 1.000 @ 0.10 |

schematic view at ff_bcs_bcs_-40C_1.26V, each point before / after:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | -0.496 @ 7.41 / 1.000 @ 0.10 | -1.429 @ 5.37 / 1.000 @ 0.10 |
| 0.25 | 0.443' @ 5.13 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 0.911 @ 3.98 / 1.000 @ 0.10 | -0.957 @ 3.63 / 1.000 @ 0.10 |
| 0.5 | -0.411 @ 2.88 / 1.000 @ 0.10 | 0.098 @ 2.88 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | -0.751 @ 2.88 / 1.000 @ 0.10 |
| 1 | -0.868 @ 2.00 / 1.000 @ 0.10 | -0.835 @ 2.00 / 1.000 @ 0.10 | -0.777 @ 2.00 / 1.000 @ 0.10 | -0.155 @ 2.00 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 1.5 | -0.935 @ 1.58 / 1.000 @ 0.10 | -0.925 @ 1.58 / 1.000 @ 0.10 | -0.910 @ 1.58 / 1.000 @ 0.10 | -0.855 @ 1.62 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 2 | -0.960 @ 1.32 / 1.000 @ 0.10 | -0.954 @ 1.32 / 1.000 @ 0.10 | -0.948 @ 1.35 / 1.000 @ 0.10 | -0.928 @ 1.35 / 1.000 @ 0.10 | -0.773 @ 1.41 / 1.000 @ 0.10 |

post-layout view at tt, each point before / after:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | -1.033' @ 19.05 / 1.000 @ 0.10 | -1.026' @ 19.05 / 1.000 @ 0.10 | -0.952' @ 18.62 / 1.000 @ 0.10 | 0.935' @ 17.78 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 0.25 | 0.987 @ 11.75 / 1.000 @ 0.10 | 0.992 @ 11.75 / 1.000 @ 0.10 | 0.999 @ 12.02 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 0.5 | 0.937 @ 11.22 / 1.000 @ 0.10 | 0.941 @ 11.22 / 1.000 @ 0.10 | 0.947 @ 10.96 / 1.000 @ 0.10 | 0.961 @ 10.96 / 1.000 @ 0.10 | 0.998' @ 10.00 / 1.000 @ 0.10 |
| 1 | 0.875 @ 10.23 / 1.000 @ 0.10 | 0.879 @ 10.23 / 1.000 @ 0.10 | 0.885 @ 10.23 / 1.000 @ 0.10 | 0.897 @ 10.23 / 1.000 @ 0.10 | 0.922 @ 10.00 / 1.000 @ 0.10 |
| 1.5 | 0.848 @ 9.77 / 1.000 @ 0.10 | 0.852 @ 9.77 / 1.000 @ 0.10 | 0.855 @ 9.77 / 1.000 @ 0.10 | 0.863 @ 9.77 / 1.000 @ 0.10 | 0.882 @ 9.55 / 1.000 @ 0.10 |
| 2 | -0.745 @ 1.15 / 1.000 @ 0.10 | -0.299 @ 1.15 / 1.000 @ 0.10 | 0.840 @ 9.55 / 1.000 @ 0.10 | 0.845 @ 9.55 / 1.000 @ 0.10 | 0.857 @ 9.55 / 1.000 @ 0.10 |

post-layout view at ss_wcs_wcs_-40C_1.14V, each point before / after:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | -1.037' @ 17.78 / 1.000 @ 0.10 | -1.033' @ 18.62 / 1.000 @ 0.10 | -1.003' @ 18.20 / 0.998' @ 7.59 | 0.606' @ 17.38 / 0.981' @ 7.59 | 1.000 @ 0.10 / 0.953' @ 7.41 |
| 0.25 | 0.965' @ 11.75 / 1.000 @ 0.10 | 0.971 @ 12.59 / 1.000 @ 0.10 | 0.976 @ 12.88 / 1.000 @ 0.10 | 0.994 @ 12.88 / 0.976' @ 7.59 | 1.000 @ 0.10 / 0.923' @ 7.59 |
| 0.5 | 0.907 @ 11.48 / 1.000 @ 0.10 | 0.912 @ 11.48 / 1.000 @ 0.10 | 0.920 @ 11.48 / 1.000 @ 0.10 | 0.937 @ 11.22 / 0.975' @ 7.59 | 0.982' @ 9.33 / 0.911' @ 7.59 |
| 1 | 0.835 @ 10.47 / 1.000 @ 0.10 | 0.842 @ 10.47 / 1.000 @ 0.10 | 0.850 @ 10.47 / 1.000 @ 0.10 | 0.865 @ 10.23 / 0.975' @ 7.59 | 0.897' @ 9.55 / 0.901' @ 7.59 |
| 1.5 | 0.803 @ 10.00 / 1.000 @ 0.10 | 0.809 @ 10.00 / 1.000 @ 0.10 | 0.815 @ 10.00 / 1.000 @ 0.10 | 0.829 @ 9.77 / 0.975' @ 7.59 | 0.851 @ 9.77 / 0.896' @ 7.59 |
| 2 | -0.785 @ 1.15 / 1.000 @ 0.10 | -0.530 @ 1.15 / 1.000 @ 0.10 | 0.801 @ 9.77 / 1.000 @ 0.10 | 0.809 @ 9.55 / 0.975' @ 7.59 | 0.822 @ 9.55 / 0.894' @ 7.59 |

schematic view: spec rows before / after (margin to the limit in brackets), ideal supply and ground and at the nominal point (vdd1nH_gnd0.05nH):

| corner | environment | gain (>= 12 dB) | s11 (< -10 dB) | nf (<= 2.5 dB) | s12 (< -30 dB) |
|---|---|---|---|---|---|
| tt | ideal | 14.61 (+2.61) / 15.20 (+3.20) | -14.57 (+4.57) / -13.24 (+3.24) | 1.98 (+0.52) / 1.79 (+0.71) | -34.79 (+4.79) / -33.85 (+3.85) |
| ff | ideal | 14.42 (+2.42) / 14.99 (+2.99) | -14.86 (+4.86) / -13.54 (+3.54) | 1.96 (+0.54) / 1.78 (+0.72) | -35.58 (+5.58) / -34.62 (+4.62) |
| ss | ideal | 14.82 (+2.82) / 15.42 (+3.42) | -14.09 (+4.09) / -12.77 (+2.77) | 1.97 (+0.53) / 1.79 (+0.71) | -33.50 (+3.50) / -32.59 (+2.59) |
| tt | nominal | 14.13 (+2.13) / 13.63 (+1.63) | -17.93 (+7.93) / -19.13 (+9.13) | 2.02 (+0.48) / 1.85 (+0.65) | -34.39 (+4.39) / -45.87 (+15.87) |
| ff | nominal | 13.54 (+1.54) / 13.40 (+1.40) | -18.00 (+8.00) / -18.94 (+8.94) | 2.01 (+0.49) / 1.84 (+0.66) | -34.79 (+4.79) / -45.15 (+15.15) |
| ss | nominal | 14.54 (+2.54) / 13.81 (+1.81) | -17.44 (+7.44) / -19.78 (+9.78) | 2.01 (+0.49) / 1.85 (+0.65) | -33.53 (+3.53) / -44.82 (+14.82) |

post-layout view: spec rows before / after (margin to the limit in brackets), ideal supply and ground and at the nominal point (vdd1nH_gnd0.05nH):

| corner | environment | gain (>= 12 dB) | s11 (< -10 dB) | nf (<= 2.5 dB) | s12 (< -30 dB) |
|---|---|---|---|---|---|
| tt | ideal | 13.21 (+1.21) / 14.84 (+2.84) | -18.05 (+8.05) / -9.74 (-0.26) | 2.18 (+0.32) / 1.99 (+0.51) | -35.17 (+5.17) / -34.63 (+4.63) |
| ff | ideal | 13.09 (+1.09) / 14.73 (+2.73) | -19.14 (+9.14) / -9.45 (-0.55) | 2.18 (+0.32) / 1.98 (+0.52) | -35.64 (+5.64) / -34.90 (+4.90) |
| ss | ideal | 13.55 (+1.55) / 15.21 (+3.21) | -16.48 (+6.48) / -9.89 (-0.11) | 2.18 (+0.32) / 1.98 (+0.52) | -34.04 (+4.04) / -33.58 (+3.58) |
| tt | nominal | 11.14 (-0.86) / 13.43 (+1.43) | -17.25 (+7.25) / -15.42 (+5.42) | 2.14 (+0.36) / 2.08 (+0.42) | -31.03 (+1.03) / -41.48 (+11.48) |
| ff | nominal | 11.13 (-0.87) / 13.40 (+1.40) | -16.40 (+6.40) / -14.37 (+4.37) | 2.13 (+0.37) / 2.06 (+0.44) | -30.89 (+0.89) / -43.19 (+13.19) |
| ss | nominal | 11.32 (-0.68) / 13.64 (+1.64) | -18.32 (+8.32) / -16.73 (+6.73) | 2.13 (+0.37) / 2.08 (+0.42) | -31.36 (+1.36) / -38.85 (+8.85) |

![mu and mu' against frequency at the ends of the ranges, before and after](figures/environment_mu_f.png)

Listed misses (UNMET figure:lna:stability_in_chip_environment): schematic: 7 of 630 points not stable, at 2 of 21 conditions, least mu' 0.99 at 8.7 GHz (ss_wcs_wcs_-40C_1.26V, 2 nH supply, 0.2 nH ground); post-layout: 111 of 630 points not stable, at 10 of 21 conditions, least mu' 0.88 at 7.6 GHz (ss_wcs_wcs_-40C_1.26V, 2 nH supply, 0.2 nH ground).

Listed misses (UNMET figure:lna:rows_with_wiring_inductance): post-layout s11 -9.45 at ff.

Listed misses (UNMET figure:lna:rows_over_chip_environment): schematic gain 11.38 at ff_bcs_bcs_+85C_1.14V, 2 nH supply, 0.2 nH ground (30 of 630 points); schematic s11 -7.34 at sf_typ_typ_-40C_1.26V, 0 nH supply, 0.2 nH ground (23 of 630 points); schematic s12 -26.51 at ss_wcs_wcs_-40C_1.14V, 0 nH supply, 0.2 nH ground (146 of 630 points); post-layout gain 10.95 at ff_bcs_bcs_+85C_1.14V, 2 nH supply, 0.2 nH ground (52 of 630 points); post-layout s11 -8.07 at ff_bcs_bcs_-40C_1.14V, 0 nH supply, 0 nH ground (51 of 630 points); post-layout s12 -27.54 at ss_wcs_wcs_-40C_1.14V, 0 nH supply, 0.2 nH ground (29 of 630 points).
