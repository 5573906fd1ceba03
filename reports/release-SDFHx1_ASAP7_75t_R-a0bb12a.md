# Release run release-SDFHx1_ASAP7_75t_R-a0bb12a

Run release-SDFHx1_ASAP7_75t_R-a0bb12a characterised SDFHx1_ASAP7_75t_R fresh at tt, ss, ff, tt_0p63, tt_0p77 with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/SDFHx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=SDFHx1_ASAP7_75t_R` on them. Every figure below comes from run release-SDFHx1_ASAP7_75t_R-a0bb12a.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of SDFHx1_ASAP7_75t_R at tt | 38 ngspice jobs, 42.8 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of SDFHx1_ASAP7_75t_R at ss | 38 ngspice jobs, 36.0 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of SDFHx1_ASAP7_75t_R at ff | 38 ngspice jobs, 47.2 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of SDFHx1_ASAP7_75t_R at tt_0p63 | 38 ngspice jobs, 37.8 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of SDFHx1_ASAP7_75t_R at tt_0p77 | 38 ngspice jobs, 41.8 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 10 of 190 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| SDFHx1_ASAP7_75t_R | tt | delay and slew | 13 | 676 | 705 | 1.04 | 2 | 5.2 | 98 | 4.48 |
| SDFHx1_ASAP7_75t_R | tt | setup | 12 | 588 | 3199 | 5.44 | 12 | 19.0 | 151 | 2.36 |
| SDFHx1_ASAP7_75t_R | tt | hold | 12 | 588 | 3188 | 5.42 | 12 | 18.6 | 168 | 2.08 |
| SDFHx1_ASAP7_75t_R | tt | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.0 | 100 | 2.57 |
| SDFHx1_ASAP7_75t_R | ss | delay and slew | 13 | 676 | 989 | 1.46 | 2 | 6.9 | 94 | 4.42 |
| SDFHx1_ASAP7_75t_R | ss | setup | 12 | 588 | 3265 | 5.55 | 12 | 13.0 | 107 | 2.24 |
| SDFHx1_ASAP7_75t_R | ss | hold | 12 | 588 | 3224 | 5.48 | 12 | 16.2 | 107 | 2.82 |
| SDFHx1_ASAP7_75t_R | ss | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.0 | 92 | 2.53 |
| SDFHx1_ASAP7_75t_R | ff | delay and slew | 13 | 676 | 689 | 1.02 | 1 | 6.1 | 117 | 4.55 |
| SDFHx1_ASAP7_75t_R | ff | setup | 12 | 588 | 3175 | 5.40 | 12 | 18.5 | 143 | 2.44 |
| SDFHx1_ASAP7_75t_R | ff | hold | 12 | 588 | 3175 | 5.40 | 12 | 22.6 | 152 | 2.81 |
| SDFHx1_ASAP7_75t_R | ff | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.0 | 112 | 2.49 |
| SDFHx1_ASAP7_75t_R | tt_0p63 | delay and slew | 13 | 676 | 813 | 1.20 | 2 | 6.5 | 105 | 4.56 |
| SDFHx1_ASAP7_75t_R | tt_0p63 | setup | 12 | 588 | 3277 | 5.57 | 12 | 15.6 | 123 | 2.33 |
| SDFHx1_ASAP7_75t_R | tt_0p63 | hold | 12 | 588 | 3232 | 5.50 | 12 | 15.7 | 163 | 1.78 |
| SDFHx1_ASAP7_75t_R | tt_0p63 | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.0 | 150 | 1.70 |
| SDFHx1_ASAP7_75t_R | tt_0p77 | delay and slew | 13 | 676 | 689 | 1.02 | 1 | 5.6 | 109 | 4.47 |
| SDFHx1_ASAP7_75t_R | tt_0p77 | setup | 12 | 588 | 3185 | 5.42 | 12 | 16.4 | 127 | 2.43 |
| SDFHx1_ASAP7_75t_R | tt_0p77 | hold | 12 | 588 | 3181 | 5.41 | 12 | 19.7 | 137 | 2.72 |
| SDFHx1_ASAP7_75t_R | tt_0p77 | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.0 | 106 | 2.78 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 10 of 10 |
| liberty | pass | 36 of 36 |
| arcs | pass | 240 of 240 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.17% | 10% |
| ss | 6.61% | 10% |
| ff | 2.74% | 10% |
| tt_0p63 | the kit has no tables at this corner | none |
| tt_0p77 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/SDFHx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 1 |
| 2 to 5 | 135 |
| 5 to 10 | 56 |
| 10 to 20 | 4 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/SDFHx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 48 |
| 5 to 10 | 148 |
| 10 to 20 | 0 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/SDFHx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 31 |
| 2 to 5 | 135 |
| 5 to 10 | 25 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 65.91 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 65.84 to 65.87 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 26.55 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 26.44 to 26.49 ps |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 91.24 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 91.57 to 91.62 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 74.16 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 74.17 to 74.23 ps |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 51.99 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 52 to 52.02 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 18.81 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 18.83 ps |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 60.39 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 60.61 to 60.63 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 22.39 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 22.4 to 22.45 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/fall | pass | the table gives 338.2 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 338.2 to 338.3 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/fall | pass | the table gives 497.6 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 499 to 499.1 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/fall/between | pass | the table gives 194.1 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 194.2 to 194.3 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/fall/between | pass | the table gives 201.3 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 201.1 to 201.2 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/rise | pass | the table gives 389.8 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 390.6 to 391.1 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/rise | pass | the table gives 680.2 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 681.5 to 683.9 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/rise/between | pass | the table gives 83.03 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 83.22 to 83.25 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/rise/between | pass | the table gives 35.97 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 35.97 to 36.06 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/fall | pass | the table gives 53.32 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 53.28 to 53.29 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/fall | pass | the table gives 18.24 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 18.16 to 18.2 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/fall/between | pass | the table gives 60.74 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 61.28 to 61.29 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/fall/between | pass | the table gives 32.51 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 32.56 to 32.57 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/rise | pass | the table gives 105.4 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 105.4 to 105.5 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/rise | pass | the table gives 142.3 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 142.4 to 142.8 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/rise/between | pass | the table gives 48.78 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 49.13 to 49.16 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/rise/between | pass | the table gives 15.48 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 15.51 to 15.55 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/fall | pass | the table gives 116.9 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 116.9 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/fall | pass | the table gives 64.47 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 64.53 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/fall/between | pass | the table gives 145.2 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 145.4 to 145.5 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/fall/between | pass | the table gives 149.8 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 149.6 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/rise | pass | the table gives 116.4 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 116.3 to 116.4 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/rise | pass | the table gives 73.47 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 73.76 to 73.78 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/rise/between | pass | the table gives 203 ps at slew 240 ps (a straight ramp), load 17.28 fF; ngspice 203.9 to 204 ps |
| SDFHx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/rise/between | pass | the table gives 188.7 ps at slew 240 ps (a straight ramp), load 17.28 fF; ngspice 188.7 to 189.6 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/fall | pass | the table gives 211.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 211.3 to 211.6 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/fall | pass | the table gives 300.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 300.7 to 300.9 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/fall/between | pass | the table gives 97.78 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 98.53 to 98.54 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/fall/between | pass | the table gives 67.25 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 67.31 to 67.36 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/rise | pass | the table gives 230.1 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 230.8 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/rise | pass | the table gives 369.8 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 372 to 372.1 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/rise/between | pass | the table gives 193.2 ps at slew 120 ps (a straight ramp), load 34.56 fF; ngspice 193.8 to 194.1 ps |
| SDFHx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/rise/between | pass | the table gives 279.2 ps at slew 120 ps (a straight ramp), load 34.56 fF; ngspice 279.5 to 280.7 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to QN | cell_rise | 50.5 | 291.6 |
| tt | CLK to QN | rise_transition | 18.8 | 413.2 |
| tt | CLK to QN | cell_fall | 50.1 | 268.7 |
| tt | CLK to QN | fall_transition | 20.1 | 326.7 |
| ss | CLK to QN | cell_rise | 75.8 | 456.2 |
| ss | CLK to QN | rise_transition | 30.1 | 680.2 |
| ss | CLK to QN | cell_fall | 77.9 | 405.1 |
| ss | CLK to QN | fall_transition | 33.1 | 497.7 |
| ff | CLK to QN | cell_rise | 35.8 | 195.4 |
| ff | CLK to QN | rise_transition | 13.0 | 278.0 |
| ff | CLK to QN | cell_fall | 34.8 | 186.7 |
| ff | CLK to QN | fall_transition | 13.6 | 235.4 |
| tt_0p63 | CLK to QN | cell_rise | 61.3 | 354.2 |
| tt_0p63 | CLK to QN | rise_transition | 22.1 | 483.8 |
| tt_0p63 | CLK to QN | cell_fall | 61.5 | 322.8 |
| tt_0p63 | CLK to QN | fall_transition | 24.1 | 371.3 |
| tt_0p77 | CLK to QN | cell_rise | 43.7 | 252.2 |
| tt_0p77 | CLK to QN | rise_transition | 16.6 | 369.8 |
| tt_0p77 | CLK to QN | cell_fall | 42.9 | 234.2 |
| tt_0p77 | CLK to QN | fall_transition | 17.5 | 300.2 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | !SE & !SI | setup_rising | rise | -1.6 | 65.7 |
| tt | D | !SE & !SI | setup_rising | fall | -38.5 | 54.1 |
| tt | D | !SE & SI | setup_rising | rise | -1.6 | 66.2 |
| tt | D | !SE & SI | setup_rising | fall | -35.5 | 58.0 |
| tt | D | any | setup_rising | rise | -1.6 | 66.2 |
| tt | D | any | setup_rising | fall | -35.5 | 58.0 |
| tt | D | !SE & !SI | hold_rising | rise | -51.8 | 5.6 |
| tt | D | !SE & !SI | hold_rising | fall | -19.2 | 48.2 |
| tt | D | !SE & SI | hold_rising | rise | -51.4 | 5.6 |
| tt | D | !SE & SI | hold_rising | fall | -19.7 | 47.3 |
| tt | D | any | hold_rising | rise | -51.4 | 5.6 |
| tt | D | any | hold_rising | fall | -19.2 | 48.2 |
| tt | SI | SE & !D | setup_rising | rise | -6.9 | 55.6 |
| tt | SI | SE & !D | setup_rising | fall | -41.4 | 50.7 |
| tt | SI | SE & D | setup_rising | rise | -5.5 | 58.5 |
| tt | SI | SE & D | setup_rising | fall | -37.4 | 61.3 |
| tt | SI | any | setup_rising | rise | -5.5 | 58.5 |
| tt | SI | any | setup_rising | fall | -37.4 | 61.3 |
| tt | SI | SE & !D | hold_rising | rise | -41.7 | 10.9 |
| tt | SI | SE & !D | hold_rising | fall | -18.2 | 50.7 |
| tt | SI | SE & D | hold_rising | rise | -43.6 | 9.4 |
| tt | SI | SE & D | hold_rising | fall | -22.3 | 48.3 |
| tt | SI | any | hold_rising | rise | -41.7 | 10.9 |
| tt | SI | any | hold_rising | fall | -18.2 | 50.7 |
| tt | SE | D & !SI | setup_rising | rise | -23.2 | 80.6 |
| tt | SE | D & !SI | setup_rising | fall | 14.5 | 92.9 |
| tt | SE | !D & SI | setup_rising | rise | -5.5 | 48.9 |
| tt | SE | !D & SI | setup_rising | fall | -41.3 | 56.4 |
| tt | SE | any | setup_rising | rise | -5.5 | 80.6 |
| tt | SE | any | setup_rising | fall | 14.5 | 92.9 |
| tt | SE | D & !SI | hold_rising | rise | -59.3 | 36.5 |
| tt | SE | D & !SI | hold_rising | fall | -82.7 | -10.1 |
| tt | SE | !D & SI | hold_rising | rise | -35.5 | 9.4 |
| tt | SE | !D & SI | hold_rising | fall | -18.7 | 52.2 |
| tt | SE | any | hold_rising | rise | -35.5 | 36.5 |
| tt | SE | any | hold_rising | fall | -18.7 | 52.2 |
| ss | D | !SE & !SI | setup_rising | rise | -1.7 | 91.7 |
| ss | D | !SE & !SI | setup_rising | fall | -49.2 | 64.3 |
| ss | D | !SE & SI | setup_rising | rise | -1.2 | 92.3 |
| ss | D | !SE & SI | setup_rising | fall | -43.8 | 69.7 |
| ss | D | any | setup_rising | rise | -1.2 | 92.3 |
| ss | D | any | setup_rising | fall | -43.8 | 69.7 |
| ss | D | !SE & !SI | hold_rising | rise | -69.6 | 9.7 |
| ss | D | !SE & !SI | hold_rising | fall | -15.8 | 66.3 |
| ss | D | !SE & SI | hold_rising | rise | -69.1 | 9.7 |
| ss | D | !SE & SI | hold_rising | fall | -16.2 | 64.4 |
| ss | D | any | hold_rising | rise | -69.1 | 9.7 |
| ss | D | any | hold_rising | fall | -15.8 | 66.3 |
| ss | SI | SE & !D | setup_rising | rise | -9.0 | 79.7 |
| ss | SI | SE & !D | setup_rising | fall | -53.6 | 58.4 |
| ss | SI | SE & D | setup_rising | rise | -6.6 | 82.7 |
| ss | SI | SE & D | setup_rising | fall | -47.2 | 71.9 |
| ss | SI | any | setup_rising | rise | -6.6 | 82.7 |
| ss | SI | any | setup_rising | fall | -47.2 | 71.9 |
| ss | SI | SE & !D | hold_rising | rise | -57.5 | 16.9 |
| ss | SI | SE & !D | hold_rising | fall | -11.9 | 69.8 |
| ss | SI | SE & D | hold_rising | rise | -60.0 | 15.0 |
| ss | SI | SE & D | hold_rising | fall | -16.6 | 66.4 |
| ss | SI | any | hold_rising | rise | -57.5 | 16.9 |
| ss | SI | any | hold_rising | fall | -11.9 | 69.8 |
| ss | SE | D & !SI | setup_rising | rise | -26.6 | 112.0 |
| ss | SE | D & !SI | setup_rising | fall | 23.7 | 122.9 |
| ss | SE | !D & SI | setup_rising | rise | -6.6 | 72.2 |
| ss | SE | !D & SI | setup_rising | fall | -53.0 | 65.6 |
| ss | SE | any | setup_rising | rise | -6.6 | 112.0 |
| ss | SE | any | setup_rising | fall | 23.7 | 122.9 |
| ss | SE | D & !SI | hold_rising | rise | -79.9 | 48.8 |
| ss | SE | D & !SI | hold_rising | fall | -105.0 | -14.7 |
| ss | SE | !D & SI | hold_rising | rise | -50.9 | 15.0 |
| ss | SE | !D & SI | hold_rising | fall | -12.5 | 71.3 |
| ss | SE | any | hold_rising | rise | -50.9 | 48.8 |
| ss | SE | any | hold_rising | fall | -12.5 | 71.3 |
| ff | D | !SE & !SI | setup_rising | rise | 3.5 | 47.0 |
| ff | D | !SE & !SI | setup_rising | fall | -25.3 | 38.7 |
| ff | D | !SE & SI | setup_rising | rise | 3.5 | 47.0 |
| ff | D | !SE & SI | setup_rising | fall | -23.2 | 42.1 |
| ff | D | any | setup_rising | rise | 3.5 | 47.0 |
| ff | D | any | setup_rising | fall | -23.2 | 42.1 |
| ff | D | !SE & !SI | hold_rising | rise | -37.4 | -1.5 |
| ff | D | !SE & !SI | hold_rising | fall | -14.8 | 31.1 |
| ff | D | !SE & SI | hold_rising | rise | -36.9 | -1.0 |
| ff | D | !SE & SI | hold_rising | fall | -14.8 | 30.1 |
| ff | D | any | hold_rising | rise | -36.9 | -1.0 |
| ff | D | any | hold_rising | fall | -14.8 | 31.1 |
| ff | SI | SE & !D | setup_rising | rise | -1.4 | 38.3 |
| ff | SI | SE & !D | setup_rising | fall | -27.2 | 38.6 |
| ff | SI | SE & D | setup_rising | rise | 0.5 | 40.3 |
| ff | SI | SE & D | setup_rising | fall | -24.7 | 48.3 |
| ff | SI | any | setup_rising | rise | 0.5 | 40.3 |
| ff | SI | any | setup_rising | fall | -24.7 | 48.3 |
| ff | SI | SE & !D | hold_rising | rise | -27.8 | 3.3 |
| ff | SI | SE & !D | hold_rising | fall | -16.6 | 33.1 |
| ff | SI | SE & D | hold_rising | rise | -29.3 | 1.9 |
| ff | SI | SE & D | hold_rising | fall | -21.0 | 31.1 |
| ff | SI | any | hold_rising | rise | -27.8 | 3.3 |
| ff | SI | any | hold_rising | fall | -16.6 | 33.1 |
| ff | SE | D & !SI | setup_rising | rise | -14.4 | 55.3 |
| ff | SE | D & !SI | setup_rising | fall | 14.2 | 68.2 |
| ff | SE | !D & SI | setup_rising | rise | 0.0 | 30.3 |
| ff | SE | !D & SI | setup_rising | fall | -27.6 | 44.4 |
| ff | SE | any | setup_rising | rise | 0.0 | 55.3 |
| ff | SE | any | setup_rising | fall | 14.2 | 68.2 |
| ff | SE | D & !SI | hold_rising | rise | -40.2 | 22.8 |
| ff | SE | D & !SI | hold_rising | fall | -62.1 | -11.7 |
| ff | SE | !D & SI | hold_rising | rise | -21.0 | 2.4 |
| ff | SE | !D & SI | hold_rising | fall | -17.7 | 34.0 |
| ff | SE | any | hold_rising | rise | -21.0 | 22.8 |
| ff | SE | any | hold_rising | fall | -17.7 | 34.0 |
| tt_0p63 | D | !SE & !SI | setup_rising | rise | -8.1 | 84.4 |
| tt_0p63 | D | !SE & !SI | setup_rising | fall | -51.7 | 73.3 |
| tt_0p63 | D | !SE & SI | setup_rising | rise | -7.6 | 85.5 |
| tt_0p63 | D | !SE & SI | setup_rising | fall | -48.2 | 78.1 |
| tt_0p63 | D | any | setup_rising | rise | -7.6 | 85.5 |
| tt_0p63 | D | any | setup_rising | fall | -48.2 | 78.1 |
| tt_0p63 | D | !SE & !SI | hold_rising | rise | -67.1 | 13.1 |
| tt_0p63 | D | !SE & !SI | hold_rising | fall | -30.2 | 65.9 |
| tt_0p63 | D | !SE & SI | hold_rising | rise | -67.2 | 13.6 |
| tt_0p63 | D | !SE & SI | hold_rising | fall | -30.6 | 64.9 |
| tt_0p63 | D | any | hold_rising | rise | -67.1 | 13.6 |
| tt_0p63 | D | any | hold_rising | fall | -30.2 | 65.9 |
| tt_0p63 | SI | SE & !D | setup_rising | rise | -13.9 | 73.3 |
| tt_0p63 | SI | SE & !D | setup_rising | fall | -55.6 | 67.4 |
| tt_0p63 | SI | SE & D | setup_rising | rise | -12.0 | 77.2 |
| tt_0p63 | SI | SE & D | setup_rising | fall | -50.6 | 79.0 |
| tt_0p63 | SI | any | setup_rising | rise | -12.0 | 77.2 |
| tt_0p63 | SI | any | setup_rising | fall | -50.6 | 79.0 |
| tt_0p63 | SI | SE & !D | hold_rising | rise | -55.6 | 19.4 |
| tt_0p63 | SI | SE & !D | hold_rising | fall | -26.5 | 68.8 |
| tt_0p63 | SI | SE & D | hold_rising | rise | -58.5 | 18.4 |
| tt_0p63 | SI | SE & D | hold_rising | fall | -30.0 | 66.4 |
| tt_0p63 | SI | any | hold_rising | rise | -55.6 | 19.4 |
| tt_0p63 | SI | any | hold_rising | fall | -26.5 | 68.8 |
| tt_0p63 | SE | D & !SI | setup_rising | rise | -34.0 | 103.2 |
| tt_0p63 | SE | D & !SI | setup_rising | fall | 11.9 | 117.3 |
| tt_0p63 | SE | !D & SI | setup_rising | rise | -12.0 | 67.6 |
| tt_0p63 | SE | !D & SI | setup_rising | fall | -55.5 | 74.2 |
| tt_0p63 | SE | any | setup_rising | rise | -12.0 | 103.2 |
| tt_0p63 | SE | any | setup_rising | fall | 11.9 | 117.3 |
| tt_0p63 | SE | D & !SI | hold_rising | rise | -77.0 | 52.2 |
| tt_0p63 | SE | D & !SI | hold_rising | fall | -104.3 | -5.5 |
| tt_0p63 | SE | !D & SI | hold_rising | rise | -50.8 | 17.9 |
| tt_0p63 | SE | !D & SI | hold_rising | fall | -26.9 | 70.3 |
| tt_0p63 | SE | any | hold_rising | rise | -50.8 | 52.2 |
| tt_0p63 | SE | any | hold_rising | fall | -26.9 | 70.3 |
| tt_0p77 | D | !SE & !SI | setup_rising | rise | 2.6 | 53.7 |
| tt_0p77 | D | !SE & !SI | setup_rising | fall | -29.0 | 41.3 |
| tt_0p77 | D | !SE & SI | setup_rising | rise | 3.1 | 54.2 |
| tt_0p77 | D | !SE & SI | setup_rising | fall | -26.0 | 44.6 |
| tt_0p77 | D | any | setup_rising | rise | 3.1 | 54.2 |
| tt_0p77 | D | any | setup_rising | fall | -26.0 | 44.6 |
| tt_0p77 | D | !SE & !SI | hold_rising | rise | -41.7 | 0.4 |
| tt_0p77 | D | !SE & !SI | hold_rising | fall | -12.5 | 36.4 |
| tt_0p77 | D | !SE & SI | hold_rising | rise | -41.2 | 0.4 |
| tt_0p77 | D | !SE & SI | hold_rising | fall | -12.9 | 35.4 |
| tt_0p77 | D | any | hold_rising | rise | -41.2 | 0.4 |
| tt_0p77 | D | any | hold_rising | fall | -12.5 | 36.4 |
| tt_0p77 | SI | SE & !D | setup_rising | rise | -2.3 | 44.6 |
| tt_0p77 | SI | SE & !D | setup_rising | fall | -31.5 | 40.6 |
| tt_0p77 | SI | SE & D | setup_rising | rise | -0.3 | 46.5 |
| tt_0p77 | SI | SE & D | setup_rising | fall | -28.0 | 50.7 |
| tt_0p77 | SI | any | setup_rising | rise | -0.3 | 46.5 |
| tt_0p77 | SI | any | setup_rising | fall | -28.0 | 50.7 |
| tt_0p77 | SI | SE & !D | hold_rising | rise | -32.5 | 5.2 |
| tt_0p77 | SI | SE & !D | hold_rising | fall | -13.8 | 38.8 |
| tt_0p77 | SI | SE & D | hold_rising | rise | -34.1 | 3.8 |
| tt_0p77 | SI | SE & D | hold_rising | fall | -18.6 | 36.4 |
| tt_0p77 | SI | any | hold_rising | rise | -32.5 | 5.2 |
| tt_0p77 | SI | any | hold_rising | fall | -13.8 | 38.8 |
| tt_0p77 | SE | D & !SI | setup_rising | rise | -15.8 | 64.4 |
| tt_0p77 | SE | D & !SI | setup_rising | fall | 16.3 | 76.6 |
| tt_0p77 | SE | !D & SI | setup_rising | rise | -0.8 | 36.4 |
| tt_0p77 | SE | !D & SI | setup_rising | fall | -31.4 | 46.3 |
| tt_0p77 | SE | any | setup_rising | rise | -0.8 | 64.4 |
| tt_0p77 | SE | any | setup_rising | fall | 16.3 | 76.6 |
| tt_0p77 | SE | D & !SI | hold_rising | rise | -46.4 | 25.6 |
| tt_0p77 | SE | D & !SI | hold_rising | fall | -68.3 | -12.8 |
| tt_0p77 | SE | !D & SI | hold_rising | rise | -24.9 | 4.2 |
| tt_0p77 | SE | !D & SI | hold_rising | fall | -14.8 | 39.8 |
| tt_0p77 | SE | any | hold_rising | rise | -24.9 | 25.6 |
| tt_0p77 | SE | any | hold_rising | fall | -14.8 | 39.8 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

The cell's Verilog model, `build/verilog/CELL.v`, was written from its tt library, and `wearsheet check specify` held its specify values and the include of every library of the run to their libraries' entries at the stated point before signoff's `logic` and `liberty` checks read it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples, fits and ageing models are the work of `make ageing`, which writes a report of its own. SDF and the timed paths are not built yet, and each stands in `signoff/pending` with its reason.
