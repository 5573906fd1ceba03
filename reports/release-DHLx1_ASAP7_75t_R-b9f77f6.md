# Release run release-DHLx1_ASAP7_75t_R-b9f77f6

Run release-DHLx1_ASAP7_75t_R-b9f77f6 characterised DHLx1_ASAP7_75t_R fresh at tt, ss, ff, tt_0p63, tt_0p77 with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DHLx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DHLx1_ASAP7_75t_R` on them. Every figure below comes from run release-DHLx1_ASAP7_75t_R-b9f77f6.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DHLx1_ASAP7_75t_R at tt | 31 ngspice jobs, 3.2 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DHLx1_ASAP7_75t_R at ss | 31 ngspice jobs, 3.2 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DHLx1_ASAP7_75t_R at ff | 31 ngspice jobs, 3.6 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DHLx1_ASAP7_75t_R at tt_0p63 | 31 ngspice jobs, 4.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DHLx1_ASAP7_75t_R at tt_0p77 | 31 ngspice jobs, 4.1 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 1 of 155 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DHLx1_ASAP7_75t_R | tt | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 0.8 | 83 | 1.62 |
| DHLx1_ASAP7_75t_R | tt | setup | 2 | 98 | 622 | 6.35 | 12 | 1.0 | 77 | 1.30 |
| DHLx1_ASAP7_75t_R | tt | hold | 2 | 98 | 618 | 6.31 | 12 | 1.3 | 108 | 1.21 |
| DHLx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 61 | 1.89 |
| DHLx1_ASAP7_75t_R | ss | delay and slew | 26 | 338 | 450 | 1.33 | 2 | 1.1 | 155 | 0.97 |
| DHLx1_ASAP7_75t_R | ss | setup | 2 | 98 | 626 | 6.39 | 12 | 0.9 | 106 | 0.78 |
| DHLx1_ASAP7_75t_R | ss | hold | 2 | 98 | 620 | 6.33 | 12 | 1.2 | 104 | 1.13 |
| DHLx1_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 78 | 2.04 |
| DHLx1_ASAP7_75t_R | ff | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 0.9 | 78 | 1.94 |
| DHLx1_ASAP7_75t_R | ff | setup | 2 | 98 | 618 | 6.31 | 12 | 1.2 | 108 | 1.04 |
| DHLx1_ASAP7_75t_R | ff | hold | 2 | 98 | 613 | 6.26 | 12 | 1.5 | 115 | 1.27 |
| DHLx1_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 64 | 2.59 |
| DHLx1_ASAP7_75t_R | tt_0p63 | delay and slew | 26 | 338 | 384 | 1.14 | 2 | 0.9 | 95 | 1.50 |
| DHLx1_ASAP7_75t_R | tt_0p63 | setup | 2 | 98 | 632 | 6.45 | 12 | 1.0 | 86 | 1.07 |
| DHLx1_ASAP7_75t_R | tt_0p63 | hold | 2 | 98 | 623 | 6.36 | 12 | 2.8 | 192 | 1.41 |
| DHLx1_ASAP7_75t_R | tt_0p63 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 46 | 3.69 |
| DHLx1_ASAP7_75t_R | tt_0p77 | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 1.0 | 300 | 0.58 |
| DHLx1_ASAP7_75t_R | tt_0p77 | setup | 2 | 98 | 618 | 6.31 | 12 | 1.5 | 334 | 0.44 |
| DHLx1_ASAP7_75t_R | tt_0p77 | hold | 2 | 98 | 614 | 6.27 | 12 | 1.5 | 310 | 0.47 |
| DHLx1_ASAP7_75t_R | tt_0p77 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 107 | 1.89 |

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
| tt | 3.53% | 10% |
| ss | 5.45% | 10% |
| ff | 2.22% | 10% |
| tt_0p63 | the kit has no tables at this corner | none |
| tt_0p77 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DHLx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 2 |
| 0 to 2 | 32 |
| 2 to 5 | 297 |
| 5 to 10 | 48 |
| 10 to 20 | 13 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DHLx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 6 |
| 2 to 5 | 159 |
| 5 to 10 | 217 |
| 10 to 20 | 10 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DHLx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 7 |
| 0 to 2 | 152 |
| 2 to 5 | 185 |
| 5 to 10 | 34 |
| 10 to 20 | 14 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall | pass | the table gives 114.3 ps at slew 5 ps (a straight ramp), load 23.04 fF; ngspice 114.4 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall | pass | the table gives 162.9 ps at slew 5 ps (a straight ramp), load 23.04 fF; ngspice 163.1 ps |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall/between | pass | the table gives 48.45 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 48.73 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall/between | pass | the table gives 21.75 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 21.79 ps |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise | pass | the table gives 65.86 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 65.84 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise | pass | the table gives 31.55 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 31.38 ps |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise/between | pass | the table gives 190.8 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 191.8 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise/between | pass | the table gives 310.7 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 312.9 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall | pass | the table gives 108.4 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 109.2 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/fall | pass | the table gives 162.9 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 163 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between | pass | the table gives 39.02 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 39.62 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/fall/between | pass | the table gives 14.97 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 15.02 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise | pass | the table gives 33.67 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 33.69 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/rise | pass | the table gives 19.2 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 19.07 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise/between | pass | the table gives 76.58 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 77.07 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/rise/between | pass | the table gives 82.14 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 82.18 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall | pass | the table gives 90.16 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 90.1 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall | pass | the table gives 41.47 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 41.41 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall/between | pass | the table gives 79.39 ps at slew 15 ps (a straight ramp), load 4.32 fF; ngspice 79.56 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall/between | pass | the table gives 55.71 ps at slew 15 ps (a straight ramp), load 4.32 fF; ngspice 55.72 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise | pass | the table gives 95.15 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 95.09 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise | pass | the table gives 50.99 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 51.01 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise/between | pass | the table gives 170.3 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 170.4 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise/between | pass | the table gives 258.7 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 259.8 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/fall | pass | the table gives 43.27 ps at slew 20 ps (a straight ramp), load 0.72 fF; ngspice 43.55 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/fall | pass | the table gives 19.18 ps at slew 20 ps (a straight ramp), load 0.72 fF; ngspice 19.19 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/fall/between | pass | the table gives 101.4 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 102.5 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/fall/between | pass | the table gives 59.71 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 59.66 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/rise | pass | the table gives 87.5 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 87.5 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/rise | pass | the table gives 92 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 92.31 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/rise/between | pass | the table gives 147.7 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 148.2 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/rise/between | pass | the table gives 258.7 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 259.2 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall | pass | the table gives 45.39 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 45.4 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall | pass | the table gives 19.05 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 19.04 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall/between | pass | the table gives 113.8 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 114 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall/between | pass | the table gives 174.1 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 174.3 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise | pass | the table gives 42.4 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 42.37 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise | pass | the table gives 13.07 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 13.09 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise/between | pass | the table gives 66.35 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 66.77 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise/between | pass | the table gives 55.24 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 55.16 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/fall | pass | the table gives 76.94 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 77.09 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/fall | pass | the table gives 117 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 117.2 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/fall/between | pass | the table gives 32.4 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 32.81 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/fall/between | pass | the table gives 16.19 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 16.22 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/rise | pass | the table gives 18.8 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 18.8 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/rise | pass | the table gives 13.12 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 13.13 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/rise/between | pass | the table gives 35.42 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 35.71 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/rise/between | pass | the table gives 30.31 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 30.26 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/fall | pass | the table gives 156.2 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 156.2 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/fall | pass | the table gives 185.1 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 185.4 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/fall/between | pass | the table gives 59.97 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 60.19 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/fall/between | pass | the table gives 41.39 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 41.26 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/rise | pass | the table gives 68.28 ps at slew 40 ps (a straight ramp), load 2.88 fF; ngspice 68.27 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/rise | pass | the table gives 36.96 ps at slew 40 ps (a straight ramp), load 2.88 fF; ngspice 36.61 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/CLK-Q/rise/between | pass | the table gives 115.9 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 116.6 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/CLK-Q/rise/between | pass | the table gives 95.37 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 95.67 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/fall | pass | the table gives 35.53 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 35.79 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/fall | pass | the table gives 19.72 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 19.7 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/fall/between | pass | the table gives 168.2 ps at slew 7.5 ps (a straight ramp), load 34.56 fF; ngspice 169.7 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/fall/between | pass | the table gives 275 ps at slew 7.5 ps (a straight ramp), load 34.56 fF; ngspice 275.6 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/rise | pass | the table gives 114.7 ps at slew 160 ps (a straight ramp), load 11.52 fF; ngspice 114.7 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/rise | pass | the table gives 125.2 ps at slew 160 ps (a straight ramp), load 11.52 fF; ngspice 125.7 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/delay/D-Q/rise/between | pass | the table gives 48.85 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 49.16 ps |
| DHLx1_ASAP7_75t_R/tt_0p63/slew/D-Q/rise/between | pass | the table gives 29.85 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 29.61 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/fall | pass | the table gives 182.8 ps at slew 40 ps (a straight ramp), load 46.08 fF; ngspice 183 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/fall | pass | the table gives 295.5 ps at slew 40 ps (a straight ramp), load 46.08 fF; ngspice 296.2 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/fall/between | pass | the table gives 56.16 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 56.71 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/fall/between | pass | the table gives 19.96 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 20 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/rise | pass | the table gives 41.43 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 41.44 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/rise | pass | the table gives 28.12 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 28.02 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/CLK-Q/rise/between | pass | the table gives 76.02 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 76.66 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/CLK-Q/rise/between | pass | the table gives 39.26 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 39.16 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/fall | pass | the table gives 28.71 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 28.89 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/fall | pass | the table gives 11.04 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 11.03 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/fall/between | pass | the table gives 36.28 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 36.58 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/fall/between | pass | the table gives 32.79 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 32.77 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/rise | pass | the table gives 103.4 ps at slew 10 ps (a straight ramp), load 23.04 fF; ngspice 103.4 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/rise | pass | the table gives 186.7 ps at slew 10 ps (a straight ramp), load 23.04 fF; ngspice 187.1 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/delay/D-Q/rise/between | pass | the table gives 40.64 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 41.08 ps |
| DHLx1_ASAP7_75t_R/tt_0p77/slew/D-Q/rise/between | pass | the table gives 24.14 ps at slew 120 ps (a straight ramp), load 2.16 fF; ngspice 24.04 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to Q | cell_rise | 37.0 | 269.4 |
| tt | CLK to Q | rise_transition | 12.6 | 413.0 |
| tt | CLK to Q | cell_fall | 34.5 | 242.3 |
| tt | CLK to Q | fall_transition | 11.9 | 321.4 |
| tt | D to Q | cell_rise | 22.4 | 248.5 |
| tt | D to Q | rise_transition | 12.7 | 413.3 |
| tt | D to Q | cell_fall | 25.7 | 229.2 |
| tt | D to Q | fall_transition | 11.9 | 321.9 |
| ss | CLK to Q | cell_rise | 55.8 | 424.9 |
| ss | CLK to Q | rise_transition | 20.3 | 678.8 |
| ss | CLK to Q | cell_fall | 52.6 | 361.8 |
| ss | CLK to Q | fall_transition | 19.1 | 489.5 |
| ss | D to Q | cell_rise | 33.3 | 392.6 |
| ss | D to Q | rise_transition | 20.2 | 679.2 |
| ss | D to Q | cell_fall | 39.9 | 332.0 |
| ss | D to Q | fall_transition | 19.1 | 490.1 |
| ff | CLK to Q | cell_rise | 26.3 | 178.8 |
| ff | CLK to Q | rise_transition | 8.7 | 278.4 |
| ff | CLK to Q | cell_fall | 24.4 | 168.4 |
| ff | CLK to Q | fall_transition | 8.5 | 231.2 |
| ff | D to Q | cell_rise | 16.2 | 165.0 |
| ff | D to Q | rise_transition | 8.9 | 278.8 |
| ff | D to Q | cell_fall | 18.1 | 165.5 |
| ff | D to Q | fall_transition | 8.5 | 231.7 |
| tt_0p63 | CLK to Q | cell_rise | 44.4 | 327.8 |
| tt_0p63 | CLK to Q | rise_transition | 14.7 | 482.9 |
| tt_0p63 | CLK to Q | cell_fall | 41.6 | 289.7 |
| tt_0p63 | CLK to Q | fall_transition | 13.9 | 365.0 |
| tt_0p63 | D to Q | cell_rise | 26.7 | 303.0 |
| tt_0p63 | D to Q | rise_transition | 14.7 | 483.2 |
| tt_0p63 | D to Q | cell_fall | 31.2 | 271.2 |
| tt_0p63 | D to Q | fall_transition | 13.8 | 365.6 |
| tt_0p77 | CLK to Q | cell_rise | 32.2 | 233.0 |
| tt_0p77 | CLK to Q | rise_transition | 11.3 | 370.0 |
| tt_0p77 | CLK to Q | cell_fall | 30.0 | 212.2 |
| tt_0p77 | CLK to Q | fall_transition | 10.8 | 295.6 |
| tt_0p77 | D to Q | cell_rise | 19.5 | 214.9 |
| tt_0p77 | D to Q | rise_transition | 11.3 | 370.4 |
| tt_0p77 | D to Q | cell_fall | 22.1 | 203.5 |
| tt_0p77 | D to Q | fall_transition | 10.7 | 296.1 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_falling | rise | -46.8 | 44.4 |
| tt | D | any | setup_falling | fall | 12.5 | 56.0 |
| tt | D | any | hold_falling | rise | -35.7 | 51.1 |
| tt | D | any | hold_falling | fall | -46.0 | 8.5 |
| ss | D | any | setup_falling | rise | -52.0 | 60.1 |
| ss | D | any | setup_falling | fall | 20.8 | 67.3 |
| ss | D | any | hold_falling | rise | -47.0 | 59.7 |
| ss | D | any | hold_falling | fall | -52.5 | 1.2 |
| ff | D | any | setup_falling | rise | -36.8 | 28.9 |
| ff | D | any | setup_falling | fall | 8.6 | 42.6 |
| ff | D | any | hold_falling | rise | -22.4 | 39.2 |
| ff | D | any | hold_falling | fall | -35.9 | 8.6 |
| tt_0p63 | D | any | setup_falling | rise | -58.6 | 61.5 |
| tt_0p63 | D | any | setup_falling | fall | 16.0 | 72.4 |
| tt_0p63 | D | any | hold_falling | rise | -51.0 | 65.3 |
| tt_0p63 | D | any | hold_falling | fall | -61.3 | 11.7 |
| tt_0p77 | D | any | setup_falling | rise | -38.7 | 32.8 |
| tt_0p77 | D | any | setup_falling | fall | 10.6 | 45.5 |
| tt_0p77 | D | any | hold_falling | rise | -25.2 | 42.0 |
| tt_0p77 | D | any | hold_falling | fall | -36.9 | 7.1 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

The cell's Verilog model, `build/verilog/CELL.v`, was written from its tt library, and `wearsheet check specify` held its specify values and the include of every library of the run to their libraries' entries at the stated point before signoff's `logic` and `liberty` checks read it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples, fits and ageing models are the work of `make ageing`, which writes a report of its own. SDF and the timed paths are not built yet, and each stands in `signoff/pending` with its reason.
