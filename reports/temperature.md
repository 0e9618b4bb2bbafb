# Temperature study

Written by robustmargin/studies/temperature.py, run as `robustmargin study temperature --cell inv_1 --cell nand2_1 --library scratch --hot-library scratch --jobs 3`. Each table of the hot corners is compared with the line through the project's own tables at ss_n40C_1v60 and ss_100C_1v60, extended to the hot corner's temperature. The tables compared come from runs 2026-12-21T04:31Z 6a5030c.

## 1 Timing tables

The colder tables are read at each grid point of the hot table by bilinear interpolation, as an STA tool reads them. 364 hot grid points lie beyond the index range of a colder table and are not compared. The error is the extrapolated value less the simulated one, in percent of the simulated value, and the worst point is the one furthest from the simulated value as a share of the tables' bound, 5 % or 2 ps. The table below gives it by corner and arc class.

| corner | class | points | median (%) | signed median (%) | below the simulated | worst (ps) | worst (%) | worst (share of bound) | worst at |
|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | combinational rise delay | 692 | 1.68 | -1.68 | 100 % | -88.83 | -16.97 | 3.39 | inv_1 A-Y at 5, 0.0005 |
| ss_125C_1v60 | combinational fall delay | 692 | 0.41 | -0.02 | 51 % | -72.53 | -207.27 | 36.26 | nand2_1 B-Y at 5, 0.0005 |
| ss_125C_1v60 | combinational rise transition | 692 | 2.35 | -2.04 | 56 % | +15.28 | +5.55 | 1.11 | nand2_1 B-Y at 2.58108, 0.00074189 |
| ss_125C_1v60 | combinational fall transition | 692 | 0.44 | +0.39 | 6 % | +15.56 | +4.00 | 0.80 | nand2_1 B-Y at 5, 0.00098378 |
| ss_150C_1v60 | combinational rise delay | 585 | 3.92 | -3.92 | 100 % | -189.95 | -43.53 | 8.71 | inv_1 A-Y at 5, 0.0005 |
| ss_150C_1v60 | combinational fall delay | 585 | 0.86 | +0.07 | 49 % | -147.44 | -381.60 | 73.72 | nand2_1 A-Y at 5, 0.0005 |
| ss_150C_1v60 | combinational rise transition | 585 | 5.31 | -5.02 | 61 % | +22.25 | +11.08 | 2.22 | nand2_1 B-Y at 1.77477, 0.0005 |
| ss_150C_1v60 | combinational fall transition | 585 | 0.73 | +0.73 | 6 % | +20.39 | +7.42 | 1.48 | nand2_1 B-Y at 3.38739, 0.0005 |

## 2 Noise immunity tables

The noise immunity tables were not compared in this run.
