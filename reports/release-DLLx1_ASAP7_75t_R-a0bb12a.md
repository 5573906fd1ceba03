# Release run release-DLLx1_ASAP7_75t_R-a0bb12a

Run release-DLLx1_ASAP7_75t_R-a0bb12a characterised DLLx1_ASAP7_75t_R fresh at tt, ss, ff, tt_0p63, tt_0p77 with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DLLx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DLLx1_ASAP7_75t_R` on them. Every figure below comes from run release-DLLx1_ASAP7_75t_R-a0bb12a.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DLLx1_ASAP7_75t_R at tt | 31 ngspice jobs, 3.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DLLx1_ASAP7_75t_R at ss | 31 ngspice jobs, 3.2 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DLLx1_ASAP7_75t_R at ff | 31 ngspice jobs, 3.6 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DLLx1_ASAP7_75t_R at tt_0p63 | 31 ngspice jobs, 3.3 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DLLx1_ASAP7_75t_R at tt_0p77 | 31 ngspice jobs, 3.7 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 155 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DLLx1_ASAP7_75t_R | tt | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 0.9 | 50 | 3.00 |
| DLLx1_ASAP7_75t_R | tt | setup | 2 | 98 | 621 | 6.34 | 12 | 1.3 | 93 | 1.37 |
| DLLx1_ASAP7_75t_R | tt | hold | 2 | 98 | 619 | 6.32 | 12 | 1.5 | 61 | 2.36 |
| DLLx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 48 | 3.06 |
| DLLx1_ASAP7_75t_R | ss | delay and slew | 26 | 338 | 452 | 1.34 | 2 | 1.0 | 44 | 2.98 |
| DLLx1_ASAP7_75t_R | ss | setup | 2 | 98 | 630 | 6.43 | 12 | 0.9 | 45 | 1.99 |
| DLLx1_ASAP7_75t_R | ss | hold | 2 | 98 | 619 | 6.32 | 12 | 1.3 | 58 | 2.19 |
| DLLx1_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 45 | 2.77 |
| DLLx1_ASAP7_75t_R | ff | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 1.0 | 55 | 2.93 |
| DLLx1_ASAP7_75t_R | ff | setup | 2 | 98 | 614 | 6.27 | 12 | 1.1 | 54 | 1.97 |
| DLLx1_ASAP7_75t_R | ff | hold | 2 | 98 | 614 | 6.27 | 12 | 1.5 | 72 | 2.08 |
| DLLx1_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 55 | 2.27 |
| DLLx1_ASAP7_75t_R | tt_0p63 | delay and slew | 26 | 338 | 384 | 1.14 | 2 | 0.9 | 46 | 3.00 |
| DLLx1_ASAP7_75t_R | tt_0p63 | setup | 2 | 98 | 632 | 6.45 | 12 | 1.0 | 43 | 2.24 |
| DLLx1_ASAP7_75t_R | tt_0p63 | hold | 2 | 98 | 623 | 6.36 | 12 | 1.3 | 45 | 2.88 |
| DLLx1_ASAP7_75t_R | tt_0p63 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 67 | 3.23 |
| DLLx1_ASAP7_75t_R | tt_0p77 | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 1.0 | 70 | 2.43 |
| DLLx1_ASAP7_75t_R | tt_0p77 | setup | 2 | 98 | 616 | 6.29 | 12 | 1.1 | 53 | 2.11 |
| DLLx1_ASAP7_75t_R | tt_0p77 | hold | 2 | 98 | 615 | 6.28 | 12 | 1.5 | 50 | 2.98 |
| DLLx1_ASAP7_75t_R | tt_0p77 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 50 | 2.28 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 10 of 10 |
| liberty | pass | 36 of 36 |
| arcs | pass | 110 of 110 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 3.43% | 10% |
| ss | 5.09% | 10% |
| ff | 2.17% | 10% |
| tt_0p63 | the kit has no tables at this corner | none |
| tt_0p77 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DLLx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 1 |
| 0 to 2 | 41 |
| 2 to 5 | 331 |
| 5 to 10 | 15 |
| 10 to 20 | 4 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DLLx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 5 |
| 2 to 5 | 179 |
| 5 to 10 | 205 |
| 10 to 20 | 3 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DLLx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 5 |
| 0 to 2 | 154 |
| 2 to 5 | 219 |
| 5 to 10 | 8 |
| 10 to 20 | 6 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall | pass | the table gives 72.7 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 72.72 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall | pass | the table gives 26.48 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 26.48 ps |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall/between | pass | the table gives 188 ps at slew 120 ps (a straight ramp), load 34.56 fF; ngspice 188.8 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall/between | pass | the table gives 242.1 ps at slew 120 ps (a straight ramp), load 34.56 fF; ngspice 242.5 ps |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise | pass | the table gives 52.14 ps at slew 5 ps (a straight ramp), load 5.76 fF; ngspice 52.11 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise | pass | the table gives 56.7 ps at slew 5 ps (a straight ramp), load 5.76 fF; ngspice 56.49 ps |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise/between | pass | the table gives 90.14 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 90.74 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise/between | pass | the table gives 81.81 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 81.79 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/fall | pass | the table gives 33.49 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 33.77 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/fall | pass | the table gives 12.04 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 12.01 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between | pass | the table gives 97.46 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 98.06 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/fall/between | pass | the table gives 123.7 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 123.5 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/rise | pass | the table gives 59.71 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 59.68 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/rise | pass | the table gives 57.08 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 56.55 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/rise/between | pass | the table gives 59.18 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 59.25 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/rise/between | pass | the table gives 81.64 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 81.42 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall | pass | the table gives 119.5 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 119.4 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall | pass | the table gives 41.25 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 41.31 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall/between | pass | the table gives 78.84 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 79.04 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall/between | pass | the table gives 22.94 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 23.06 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise | pass | the table gives 103.2 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 103.1 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise | pass | the table gives 92.13 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 92.59 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise/between | pass | the table gives 290 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 290.8 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise/between | pass | the table gives 510.7 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 514.7 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/fall | pass | the table gives 166.5 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 167 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/fall | pass | the table gives 248.1 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 248.8 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/fall/between | pass | the table gives 87.72 ps at slew 240 ps (a straight ramp), load 2.16 fF; ngspice 88.8 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/fall/between | pass | the table gives 39.03 ps at slew 240 ps (a straight ramp), load 2.16 fF; ngspice 39.15 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/rise | pass | the table gives 203.2 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 203.7 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/rise | pass | the table gives 342.5 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 345.2 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/rise/between | pass | the table gives 42.9 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 43.06 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/rise/between | pass | the table gives 25.58 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 25.71 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall | pass | the table gives 38.52 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 38.56 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall | pass | the table gives 18.9 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 18.93 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall/between | pass | the table gives 71.22 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 71.8 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall/between | pass | the table gives 25.74 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 25.74 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise | pass | the table gives 143.9 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 144.3 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise | pass | the table gives 278.4 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 279.5 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise/between | pass | the table gives 32.32 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 32.54 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise/between | pass | the table gives 17.31 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 17.35 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/fall | pass | the table gives 26.01 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 26.16 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/fall | pass | the table gives 18.94 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 18.96 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/fall/between | pass | the table gives 21.38 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 21.6 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/fall/between | pass | the table gives 10.29 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 10.31 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/rise | pass | the table gives 41.92 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 41.92 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/rise | pass | the table gives 38.99 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 38.72 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/rise/between | pass | the table gives 29.09 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 29.36 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/rise/between | pass | the table gives 17.87 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 17.93 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/fall | pass | the table gives 240.3 ps at slew 20 ps (a straight ramp), load 46.08 fF; ngspice 241.1 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/fall | pass | the table gives 364.9 ps at slew 20 ps (a straight ramp), load 46.08 fF; ngspice 365.9 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/fall/between | pass | the table gives 74.06 ps at slew 15 ps (a straight ramp), load 4.32 fF; ngspice 74.26 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/fall/between | pass | the table gives 41.25 ps at slew 15 ps (a straight ramp), load 4.32 fF; ngspice 41.26 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/rise | pass | the table gives 297.2 ps at slew 160 ps (a straight ramp), load 46.08 fF; ngspice 298.1 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/rise | pass | the table gives 482.9 ps at slew 160 ps (a straight ramp), load 46.08 fF; ngspice 485.2 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/rise/between | pass | the table gives 56.02 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 56.1 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/rise/between | pass | the table gives 51.69 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 51.52 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/fall | pass | the table gives 112.7 ps at slew 160 ps (a straight ramp), load 11.52 fF; ngspice 113 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/fall | pass | the table gives 96.88 ps at slew 160 ps (a straight ramp), load 11.52 fF; ngspice 96.83 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/fall/between | pass | the table gives 182.1 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 183.3 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/fall/between | pass | the table gives 275 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 275.7 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/rise | pass | the table gives 28.35 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 28.35 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/rise | pass | the table gives 14.74 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 14.81 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/rise/between | pass | the table gives 72.15 ps at slew 120 ps (a straight ramp), load 4.32 fF; ngspice 72.77 ps |
| DLLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/rise/between | pass | the table gives 52.24 ps at slew 120 ps (a straight ramp), load 4.32 fF; ngspice 52.18 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/fall | pass | the table gives 110.2 ps at slew 5 ps (a straight ramp), load 23.04 fF; ngspice 110.3 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/fall | pass | the table gives 149.6 ps at slew 5 ps (a straight ramp), load 23.04 fF; ngspice 149.9 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/fall/between | pass | the table gives 64.44 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 64.98 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/fall/between | pass | the table gives 19.65 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 19.69 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/rise | pass | the table gives 34.9 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 34.9 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/rise | pass | the table gives 28.16 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 27.95 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/rise/between | pass | the table gives 44.77 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 45.16 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/rise/between | pass | the table gives 22.69 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 22.62 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/fall | pass | the table gives 25.08 ps at slew 20 ps (a straight ramp), load 0.72 fF; ngspice 25.28 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/fall | pass | the table gives 10.82 ps at slew 20 ps (a straight ramp), load 0.72 fF; ngspice 10.78 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/fall/between | pass | the table gives 36.36 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 36.63 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/fall/between | pass | the table gives 32.81 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 32.79 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/rise | pass | the table gives 105.3 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 105.7 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/rise | pass | the table gives 186.8 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 187.9 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/rise/between | pass | the table gives 74.11 ps at slew 240 ps (a straight ramp), load 8.64 fF; ngspice 74.57 ps |
| DLLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/rise/between | pass | the table gives 74.73 ps at slew 240 ps (a straight ramp), load 8.64 fF; ngspice 74.51 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to Q | cell_rise | 29.4 | 266.5 |
| tt | CLK to Q | rise_transition | 12.7 | 413.0 |
| tt | CLK to Q | cell_fall | 43.8 | 249.7 |
| tt | CLK to Q | fall_transition | 11.8 | 321.4 |
| tt | D to Q | cell_rise | 22.4 | 248.6 |
| tt | D to Q | rise_transition | 12.7 | 413.4 |
| tt | D to Q | cell_fall | 25.8 | 229.3 |
| tt | D to Q | fall_transition | 11.9 | 321.9 |
| ss | CLK to Q | cell_rise | 45.0 | 407.8 |
| ss | CLK to Q | rise_transition | 20.4 | 678.9 |
| ss | CLK to Q | cell_fall | 68.5 | 366.1 |
| ss | CLK to Q | fall_transition | 19.1 | 489.5 |
| ss | D to Q | cell_rise | 33.4 | 392.7 |
| ss | D to Q | rise_transition | 20.4 | 679.2 |
| ss | D to Q | cell_fall | 40.0 | 332.2 |
| ss | D to Q | fall_transition | 19.1 | 490.2 |
| ff | CLK to Q | cell_rise | 20.9 | 183.1 |
| ff | CLK to Q | rise_transition | 8.8 | 278.5 |
| ff | CLK to Q | cell_fall | 30.3 | 177.7 |
| ff | CLK to Q | fall_transition | 8.4 | 231.1 |
| ff | D to Q | cell_rise | 16.3 | 165.1 |
| ff | D to Q | rise_transition | 8.9 | 278.9 |
| ff | D to Q | cell_fall | 18.1 | 165.6 |
| ff | D to Q | fall_transition | 8.5 | 231.7 |
| tt_0p63 | CLK to Q | cell_rise | 35.5 | 321.8 |
| tt_0p63 | CLK to Q | rise_transition | 14.8 | 483.0 |
| tt_0p63 | CLK to Q | cell_fall | 53.3 | 298.0 |
| tt_0p63 | CLK to Q | fall_transition | 13.8 | 365.0 |
| tt_0p63 | D to Q | cell_rise | 26.8 | 303.2 |
| tt_0p63 | D to Q | rise_transition | 14.7 | 483.3 |
| tt_0p63 | D to Q | cell_fall | 31.3 | 271.3 |
| tt_0p63 | D to Q | fall_transition | 13.8 | 365.6 |
| tt_0p77 | CLK to Q | cell_rise | 25.6 | 232.8 |
| tt_0p77 | CLK to Q | rise_transition | 11.2 | 370.0 |
| tt_0p77 | CLK to Q | cell_fall | 37.7 | 220.4 |
| tt_0p77 | CLK to Q | fall_transition | 10.7 | 295.5 |
| tt_0p77 | D to Q | cell_rise | 19.6 | 215.0 |
| tt_0p77 | D to Q | rise_transition | 11.4 | 370.4 |
| tt_0p77 | D to Q | cell_fall | 22.2 | 203.6 |
| tt_0p77 | D to Q | fall_transition | 10.8 | 296.1 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_rising | rise | 11.1 | 52.2 |
| tt | D | any | setup_rising | fall | -34.2 | 52.0 |
| tt | D | any | hold_rising | rise | -41.3 | 5.7 |
| tt | D | any | hold_rising | fall | -40.1 | 40.1 |
| ss | D | any | setup_rising | rise | 16.0 | 74.4 |
| ss | D | any | setup_rising | fall | -44.5 | 61.3 |
| ss | D | any | hold_rising | rise | -58.1 | 9.8 |
| ss | D | any | hold_rising | fall | -43.0 | 53.8 |
| ff | D | any | setup_rising | rise | 8.5 | 34.0 |
| ff | D | any | setup_rising | fall | -22.9 | 40.1 |
| ff | D | any | hold_rising | rise | -25.9 | -0.4 |
| ff | D | any | hold_rising | fall | -31.5 | 26.3 |
| tt_0p63 | D | any | setup_rising | rise | 12.6 | 70.9 |
| tt_0p63 | D | any | setup_rising | fall | -46.5 | 68.4 |
| tt_0p63 | D | any | hold_rising | rise | -58.0 | 12.7 |
| tt_0p63 | D | any | hold_rising | fall | -54.0 | 54.3 |
| tt_0p77 | D | any | setup_rising | rise | 10.0 | 39.8 |
| tt_0p77 | D | any | setup_rising | fall | -26.2 | 42.0 |
| tt_0p77 | D | any | hold_rising | rise | -30.2 | 0.9 |
| tt_0p77 | D | any | hold_rising | fall | -31.5 | 30.6 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

The cell's Verilog model, `build/verilog/CELL.v`, was written from its tt library, and `wearsheet check specify` held its specify values and the include of every library of the run to their libraries' entries at the stated point before signoff's `logic` and `liberty` checks read it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples, fits and ageing models are the work of `make ageing`, which writes a report of its own. SDF and the timed paths are not built yet, and each stands in `signoff/pending` with its reason.
