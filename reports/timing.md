# Timing report

This report is written by `robustmargin report` (robustmargin/report.py) from the tables of the run 2026-12-20T02:30Z ef7f2ef, made by `robustmargin characterise --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full`. The unseen-point check simulated every grid cell, each at its centre and at a third and two thirds of its diagonal.

## 1 Grids and unseen points

The table below gives, for each arc, the size of its index lists and the table of the arc that lies nearest its bound of 5 % or 2 ps at the unseen points, with the signed error of the table against the fresh run.

| corner | cell | arc | grid | worst table | error (ps) | error (%) | share of bound | kept |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A-Y | 13 x 15 | cell_fall | -3.55 | -2.32 | 0.46 | yes |
| tt_025C_1v80 | nand2_1 | A-Y | 12 x 14 | fall_transition | +19.82 | +2.47 | 0.49 | yes |
| tt_025C_1v80 | nand2_1 | B-Y | 12 x 14 | rise_transition | +23.20 | +2.18 | 0.44 | yes |
| tt_025C_1v80 | o21ai_2 | A1-Y | 13 x 12 | cell_fall | -2.08 | -1.51 | 0.30 | yes |
| tt_025C_1v80 | o21ai_2 | A2-Y | 13 x 12 | cell_fall | -0.94 | -1.97 | 0.39 | yes |
| tt_025C_1v80 | o21ai_2 | B1-Y | 13 x 12 | rise_transition | +0.78 | +2.47 | 0.39 | yes |
| tt_025C_1v80 | buf_8 | A-X | 13 x 14 | cell_rise | -3.61 | -2.42 | 0.48 | yes |
| ss_125C_1v60 | inv_1 | A-Y | 16 x 18 | cell_fall | -15.84 | -2.41 | 0.48 | yes |
| ss_125C_1v60 | nand2_1 | A-Y | 15 x 15 | cell_fall | -4.66 | -2.47 | 0.49 | yes |
| ss_125C_1v60 | nand2_1 | B-Y | 15 x 15 | rise_transition | +1.08 | +2.12 | 0.42 | yes |
| ss_125C_1v60 | o21ai_2 | A1-Y | 15 x 13 | cell_fall | -8.28 | -1.62 | 0.32 | yes |
| ss_125C_1v60 | o21ai_2 | A2-Y | 15 x 13 | cell_fall | -2.04 | -2.04 | 0.41 | yes |
| ss_125C_1v60 | o21ai_2 | B1-Y | 15 x 13 | rise_transition | +1.11 | +2.31 | 0.46 | yes |
| ss_125C_1v60 | buf_8 | A-X | 11 x 10 | cell_rise | -3.32 | -2.49 | 0.50 | yes |
| ss_150C_1v60 | inv_1 | A-Y | 15 x 16 | cell_fall | -15.29 | -2.45 | 0.49 | yes |
| ss_150C_1v60 | nand2_1 | A-Y | 15 x 13 | cell_fall | -4.66 | -2.45 | 0.49 | yes |
| ss_150C_1v60 | nand2_1 | B-Y | 15 x 13 | rise_transition | +1.20 | +2.17 | 0.43 | yes |
| ss_150C_1v60 | o21ai_2 | A1-Y | 16 x 13 | cell_fall | -12.95 | -1.58 | 0.32 | yes |
| ss_150C_1v60 | o21ai_2 | A2-Y | 16 x 13 | cell_fall | -9.10 | -2.00 | 0.40 | yes |
| ss_150C_1v60 | o21ai_2 | B1-Y | 16 x 13 | cell_rise | -3.58 | -2.10 | 0.42 | yes |
| ss_150C_1v60 | buf_8 | A-X | 12 x 10 | fall_transition | -1.10 | -2.44 | 0.49 | yes |

## 2 Pin capacitance

The table below gives the pin capacitances written, in fF, from the charge over swing at the lightest load and the grid slew nearest 50 ps.

| corner | cell | pin | rise (fF) | fall (fF) |
|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A | 2.0563 | 2.0557 |
| tt_025C_1v80 | nand2_1 | A | 2.0566 | 2.0561 |
| tt_025C_1v80 | nand2_1 | B | 2.0221 | 1.9859 |
| tt_025C_1v80 | o21ai_2 | A1 | 3.9582 | 3.9344 |
| tt_025C_1v80 | o21ai_2 | A2 | 4.0417 | 3.9722 |
| tt_025C_1v80 | o21ai_2 | B1 | 4.1133 | 4.1118 |
| tt_025C_1v80 | buf_8 | A | 6.1705 | 6.1637 |
| ss_125C_1v60 | inv_1 | A | 2.0284 | 2.0278 |
| ss_125C_1v60 | nand2_1 | A | 2.0287 | 2.0279 |
| ss_125C_1v60 | nand2_1 | B | 2.0003 | 1.9533 |
| ss_125C_1v60 | o21ai_2 | A1 | 3.9130 | 3.8818 |
| ss_125C_1v60 | o21ai_2 | A2 | 3.9967 | 3.9079 |
| ss_125C_1v60 | o21ai_2 | B1 | 4.0571 | 4.0567 |
| ss_125C_1v60 | buf_8 | A | 6.0870 | 6.0764 |
| ss_150C_1v60 | inv_1 | A | 2.0523 | 2.0511 |
| ss_150C_1v60 | nand2_1 | A | 2.0521 | 2.0512 |
| ss_150C_1v60 | nand2_1 | B | 2.0236 | 1.9776 |
| ss_150C_1v60 | o21ai_2 | A1 | 3.9652 | 3.9325 |
| ss_150C_1v60 | o21ai_2 | A2 | 4.0430 | 3.9563 |
| ss_150C_1v60 | o21ai_2 | B1 | 4.1038 | 4.1029 |
| ss_150C_1v60 | buf_8 | A | 6.1582 | 6.1453 |

## 3 Arcs left out

Every arc passed the unseen-point check, and none was left out.
