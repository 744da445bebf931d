# The LNA in its chip environment

The chip environment (orla/conditions.yaml `environment`): VDD through a bondwire of 0/0.25/0.5/1/1.5/2 nH (0.05 ohm per nH) onto a pad of 80 fF to VSS; VSS through a common inductance of 0/0.025/0.05/0.1/0.2 nH to the RF ports' ground; IBIAS with 80 fF to VSS; RF ports 50 ohm.  Nominal point: 1 nH supply, 0.05 nH ground.  Stability: mu (input) and mu' (output) over 0.1-40 GHz (100 points per decade), limit > 1.  Each cell: the least of mu and mu' (a prime marks mu') @ its frequency in GHz.

Run: `python -m lna.environment --signoff build/lna/signoff --out build/lna/environment` at 2f458e2, 8 cores, 2026-12-18.

![least mu and mu' per point of the environment](figures/environment_mu.png)

### schematic view

21 conditions x 30 environment points: 441 of 630 points NOT stable; least mu = -1.429 at 5.37 GHz (ff_bcs_bcs_-40C_1.26V, 0 nH supply, 0.2 nH ground).

| condition | points not stable | least mu or mu' (f GHz) | where (supply / ground nH) |
|---|---|---|---|
| tt | 21 of 30 | -1.252 @ 5.01 | 0 / 0.2 |
| tt_typ_typ_-40C_1.14V | 21 of 30 | -1.256 @ 5.01 | 0 / 0.2 |
| tt_typ_typ_-40C_1.26V | 21 of 30 | -1.275 @ 5.13 | 0 / 0.2 |
| tt_typ_typ_+85C_1.14V | 21 of 30 | -1.221 @ 5.01 | 0 / 0.2 |
| tt_typ_typ_+85C_1.26V | 21 of 30 | -1.241 @ 5.01 | 0 / 0.2 |
| ff_bcs_bcs_-40C_1.14V | 21 of 30 | -1.392 @ 5.37 | 0 / 0.2 |
| ff_bcs_bcs_-40C_1.26V | 21 of 30 | -1.429 @ 5.37 | 0 / 0.2 |
| ff_bcs_bcs_+85C_1.14V | 21 of 30 | -1.316 @ 5.37 | 0 / 0.2 |
| ff_bcs_bcs_+85C_1.26V | 21 of 30 | -1.357 @ 5.37 | 0 / 0.2 |
| ss_wcs_wcs_-40C_1.14V | 21 of 30 | -1.212 @ 4.79 | 0 / 0.2 |
| ss_wcs_wcs_-40C_1.26V | 21 of 30 | -1.225 @ 4.79 | 0 / 0.2 |
| ss_wcs_wcs_+85C_1.14V | 21 of 30 | -1.181 @ 4.79 | 0 / 0.2 |
| ss_wcs_wcs_+85C_1.26V | 21 of 30 | -1.196 @ 4.79 | 0 / 0.2 |
| sf_typ_typ_-40C_1.14V | 21 of 30 | -1.243 @ 5.01 | 0 / 0.2 |
| sf_typ_typ_-40C_1.26V | 21 of 30 | -1.260 @ 5.01 | 0 / 0.2 |
| sf_typ_typ_+85C_1.14V | 21 of 30 | -1.205 @ 5.01 | 0 / 0.2 |
| sf_typ_typ_+85C_1.26V | 21 of 30 | -1.225 @ 5.01 | 0 / 0.2 |
| fs_typ_typ_-40C_1.14V | 21 of 30 | -1.279 @ 5.13 | 0 / 0.2 |
| fs_typ_typ_-40C_1.26V | 21 of 30 | -1.304 @ 5.13 | 0 / 0.2 |
| fs_typ_typ_+85C_1.14V | 21 of 30 | -1.241 @ 5.01 | 0 / 0.2 |
| fs_typ_typ_+85C_1.26V | 21 of 30 | -1.261 @ 5.01 | 0 / 0.2 |

At tt:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | -0.465 @ 7.08 | -1.252 @ 5.01 |
| 0.25 | 0.577' @ 4.90 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.620 @ 3.72 | -0.955 @ 3.47 |
| 0.5 | -0.369 @ 2.75 | 0.152 @ 2.75 | 1.000 @ 0.10 | 1.000 @ 0.10 | -0.716 @ 2.75 |
| 1 | -0.846 @ 1.91 | -0.806 @ 1.91 | -0.733 @ 1.91 | 0.136 @ 1.95 | 1.000 @ 0.10 |
| 1.5 | -0.922 @ 1.51 | -0.908 @ 1.51 | -0.890 @ 1.55 | -0.822 @ 1.55 | 1.000 @ 0.10 |
| 2 | -0.950 @ 1.29 | -0.944 @ 1.29 | -0.936 @ 1.29 | -0.912 @ 1.32 | -0.697 @ 1.35 |

At ff_bcs_bcs_-40C_1.26V (the least mu or mu' over the grid of the other conditions):

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | 1.000 @ 0.10 | 1.000 @ 0.10 | 1.000 @ 0.10 | -0.496 @ 7.41 | -1.429 @ 5.37 |
| 0.25 | 0.443' @ 5.13 | 1.000 @ 0.10 | 1.000 @ 0.10 | 0.911 @ 3.98 | -0.957 @ 3.63 |
| 0.5 | -0.411 @ 2.88 | 0.098 @ 2.88 | 1.000 @ 0.10 | 1.000 @ 0.10 | -0.751 @ 2.88 |
| 1 | -0.868 @ 2.00 | -0.835 @ 2.00 | -0.777 @ 2.00 | -0.155 @ 2.00 | 1.000 @ 0.10 |
| 1.5 | -0.935 @ 1.58 | -0.925 @ 1.58 | -0.910 @ 1.58 | -0.855 @ 1.62 | 1.000 @ 0.10 |
| 2 | -0.960 @ 1.32 | -0.954 @ 1.32 | -0.948 @ 1.35 | -0.928 @ 1.35 | -0.773 @ 1.41 |

Stable at every condition: 0 nH supply / 0 nH ground, 0 nH supply / 0.025 nH ground, 0 nH supply / 0.05 nH ground, 0.25 nH supply / 0.025 nH ground, 0.25 nH supply / 0.05 nH ground, 0.5 nH supply / 0.05 nH ground, 0.5 nH supply / 0.1 nH ground, 1 nH supply / 0.2 nH ground, 1.5 nH supply / 0.2 nH ground.

| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |
|---|---|---|---|---|---|---|---|
| vdd1nH_gnd0.05nH | tt | mu | -0.7330 | -0.7330 | 1.91 / 1.91 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | mu' | 0.9266 | 0.9266 | 2.14 / 2.14 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S21| dB | 14.2958 | 14.2954 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S11| dB | -20.4169 | -20.4162 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0.2nH | ff_bcs_bcs_-40C_1.26V | mu | -1.4289 | -1.4289 | 5.37 / 5.37 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0.2nH | ff_bcs_bcs_-40C_1.26V | mu' | -0.0522 | -0.0522 | 5.50 / 5.50 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0.2nH | ff_bcs_bcs_-40C_1.26V | |S21| dB | -0.6851 | -0.6850 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0.2nH | ff_bcs_bcs_-40C_1.26V | |S11| dB | 3.1898 | 3.1899 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |

Spec rows, ideal supply and ground vs the nominal point (vdd1nH_gnd0.05nH):

| corner | s11 ideal | s11 env. | gain ideal | gain env. | nf ideal | nf env. | s12 ideal | s12 env. | s22 ideal | s22 env. | supply_current ideal | supply_current env. | stability_mu ideal | stability_mu env. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -14.571 | -17.934 | 14.606 | 14.128 | 1.977 | 2.018 | -34.787 | -34.392 | -18.243 | -11.611 | 4.232 | 4.232 | 1.000 | -0.608 |
| ff | -14.858 | -18.004 | 14.420 | 13.537 | 1.965 | 2.011 | -35.580 | -34.790 | -11.430 | -7.899 | 4.438 | 4.438 | 1.000 | -0.761 |
| ss | -14.089 | -17.439 | 14.818 | 14.542 | 1.973 | 2.009 | -33.500 | -33.528 | -14.034 | -14.288 | 4.055 | 4.055 | 1.000 | -0.566 |

Spec check of these conditions (delta_max, gain, nf, rollett_k_min, s11, s12, supply_current, vds_margin): ideal PASS; nominal environment FAIL (rollett_k_min 0.654 at tt, 0.675 at ff, 0.646 at ss; delta_max 1.003 at ff).

### post-layout view

21 conditions x 30 environment points: 536 of 630 points NOT stable; least mu' = -1.037 at 17.78 GHz (ss_wcs_wcs_-40C_1.14V, 0 nH supply, 0 nH ground).

| condition | points not stable | least mu or mu' (f GHz) | where (supply / ground nH) |
|---|---|---|---|
| tt | 27 of 30 | -1.033' @ 19.05 | 0 / 0 |
| tt_typ_typ_-40C_1.14V | 27 of 30 | -1.034' @ 18.62 | 0 / 0 |
| tt_typ_typ_-40C_1.26V | 27 of 30 | -1.034' @ 19.05 | 0 / 0 |
| tt_typ_typ_+85C_1.14V | 24 of 30 | -1.031' @ 19.05 | 0 / 0 |
| tt_typ_typ_+85C_1.26V | 25 of 30 | -1.030' @ 19.05 | 0 / 0 |
| ff_bcs_bcs_-40C_1.14V | 26 of 30 | -0.964' @ 19.05 | 0 / 0.025 |
| ff_bcs_bcs_-40C_1.26V | 26 of 30 | -0.986' @ 19.05 | 0 / 0.025 |
| ff_bcs_bcs_+85C_1.14V | 20 of 30 | -0.636 @ 1.15 | 2 / 0 |
| ff_bcs_bcs_+85C_1.26V | 20 of 30 | -0.728 @ 1.15 | 2 / 0 |
| ss_wcs_wcs_-40C_1.14V | 28 of 30 | -1.037' @ 17.78 | 0 / 0 |
| ss_wcs_wcs_-40C_1.26V | 28 of 30 | -1.037' @ 17.78 | 0 / 0 |
| ss_wcs_wcs_+85C_1.14V | 26 of 30 | -1.036' @ 18.62 | 0 / 0 |
| ss_wcs_wcs_+85C_1.26V | 26 of 30 | -1.036' @ 18.62 | 0 / 0 |
| sf_typ_typ_-40C_1.14V | 27 of 30 | -1.036' @ 18.20 | 0 / 0 |
| sf_typ_typ_-40C_1.26V | 27 of 30 | -1.036' @ 18.62 | 0 / 0 |
| sf_typ_typ_+85C_1.14V | 26 of 30 | -1.034' @ 19.05 | 0 / 0 |
| sf_typ_typ_+85C_1.26V | 26 of 30 | -1.034' @ 19.05 | 0 / 0 |
| fs_typ_typ_-40C_1.14V | 27 of 30 | -1.029' @ 19.05 | 0 / 0 |
| fs_typ_typ_-40C_1.26V | 27 of 30 | -1.029' @ 19.05 | 0 / 0 |
| fs_typ_typ_+85C_1.14V | 23 of 30 | -1.002' @ 19.05 | 0 / 0.025 |
| fs_typ_typ_+85C_1.26V | 23 of 30 | -1.008' @ 19.05 | 0 / 0.025 |

At tt:

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | -1.033' @ 19.05 | -1.026' @ 19.05 | -0.952' @ 18.62 | 0.935' @ 17.78 | 1.000 @ 0.10 |
| 0.25 | 0.987 @ 11.75 | 0.992 @ 11.75 | 0.999 @ 12.02 | 1.000 @ 0.10 | 1.000 @ 0.10 |
| 0.5 | 0.937 @ 11.22 | 0.941 @ 11.22 | 0.947 @ 10.96 | 0.961 @ 10.96 | 0.998' @ 10.00 |
| 1 | 0.875 @ 10.23 | 0.879 @ 10.23 | 0.885 @ 10.23 | 0.897 @ 10.23 | 0.922 @ 10.00 |
| 1.5 | 0.848 @ 9.77 | 0.852 @ 9.77 | 0.855 @ 9.77 | 0.863 @ 9.77 | 0.882 @ 9.55 |
| 2 | -0.745 @ 1.15 | -0.299 @ 1.15 | 0.840 @ 9.55 | 0.845 @ 9.55 | 0.857 @ 9.55 |

At ss_wcs_wcs_-40C_1.14V (the least mu or mu' over the grid of the other conditions):

| L_VDD \ L_gnd (nH) | 0 | 0.025 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|
| 0 | -1.037' @ 17.78 | -1.033' @ 18.62 | -1.003' @ 18.20 | 0.606' @ 17.38 | 1.000 @ 0.10 |
| 0.25 | 0.965' @ 11.75 | 0.971 @ 12.59 | 0.976 @ 12.88 | 0.994 @ 12.88 | 1.000 @ 0.10 |
| 0.5 | 0.907 @ 11.48 | 0.912 @ 11.48 | 0.920 @ 11.48 | 0.937 @ 11.22 | 0.982' @ 9.33 |
| 1 | 0.835 @ 10.47 | 0.842 @ 10.47 | 0.850 @ 10.47 | 0.865 @ 10.23 | 0.897' @ 9.55 |
| 1.5 | 0.803 @ 10.00 | 0.809 @ 10.00 | 0.815 @ 10.00 | 0.829 @ 9.77 | 0.851 @ 9.77 |
| 2 | -0.785 @ 1.15 | -0.530 @ 1.15 | 0.801 @ 9.77 | 0.809 @ 9.55 | 0.822 @ 9.55 |

Stable at every condition: 0 nH supply / 0.2 nH ground, 0.25 nH supply / 0.2 nH ground.

| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |
|---|---|---|---|---|---|---|---|
| vdd1nH_gnd0.05nH | tt | mu | 0.8846 | 0.8846 | 10.23 / 10.23 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | mu' | 0.9088 | 0.9089 | 9.77 / 9.77 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S21| dB | 11.5147 | 11.5143 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd1nH_gnd0.05nH | tt | |S11| dB | -20.0621 | -20.0613 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ss_wcs_wcs_-40C_1.14V | mu | 0.8856 | 0.8856 | 19.50 / 19.50 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ss_wcs_wcs_-40C_1.14V | mu' | -1.0370 | -1.0370 | 17.78 / 17.78 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ss_wcs_wcs_-40C_1.14V | |S21| dB | 14.0951 | 14.0951 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |
| vdd0nH_gnd0nH | ss_wcs_wcs_-40C_1.14V | |S11| dB | -18.2359 | -18.2359 | 5.25 / 5.25 | mu: abs(a - b) <= max(0.02); dB: abs(a - b) <= max(0.05 dB) | yes |

Spec rows, ideal supply and ground vs the nominal point (vdd1nH_gnd0.05nH):

| corner | s11 ideal | s11 env. | gain ideal | gain env. | nf ideal | nf env. | s12 ideal | s12 env. | s22 ideal | s22 env. | supply_current ideal | supply_current env. | stability_mu ideal | stability_mu env. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -18.046 | -17.252 | 13.212 | 11.145 | 2.184 | 2.137 | -35.172 | -31.031 | -11.128 | -5.882 | 4.176 | 4.176 | 0.983 | 0.890 |
| ff | -19.141 | -16.398 | 13.091 | 11.130 | 2.177 | 2.132 | -35.635 | -30.892 | -10.976 | -5.919 | 4.376 | 4.375 | 1.000 | 0.899 |
| ss | -16.479 | -18.317 | 13.549 | 11.323 | 2.177 | 2.129 | -34.041 | -31.356 | -11.311 | -5.836 | 4.005 | 4.005 | 0.907 | 0.879 |

Spec check of these conditions (delta_max, gain, nf, rollett_k_min, s11, s12, supply_current, vds_margin): ideal FAIL (rollett_k_min 0.020 at tt, -3.876 at ss; delta_max 1.055 at ss); nominal environment FAIL (gain 11.145 at tt, 11.130 at ff, 11.323 at ss; rollett_k_min -0.084 at tt, 0.058 at ff, -0.243 at ss).

Reduced view against its unreduced netlist at tt (abs(a - b) <= max(0.02)): vdd0nH_gnd0nH mu 0.9563 / 0.9597; vdd0nH_gnd0nH mu' -1.0327 / -1.0320; vdd1nH_gnd0.05nH mu 0.8846 / 0.8854; vdd1nH_gnd0.05nH mu' 0.9088 / 0.9101 - agree.

Listed misses (UNMET figure:lna:stability_in_chip_environment): schematic: 441 of 630 points not stable, at 21 of 21 conditions, least mu -1.43 at 5.4 GHz (ff_bcs_bcs_-40C_1.26V, 0 nH supply, 0.2 nH ground); post-layout: 536 of 630 points not stable, at 21 of 21 conditions, least mu' -1.04 at 17.8 GHz (ss_wcs_wcs_-40C_1.14V, 0 nH supply, 0 nH ground).

Listed misses (UNMET figure:lna:rows_in_chip_environment): schematic rollett_k_min 0.65 at ss; schematic delta_max 1.00 at ff; post-layout gain 11.13 at ff; post-layout rollett_k_min -0.24 at ss.

Listed misses (UNMET figure:lna:rows_with_wiring_inductance): post-layout rollett_k_min -3.88 at ss; post-layout delta_max 1.05 at ss.
