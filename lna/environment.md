# The LNA in its chip environment

The chip environment (orla/conditions.yaml `environment`): VDD through a bondwire of 0/0.25/0.5/1/1.5/2 nH (0.05 ohm per nH) onto a pad of 80 fF to VSS; VSS through a common inductance of 0/0.025/0.05/0.1/0.2 nH to the RF ports' ground; IBIAS with 80 fF to VSS; RF ports 50 ohm.  Nominal point: 1 nH supply, 0.05 nH ground.  Stability: mu (input) and mu' (output) over 0.1-40 GHz (100 points per decade), limit > 1.  Each cell: the least of mu and mu' (a prime marks mu') @ its frequency in GHz.

Run: `python -m lna.environment --sizes build/lna/sizes.json --signoff build/lna/signoff --out build/lna/environment` at 8748c21+changes, 8 cores, 2026-12-20.

![least mu and mu' per point of the environment](figures/environment_mu.png)

### schematic view

21 conditions x 30 environment points: every point stable; least mu = 1.000 at 0.10 GHz (ff_bcs_bcs_-40C_1.26V, 0 nH supply, 0 nH ground).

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
| ss_wcs_wcs_-40C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ss_wcs_wcs_-40C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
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

At ff_bcs_bcs_-40C_1.26V (the least mu or mu' over the grid of the other conditions):

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.25 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 2 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |

Stable at every condition: 0 nH supply / 0 nH ground, 0 nH supply / 0.025 nH ground, 0 nH supply / 0.05 nH ground, 0 nH supply / 0.1 nH ground, 0 nH supply / 0.2 nH ground, 0.25 nH supply / 0 nH ground, 0.25 nH supply / 0.025 nH ground, 0.25 nH supply / 0.05 nH ground, 0.25 nH supply / 0.1 nH ground, 0.25 nH supply / 0.2 nH ground, 0.5 nH supply / 0 nH ground, 0.5 nH supply / 0.025 nH ground, 0.5 nH supply / 0.05 nH ground, 0.5 nH supply / 0.1 nH ground, 0.5 nH supply / 0.2 nH ground, 1 nH supply / 0 nH ground, 1 nH supply / 0.025 nH ground, 1 nH supply / 0.05 nH ground, 1 nH supply / 0.1 nH ground, 1 nH supply / 0.2 nH ground, 1.5 nH supply / 0 nH ground, 1.5 nH supply / 0.025 nH ground, 1.5 nH supply / 0.05 nH ground, 1.5 nH supply / 0.1 nH ground, 1.5 nH supply / 0.2 nH ground, 2 nH supply / 0 nH ground, 2 nH supply / 0.025 nH ground, 2 nH supply / 0.05 nH ground, 2 nH supply / 0.1 nH ground, 2 nH supply / 0.2 nH ground.

The spec's S-parameter rows at every condition and point of the grid (the embedding, 21 points in band):

| row | limit | worst | where (condition, supply / ground nH) | points failing |
|---|---|---|---|---|
| gain | >= 12 dB | 11.21 | tt_typ_typ_+85C_1.14V, 2 / 0.2 | 47 of 630 |
| s11 | < -10 dB | -9.18 | sf_typ_typ_-40C_1.26V, 0 / 0.2 | 13 of 630 |
| s12 | < -30 dB | -27.54 | fs_typ_typ_+85C_1.14V, 2 / 0.2 | 131 of 630 |

| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |
|---|---|---|---|---|---|---|---|
| vdd1nH_gnd0.05nH | tt | mu | 1.0000 | 1.0000 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | mu' | 1.0072 | 1.0072 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S21| dB | 13.1616 | 13.1612 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S11| dB | -25.2657 | -25.2619 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_-40C_1.26V | mu | 1.0000 | 1.0000 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_-40C_1.26V | mu' | 1.0076 | 1.0076 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_-40C_1.26V | |S21| dB | 14.9620 | 14.9620 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_-40C_1.26V | |S11| dB | -15.7383 | -15.7383 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |

Spec rows, ideal supply and ground vs the nominal point (vdd1nH_gnd0.05nH):

| corner | s11 ideal | s11 env. | gain ideal | gain env. | nf ideal | nf env. | s12 ideal | s12 env. | s22 ideal | s22 env. | supply_current ideal | supply_current env. | stability_mu ideal | stability_mu env. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -14.731 | -20.304 | 14.581 | 13.080 | 1.982 | 2.041 | -34.784 | -46.947 | -18.321 | -14.490 | 4.232 | 4.232 | 1.000 | 1.000 |
| ff | -15.017 | -20.019 | 14.401 | 12.882 | 1.970 | 2.024 | -35.570 | -45.798 | -11.498 | -10.102 | 4.438 | 4.438 | 1.000 | 1.000 |
| ss | -14.244 | -21.198 | 14.789 | 13.248 | 1.978 | 2.043 | -33.502 | -46.725 | -13.985 | -16.318 | 4.055 | 4.055 | 1.000 | 1.000 |

Spec check of these conditions (delta_max, gain, nf, rollett_k_min, s11, s12, supply_current, vds_margin): ideal PASS; nominal environment PASS.

### post-layout view

21 conditions x 30 environment points: every point stable; least mu = 1.000 at 0.10 GHz (ff_bcs_bcs_+85C_1.26V, 0 nH supply, 0 nH ground).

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
| ss_wcs_wcs_-40C_1.14V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
| ss_wcs_wcs_-40C_1.26V | 0 of 30 | 1.000 @ 0.10 | 0 / 0 |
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

At ff_bcs_bcs_+85C_1.26V (the least mu or mu' over the grid of the other conditions):

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.25 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 1.5 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 2 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 |

Stable at every condition: 0 nH supply / 0 nH ground, 0 nH supply / 0.025 nH ground, 0 nH supply / 0.05 nH ground, 0 nH supply / 0.1 nH ground, 0 nH supply / 0.2 nH ground, 0.25 nH supply / 0 nH ground, 0.25 nH supply / 0.025 nH ground, 0.25 nH supply / 0.05 nH ground, 0.25 nH supply / 0.1 nH ground, 0.25 nH supply / 0.2 nH ground, 0.5 nH supply / 0 nH ground, 0.5 nH supply / 0.025 nH ground, 0.5 nH supply / 0.05 nH ground, 0.5 nH supply / 0.1 nH ground, 0.5 nH supply / 0.2 nH ground, 1 nH supply / 0 nH ground, 1 nH supply / 0.025 nH ground, 1 nH supply / 0.05 nH ground, 1 nH supply / 0.1 nH ground, 1 nH supply / 0.2 nH ground, 1.5 nH supply / 0 nH ground, 1.5 nH supply / 0.025 nH ground, 1.5 nH supply / 0.05 nH ground, 1.5 nH supply / 0.1 nH ground, 1.5 nH supply / 0.2 nH ground, 2 nH supply / 0 nH ground, 2 nH supply / 0.025 nH ground, 2 nH supply / 0.05 nH ground, 2 nH supply / 0.1 nH ground, 2 nH supply / 0.2 nH ground.

The spec's S-parameter rows at every condition and point of the grid (the embedding, 21 points in band):

| row | limit | worst | where (condition, supply / ground nH) | points failing |
|---|---|---|---|---|
| gain | >= 12 dB | 10.95 | ff_bcs_bcs_+85C_1.14V, 2 / 0.2 | 75 of 630 |
| s11 | < -10 dB | -9.52 | ff_bcs_bcs_-40C_1.14V, 0 / 0 | 6 of 630 |
| s12 | < -30 dB | -28.93 | ss_wcs_wcs_-40C_1.14V, 0 / 0.2 | 8 of 630 |

| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |
|---|---|---|---|---|---|---|---|
| vdd1nH_gnd0.05nH | tt | mu | 1.0000 | 1.0000 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | mu' | 1.0071 | 1.0071 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S21| dB | 12.9834 | 12.9830 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S11| dB | -19.7376 | -19.7355 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_+85C_1.26V | mu | 1.0000 | 1.0000 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_+85C_1.26V | mu' | 1.0077 | 1.0077 | 0.10 / 0.10 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_+85C_1.26V | |S21| dB | 14.1173 | 14.1173 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ff_bcs_bcs_+85C_1.26V | |S11| dB | -12.5141 | -12.5141 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |

Spec rows, ideal supply and ground vs the nominal point (vdd1nH_gnd0.05nH):

| corner | s11 ideal | s11 env. | gain ideal | gain env. | nf ideal | nf env. | s12 ideal | s12 env. | s22 ideal | s22 env. | supply_current ideal | supply_current env. | stability_mu ideal | stability_mu env. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -10.796 | -16.204 | 14.248 | 12.869 | 2.172 | 2.261 | -35.836 | -43.387 | -12.769 | -13.450 | 4.213 | 4.212 | 1.000 | 1.000 |
| ff | -10.426 | -15.047 | 14.150 | 12.858 | 2.167 | 2.247 | -36.080 | -45.585 | -12.425 | -12.638 | 4.417 | 4.416 | 1.000 | 1.000 |
| ss | -11.048 | -17.743 | 14.584 | 13.063 | 2.163 | 2.262 | -34.759 | -40.378 | -13.242 | -14.764 | 4.040 | 4.040 | 1.000 | 1.000 |

Spec check of these conditions (delta_max, gain, nf, rollett_k_min, s11, s12, supply_current, vds_margin): ideal PASS; nominal environment PASS.

Reduced view against its unreduced netlist at tt (abs(a - b) <= max(0.02)): vdd0nH_gnd0nH mu 1.0000 / 1.0000; vdd0nH_gnd0nH mu' 1.0071 / 1.0071; vdd1nH_gnd0.05nH mu 1.0000 / 1.0000; vdd1nH_gnd0.05nH mu' 1.0071 / 1.0071 - agree.

### Before and after

Before: the design at b8608bf (5 pF of undamped decoupling at the far end of a 250 um VDD trunk, M2's gate on that trunk, L_s returned to a VSS pin 150 um down the left edge, the decoupling through an 830 um ground trunk round L_s; `python -m lna.environment --signoff build/lna/signoff --out build/lna/environment`, 8 cores, 2026-12-18).  After: this run.  Least mu or mu' over the grid (a prime marks mu'), its frequency in GHz and its point (supply / ground nH):

| condition | schematic before | schematic after | post-layout before | post-layout after |
|---|---|---|---|---|
| tt | -1.252 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.033' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| tt_typ_typ_-40C_1.14V | -1.256 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 18.62 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| tt_typ_typ_-40C_1.26V | -1.275 @ 5.13 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| tt_typ_typ_+85C_1.14V | -1.221 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.031' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| tt_typ_typ_+85C_1.26V | -1.241 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.030' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| ff_bcs_bcs_-40C_1.14V | -1.392 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.964' @ 19.05 (0 / 0.025) | 1.000 @ 0.10 (0 / 0) |
| ff_bcs_bcs_-40C_1.26V | -1.429 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.986' @ 19.05 (0 / 0.025) | 1.000 @ 0.10 (0 / 0) |
| ff_bcs_bcs_+85C_1.14V | -1.316 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.636 @ 1.15 (2 / 0) | 1.000 @ 0.10 (0 / 0) |
| ff_bcs_bcs_+85C_1.26V | -1.357 @ 5.37 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -0.728 @ 1.15 (2 / 0) | 1.000 @ 0.10 (0 / 0) |
| ss_wcs_wcs_-40C_1.14V | -1.212 @ 4.79 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.037' @ 17.78 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| ss_wcs_wcs_-40C_1.26V | -1.225 @ 4.79 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.037' @ 17.78 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| ss_wcs_wcs_+85C_1.14V | -1.181 @ 4.79 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.62 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| ss_wcs_wcs_+85C_1.26V | -1.196 @ 4.79 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.62 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| sf_typ_typ_-40C_1.14V | -1.243 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.20 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| sf_typ_typ_-40C_1.26V | -1.260 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.036' @ 18.62 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| sf_typ_typ_+85C_1.14V | -1.205 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| sf_typ_typ_+85C_1.26V | -1.225 @ 5.01 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.034' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| fs_typ_typ_-40C_1.14V | -1.279 @ 5.13 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.029' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
| fs_typ_typ_-40C_1.26V | -1.304 @ 5.13 (0 / 0.2) | 1.000 @ 0.10 (0 / 0) | -1.029' @ 19.05 (0 / 0) | 1.000 @ 0.10 (0 / 0) |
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
| 0 | -1.037' @ 17.78 / 1.000 @ 0.10 | -1.033' @ 18.62 / 1.000 @ 0.10 | -1.003' @ 18.20 / 1.000 @ 0.10 | 0.606' @ 17.38 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 0.25 | 0.965' @ 11.75 / 1.000 @ 0.10 | 0.971 @ 12.59 / 1.000 @ 0.10 | 0.976 @ 12.88 / 1.000 @ 0.10 | 0.994 @ 12.88 / 1.000 @ 0.10 | 1.000 @ 0.10 / 1.000 @ 0.10 |
| 0.5 | 0.907 @ 11.48 / 1.000 @ 0.10 | 0.912 @ 11.48 / 1.000 @ 0.10 | 0.920 @ 11.48 / 1.000 @ 0.10 | 0.937 @ 11.22 / 1.000 @ 0.10 | 0.982' @ 9.33 / 1.000 @ 0.10 |
| 1 | 0.835 @ 10.47 / 1.000 @ 0.10 | 0.842 @ 10.47 / 1.000 @ 0.10 | 0.850 @ 10.47 / 1.000 @ 0.10 | 0.865 @ 10.23 / 1.000 @ 0.10 | 0.897' @ 9.55 / 1.000 @ 0.10 |
| 1.5 | 0.803 @ 10.00 / 1.000 @ 0.10 | 0.809 @ 10.00 / 1.000 @ 0.10 | 0.815 @ 10.00 / 1.000 @ 0.10 | 0.829 @ 9.77 / 1.000 @ 0.10 | 0.851 @ 9.77 / 1.000 @ 0.10 |
| 2 | -0.785 @ 1.15 / 1.000 @ 0.10 | -0.530 @ 1.15 / 1.000 @ 0.10 | 0.801 @ 9.77 / 1.000 @ 0.10 | 0.809 @ 9.55 / 1.000 @ 0.10 | 0.822 @ 9.55 / 1.000 @ 0.10 |

schematic view: spec rows before / after (margin to the limit in brackets), ideal supply and ground and at the nominal point (vdd1nH_gnd0.05nH):

| corner | environment | gain (>= 12 dB) | s11 (< -10 dB) | nf (<= 2.5 dB) | s12 (< -30 dB) |
|---|---|---|---|---|---|
| tt | ideal | 14.61 (+2.61) / 14.58 (+2.58) | -14.57 (+4.57) / -14.73 (+4.73) | 1.98 (+0.52) / 1.98 (+0.52) | -34.79 (+4.79) / -34.78 (+4.78) |
| ff | ideal | 14.42 (+2.42) / 14.40 (+2.40) | -14.86 (+4.86) / -15.02 (+5.02) | 1.96 (+0.54) / 1.97 (+0.53) | -35.58 (+5.58) / -35.57 (+5.57) |
| ss | ideal | 14.82 (+2.82) / 14.79 (+2.79) | -14.09 (+4.09) / -14.24 (+4.24) | 1.97 (+0.53) / 1.98 (+0.52) | -33.50 (+3.50) / -33.50 (+3.50) |
| tt | nominal | 14.13 (+2.13) / 13.08 (+1.08) | -17.93 (+7.93) / -20.30 (+10.30) | 2.02 (+0.48) / 2.04 (+0.46) | -34.39 (+4.39) / -46.95 (+16.95) |
| ff | nominal | 13.54 (+1.54) / 12.88 (+0.88) | -18.00 (+8.00) / -20.02 (+10.02) | 2.01 (+0.49) / 2.02 (+0.48) | -34.79 (+4.79) / -45.80 (+15.80) |
| ss | nominal | 14.54 (+2.54) / 13.25 (+1.25) | -17.44 (+7.44) / -21.20 (+11.20) | 2.01 (+0.49) / 2.04 (+0.46) | -33.53 (+3.53) / -46.72 (+16.72) |

post-layout view: spec rows before / after (margin to the limit in brackets), ideal supply and ground and at the nominal point (vdd1nH_gnd0.05nH):

| corner | environment | gain (>= 12 dB) | s11 (< -10 dB) | nf (<= 2.5 dB) | s12 (< -30 dB) |
|---|---|---|---|---|---|
| tt | ideal | 13.21 (+1.21) / 14.25 (+2.25) | -18.05 (+8.05) / -10.80 (+0.80) | 2.18 (+0.32) / 2.17 (+0.33) | -35.17 (+5.17) / -35.84 (+5.84) |
| ff | ideal | 13.09 (+1.09) / 14.15 (+2.15) | -19.14 (+9.14) / -10.43 (+0.43) | 2.18 (+0.32) / 2.17 (+0.33) | -35.64 (+5.64) / -36.08 (+6.08) |
| ss | ideal | 13.55 (+1.55) / 14.58 (+2.58) | -16.48 (+6.48) / -11.05 (+1.05) | 2.18 (+0.32) / 2.16 (+0.34) | -34.04 (+4.04) / -34.76 (+4.76) |
| tt | nominal | 11.14 (-0.86) / 12.87 (+0.87) | -17.25 (+7.25) / -16.20 (+6.20) | 2.14 (+0.36) / 2.26 (+0.24) | -31.03 (+1.03) / -43.39 (+13.39) |
| ff | nominal | 11.13 (-0.87) / 12.86 (+0.86) | -16.40 (+6.40) / -15.05 (+5.05) | 2.13 (+0.37) / 2.25 (+0.25) | -30.89 (+0.89) / -45.58 (+15.58) |
| ss | nominal | 11.32 (-0.68) / 13.06 (+1.06) | -18.32 (+8.32) / -17.74 (+7.74) | 2.13 (+0.37) / 2.26 (+0.24) | -31.36 (+1.36) / -40.38 (+10.38) |

![mu and mu' against frequency at the ends of the ranges, before and after](figures/environment_mu_f.png)

Listed misses (UNMET figure:lna:rows_over_chip_environment): schematic gain 11.21 at tt_typ_typ_+85C_1.14V, 2 nH supply, 0.2 nH ground (47 of 630 points); schematic s11 -9.18 at sf_typ_typ_-40C_1.26V, 0 nH supply, 0.2 nH ground (13 of 630 points); schematic s12 -27.54 at fs_typ_typ_+85C_1.14V, 2 nH supply, 0.2 nH ground (131 of 630 points); post-layout gain 10.95 at ff_bcs_bcs_+85C_1.14V, 2 nH supply, 0.2 nH ground (75 of 630 points); post-layout s11 -9.52 at ff_bcs_bcs_-40C_1.14V, 0 nH supply, 0 nH ground (6 of 630 points); post-layout s12 -28.93 at ss_wcs_wcs_-40C_1.14V, 0 nH supply, 0.2 nH ground (8 of 630 points).
