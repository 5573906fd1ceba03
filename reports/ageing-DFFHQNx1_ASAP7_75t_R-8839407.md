# Ageing run ageing-DFFHQNx1_ASAP7_75t_R-8839407

Run ageing-DFFHQNx1_ASAP7_75t_R-8839407 measured the aged samples of DFFHQNx1_ASAP7_75t_R at tt_0p63, tt, tt_0p77, the same sources, roles and held-out points at each supply, with the design's reach, the model vectors and the stress card's shifts worked out again from the cards at that supply. It fitted one regression a supply against the fresh tables of that supply, held each fit to its held-out gate and to a corner measured directly on the full grid, and wrote one ageing model a supply. Every figure below comes from run ageing-DFFHQNx1_ASAP7_75t_R-8839407.

## What was run

| Supply | Fresh tables | Aged samples | Direct corner | Held-out gate | Ageing model |
| --- | --- | --- | --- | --- | --- |
| 0.63 V (tt_0p63) | 1291 transients, 11.1 core-minutes | 162 samples, 8592 transients, 66.5 core-minutes | tt_0p63_traps_worst_1e8, 1263 transients, 10.3 core-minutes | pass | `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p63.json`, 133.4 kB |
| 0.70 V (tt) | 1251 transients, 10.0 core-minutes | 162 samples, 8485 transients, 85.9 core-minutes | tt_traps_worst_1e8, 1231 transients, 8.8 core-minutes | pass | `models/DFFHQNx1_ASAP7_75t_R/ageing_tt.json`, 133.5 kB |
| 0.77 V (tt_0p77) | 1244 transients, 11.3 core-minutes | 162 samples, 8589 transients, 91.6 core-minutes | tt_0p77_traps_worst_1e8, 1202 transients, 9.2 core-minutes | pass | `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p77.json`, 134.3 kB |

The run took 33148 transients and 304.7 core-minutes in the tables and samples, beside 3 states jobs of 6 transients, and 72.1 minutes of wall time from its start to this report.

## Aged samples at tt_0p63

Each aged sample of DFFHQNx1_ASAP7_75t_R is one shift vector at tt_0p63 (0.63 V) with one deck that carries all of its measurements. The design's reach R is 129.5 mV, the larger of the stress card's S (79.2 mV) and the 99th percentile of the largest shift of 1000 single trap samples at the worst preset and 1e+08 s (129.5 mV). Its loss of gate drive |u| is 0.479 for the type it is greater for. An aged setup or hold entry starts from its fresh entry plus the change found before it in the same deck, and its trials exclude the reference runs, as the budget of 6 counts them.

| Source | Samples | Training | Held out | Failed | Transients | Aged setup and hold entries | Trials an entry | Greatest | Core-minutes | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| design_one | 48 | 48 | 0 | 0 | 344 | 0 | none | none | 3.1 | 4.87 |
| design_uniform | 24 | 24 | 0 | 0 | 200 | 0 | none | none | 1.8 | 4.64 |
| reaction_diffusion | 18 | 12 | 6 | 0 | 1356 | 204 | 5.38 | 10 | 9.1 | 3.51 |
| traps | 50 | 40 | 10 | 0 | 3773 | 484 | 6.04 | 12 | 26.8 | 3.13 |
| random_workload | 20 | 10 | 10 | 0 | 2584 | 412 | 5.35 | 12 | 22.3 | 2.58 |
| stress | 2 | 1 | 1 | 0 | 335 | 52 | 5.63 | 10 | 3.3 | 2.74 |

All sources: 8592 transients and 66.5 core-minutes, 5.65 trials an aged setup or hold entry on the mean over 1152 entries (budget 6).

Failed samples: none.

Largest |u| of each sample against the reach's:

| Source | Least | Median | Greatest | Samples beyond the reach |
| --- | --- | --- | --- | --- |
| design_one | 0.198 | 0.446 | 0.479 | none |
| design_uniform | 0.371 | 0.443 | 0.476 | none |
| reaction_diffusion | 0.002 | 0.026 | 0.169 | none |
| traps | 0.000 | 0.058 | 0.302 | none |
| random_workload | 0.006 | 0.074 | 0.141 | none |
| stress | 0.108 | 0.248 | 0.248 | none |

## Regression at tt_0p63

One ridge regression for each arc and table kind of DFFHQNx1_ASAP7_75t_R at tt_0p63, on the loss of gate drive u of each transistor, its products with both index values and their logarithms, and its square, after StandardScaler. Alpha is chosen by GroupKFold over samples. Delays and slews predict the relative change from the fresh table, setup and hold the change in ps. Delay and slew take the delay form, the features above, and setup and hold take the constraint form, which adds u times the square root of each slew, u times the logarithm of the data slew times the clock slew, u times the data slew times the logarithm of the clock slew and u times the square root of the product of the slews.

| Fit | Form | Rows | Training samples | Alpha |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_fall | delay | 675 | 135 | 1.78 |
| CLK-QN/data/cell_rise | delay | 675 | 135 | 1.78 |
| CLK-QN/data/fall_transition | delay | 675 | 135 | 3.16 |
| CLK-QN/data/rise_transition | delay | 675 | 135 | 0.1 |
| hold_rising/D/data/fall | constraint | 180 | 38 | 0.1 |
| hold_rising/D/data/rise | constraint | 180 | 38 | 1 |
| setup_rising/D/data/fall | constraint | 180 | 38 | 0.562 |
| setup_rising/D/data/rise | constraint | 180 | 38 | 1.78 |

## Held-out gate at tt_0p63

Every held-out sample is compared with its prediction at points the fit never saw. Delays and slews train at the corners and the centre of the grid and are compared at (1,2), (2,5), (4,1) and (5,4), setup and hold at (2,4), (4,2), (6,1) and (1,6). Delays and slews must lie within 5% or 2 ps, whichever is larger, setup and hold within 3 ps and within 1.5 ps on the optimistic side. The gate holds every held-out sample of reaction_diffusion, traps, random_workload and stress. The held-out samples of design_uniform were not measured in this run, so it gives neither a gate nor a figure. The gate's verdict is pass.

The validated domain of DFFHQNx1_ASAP7_75t_R at tt_0p63 is built from 648 vectors, the model vectors that train the fit and those of workloads over the card's ranges and of the stress card. A shift vector lies inside it when the distance u M^-1 u of its losses of drive u, with M the second moment of theirs, is at most the limit 545.8, the distance of traps_28, the farthest of them. Outside it lie 0 of 6 held-out samples of reaction_diffusion, 1 of 10 of traps, 0 of 10 of random_workload and 0 of 1 of stress.

| Source | Class | Points | Worst error (ps) | Sample | Table | Point | Median of abs error (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| reaction_diffusion | delay | 48 | -1.223 | reaction_diffusion_worst_1e07 | CLK-QN/data/cell_rise | (5, 4) | 0.222 | yes |
| reaction_diffusion | slew | 48 | -0.338 | reaction_diffusion_best_1e07 | CLK-QN/data/rise_transition | (1, 2) | 0.149 | yes |
| reaction_diffusion | setup | 48 | -0.539 | reaction_diffusion_worst_1e03 | setup_rising/D/data/fall | (1, 6) | 0.158 | yes |
| reaction_diffusion | hold | 48 | -0.525 | reaction_diffusion_worst_1e07 | hold_rising/D/data/fall | (4, 2) | 0.101 | yes |
| traps | delay | 80 | -2.019 | traps_30 | CLK-QN/data/cell_rise | (5, 4) | 0.171 | yes |
| traps | slew | 80 | +0.814 | traps_30 | CLK-QN/data/fall_transition | (5, 4) | 0.085 | yes |
| traps | setup | 80 | -0.844 | traps_25 | setup_rising/D/data/fall | (1, 6) | 0.166 | yes |
| traps | hold | 80 | -1.010 | traps_45 | hold_rising/D/data/fall | (1, 6) | 0.102 | yes |
| random_workload | delay | 80 | +0.968 | random_workload_19 | CLK-QN/data/cell_rise | (4, 1) | 0.254 | yes |
| random_workload | slew | 80 | +2.570 | random_workload_11 | CLK-QN/data/rise_transition | (2, 5) | 0.144 | yes |
| random_workload | setup | 80 | -1.212 | random_workload_11 | setup_rising/D/data/rise | (6, 1) | 0.200 | yes |
| random_workload | hold | 80 | -0.879 | random_workload_19 | hold_rising/D/data/fall | (4, 2) | 0.167 | yes |
| stress | delay | 8 | +1.386 | stress_1e06 | CLK-QN/data/cell_fall | (4, 1) | 1.088 | yes |
| stress | slew | 8 | +2.077 | stress_1e06 | CLK-QN/data/fall_transition | (5, 4) | 0.859 | yes |
| stress | setup | 8 | -0.985 | stress_1e06 | setup_rising/D/data/rise | (1, 6) | 0.440 | yes |
| stress | hold | 8 | +0.808 | stress_1e06 | hold_rising/D/data/rise | (1, 6) | 0.329 | yes |
| design_uniform | every class | none | not measured in this run, the flow leaves out the held-out uniform vectors, which lie outside the validated domain and give a figure and no gate, to keep CI's transients under their ceiling, and make datasheet measures them | | | | | not measured |

Every entry of tt_0p63_traps_worst_1e8, measured directly (its mean-shift vector is none of the samples), against its prediction, with the same bounds:

| Table | Entries | Worst error (ps) | Point | Met |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_rise | 49 | -4.735 | (6, 4) | yes |
| CLK-QN/data/cell_fall | 49 | -1.912 | (6, 1) | yes |
| CLK-QN/data/rise_transition | 49 | +9.062 | (4, 6) | yes |
| CLK-QN/data/fall_transition | 49 | +2.060 | (4, 5) | yes |
| setup_rising/D/data/rise | 49 | -0.827 | (0, 2) | yes |
| setup_rising/D/data/fall | 49 | -1.104 | (1, 4) | yes |
| hold_rising/D/data/rise | 49 | -0.716 | (3, 5) | yes |
| hold_rising/D/data/fall | 49 | -0.758 | (5, 5) | yes |

## Learning curve at tt_0p63

The held-out worst error of each class over the gated points for a fit on the first quarter, half, three quarters and all of the training samples of DFFHQNx1_ASAP7_75t_R in one fixed order (the plot is `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/plots/learning_curve_tt_0p63.png`):

| Training samples | Delay (ps) | Slew (ps) | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- | --- |
| 34 | +1.140 | +1.374 | -11.407 | +8.284 |
| 68 | -1.530 | +2.589 | +2.701 | +2.458 |
| 102 | +1.347 | +2.040 | -1.143 | -0.970 |
| 135 | +1.386 | +2.077 | -1.212 | -1.010 |

The worst setup and hold error of each source's held-out samples for the same fits, inside the validated domain or not:

| Training samples | Source | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- |
| 34 | reaction_diffusion | +1.468 | -0.681 |
| 34 | traps (1 of 10 outside the domain) | -7.654 | +7.209 |
| 34 | random_workload | -11.407 | +8.284 |
| 34 | stress | -0.877 | -0.499 |
| 68 | reaction_diffusion | -0.677 | -0.858 |
| 68 | traps (1 of 10 outside the domain) | +2.701 | -1.069 |
| 68 | random_workload | -1.085 | +2.458 |
| 68 | stress | -0.988 | -0.823 |
| 102 | reaction_diffusion | -0.551 | -0.508 |
| 102 | traps (1 of 10 outside the domain) | -0.940 | -0.970 |
| 102 | random_workload | -1.143 | -0.764 |
| 102 | stress | -1.006 | -0.397 |
| 135 | reaction_diffusion | -0.539 | -0.525 |
| 135 | traps (1 of 10 outside the domain) | -0.844 | -1.010 |
| 135 | random_workload | -1.212 | -0.879 |
| 135 | stress | -0.985 | +0.808 |

design_uniform was not measured in this run.

## Aged samples at tt

Each aged sample of DFFHQNx1_ASAP7_75t_R is one shift vector at tt (0.70 V) with one deck that carries all of its measurements. The design's reach R is 136.7 mV, the larger of the stress card's S (100.0 mV) and the 99th percentile of the largest shift of 1000 single trap samples at the worst preset and 1e+08 s (136.7 mV). Its loss of gate drive |u| is 0.406 for the type it is greater for. An aged setup or hold entry starts from its fresh entry plus the change found before it in the same deck, and its trials exclude the reference runs, as the budget of 6 counts them.

| Source | Samples | Training | Held out | Failed | Transients | Aged setup and hold entries | Trials an entry | Greatest | Core-minutes | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| design_one | 48 | 48 | 0 | 0 | 336 | 0 | none | none | 4.5 | 3.96 |
| design_uniform | 24 | 24 | 0 | 0 | 181 | 0 | none | none | 3.0 | 4.60 |
| reaction_diffusion | 18 | 12 | 6 | 0 | 1340 | 204 | 5.36 | 10 | 12.4 | 2.60 |
| traps | 50 | 40 | 10 | 0 | 3750 | 496 | 5.90 | 10 | 36.7 | 2.78 |
| random_workload | 20 | 10 | 10 | 0 | 2539 | 412 | 5.28 | 10 | 24.8 | 2.66 |
| stress | 2 | 1 | 1 | 0 | 339 | 52 | 5.73 | 10 | 4.4 | 4.07 |

All sources: 8485 transients and 85.9 core-minutes, 5.58 trials an aged setup or hold entry on the mean over 1164 entries (budget 6).

Failed samples: none.

Largest |u| of each sample against the reach's:

| Source | Least | Median | Greatest | Samples beyond the reach |
| --- | --- | --- | --- | --- |
| design_one | 0.173 | 0.383 | 0.406 | none |
| design_uniform | 0.320 | 0.380 | 0.403 | none |
| reaction_diffusion | 0.002 | 0.028 | 0.180 | none |
| traps | 0.000 | 0.070 | 0.246 | none |
| random_workload | 0.006 | 0.072 | 0.131 | none |
| stress | 0.114 | 0.265 | 0.265 | none |

## Regression at tt

One ridge regression for each arc and table kind of DFFHQNx1_ASAP7_75t_R at tt, on the loss of gate drive u of each transistor, its products with both index values and their logarithms, and its square, after StandardScaler. Alpha is chosen by GroupKFold over samples. Delays and slews predict the relative change from the fresh table, setup and hold the change in ps. Delay and slew take the delay form, the features above, and setup and hold take the constraint form, which adds u times the square root of each slew, u times the logarithm of the data slew times the clock slew, u times the data slew times the logarithm of the clock slew and u times the square root of the product of the slews.

| Fit | Form | Rows | Training samples | Alpha |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_fall | delay | 675 | 135 | 1.78 |
| CLK-QN/data/cell_rise | delay | 675 | 135 | 1 |
| CLK-QN/data/fall_transition | delay | 675 | 135 | 1.78 |
| CLK-QN/data/rise_transition | delay | 675 | 135 | 1e-06 |
| hold_rising/D/data/fall | constraint | 183 | 39 | 0.562 |
| hold_rising/D/data/rise | constraint | 183 | 39 | 1.78 |
| setup_rising/D/data/fall | constraint | 183 | 39 | 0.316 |
| setup_rising/D/data/rise | constraint | 183 | 39 | 5.62 |

## Held-out gate at tt

Every held-out sample is compared with its prediction at points the fit never saw. Delays and slews train at the corners and the centre of the grid and are compared at (1,2), (2,5), (4,1) and (5,4), setup and hold at (2,4), (4,2), (6,1) and (1,6). Delays and slews must lie within 5% or 2 ps, whichever is larger, setup and hold within 3 ps and within 1.5 ps on the optimistic side. The gate holds every held-out sample of reaction_diffusion, traps, random_workload and stress. The held-out samples of design_uniform were not measured in this run, so it gives neither a gate nor a figure. The gate's verdict is pass.

The validated domain of DFFHQNx1_ASAP7_75t_R at tt is built from 648 vectors, the model vectors that train the fit and those of workloads over the card's ranges and of the stress card. A shift vector lies inside it when the distance u M^-1 u of its losses of drive u, with M the second moment of theirs, is at most the limit 614.7, the distance of traps_18, the farthest of them. Outside it lie 0 of 6 held-out samples of reaction_diffusion, 1 of 10 of traps, 0 of 10 of random_workload and 0 of 1 of stress.

| Source | Class | Points | Worst error (ps) | Sample | Table | Point | Median of abs error (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| reaction_diffusion | delay | 48 | -1.158 | reaction_diffusion_worst_1e07 | CLK-QN/data/cell_rise | (5, 4) | 0.221 | yes |
| reaction_diffusion | slew | 48 | +0.330 | reaction_diffusion_mid_1e03 | CLK-QN/data/rise_transition | (1, 2) | 0.096 | yes |
| reaction_diffusion | setup | 48 | -0.407 | reaction_diffusion_best_1e07 | setup_rising/D/data/fall | (4, 2) | 0.235 | yes |
| reaction_diffusion | hold | 48 | -0.914 | reaction_diffusion_worst_1e07 | hold_rising/D/data/fall | (2, 4) | 0.219 | yes |
| traps | delay | 80 | -1.616 | traps_30 | CLK-QN/data/cell_rise | (5, 4) | 0.133 | yes |
| traps | slew | 80 | +0.350 | traps_40 | CLK-QN/data/rise_transition | (1, 2) | 0.091 | yes |
| traps | setup | 80 | -1.232 | traps_45 | setup_rising/D/data/fall | (6, 1) | 0.262 | yes |
| traps | hold | 80 | -1.183 | traps_45 | hold_rising/D/data/rise | (1, 6) | 0.181 | yes |
| random_workload | delay | 80 | -1.207 | random_workload_19 | CLK-QN/data/cell_rise | (5, 4) | 0.224 | yes |
| random_workload | slew | 80 | -0.311 | random_workload_19 | CLK-QN/data/fall_transition | (1, 2) | 0.127 | yes |
| random_workload | setup | 80 | -1.320 | random_workload_19 | setup_rising/D/data/fall | (6, 1) | 0.250 | yes |
| random_workload | hold | 80 | -0.999 | random_workload_19 | hold_rising/D/data/fall | (2, 4) | 0.287 | yes |
| stress | delay | 8 | -0.894 | stress_1e06 | CLK-QN/data/cell_rise | (1, 2) | 0.741 | yes |
| stress | slew | 8 | +1.340 | stress_1e06 | CLK-QN/data/fall_transition | (5, 4) | 0.481 | yes |
| stress | setup | 8 | -1.052 | stress_1e06 | setup_rising/D/data/rise | (1, 6) | 0.465 | yes |
| stress | hold | 8 | -1.095 | stress_1e06 | hold_rising/D/data/rise | (6, 1) | 0.596 | yes |
| design_uniform | every class | none | not measured in this run, the flow leaves out the held-out uniform vectors, which lie outside the validated domain and give a figure and no gate, to keep CI's transients under their ceiling, and make datasheet measures them | | | | | not measured |

Every entry of tt_traps_worst_1e8, measured directly (its mean-shift vector is none of the samples), against its prediction, with the same bounds:

| Table | Entries | Worst error (ps) | Point | Met |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_rise | 49 | +1.256 | (3, 0) | yes |
| CLK-QN/data/cell_fall | 49 | +0.750 | (1, 0) | yes |
| CLK-QN/data/rise_transition | 49 | -1.090 | (6, 3) | yes |
| CLK-QN/data/fall_transition | 49 | +1.308 | (5, 5) | yes |
| setup_rising/D/data/rise | 49 | -0.844 | (5, 1) | yes |
| setup_rising/D/data/fall | 49 | -0.756 | (1, 3) | yes |
| hold_rising/D/data/rise | 49 | -1.072 | (2, 6) | yes |
| hold_rising/D/data/fall | 49 | -1.307 | (2, 5) | yes |

## Learning curve at tt

The held-out worst error of each class over the gated points for a fit on the first quarter, half, three quarters and all of the training samples of DFFHQNx1_ASAP7_75t_R in one fixed order (the plot is `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/plots/learning_curve_tt.png`):

| Training samples | Delay (ps) | Slew (ps) | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- | --- |
| 34 | +1.870 | +2.123 | -8.531 | -4.951 |
| 68 | -1.442 | +3.223 | -3.422 | -2.172 |
| 102 | -1.063 | +2.276 | -1.581 | -1.241 |
| 135 | -0.894 | +1.340 | -1.320 | -1.183 |

The worst setup and hold error of each source's held-out samples for the same fits, inside the validated domain or not:

| Training samples | Source | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- |
| 34 | reaction_diffusion | +0.973 | -0.975 |
| 34 | traps (1 of 10 outside the domain) | -5.552 | -4.951 |
| 34 | random_workload | -8.531 | -3.430 |
| 34 | stress | -0.843 | -1.579 |
| 68 | reaction_diffusion | +0.991 | -0.924 |
| 68 | traps (1 of 10 outside the domain) | -3.422 | -2.172 |
| 68 | random_workload | -2.929 | -1.801 |
| 68 | stress | -1.179 | -0.988 |
| 102 | reaction_diffusion | -0.435 | -0.960 |
| 102 | traps (1 of 10 outside the domain) | -1.581 | -1.241 |
| 102 | random_workload | -1.248 | -1.001 |
| 102 | stress | -1.147 | -1.101 |
| 135 | reaction_diffusion | -0.407 | -0.914 |
| 135 | traps (1 of 10 outside the domain) | -1.232 | -1.183 |
| 135 | random_workload | -1.320 | -0.999 |
| 135 | stress | -1.052 | -1.095 |

design_uniform was not measured in this run.

## Aged samples at tt_0p77

Each aged sample of DFFHQNx1_ASAP7_75t_R is one shift vector at tt_0p77 (0.77 V) with one deck that carries all of its measurements. The design's reach R is 146.0 mV, the larger of the stress card's S (126.2 mV) and the 99th percentile of the largest shift of 1000 single trap samples at the worst preset and 1e+08 s (146.0 mV). Its loss of gate drive |u| is 0.363 for the type it is greater for. An aged setup or hold entry starts from its fresh entry plus the change found before it in the same deck, and its trials exclude the reference runs, as the budget of 6 counts them.

| Source | Samples | Training | Held out | Failed | Transients | Aged setup and hold entries | Trials an entry | Greatest | Core-minutes | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| design_one | 48 | 48 | 0 | 0 | 291 | 0 | none | none | 4.3 | 3.80 |
| design_uniform | 24 | 24 | 0 | 0 | 160 | 0 | none | none | 2.5 | 3.67 |
| reaction_diffusion | 18 | 12 | 6 | 0 | 1332 | 204 | 5.38 | 10 | 13.8 | 2.70 |
| traps | 50 | 40 | 10 | 0 | 3932 | 532 | 5.84 | 10 | 39.7 | 2.71 |
| random_workload | 20 | 10 | 10 | 0 | 2524 | 412 | 5.27 | 10 | 25.4 | 2.61 |
| stress | 2 | 1 | 1 | 0 | 350 | 52 | 5.96 | 10 | 6.0 | 4.71 |

All sources: 8589 transients and 91.6 core-minutes, 5.57 trials an aged setup or hold entry on the mean over 1200 entries (budget 6).

Failed samples: none.

Largest |u| of each sample against the reach's:

| Source | Least | Median | Greatest | Samples beyond the reach |
| --- | --- | --- | --- | --- |
| design_one | 0.158 | 0.345 | 0.363 | none |
| design_uniform | 0.290 | 0.343 | 0.360 | none |
| reaction_diffusion | 0.002 | 0.030 | 0.197 | none |
| traps | 0.000 | 0.069 | 0.338 | none |
| random_workload | 0.006 | 0.069 | 0.142 | none |
| stress | 0.125 | 0.291 | 0.291 | none |

## Regression at tt_0p77

One ridge regression for each arc and table kind of DFFHQNx1_ASAP7_75t_R at tt_0p77, on the loss of gate drive u of each transistor, its products with both index values and their logarithms, and its square, after StandardScaler. Alpha is chosen by GroupKFold over samples. Delays and slews predict the relative change from the fresh table, setup and hold the change in ps. Delay and slew take the delay form, the features above, and setup and hold take the constraint form, which adds u times the square root of each slew, u times the logarithm of the data slew times the clock slew, u times the data slew times the logarithm of the clock slew and u times the square root of the product of the slews.

| Fit | Form | Rows | Training samples | Alpha |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_fall | delay | 675 | 135 | 1 |
| CLK-QN/data/cell_rise | delay | 675 | 135 | 1.78 |
| CLK-QN/data/fall_transition | delay | 675 | 135 | 1 |
| CLK-QN/data/rise_transition | delay | 675 | 135 | 0.0562 |
| hold_rising/D/data/fall | constraint | 192 | 42 | 0.562 |
| hold_rising/D/data/rise | constraint | 192 | 42 | 1.78 |
| setup_rising/D/data/fall | constraint | 192 | 42 | 0.562 |
| setup_rising/D/data/rise | constraint | 192 | 42 | 1.78 |

## Held-out gate at tt_0p77

Every held-out sample is compared with its prediction at points the fit never saw. Delays and slews train at the corners and the centre of the grid and are compared at (1,2), (2,5), (4,1) and (5,4), setup and hold at (2,4), (4,2), (6,1) and (1,6). Delays and slews must lie within 5% or 2 ps, whichever is larger, setup and hold within 3 ps and within 1.5 ps on the optimistic side. The gate holds every held-out sample of reaction_diffusion, traps, random_workload and stress. The held-out samples of design_uniform were not measured in this run, so it gives neither a gate nor a figure. The gate's verdict is pass.

The validated domain of DFFHQNx1_ASAP7_75t_R at tt_0p77 is built from 648 vectors, the model vectors that train the fit and those of workloads over the card's ranges and of the stress card. A shift vector lies inside it when the distance u M^-1 u of its losses of drive u, with M the second moment of theirs, is at most the limit 556.9, the distance of traps_18, the farthest of them. Outside it lie 0 of 6 held-out samples of reaction_diffusion, 1 of 10 of traps, 0 of 10 of random_workload and 0 of 1 of stress.

| Source | Class | Points | Worst error (ps) | Sample | Table | Point | Median of abs error (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| reaction_diffusion | delay | 48 | -0.993 | reaction_diffusion_worst_1e07 | CLK-QN/data/cell_rise | (5, 4) | 0.233 | yes |
| reaction_diffusion | slew | 48 | +0.171 | reaction_diffusion_best_1e03 | CLK-QN/data/rise_transition | (1, 2) | 0.050 | yes |
| reaction_diffusion | setup | 48 | -0.585 | reaction_diffusion_worst_1e07 | setup_rising/D/data/rise | (4, 2) | 0.185 | yes |
| reaction_diffusion | hold | 48 | -0.678 | reaction_diffusion_worst_1e07 | hold_rising/D/data/fall | (2, 4) | 0.282 | yes |
| traps | delay | 80 | -1.105 | traps_30 | CLK-QN/data/cell_rise | (5, 4) | 0.168 | yes |
| traps | slew | 80 | +0.235 | traps_40 | CLK-QN/data/rise_transition | (1, 2) | 0.068 | yes |
| traps | setup | 80 | -1.931 | traps_45 | setup_rising/D/data/fall | (6, 1) | 0.201 | no |
| traps | hold | 80 | -2.200 | traps_45 | hold_rising/D/data/fall | (1, 6) | 0.219 | no |
| random_workload | delay | 80 | -1.088 | random_workload_19 | CLK-QN/data/cell_rise | (5, 4) | 0.242 | yes |
| random_workload | slew | 80 | -0.221 | random_workload_19 | CLK-QN/data/rise_transition | (1, 2) | 0.074 | yes |
| random_workload | setup | 80 | -1.517 | random_workload_19 | setup_rising/D/data/fall | (6, 1) | 0.262 | no |
| random_workload | hold | 80 | -0.986 | random_workload_10 | hold_rising/D/data/rise | (2, 4) | 0.324 | yes |
| stress | delay | 8 | +2.028 | stress_1e06 | CLK-QN/data/cell_fall | (2, 5) | 0.410 | yes |
| stress | slew | 8 | +1.099 | stress_1e06 | CLK-QN/data/fall_transition | (5, 4) | 0.440 | yes |
| stress | setup | 8 | -1.962 | stress_1e06 | setup_rising/D/data/rise | (1, 6) | 0.721 | no |
| stress | hold | 8 | -2.237 | stress_1e06 | hold_rising/D/data/rise | (6, 1) | 0.818 | no |
| design_uniform | every class | none | not measured in this run, the flow leaves out the held-out uniform vectors, which lie outside the validated domain and give a figure and no gate, to keep CI's transients under their ceiling, and make datasheet measures them | | | | | not measured |

Hold and setup miss their bounds at the held-out points or over the direct grid below, so every predicted library leaves them out, and they stand on the pending list with these errors. The delay and slew tables are written, and the gate holds them to their bounds.

Every entry of tt_0p77_traps_worst_1e8, measured directly (its mean-shift vector is none of the samples), against its prediction, with the same bounds:

| Table | Entries | Worst error (ps) | Point | Met |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_rise | 49 | -1.666 | (6, 3) | yes |
| CLK-QN/data/cell_fall | 49 | -1.067 | (5, 1) | yes |
| CLK-QN/data/rise_transition | 49 | -0.845 | (0, 3) | yes |
| CLK-QN/data/fall_transition | 49 | +0.949 | (5, 5) | yes |
| setup_rising/D/data/rise | 49 | -1.364 | (5, 2) | yes |
| setup_rising/D/data/fall | 49 | -0.907 | (1, 1) | yes |
| hold_rising/D/data/rise | 49 | -1.111 | (2, 4) | yes |
| hold_rising/D/data/fall | 49 | -1.752 | (6, 5) | no |

## Learning curve at tt_0p77

The held-out worst error of each class over the gated points for a fit on the first quarter, half, three quarters and all of the training samples of DFFHQNx1_ASAP7_75t_R in one fixed order (the plot is `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/plots/learning_curve_tt_0p77.png`):

| Training samples | Delay (ps) | Slew (ps) | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- | --- |
| 34 | +2.270 | -1.765 | -5.094 | -8.160 |
| 68 | -1.397 | +1.818 | -3.386 | -2.824 |
| 102 | -1.121 | +1.012 | -1.954 | -2.942 |
| 135 | +2.028 | +1.099 | -1.962 | -2.237 |

The worst setup and hold error of each source's held-out samples for the same fits, inside the validated domain or not:

| Training samples | Source | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- |
| 34 | reaction_diffusion | -0.605 | -0.628 |
| 34 | traps (1 of 10 outside the domain) | -4.147 | -8.160 |
| 34 | random_workload | -5.094 | -3.184 |
| 34 | stress | -1.820 | -2.227 |
| 68 | reaction_diffusion | -0.607 | -0.646 |
| 68 | traps (1 of 10 outside the domain) | +6.029 | -2.824 |
| 68 | random_workload | -3.386 | -1.535 |
| 68 | stress | -1.926 | -2.140 |
| 102 | reaction_diffusion | -0.588 | -0.662 |
| 102 | traps (1 of 10 outside the domain) | -1.748 | -2.942 |
| 102 | random_workload | -1.420 | -0.951 |
| 102 | stress | -1.954 | -2.141 |
| 135 | reaction_diffusion | -0.585 | -0.678 |
| 135 | traps (1 of 10 outside the domain) | -1.931 | -2.200 |
| 135 | random_workload | -1.517 | -0.986 |
| 135 | stress | -1.962 | -2.237 |

design_uniform was not measured in this run.

## Prediction time

| Predicted corner | Prediction (s) | Direct run it replaces (core-minutes) | Ratio |
| --- | --- | --- | --- |
| tt_0p63_rd_worst_1e8 | 0.15 | 10.3 (tt_0p63_traps_worst_1e8) | 4034 |
| tt_0p63_traps_worst_1e8 | 0.19 | 10.3 (tt_0p63_traps_worst_1e8) | 3170 |
| tt_rd_worst_1e8 | 0.14 | 8.8 (tt_traps_worst_1e8) | 3796 |
| tt_traps_worst_1e8 | 0.20 | 8.8 (tt_traps_worst_1e8) | 2666 |
| tt_0p77_rd_worst_1e8 | 0.14 | 9.2 (tt_0p77_traps_worst_1e8) | 3957 |
| tt_0p77_traps_worst_1e8 | 0.20 | 9.2 (tt_0p77_traps_worst_1e8) | 2806 |

## Shifts of the presets

Greatest shift of DFFHQNx1_ASAP7_75t_R at tt_0p63 for each model and preset, from the models alone and the stressed transistors of each state that `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/ageing/tt_0p63_rd_worst_1e8/DFFHQNx1_ASAP7_75t_R.json` records (the plot against lifetime is `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/plots/shift_lifetime_DFFHQNx1_ASAP7_75t_R_tt_0p63.png`):

| Model | Preset | PMOS at 1 s (mV) | PMOS at 1e8 s (mV) | NMOS at 1e8 s (mV) |
| --- | --- | --- | --- | --- |
| reaction-diffusion | best | 0.66 | 14.29 | 6.68 |
| reaction-diffusion | mid | 1.35 | 29.01 | 13.57 |
| reaction-diffusion | worst | 2.02 | 43.49 | 20.34 |
| trap-based | best | 0.03 | 8.48 | 4.31 |
| trap-based | mid | 0.62 | 40.10 | 17.97 |
| trap-based | worst | 1.54 | 50.78 | 22.06 |

| Model | Best over worst, PMOS at 1e8 s | 1 s over 1e8 s, worst PMOS |
| --- | --- | --- |
| reaction-diffusion | 0.329 | 0.046 |
| trap-based | 0.167 | 0.030 |

The best preset under both idle readings at 1e8 s, its greatest duty and shift of each type:

| Idle | Type | Greatest duty | Reaction-diffusion (mV) | Trap-based (mV) |
| --- | --- | --- | --- | --- |
| off | PMOS | 0.005 (M12) | 14.29 | 8.48 |
| off | NMOS | 0.005 (M0) | 6.68 | 4.31 |
| clock_low | PMOS | 0.995 (M12) | 56.07 | 46.35 |
| clock_low | NMOS | 0.995 (M1) | 26.23 | 23.92 |

Greatest shift of DFFHQNx1_ASAP7_75t_R at tt for each model and preset, from the models alone and the stressed transistors of each state that `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/ageing/tt_rd_worst_1e8/DFFHQNx1_ASAP7_75t_R.json` records (the plot against lifetime is `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/plots/shift_lifetime_DFFHQNx1_ASAP7_75t_R_tt.png`):

| Model | Preset | PMOS at 1 s (mV) | PMOS at 1e8 s (mV) | NMOS at 1e8 s (mV) |
| --- | --- | --- | --- | --- |
| reaction-diffusion | best | 0.84 | 18.04 | 8.44 |
| reaction-diffusion | mid | 1.70 | 36.63 | 17.13 |
| reaction-diffusion | worst | 2.55 | 54.91 | 25.69 |
| trap-based | best | 0.10 | 12.13 | 6.65 |
| trap-based | mid | 1.11 | 46.35 | 20.79 |
| trap-based | worst | 2.62 | 55.61 | 25.08 |

| Model | Best over worst, PMOS at 1e8 s | 1 s over 1e8 s, worst PMOS |
| --- | --- | --- |
| reaction-diffusion | 0.329 | 0.046 |
| trap-based | 0.218 | 0.047 |

The best preset under both idle readings at 1e8 s, its greatest duty and shift of each type:

| Idle | Type | Greatest duty | Reaction-diffusion (mV) | Trap-based (mV) |
| --- | --- | --- | --- | --- |
| off | PMOS | 0.005 (M12) | 18.04 | 12.13 |
| off | NMOS | 0.005 (M0) | 8.44 | 6.65 |
| clock_low | PMOS | 0.995 (M12) | 70.81 | 53.12 |
| clock_low | NMOS | 0.995 (M1) | 33.12 | 26.12 |

Greatest shift of DFFHQNx1_ASAP7_75t_R at tt_0p77 for each model and preset, from the models alone and the stressed transistors of each state that `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/ageing/tt_0p77_rd_worst_1e8/DFFHQNx1_ASAP7_75t_R.json` records (the plot against lifetime is `/work/trial/ageing/build/ageing/DFFHQNx1_ASAP7_75t_R/plots/shift_lifetime_DFFHQNx1_ASAP7_75t_R_tt_0p77.png`):

| Model | Preset | PMOS at 1 s (mV) | PMOS at 1e8 s (mV) | NMOS at 1e8 s (mV) |
| --- | --- | --- | --- | --- |
| reaction-diffusion | best | 1.06 | 22.78 | 10.66 |
| reaction-diffusion | mid | 2.15 | 46.25 | 21.64 |
| reaction-diffusion | worst | 3.22 | 69.35 | 32.44 |
| trap-based | best | 0.14 | 17.07 | 8.95 |
| trap-based | mid | 1.71 | 53.14 | 23.05 |
| trap-based | worst | 4.73 | 59.60 | 27.34 |

| Model | Best over worst, PMOS at 1e8 s | 1 s over 1e8 s, worst PMOS |
| --- | --- | --- |
| reaction-diffusion | 0.329 | 0.046 |
| trap-based | 0.286 | 0.079 |

The best preset under both idle readings at 1e8 s, its greatest duty and shift of each type:

| Idle | Type | Greatest duty | Reaction-diffusion (mV) | Trap-based (mV) |
| --- | --- | --- | --- | --- |
| off | PMOS | 0.005 (M12) | 22.78 | 17.07 |
| off | NMOS | 0.005 (M0) | 10.66 | 8.95 |
| clock_low | PMOS | 0.995 (M12) | 89.41 | 56.93 |
| clock_low | NMOS | 0.995 (M1) | 41.82 | 27.26 |

## Ageing models

Each model holds the fit, the fresh tables, the states record and the kit header of its supply, with the content digest of each file that made it, and `wearsheet predict` reads it alone.

| Supply | Model | Training samples | Reach (mV) | Held-out worst delay, slew, setup, hold (ps) | Classes left out |
| --- | --- | --- | --- | --- | --- |
| tt_0p63 | `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p63.json` | 135 | 129.5 | +1.386, +2.077, -1.212, -1.010 | none |
| tt | `models/DFFHQNx1_ASAP7_75t_R/ageing_tt.json` | 135 | 136.7 | -0.894, +1.340, -1.320, -1.183 | none |
| tt_0p77 | `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p77.json` | 135 | 146.0 | +2.028, +1.099, -1.962, -2.237 | hold and setup |

## Not run

The libraries of every workload and lifetime at each supply, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
