# Run ci-88c4670

Run ci-88c4670 characterised DFFHQNx1_ASAP7_75t_R at tt, tt_rd_worst_1e8, tt_traps_worst_1e8 with ngspice and the kit's BSIM-CMG cards, measured the aged samples, fitted the regression, predicted the aged and stress libraries, wrote the Liberty files and ran `signoff run signoff/wearsheet.toml` on them. Every figure below comes from run ci-88c4670.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 18 ngspice jobs, 4.4 core-minutes from the runner's job times, 0 failed entries |
| Directly measured aged tables of DFFHQNx1_ASAP7_75t_R at tt_traps_worst_1e8 | 18 ngspice jobs, 3.9 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 199 |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt | 5.41 on the mean over the four tables (budget 6), greatest 12, met |
| Transients a setup or hold entry, DFFHQNx1_ASAP7_75t_R at tt_traps_worst_1e8 | 5.19 on the mean over the four tables (budget 6), greatest 6, met |
| Trials an aged setup or hold entry of the samples of DFFHQNx1_ASAP7_75t_R at tt | 5.58 on the mean over 1164 entries with the reference runs apart (budget 6), greatest 10, met |
| Library of tt_rd_worst_1e8 | predicted in 0.06 s with no ngspice run |
| Library of tt_traps_worst_1e8 | predicted in 0.08 s with no ngspice run |
| Stress library of tt_stress | predicted from the product path's shifts with no ngspice run |
| Setup and hold against the committed sample | greatest move 0.441 ps, at hold_rising fall_constraint of D at (40, 80) ps, against `models/asap7_seq_R_tt.lib` (bound 0.5 ps), pass |
| signoff | PASS |
| CI wall time | 32.4 minutes on 2 cores, from the start of `.ci/run` to this report |

## ngspice transients

Every transient of the run's ngspice jobs by step, as the runner counted them. The budget check fails CI past the ceiling of 12,800, and the aim of 11,000 is only reported.

| Step | Jobs | Transients |
| --- | --- | --- |
| fresh tables | 18 | 1251 |
| states | 1 | 2 |
| direct aged corner | 18 | 1231 |
| aged samples | 162 | 8485 |
| aged samples of design_one | 48 | 336 |
| aged samples of design_uniform | 24 | 181 |
| aged samples of reaction_diffusion | 18 | 1340 |
| aged samples of traps | 50 | 3750 |
| aged samples of random_workload | 20 | 2539 |
| aged samples of stress | 2 | 339 |
| held-out vectors of the committed models | 2 | 231 |
| fault runs | 21 | 196 |
| Total | 222 | 11396 |
| Ceiling of the budget check | | 12800, met |
| Aim, reported only | | 11000, 396 over |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 185 | 1.09 | 2 | 0.9 | 72 | 4.16 |
| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 1.5 | 115 | 1.49 |
| DFFHQNx1_ASAP7_75t_R | tt | hold | 2 | 98 | 529 | 5.40 | 12 | 1.9 | 87 | 2.50 |
| DFFHQNx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 99 | 1.92 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | delay and slew | 13 | 169 | 208 | 1.23 | 2 | 1.0 | 72 | 4.07 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | setup | 2 | 98 | 508 | 5.18 | 6 | 1.3 | 114 | 1.30 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | hold | 2 | 98 | 510 | 5.20 | 6 | 1.6 | 77 | 2.48 |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 77 | 2.32 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 12 of 12 |
| liberty | pass | 43 of 43 |
| arcs | pass | 80 of 80 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | pass | 6 of 6 |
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
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.3 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 259.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.56 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.45 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/fall | pass | the table gives 74.14 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 74.36 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/fall | pass | the table gives 25.98 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 26.05 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 183.4 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 184.4 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 249.3 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 247.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/rise | pass | the table gives 122.1 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 122.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/rise | pass | the table gives 72.87 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 72.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 104 ps at slew 240 ps (a straight ramp), load 1.08 fF; ngspice 105.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_rd_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 25.3 ps at slew 240 ps (a straight ramp), load 1.08 fF; ngspice 25.31 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/fall | pass | the table gives 147.6 ps at slew 40 ps (a straight ramp), load 23.04 fF; ngspice 148.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/fall | pass | the table gives 170.3 ps at slew 40 ps (a straight ramp), load 23.04 fF; ngspice 169.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 119.7 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 120.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 131.5 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 130.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/rise | pass | the table gives 83.53 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 82.75 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/rise | pass | the table gives 29.19 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 28.92 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 242 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 242.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt_traps_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 361.5 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 361.4 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/delay/CLK-QN/fall | pass | the table gives 277.8 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 278.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/slew/CLK-QN/fall | pass | the table gives 373.9 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 371.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 137.8 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 139.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 85.93 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 85.42 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/delay/CLK-QN/rise | pass | the table gives 70.83 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 70.22 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/slew/CLK-QN/rise | pass | the table gives 25.08 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 24.95 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 117.2 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 117.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63_traps_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 44.19 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 44.09 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/delay/CLK-QN/fall | pass | the table gives 63.48 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 63.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/slew/CLK-QN/fall | pass | the table gives 22.79 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 22.86 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/delay/CLK-QN/fall/between | pass | the table gives 47.02 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 46.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/slew/CLK-QN/fall/between | pass | the table gives 19.88 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 20.03 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/delay/CLK-QN/rise | pass | the table gives 58.05 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 57.29 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/slew/CLK-QN/rise | pass | the table gives 18.25 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 18.07 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/delay/CLK-QN/rise/between | pass | the table gives 81.22 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 82.03 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77_traps_worst_1e8/slew/CLK-QN/rise/between | pass | the table gives 50.25 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 49.98 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall | pass | the table gives 100.9 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 98.96 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall | pass | the table gives 31.43 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 31.78 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall/between | pass | the table gives 202 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 197.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall/between | pass | the table gives 252 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 250.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | pass | the table gives 133.4 ps at slew 5 ps (a straight ramp), load 11.52 fF; ngspice 135.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/rise | pass | the table gives 148.6 ps at slew 5 ps (a straight ramp), load 11.52 fF; ngspice 152.9 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise/between | pass | the table gives 275.6 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 275.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/rise/between | pass | the table gives 433.4 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 433.4 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to QN | cell_rise | 48.9 | 288.8 |
| tt | CLK to QN | rise_transition | 18.5 | 413.1 |
| tt | CLK to QN | cell_fall | 48.2 | 265.6 |
| tt | CLK to QN | fall_transition | 19.8 | 326.5 |
| tt_rd_worst_1e8 | CLK to QN | cell_rise | 56.1 | 341.5 |
| tt_rd_worst_1e8 | CLK to QN | rise_transition | 21.0 | 489.9 |
| tt_rd_worst_1e8 | CLK to QN | cell_fall | 48.4 | 274.9 |
| tt_rd_worst_1e8 | CLK to QN | fall_transition | 19.5 | 328.6 |
| tt_traps_worst_1e8 | CLK to QN | cell_rise | 56.1 | 338.8 |
| tt_traps_worst_1e8 | CLK to QN | rise_transition | 20.8 | 480.1 |
| tt_traps_worst_1e8 | CLK to QN | cell_fall | 48.8 | 277.2 |
| tt_traps_worst_1e8 | CLK to QN | fall_transition | 19.5 | 328.3 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_rising | rise | -11.9 | 41.3 |
| tt | D | any | setup_rising | fall | -47.3 | 41.9 |
| tt | D | any | hold_rising | rise | -27.9 | 15.8 |
| tt | D | any | hold_rising | fall | -10.9 | 55.6 |
| tt_rd_worst_1e8 | D | any | setup_rising | rise | -17.8 | 36.7 |
| tt_rd_worst_1e8 | D | any | setup_rising | fall | -53.2 | 68.2 |
| tt_rd_worst_1e8 | D | any | hold_rising | rise | -19.6 | 23.0 |
| tt_rd_worst_1e8 | D | any | hold_rising | fall | -34.8 | 63.7 |
| tt_traps_worst_1e8 | D | any | setup_rising | rise | -19.2 | 36.7 |
| tt_traps_worst_1e8 | D | any | setup_rising | fall | -54.8 | 66.9 |
| tt_traps_worst_1e8 | D | any | hold_rising | rise | -19.6 | 24.4 |
| tt_traps_worst_1e8 | D | any | hold_rising | fall | -33.7 | 65.3 |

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
| DFFHQNx1_ASAP7_75t_R | tt | 66.68 | fresh | 66.91 | fresh |
| DFFHQNx1_ASAP7_75t_R | tt_rd_worst_1e8 | 76.19 | +14.26% | 67.22 | +0.46% |
| DFFHQNx1_ASAP7_75t_R | tt_traps_worst_1e8 | 76.00 | +13.98% | 67.52 | +0.91% |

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
| chi_swapped | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 2.047 | 320 ps, 5.76 fF | 147.51 | 132.41 | 7.38 | yes |
| pmos_sign | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 2.736 | 320 ps, 0.72 fF | 112.98 | 97.53 | 5.65 | yes |
| no_relaxation | DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise | 49 | 1.288 | 320 ps, 0.72 fF | 112.98 | 120.26 | 5.65 | yes |

## Aged samples

Each aged sample of DFFHQNx1_ASAP7_75t_R is one shift vector at tt (0.70 V) with one deck that carries all of its measurements. The design's reach R is 136.7 mV, the larger of the stress card's S (100.0 mV) and the 99th percentile of the largest shift of 1000 single trap samples at the worst preset and 1e+08 s (136.7 mV). Its loss of gate drive |u| is 0.406 for the type it is greater for. An aged setup or hold entry starts from its fresh entry plus the change found before it in the same deck, and its trials exclude the reference runs, as the budget of 6 counts them.

| Source | Samples | Training | Held out | Failed | Transients | Aged setup and hold entries | Trials an entry | Greatest | Core-minutes | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| design_one | 48 | 48 | 0 | 0 | 336 | 0 | none | none | 1.7 | 4.21 |
| design_uniform | 24 | 24 | 0 | 0 | 181 | 0 | none | none | 1.2 | 4.79 |
| reaction_diffusion | 18 | 12 | 6 | 0 | 1340 | 204 | 5.36 | 10 | 4.9 | 3.02 |
| traps | 50 | 40 | 10 | 0 | 3750 | 496 | 5.90 | 10 | 15.0 | 3.20 |
| random_workload | 20 | 10 | 10 | 0 | 2539 | 412 | 5.28 | 10 | 10.3 | 3.38 |
| stress | 2 | 1 | 1 | 0 | 339 | 52 | 5.73 | 10 | 1.6 | 3.43 |

All sources: 8485 transients and 34.6 core-minutes, 5.58 trials an aged setup or hold entry on the mean over 1164 entries (budget 6).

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

## Regression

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

## Held-out gate

Every held-out sample is compared with its prediction at points the fit never saw. Delays and slews train at the corners and the centre of the grid and are compared at (1,2), (2,5), (4,1) and (5,4), setup and hold at (2,4), (4,2), (6,1) and (1,6). Delays and slews must lie within 5% or 2 ps, whichever is larger, setup and hold within 3 ps and within 1.5 ps on the optimistic side. The gate holds every held-out sample of reaction_diffusion, traps, random_workload and stress. The held-out samples of design_uniform were not measured in this run, so it gives neither a gate nor a figure. The gate's verdict is pass.

The validated domain of DFFHQNx1_ASAP7_75t_R at tt is built from 648 vectors, the model vectors that train the fit and those of workloads over the card's ranges and of the stress card. A shift vector lies inside it when the distance u M^-1 u of its losses of drive u, with M the second moment of theirs, is at most the limit 614.7, the distance of traps_18, the farthest of them. Outside it lie 0 of 6 held-out samples of reaction_diffusion, 1 of 10 of traps, 0 of 10 of random_workload and 0 of 1 of stress.

| Source | Class | Points | Worst error (ps) | Sample | Table | Point | Median of abs error (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| reaction_diffusion | delay | 48 | -1.156 | reaction_diffusion_worst_1e07 | CLK-QN/data/cell_rise | (5, 4) | 0.221 | yes |
| reaction_diffusion | slew | 48 | +0.330 | reaction_diffusion_mid_1e03 | CLK-QN/data/rise_transition | (1, 2) | 0.089 | yes |
| reaction_diffusion | setup | 48 | -0.407 | reaction_diffusion_best_1e07 | setup_rising/D/data/fall | (4, 2) | 0.235 | yes |
| reaction_diffusion | hold | 48 | -0.914 | reaction_diffusion_worst_1e07 | hold_rising/D/data/fall | (2, 4) | 0.219 | yes |
| traps | delay | 80 | -1.616 | traps_30 | CLK-QN/data/cell_rise | (5, 4) | 0.133 | yes |
| traps | slew | 80 | +0.349 | traps_40 | CLK-QN/data/rise_transition | (1, 2) | 0.091 | yes |
| traps | setup | 80 | -1.232 | traps_45 | setup_rising/D/data/fall | (6, 1) | 0.262 | yes |
| traps | hold | 80 | -1.183 | traps_45 | hold_rising/D/data/rise | (1, 6) | 0.181 | yes |
| random_workload | delay | 80 | -1.207 | random_workload_19 | CLK-QN/data/cell_rise | (5, 4) | 0.224 | yes |
| random_workload | slew | 80 | -0.311 | random_workload_19 | CLK-QN/data/fall_transition | (1, 2) | 0.131 | yes |
| random_workload | setup | 80 | -1.320 | random_workload_19 | setup_rising/D/data/fall | (6, 1) | 0.250 | yes |
| random_workload | hold | 80 | -0.999 | random_workload_19 | hold_rising/D/data/fall | (2, 4) | 0.287 | yes |
| stress | delay | 8 | -0.894 | stress_1e06 | CLK-QN/data/cell_rise | (1, 2) | 0.741 | yes |
| stress | slew | 8 | +1.338 | stress_1e06 | CLK-QN/data/fall_transition | (5, 4) | 0.479 | yes |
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

## Learning curve

The held-out worst error of each class over the gated points for a fit on the first quarter, half, three quarters and all of the training samples of DFFHQNx1_ASAP7_75t_R in one fixed order (the plot is `build/plots/learning_curve.png`):

| Training samples | Delay (ps) | Slew (ps) | Setup (ps) | Hold (ps) |
| --- | --- | --- | --- | --- |
| 34 | +1.870 | +2.123 | -8.531 | -4.951 |
| 68 | -1.441 | +3.221 | -3.422 | -2.172 |
| 102 | -1.063 | +2.276 | -1.581 | -1.241 |
| 135 | -0.894 | +1.338 | -1.320 | -1.183 |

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

## Prediction time

| Predicted corner | Prediction (s) | Direct run it replaces (core-minutes) | Ratio |
| --- | --- | --- | --- |
| tt_rd_worst_1e8 | 0.06 | 3.9 (tt_traps_worst_1e8) | 3701 |
| tt_traps_worst_1e8 | 0.08 | 3.9 (tt_traps_worst_1e8) | 3018 |

## Committed ageing models

CI predicts a library of each other supply from its committed ageing model, which signoff's `arcs` runs on that corner's aged netlist, and measures one held-out vector of that supply directly at the held-out points under the held-out gate's bounds. It recomputes the content digest of each file that made each model.

| Model | Run | Digests |
| --- | --- | --- |
| `models/DFFHQNx1_ASAP7_75t_R/ageing_tt.json` | ageing-DFFHQNx1_ASAP7_75t_R-8839407 | every file unchanged |
| `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p63.json` | ageing-DFFHQNx1_ASAP7_75t_R-8839407 | every file unchanged |
| `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p77.json` | ageing-DFFHQNx1_ASAP7_75t_R-8839407 | every file unchanged |

| Supply | Vector | Class | Points | Worst error (ps) | Table | Point | Median of abs error (ps) | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p63 | random_workload_10 (random_workload) | delay | 8 | +0.762 | CLK-QN/data/cell_fall | (4, 1) | 0.357 | yes |
| tt_0p63 | random_workload_10 (random_workload) | slew | 8 | +1.688 | CLK-QN/data/rise_transition | (2, 5) | 0.157 | yes |
| tt_0p63 | random_workload_10 (random_workload) | setup | 8 | -0.409 | setup_rising/D/data/fall | (2, 4) | 0.342 | yes |
| tt_0p63 | random_workload_10 (random_workload) | hold | 8 | -0.501 | hold_rising/D/data/fall | (2, 4) | 0.249 | yes |
| tt_0p77 | traps_45 (traps) | delay | 8 | +0.251 | CLK-QN/data/cell_rise | (1, 2) | 0.195 | yes |
| tt_0p77 | traps_45 (traps) | slew | 8 | +0.195 | CLK-QN/data/rise_transition | (1, 2) | 0.124 | yes |
| tt_0p77 | traps_45 (traps) | setup | 8 | -1.931 | setup_rising/D/data/fall | (6, 1) | 1.101 | no, left out of the supply's libraries, not gated |
| tt_0p77 | traps_45 (traps) | hold | 8 | -2.200 | hold_rising/D/data/fall | (1, 6) | 0.600 | no, left out of the supply's libraries, not gated |

The vectors' verdict is pass, the digests' pass.

## Aged libraries and degradation

`make aged-libs` wrote 216 aged libraries of DFFHQNx1_ASAP7_75t_R under `build/aged/` from its committed ageing models, one for each model, workload and lifetime at each supply, with no ngspice run. The workloads are best, mid, worst and gated and the lifetimes 1, 10, 100, 1e3, 1e4, 1e5, 1e6, 1e7 and 1e8 s.

| Work | Libraries | Time |
| --- | --- | --- |
| `make aged-libs` at 0.63 V (tt_0p63), from `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p63.json` of run ageing-DFFHQNx1_ASAP7_75t_R-8839407 | 72 | 3.78 s |
| `make aged-libs` at 0.70 V (tt), from `models/DFFHQNx1_ASAP7_75t_R/ageing_tt.json` of run ageing-DFFHQNx1_ASAP7_75t_R-8839407 | 72 | 3.22 s |
| `make aged-libs` at 0.77 V (tt_0p77), from `models/DFFHQNx1_ASAP7_75t_R/ageing_tt_0p77.json` of run ageing-DFFHQNx1_ASAP7_75t_R-8839407 | 72 | 3.57 s |
| `make aged-libs`, the whole set | 216 | 13.19 s of wall time from the start of the command, its imports included |
| tt_traps_worst_1e8 characterised directly in run ci-88c4670 | one corner | 3.9 core-minutes of ngspice jobs |

The whole set took 13.2 s, where one aged corner measured directly took 3.9 core-minutes of ngspice jobs in the same run.

Setup and hold are left out of every library of 0.77 V (tt_0p77), as its ageing model leaves them out, so the plot and the table give them no aged value.

Each plot gives one supply's delays at input slew 20 ps and load 2.88 fF and its setup and hold at data slew 40 ps and clock slew 40 ps against lifetime, one line a model and workload, with the fresh value in grey.

![Degradation of DFFHQNx1_ASAP7_75t_R at tt_0p63](ci-88c4670/degradation_DFFHQNx1_ASAP7_75t_R_tt_0p63.png)

![Degradation of DFFHQNx1_ASAP7_75t_R at tt](ci-88c4670/degradation_DFFHQNx1_ASAP7_75t_R_tt.png)

![Degradation of DFFHQNx1_ASAP7_75t_R at tt_0p77](ci-88c4670/degradation_DFFHQNx1_ASAP7_75t_R_tt_0p77.png)

The change of each figure from fresh at 1e8 s under each preset, in ps and for a delay in percent of the fresh value:

| Supply | Figure | Fresh (ps) | Reaction-diffusion, best | Reaction-diffusion, mid | Reaction-diffusion, worst | Trap-based, best | Trap-based, mid | Trap-based, worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.63 V (tt_0p63) | CLK to QN rise | 80.01 | +3.95 ps, +4.94% | +7.38 ps, +9.22% | +11.04 ps, +13.79% | +1.76 ps, +2.20% | +9.08 ps, +11.34% | +12.64 ps, +15.80% |
| 0.63 V (tt_0p63) | CLK to QN fall | 80.95 | +3.81 ps, +4.71% | +0.26 ps, +0.32% | +0.21 ps, +0.26% | +1.58 ps, +1.95% | +0.32 ps, +0.40% | +0.50 ps, +0.62% |
| 0.63 V (tt_0p63) | setup D rise | 13.59 | +0.77 ps | -0.97 ps | -1.28 ps | +0.48 ps | -1.21 ps | -1.67 ps |
| 0.63 V (tt_0p63) | setup D fall | -0.76 | +0.48 ps | +2.00 ps | +3.47 ps | +0.35 ps | +3.03 ps | +3.50 ps |
| 0.63 V (tt_0p63) | hold D rise | -6.34 | -0.09 ps | +1.83 ps | +2.48 ps | -0.03 ps | +2.29 ps | +3.10 ps |
| 0.63 V (tt_0p63) | hold D fall | 16.42 | -0.33 ps | -1.35 ps | -2.41 ps | -0.23 ps | -2.07 ps | -2.34 ps |
| 0.70 V (tt) | CLK to QN rise | 66.68 | +3.38 ps, +5.07% | +6.31 ps, +9.46% | +9.51 ps, +14.26% | +1.76 ps, +2.63% | +7.33 ps, +10.99% | +9.32 ps, +13.98% |
| 0.70 V (tt) | CLK to QN fall | 66.91 | +3.10 ps, +4.64% | +0.30 ps, +0.44% | +0.31 ps, +0.46% | +1.51 ps, +2.26% | +0.42 ps, +0.63% | +0.61 ps, +0.91% |
| 0.70 V (tt) | setup D rise | 10.19 | +0.73 ps | -0.88 ps | -1.30 ps | +0.51 ps | -1.12 ps | -1.50 ps |
| 0.70 V (tt) | setup D fall | -1.04 | +0.45 ps | +1.96 ps | +3.35 ps | +0.40 ps | +2.55 ps | +2.89 ps |
| 0.70 V (tt) | hold D rise | -4.89 | -0.16 ps | +1.89 ps | +2.69 ps | -0.01 ps | +2.30 ps | +2.94 ps |
| 0.70 V (tt) | hold D fall | 15.48 | -0.68 ps | -1.81 ps | -2.95 ps | -0.63 ps | -2.23 ps | -2.36 ps |
| 0.77 V (tt_0p77) | CLK to QN rise | 58.01 | +3.07 ps, +5.30% | +5.80 ps, +9.99% | +8.84 ps, +15.23% | +1.82 ps, +3.14% | +6.03 ps, +10.39% | +7.18 ps, +12.38% |
| 0.77 V (tt_0p77) | CLK to QN fall | 57.74 | +2.73 ps, +4.72% | +0.33 ps, +0.56% | +0.39 ps, +0.68% | +1.46 ps, +2.53% | +0.46 ps, +0.80% | +0.64 ps, +1.10% |
| 0.77 V (tt_0p77) | setup D rise | 8.16 | left out | left out | left out | left out | left out | left out |
| 0.77 V (tt_0p77) | setup D fall | -1.31 | left out | left out | left out | left out | left out | left out |
| 0.77 V (tt_0p77) | hold D rise | -3.37 | left out | left out | left out | left out | left out | left out |
| 0.77 V (tt_0p77) | hold D fall | 14.56 | left out | left out | left out | left out | left out | left out |

The reference paper, Comparative Analysis of RD and Atomistic Trap-Based BTI models on SRAM Sense Amplifier, finds that the sensing delay of its sense amplifier degrades most under the worst workload and least under the best with both models (Section IV.B), and that the higher supply gives the smaller delay while the relative increase grows with the supply with the trap-based model and shrinks with reaction-diffusion, from 10% below the nominal supply to 10% above it (Section IV.C). Below, a case of the workload trend is one delay figure, model and supply, and a case of a supply trend is one delay figure, model and preset, worst or best, between neighbouring supplies.

At 1e8 s the CLK to QN rise and CLK to QN fall of DFFHQNx1_ASAP7_75t_R degrade most under the worst preset and least under the best in 6 of 12 cases, as in the paper, but not for CLK to QN fall with both models at every supply (Section IV.B), are shorter at the higher supply in every case, as in the paper, and increase relatively more at the higher supply with the trap-based model in 6 of 8 cases, as in the paper, but not for CLK to QN rise under the worst preset at every step of supply, and less with reaction-diffusion in only 1 of 8 cases, for CLK to QN fall under the best preset from 0.63 to 0.70 V, where the paper finds it throughout (Section IV.C).

## Not run

The samples and fits of the other supplies are measured by `make ageing`, and CI checks their committed models as above. The other cells' aged libraries, SDF and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
