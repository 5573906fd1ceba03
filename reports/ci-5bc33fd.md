# Run ci-5bc33fd

Run ci-5bc33fd characterised DFFHQNx1_ASAP7_75t_R at tt, tt_rd_worst_1e8, tt_traps_worst_1e8 with ngspice and the kit's BSIM-CMG cards, measured the aged samples, fitted the regression, predicted the aged and stress libraries, wrote the Liberty files and ran `signoff run signoff/wearsheet.toml` on them. Every figure below comes from run ci-5bc33fd.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 18 ngspice jobs, 6.1 core-minutes from the runner's job times, 0 failed entries |
| Directly measured aged tables of DFFHQNx1_ASAP7_75t_R at tt_traps_worst_1e8 | 18 ngspice jobs, 6.0 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 37 |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt | 5.41 on the mean over the four tables (budget 6), greatest 12, met |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt_traps_worst_1e8 | 5.19 on the mean over the four tables (budget 6), greatest 6, met |
| Trials an aged setup or hold entry of the samples of DFFHQNx1_ASAP7_75t_R at tt | 5.46 on the mean over 1352 entries with the reference runs apart (budget 6), greatest 12, met |
| Library of tt_rd_worst_1e8 | predicted in 0.08 s with no ngspice run |
| Library of tt_traps_worst_1e8 | predicted in 0.10 s with no ngspice run |
| Stress library of tt_stress | predicted from the product path's shifts with no ngspice run |
| Setup and hold against the committed sample | greatest move 0.441 ps, at hold_rising fall_constraint of D at (40, 80) ps, against `models/asap7_seq_R_tt.lib` (bound 0.5 ps), pass |
| signoff | PASS |
| CI wall time | 42.8 minutes on 2 cores, from the start of `.ci/run` to this report |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 184 | 1.09 | 2 | 1.6 | 151 | 3.38 |
| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 2.0 | 141 | 1.57 |
| DFFHQNx1_ASAP7_75t_R | tt | hold | 2 | 98 | 529 | 5.40 | 12 | 2.6 | 92 | 3.16 |
| DFFHQNx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 153 | 2.55 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | delay and slew | 13 | 169 | 208 | 1.23 | 2 | 1.5 | 116 | 3.71 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | setup | 2 | 98 | 508 | 5.18 | 6 | 2.2 | 136 | 1.93 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | hold | 2 | 98 | 510 | 5.20 | 6 | 2.3 | 146 | 1.83 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 144 | 2.44 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 4 of 4 |
| liberty | pass | 28 of 28 |
| arcs | pass | 50 of 50 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | pass | 5 of 5 |
| goals | pass | 1 of 1 |
| faults | pass | 3 of 3 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.13% | 10% |
| tt_rd_worst_1e8 | the kit has no tables at this corner | none |
| tt_traps_worst_1e8 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 1 |
| 2 to 5 | 139 |
| 5 to 10 | 51 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 58.37 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 58.35 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 19.85 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 19.91 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 76.44 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 77.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 23.08 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 23.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 259.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413.1 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.62 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.39 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/fall | pass | the table gives 73.95 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 74.37 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/fall | pass | the table gives 25.89 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 26.08 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 183.5 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 184.4 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 248.6 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 247.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/rise | pass | the table gives 122.3 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 122.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/rise | pass | the table gives 72.81 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 72.54 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 103.6 ps at slew 240 ps (a straight ramp), load 1.08 fF; ngspice 105.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 25.22 ps at slew 240 ps (a straight ramp), load 1.08 fF; ngspice 25.31 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/fall | pass | the table gives 147.9 ps at slew 40 ps (a straight ramp), load 23.04 fF; ngspice 148.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/fall | pass | the table gives 170.1 ps at slew 40 ps (a straight ramp), load 23.04 fF; ngspice 169.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 120.1 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 120.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 131.6 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 130.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/rise | pass | the table gives 82.75 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 82.74 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/rise | pass | the table gives 28.94 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 28.89 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 240.7 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 242.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 358.6 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 361.4 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall | pass | the table gives 100.1 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 98.96 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall | pass | the table gives 31.46 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 31.78 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall/between | pass | the table gives 200.3 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 197 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall/between | pass | the table gives 251.3 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 250.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | pass | the table gives 134.9 ps at slew 5 ps (a straight ramp), load 11.52 fF; ngspice 135.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/rise | pass | the table gives 152.3 ps at slew 5 ps (a straight ramp), load 11.52 fF; ngspice 152.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise/between | pass | the table gives 274.4 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 275 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/rise/between | pass | the table gives 430.5 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 430.8 ps |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_rising | rise | -11.9 | 41.3 |
| tt | D | any | setup_rising | fall | -47.3 | 41.9 |
| tt | D | any | hold_rising | rise | -27.9 | 15.8 |
| tt | D | any | hold_rising | fall | -10.9 | 55.6 |
| tt_rd_worst_1e8 | D | any | setup_rising | rise | -18.5 | 36.1 |
| tt_rd_worst_1e8 | D | any | setup_rising | fall | -52.7 | 68.1 |
| tt_traps_worst_1e8 | D | any | setup_rising | rise | -20.2 | 35.6 |
| tt_traps_worst_1e8 | D | any | setup_rising | fall | -54.0 | 66.9 |

Setup and hold are compared only roughly by signoff. One entry of each is held to a 0.1 ps sweep and the capacitance of D to a small-signal integral by `tests/flow`.

## Ageing

The parameters of the BTI card `cards/bti.toml` and of the stress card `cards/stress.toml` are assumptions, not fitted to silicon. The prefactors were set so that the worst preset at tt shifts a stressed PMOS by 30 to 80 mV at 1e8 s with both models, where the reference paper's sense amplifier slows by about 7% (Comparative Analysis of RD and Atomistic Trap-Based BTI models on SRAM Sense Amplifier, Section IV.A). The trap time constants were set so that the best preset's greatest PMOS shift is 0.15 to 0.45 of the worst preset's with both models (Section IV.B) and the trap model's shift at 1 s at most a quarter of its 1e8 s value (Section IV.A). Each aged table below is predicted by the regression from the fresh tables and the transistors' shifts, with no simulation of its corner.

| Cell | Corner | Type | Least shift (mV) | Greatest shift (mV) |
| --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | PMOS | 0.00 (M18, duty 0.000) | -54.91 (M14, duty 0.810) |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | NMOS | 0.00 (M2, duty 0.000) | 25.69 (M6, duty 0.810) |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | PMOS | 0.00 (M18, duty 0.000) | -55.61 (M22, duty 0.810) |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | NMOS | 0.00 (M2, duty 0.000) | 25.08 (M6, duty 0.810) |

CLK to QN at clock slew 20 ps and load 2.88 fF, fresh and aged:

| Cell | Corner | Rise (ps) | Change | Fall (ps) | Change |
| --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | 66.69 | fresh | 66.91 | fresh |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | 76.18 | +14.24% | 67.20 | +0.44% |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | 75.99 | +13.95% | 67.50 | +0.88% |

The workloads come from `cards/workloads.toml`. With the idle reading off the cell is powered down while idle and every transistor relaxes. With clock_low the supply stays on, the clock is held low and the inputs and stored value are held, so a transistor stressed with the clock low is under DC stress while idle.

| Workload | Active share | Clock duty | Data probability | Idle |
| --- | --- | --- | --- | --- |
| best | 0.01 | 0.5 | 0.5 | off |
| mid | 0.25 | 0.5 | 0 | off |
| worst | 0.81 | 0.5 | 0 | off |
| gated | 0.01 | 0.5 | 0.5 | clock_low |

Greatest shift of DFFHQNx1_ASAP7_75t_R at tt for each model and preset, from the models alone and the stressed transistors of each state that `build/ageing/tt_rd_worst_1e8/DFFHQNx1_ASAP7_75t_R.json` records (the plot against lifetime is `build/plots/shift_lifetime_DFFHQNx1_ASAP7_75t_R_tt.png`):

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

## Stress library and planted faults

The `tt_stress` library comes from the product path (stress card, workload nbti_half, reaction-diffusion model, netlist under `build/stress/`), and the regression predicts every arc and constraint of it with no simulation. signoff simulates a netlist written from the shifts worked out by hand in `tests/cases/stress_shifts.toml`, so a fault in the model moves the table and not that netlist.

Each planted fault's named table, from the fault-free stress library and from a direct run of the shifts that the fault gives (worked out by hand), must differ by more than the bound at every point of the table. The least ratio of the move to the bound over the table:

| Fault | Item | Points | Least ratio | At | Table (ps) | With the fault (ps) | Bound (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| chi_swapped | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 2.038 | 320 ps, 0.72 fF | 112.84 | 101.34 | 5.64 | yes |
| pmos_sign | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 2.714 | 320 ps, 0.72 fF | 112.84 | 97.53 | 5.64 | yes |
| no_relaxation | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 1.318 | 320 ps, 0.72 fF | 112.84 | 120.28 | 5.64 | yes |

## Aged samples

Each aged sample of DFFHQNx1_ASAP7_75t_R is one shift vector at tt (0.70 V) with one deck that carries all of its measurements. The design's reach R is 136.7 mV, the larger of the stress card's S (100.0 mV) and the 99th percentile of the largest shift of 1000 single trap samples at the worst preset and 1e+08 s (136.7 mV). Its loss of gate drive |u| is 0.406 for the type it is greater for. An aged setup or hold entry starts from its fresh entry plus the change found before it in the same deck, and its trials exclude the reference runs, as the budget of 6 counts them.

| Source | Samples | Training | Held out | Failed | Transients | Aged setup and hold entries | Trials an entry | Greatest | Core-minutes | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| design_one | 48 | 48 | 0 | 0 | 532 | 0 | none | none | 4.1 | 3.75 |
| design_uniform | 24 | 24 | 0 | 0 | 3267 | 480 | 5.78 | 11 | 18.9 | 4.03 |
| reaction_diffusion | 15 | 9 | 6 | 0 | 1841 | 276 | 5.18 | 12 | 9.1 | 3.57 |
| traps | 50 | 40 | 10 | 0 | 4146 | 576 | 5.30 | 12 | 19.7 | 3.59 |
| stress | 1 | 1 | 0 | 0 | 161 | 20 | 6.40 | 12 | 1.1 | 5.53 |

All sources: 9947 transients, 5.46 trials an aged setup or hold entry on the mean over 1352 entries (budget 6).

Failed samples: none.

Largest |u| of each sample against the reach's:

| Source | Least | Median | Greatest | Samples beyond the reach |
| --- | --- | --- | --- | --- |
| design_one | 0.173 | 0.383 | 0.406 | none |
| design_uniform | 0.320 | 0.380 | 0.403 | none |
| reaction_diffusion | 0.002 | 0.019 | 0.137 | none |
| traps | 0.000 | 0.070 | 0.246 | none |
| stress | 0.265 | 0.265 | 0.265 | none |

## Regression

One ridge regression for each arc and table kind of DFFHQNx1_ASAP7_75t_R at tt, on the loss of gate drive u of each transistor, its products with both index values and their logarithms, and its square, after StandardScaler. Alpha is chosen by GroupKFold over samples. Delays and slews predict the relative change from the fresh table, setup and hold the change in ps.

| Fit | Rows | Training samples | Alpha |
| --- | --- | --- | --- |
| CLK-QN/data/cell_fall | 1098 | 122 | 1.78 |
| CLK-QN/data/cell_rise | 1098 | 122 | 1.78 |
| CLK-QN/data/fall_transition | 1098 | 122 | 1.78 |
| CLK-QN/data/rise_transition | 1098 | 122 | 0.0562 |
| hold_rising/D/data/fall | 274 | 74 | 0.178 |
| hold_rising/D/data/rise | 274 | 74 | 0.0178 |
| setup_rising/D/data/fall | 274 | 74 | 0.1 |
| setup_rising/D/data/rise | 274 | 74 | 0.0178 |

## Held-out gate

Every held-out sample is compared with its prediction at points the fit never saw (delays at (1,2), (2,5), (4,1) and (5,4), setup and hold at (2,4), (4,2), (1,1) and (5,5)). Delays and slews must lie within 5% or 2 ps, whichever is larger, setup and hold within 3 ps and within 1.5 ps on the optimistic side. The gate's verdict is pass.

| Class | Points | Worst error (ps) | Sample | Source | Table | Point | Median of abs error (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | 128 | -1.164 | traps_30 | traps | CLK-QN/data/cell_rise | (5, 4) | 0.127 | yes |
| slew | 128 | -0.271 | traps_30 | traps | CLK-QN/data/rise_transition | (4, 1) | 0.097 | yes |
| setup | 128 | -1.019 | traps_10 | traps | setup_rising/D/data/fall | (5, 5) | 0.161 | yes |
| hold | 128 | -0.907 | reaction_diffusion_worst_1e07 | reaction_diffusion | hold_rising/D/data/fall | (2, 4) | 0.120 | yes |

Hold misses its bounds at the held-out points or over the direct grid below, so every predicted library leaves it out, and it stands on the pending list with this error. The delay, slew and setup tables are written, and the gate holds them to their bounds.

Every entry of tt_traps_worst_1e8, measured directly (its mean-shift vector is none of the samples), against its prediction, with the same bounds:

| Table | Entries | Worst error (ps) | Point | Met |
| --- | --- | --- | --- | --- |
| CLK-QN/data/cell_rise | 49 | -1.169 | (6, 0) | yes |
| CLK-QN/data/cell_fall | 49 | +4.715 | (6, 6) | yes |
| CLK-QN/data/rise_transition | 49 | -0.454 | (1, 3) | yes |
| CLK-QN/data/fall_transition | 49 | -0.274 | (6, 1) | yes |
| setup_rising/D/data/rise | 49 | -1.380 | (6, 0) | yes |
| setup_rising/D/data/fall | 49 | -1.162 | (5, 0) | yes |
| hold_rising/D/data/rise | 49 | -1.003 | (2, 6) | yes |
| hold_rising/D/data/fall | 49 | -2.002 | (6, 1) | no |

## Learning curve

The held-out worst error of each class for a fit on the first quarter, half, three quarters and all of the training samples of DFFHQNx1_ASAP7_75t_R in one fixed order (the plot is `build/plots/learning_curve.png`):

| Training samples | Delay (ps) | Slew (ps) | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- | --- |
| 31 | +2.315 | +3.309 | -2.064 | -1.457 |
| 61 | -0.565 | +2.981 | -2.206 | -1.178 |
| 92 | -0.429 | +2.012 | -0.972 | -1.137 |
| 122 | -1.164 | -0.271 | -1.019 | -0.907 |

## Prediction time

| Predicted corner | Prediction (s) | Direct run it replaces (core-minutes) | Ratio |
| --- | --- | --- | --- |
| tt_rd_worst_1e8 | 0.08 | 6.0 (tt_traps_worst_1e8) | 4431 |
| tt_traps_worst_1e8 | 0.10 | 6.0 (tt_traps_worst_1e8) | 3509 |

## Not run

The samples and fits of the other supplies, the other presets and lifetimes in a written library, the other cells' aged libraries, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
