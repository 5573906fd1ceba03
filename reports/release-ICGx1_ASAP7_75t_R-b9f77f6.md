# Release run release-ICGx1_ASAP7_75t_R-b9f77f6

Run release-ICGx1_ASAP7_75t_R-b9f77f6 characterised ICGx1_ASAP7_75t_R fresh at tt, ss, ff, tt_0p63, tt_0p77 with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/ICGx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=ICGx1_ASAP7_75t_R` on them. Every figure below comes from run release-ICGx1_ASAP7_75t_R-b9f77f6.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of ICGx1_ASAP7_75t_R at tt | 22 ngspice jobs, 5.5 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of ICGx1_ASAP7_75t_R at ss | 22 ngspice jobs, 5.8 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of ICGx1_ASAP7_75t_R at ff | 22 ngspice jobs, 7.4 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of ICGx1_ASAP7_75t_R at tt_0p63 | 22 ngspice jobs, 6.3 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of ICGx1_ASAP7_75t_R at tt_0p77 | 22 ngspice jobs, 6.0 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 110 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ICGx1_ASAP7_75t_R | tt | delay and slew | 13 | 507 | 520 | 1.03 | 1 | 1.1 | 89 | 1.44 |
| ICGx1_ASAP7_75t_R | tt | setup | 4 | 196 | 1058 | 5.40 | 12 | 1.7 | 79 | 1.25 |
| ICGx1_ASAP7_75t_R | tt | hold | 4 | 196 | 1080 | 5.51 | 12 | 2.6 | 82 | 1.77 |
| ICGx1_ASAP7_75t_R | tt | pin capacitance | 1 | 6 | 7 | 1.17 | 1 | 0.0 | 77 | 2.39 |
| ICGx1_ASAP7_75t_R | ss | delay and slew | 13 | 507 | 664 | 1.31 | 2 | 1.5 | 78 | 1.76 |
| ICGx1_ASAP7_75t_R | ss | setup | 4 | 196 | 1062 | 5.42 | 12 | 1.7 | 67 | 1.45 |
| ICGx1_ASAP7_75t_R | ss | hold | 4 | 196 | 1090 | 5.56 | 12 | 2.5 | 112 | 1.25 |
| ICGx1_ASAP7_75t_R | ss | pin capacitance | 1 | 6 | 7 | 1.17 | 1 | 0.0 | 61 | 2.56 |
| ICGx1_ASAP7_75t_R | ff | delay and slew | 13 | 507 | 520 | 1.03 | 1 | 1.3 | 122 | 1.24 |
| ICGx1_ASAP7_75t_R | ff | setup | 4 | 196 | 1056 | 5.39 | 12 | 2.4 | 95 | 1.44 |
| ICGx1_ASAP7_75t_R | ff | hold | 4 | 196 | 1072 | 5.47 | 12 | 3.6 | 133 | 1.54 |
| ICGx1_ASAP7_75t_R | ff | pin capacitance | 1 | 6 | 7 | 1.17 | 1 | 0.0 | 92 | 2.60 |
| ICGx1_ASAP7_75t_R | tt_0p63 | delay and slew | 13 | 507 | 571 | 1.13 | 2 | 1.3 | 87 | 1.58 |
| ICGx1_ASAP7_75t_R | tt_0p63 | setup | 4 | 196 | 1072 | 5.47 | 12 | 2.0 | 83 | 1.33 |
| ICGx1_ASAP7_75t_R | tt_0p63 | hold | 4 | 196 | 1100 | 5.61 | 12 | 3.0 | 107 | 1.54 |
| ICGx1_ASAP7_75t_R | tt_0p63 | pin capacitance | 1 | 6 | 7 | 1.17 | 1 | 0.0 | 95 | 3.61 |
| ICGx1_ASAP7_75t_R | tt_0p77 | delay and slew | 13 | 507 | 520 | 1.03 | 1 | 1.3 | 111 | 1.39 |
| ICGx1_ASAP7_75t_R | tt_0p77 | setup | 4 | 196 | 1052 | 5.37 | 12 | 1.8 | 84 | 1.22 |
| ICGx1_ASAP7_75t_R | tt_0p77 | hold | 4 | 196 | 1073 | 5.47 | 12 | 2.8 | 85 | 1.85 |
| ICGx1_ASAP7_75t_R | tt_0p77 | pin capacitance | 1 | 6 | 7 | 1.17 | 1 | 0.0 | 123 | 2.72 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 10 of 10 |
| liberty | pass | 36 of 36 |
| arcs | pass | 135 of 135 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 2.71% | 10% |
| ss | 4.32% | 10% |
| ff | 1.76% | 10% |
| tt_0p63 | the kit has no tables at this corner | none |
| tt_0p77 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/ICGx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 1 |
| -5 to -2 | 2 |
| -2 to 0 | 10 |
| 0 to 2 | 33 |
| 2 to 5 | 130 |
| 5 to 10 | 13 |
| 10 to 20 | 7 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/ICGx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 2 |
| -2 to 0 | 3 |
| 0 to 2 | 12 |
| 2 to 5 | 102 |
| 5 to 10 | 70 |
| 10 to 20 | 7 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/ICGx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 2 |
| -5 to -2 | 5 |
| -2 to 0 | 12 |
| 0 to 2 | 102 |
| 2 to 5 | 56 |
| 5 to 10 | 12 |
| 10 to 20 | 6 |
| 20 and above | 1 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/rise | pass | the table gives 216.8 ps at slew 160 ps (a straight ramp), load 46.08 fF; ngspice 217.1 ps |
| ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise | pass | the table gives 411.6 ps at slew 160 ps (a straight ramp), load 46.08 fF; ngspice 413.3 to 413.4 ps |
| ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/rise/between | pass | the table gives 104 ps at slew 240 ps (a straight ramp), load 17.28 fF; ngspice 104.5 ps |
| ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/between | pass | the table gives 157.2 ps at slew 240 ps (a straight ramp), load 17.28 fF; ngspice 157.9 ps |
| ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall | pass | the table gives 24.32 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 24.32 to 24.56 ps |
| ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/fall | pass | the table gives 13.5 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 13.52 to 13.78 ps |
| ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall/between | pass | the table gives 139.7 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 141.6 to 141.9 ps |
| ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/fall/between | pass | the table gives 241.8 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 242.1 to 242.3 ps |
| ICGx1_ASAP7_75t_R/ss/delay/CLK-GCLK/rise | pass | the table gives 60.26 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 60.27 ps |
| ICGx1_ASAP7_75t_R/ss/slew/CLK-GCLK/rise | pass | the table gives 49.71 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 49.49 ps |
| ICGx1_ASAP7_75t_R/ss/delay/CLK-GCLK/rise/between | pass | the table gives 106.1 ps at slew 240 ps (a straight ramp), load 8.64 fF; ngspice 106.7 ps |
| ICGx1_ASAP7_75t_R/ss/slew/CLK-GCLK/rise/between | pass | the table gives 132.8 ps at slew 240 ps (a straight ramp), load 8.64 fF; ngspice 133.4 ps |
| ICGx1_ASAP7_75t_R/ss/delay/CLK-GCLK/fall | pass | the table gives 32.9 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 32.88 to 33.25 ps |
| ICGx1_ASAP7_75t_R/ss/slew/CLK-GCLK/fall | pass | the table gives 20 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 20.07 to 20.46 ps |
| ICGx1_ASAP7_75t_R/ss/delay/CLK-GCLK/fall/between | pass | the table gives 39.11 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 39.11 to 39.75 ps |
| ICGx1_ASAP7_75t_R/ss/slew/CLK-GCLK/fall/between | pass | the table gives 49.66 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 49.61 to 49.91 ps |
| ICGx1_ASAP7_75t_R/ff/delay/CLK-GCLK/rise | pass | the table gives 11.8 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 11.8 ps |
| ICGx1_ASAP7_75t_R/ff/slew/CLK-GCLK/rise | pass | the table gives 11.18 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 11.13 ps |
| ICGx1_ASAP7_75t_R/ff/delay/CLK-GCLK/rise/between | pass | the table gives 29.72 ps at slew 120 ps (a straight ramp), load 4.32 fF; ngspice 29.93 ps |
| ICGx1_ASAP7_75t_R/ff/slew/CLK-GCLK/rise/between | pass | the table gives 29.02 ps at slew 120 ps (a straight ramp), load 4.32 fF; ngspice 28.91 ps |
| ICGx1_ASAP7_75t_R/ff/delay/CLK-GCLK/fall | pass | the table gives 11.15 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 11.16 to 11.27 ps |
| ICGx1_ASAP7_75t_R/ff/slew/CLK-GCLK/fall | pass | the table gives 9.216 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 9.229 to 9.347 ps |
| ICGx1_ASAP7_75t_R/ff/delay/CLK-GCLK/fall/between | pass | the table gives 12.72 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 12.83 to 12.93 ps |
| ICGx1_ASAP7_75t_R/ff/slew/CLK-GCLK/fall/between | pass | the table gives 7.66 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 7.617 to 7.715 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/delay/CLK-GCLK/rise | pass | the table gives 243.8 ps at slew 40 ps (a straight ramp), load 46.08 fF; ngspice 244.7 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/slew/CLK-GCLK/rise | pass | the table gives 481 ps at slew 40 ps (a straight ramp), load 46.08 fF; ngspice 484.8 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/delay/CLK-GCLK/rise/between | pass | the table gives 103 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 103.5 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/slew/CLK-GCLK/rise/between | pass | the table gives 182.8 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 184.3 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/delay/CLK-GCLK/fall | pass | the table gives 66.86 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 66.87 to 67.68 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/slew/CLK-GCLK/fall | pass | the table gives 49.9 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 49.94 to 49.98 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/delay/CLK-GCLK/fall/between | pass | the table gives 86.71 ps at slew 240 ps (a straight ramp), load 8.64 fF; ngspice 87.47 to 88.4 ps |
| ICGx1_ASAP7_75t_R/tt_0p63/slew/CLK-GCLK/fall/between | pass | the table gives 72.84 ps at slew 240 ps (a straight ramp), load 8.64 fF; ngspice 72.44 to 72.73 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/delay/CLK-GCLK/rise | pass | the table gives 185.9 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 186.3 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/slew/CLK-GCLK/rise | pass | the table gives 368.4 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 370.5 to 370.6 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/delay/CLK-GCLK/rise/between | pass | the table gives 72.68 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 72.79 to 72.82 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/slew/CLK-GCLK/rise/between | pass | the table gives 139.9 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 140.3 to 140.4 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/delay/CLK-GCLK/fall | pass | the table gives 33.47 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 33.45 to 34.01 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/slew/CLK-GCLK/fall | pass | the table gives 14.5 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 14.53 to 15 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/delay/CLK-GCLK/fall/between | pass | the table gives 23.53 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 23.5 to 23.76 ps |
| ICGx1_ASAP7_75t_R/tt_0p77/slew/CLK-GCLK/fall/between | pass | the table gives 29.87 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 29.88 to 29.99 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to GCLK | cell_rise | 13.2 | 225.1 |
| tt | CLK to GCLK | rise_transition | 10.0 | 412.0 |
| tt | CLK to GCLK | cell_fall | 12.7 | 205.8 |
| tt | CLK to GCLK | fall_transition | 7.9 | 322.1 |
| tt | CLK to GCLK | cell_rise | 13.2 | 225.1 |
| tt | CLK to GCLK | rise_transition | 10.0 | 412.0 |
| tt | CLK to GCLK | cell_fall | 12.7 | 205.8 |
| tt | CLK to GCLK | fall_transition | 7.9 | 322.1 |
| ss | CLK to GCLK | cell_rise | 19.6 | 362.8 |
| ss | CLK to GCLK | rise_transition | 16.4 | 677.5 |
| ss | CLK to GCLK | cell_fall | 19.0 | 300.0 |
| ss | CLK to GCLK | fall_transition | 12.3 | 489.4 |
| ss | CLK to GCLK | cell_rise | 19.6 | 362.8 |
| ss | CLK to GCLK | rise_transition | 16.4 | 677.5 |
| ss | CLK to GCLK | cell_fall | 19.0 | 300.0 |
| ss | CLK to GCLK | fall_transition | 12.3 | 489.4 |
| ff | CLK to GCLK | cell_rise | 9.7 | 147.6 |
| ff | CLK to GCLK | rise_transition | 6.9 | 277.6 |
| ff | CLK to GCLK | cell_fall | 9.3 | 148.6 |
| ff | CLK to GCLK | fall_transition | 5.7 | 232.3 |
| ff | CLK to GCLK | cell_rise | 9.7 | 147.6 |
| ff | CLK to GCLK | rise_transition | 6.9 | 277.6 |
| ff | CLK to GCLK | cell_fall | 9.3 | 148.6 |
| ff | CLK to GCLK | fall_transition | 5.7 | 232.3 |
| tt_0p63 | CLK to GCLK | cell_rise | 15.7 | 273.7 |
| tt_0p63 | CLK to GCLK | rise_transition | 11.8 | 481.8 |
| tt_0p63 | CLK to GCLK | cell_fall | 15.0 | 241.8 |
| tt_0p63 | CLK to GCLK | fall_transition | 9.1 | 365.4 |
| tt_0p63 | CLK to GCLK | cell_rise | 15.7 | 273.7 |
| tt_0p63 | CLK to GCLK | rise_transition | 11.8 | 481.8 |
| tt_0p63 | CLK to GCLK | cell_fall | 15.0 | 241.8 |
| tt_0p63 | CLK to GCLK | fall_transition | 9.1 | 365.4 |
| tt_0p77 | CLK to GCLK | cell_rise | 11.7 | 196.2 |
| tt_0p77 | CLK to GCLK | rise_transition | 9.0 | 369.1 |
| tt_0p77 | CLK to GCLK | cell_fall | 11.3 | 184.9 |
| tt_0p77 | CLK to GCLK | fall_transition | 7.3 | 296.5 |
| tt_0p77 | CLK to GCLK | cell_rise | 11.7 | 196.2 |
| tt_0p77 | CLK to GCLK | rise_transition | 9.0 | 369.1 |
| tt_0p77 | CLK to GCLK | cell_fall | 11.3 | 184.9 |
| tt_0p77 | CLK to GCLK | fall_transition | 7.3 | 296.5 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | ENA | !SE | setup_rising | rise | 35.8 | 131.3 |
| tt | ENA | !SE | setup_rising | fall | 28.6 | 81.7 |
| tt | ENA | any | setup_rising | rise | 35.8 | 131.3 |
| tt | ENA | any | setup_rising | fall | 28.6 | 81.7 |
| tt | ENA | !SE | hold_rising | rise | -117.0 | -29.1 |
| tt | ENA | !SE | hold_rising | fall | -69.2 | -18.0 |
| tt | ENA | any | hold_rising | rise | -117.0 | -29.1 |
| tt | ENA | any | hold_rising | fall | -69.2 | -18.0 |
| tt | SE | !ENA | setup_rising | rise | 36.3 | 135.6 |
| tt | SE | !ENA | setup_rising | fall | 29.1 | 75.0 |
| tt | SE | any | setup_rising | rise | 36.3 | 135.6 |
| tt | SE | any | setup_rising | fall | 29.1 | 75.0 |
| tt | SE | !ENA | hold_rising | rise | -120.8 | -29.6 |
| tt | SE | !ENA | hold_rising | fall | -62.6 | -18.5 |
| tt | SE | any | hold_rising | rise | -120.8 | -29.6 |
| tt | SE | any | hold_rising | fall | -62.6 | -18.5 |
| ss | ENA | !SE | setup_rising | rise | 54.9 | 167.9 |
| ss | ENA | !SE | setup_rising | fall | 39.6 | 104.0 |
| ss | ENA | any | setup_rising | rise | 54.9 | 167.9 |
| ss | ENA | any | setup_rising | fall | 39.6 | 104.0 |
| ss | ENA | !SE | hold_rising | rise | -150.2 | -43.8 |
| ss | ENA | !SE | hold_rising | fall | -85.1 | -22.6 |
| ss | ENA | any | hold_rising | rise | -150.2 | -43.8 |
| ss | ENA | any | hold_rising | fall | -85.1 | -22.6 |
| ss | SE | !ENA | setup_rising | rise | 55.4 | 172.2 |
| ss | SE | !ENA | setup_rising | fall | 40.1 | 95.6 |
| ss | SE | any | setup_rising | rise | 55.4 | 172.2 |
| ss | SE | any | setup_rising | fall | 40.1 | 95.6 |
| ss | SE | !ENA | hold_rising | rise | -154.4 | -44.7 |
| ss | SE | !ENA | hold_rising | fall | -77.1 | -23.1 |
| ss | SE | any | hold_rising | rise | -154.4 | -44.7 |
| ss | SE | any | hold_rising | fall | -77.1 | -23.1 |
| ff | ENA | !SE | setup_rising | rise | 25.6 | 97.1 |
| ff | ENA | !SE | setup_rising | fall | 21.3 | 64.3 |
| ff | ENA | any | setup_rising | rise | 25.6 | 97.1 |
| ff | ENA | any | setup_rising | fall | 21.3 | 64.3 |
| ff | ENA | !SE | hold_rising | rise | -83.6 | -20.8 |
| ff | ENA | !SE | hold_rising | fall | -55.7 | -15.9 |
| ff | ENA | any | hold_rising | rise | -83.6 | -20.8 |
| ff | ENA | any | hold_rising | fall | -55.7 | -15.9 |
| ff | SE | !ENA | setup_rising | rise | 25.6 | 101.1 |
| ff | SE | !ENA | setup_rising | fall | 21.7 | 57.1 |
| ff | SE | any | setup_rising | rise | 25.6 | 101.1 |
| ff | SE | any | setup_rising | fall | 21.7 | 57.1 |
| ff | SE | !ENA | hold_rising | rise | -87.8 | -21.3 |
| ff | SE | !ENA | hold_rising | fall | -49.1 | -15.9 |
| ff | SE | any | hold_rising | rise | -87.8 | -21.3 |
| ff | SE | any | hold_rising | fall | -49.1 | -15.9 |
| tt_0p63 | ENA | !SE | setup_rising | rise | 43.7 | 166.7 |
| tt_0p63 | ENA | !SE | setup_rising | fall | 32.6 | 100.9 |
| tt_0p63 | ENA | any | setup_rising | rise | 43.7 | 166.7 |
| tt_0p63 | ENA | any | setup_rising | fall | 32.6 | 100.9 |
| tt_0p63 | ENA | !SE | hold_rising | rise | -150.5 | -34.5 |
| tt_0p63 | ENA | !SE | hold_rising | fall | -85.0 | -16.2 |
| tt_0p63 | ENA | any | hold_rising | rise | -150.5 | -34.5 |
| tt_0p63 | ENA | any | hold_rising | fall | -85.0 | -16.2 |
| tt_0p63 | SE | !ENA | setup_rising | rise | 44.1 | 170.5 |
| tt_0p63 | SE | !ENA | setup_rising | fall | 33.1 | 95.3 |
| tt_0p63 | SE | any | setup_rising | rise | 44.1 | 170.5 |
| tt_0p63 | SE | any | setup_rising | fall | 33.1 | 95.3 |
| tt_0p63 | SE | !ENA | hold_rising | rise | -154.8 | -35.0 |
| tt_0p63 | SE | !ENA | hold_rising | fall | -79.0 | -16.7 |
| tt_0p63 | SE | any | hold_rising | rise | -154.8 | -35.0 |
| tt_0p63 | SE | any | hold_rising | fall | -79.0 | -16.7 |
| tt_0p77 | ENA | !SE | setup_rising | rise | 30.5 | 107.4 |
| tt_0p77 | ENA | !SE | setup_rising | fall | 25.2 | 70.6 |
| tt_0p77 | ENA | any | setup_rising | rise | 30.5 | 107.4 |
| tt_0p77 | ENA | any | setup_rising | fall | 25.2 | 70.6 |
| tt_0p77 | ENA | !SE | hold_rising | rise | -93.1 | -25.2 |
| tt_0p77 | ENA | !SE | hold_rising | fall | -60.6 | -18.4 |
| tt_0p77 | ENA | any | hold_rising | rise | -93.1 | -25.2 |
| tt_0p77 | ENA | any | hold_rising | fall | -60.6 | -18.4 |
| tt_0p77 | SE | !ENA | setup_rising | rise | 31.0 | 111.7 |
| tt_0p77 | SE | !ENA | setup_rising | fall | 25.7 | 63.0 |
| tt_0p77 | SE | any | setup_rising | rise | 31.0 | 111.7 |
| tt_0p77 | SE | any | setup_rising | fall | 25.7 | 63.0 |
| tt_0p77 | SE | !ENA | hold_rising | rise | -96.9 | -25.7 |
| tt_0p77 | SE | !ENA | hold_rising | fall | -52.9 | -18.9 |
| tt_0p77 | SE | any | hold_rising | rise | -96.9 | -25.7 |
| tt_0p77 | SE | any | hold_rising | fall | -52.9 | -18.9 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

The cell's Verilog model, `build/verilog/CELL.v`, was written from its tt library, and `wearsheet check specify` held its specify values and the include of every library of the run to their libraries' entries at the stated point before signoff's `logic` and `liberty` checks read it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples, fits and ageing models are the work of `make ageing`, which writes a report of its own. SDF and the timed paths are not built yet, and each stands in `signoff/pending` with its reason.
