# Timing report

This report is written by `robustmargin report` (robustmargin/report.py) from the tables of the run 2026-12-19T22:03Z 5b44268, made by `robustmargin characterise --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full`. The unseen-point check simulated every cell centre.

## 1 Grids and unseen points

The table below gives, for each arc, the size of its index lists and the table of the arc that lies nearest its bound of 5 % or 2 ps at the unseen points, with the signed error of the table against the fresh run.

| corner | cell | arc | grid | worst table | error (ps) | error (%) | share of bound | kept |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A-Y | 13 x 15 | cell_fall | -3.51 | -2.29 | 0.46 | yes |
| tt_025C_1v80 | nand2_1 | A-Y | 12 x 14 | fall_transition | +21.51 | +2.35 | 0.47 | yes |
| tt_025C_1v80 | nand2_1 | B-Y | 12 x 14 | rise_transition | +25.18 | +2.04 | 0.41 | yes |
| tt_025C_1v80 | o21ai_2 | A1-Y | 13 x 12 | cell_fall | -2.08 | -1.51 | 0.30 | yes |
| tt_025C_1v80 | o21ai_2 | A2-Y | 13 x 12 | cell_fall | -0.94 | -1.97 | 0.39 | yes |
| tt_025C_1v80 | o21ai_2 | B1-Y | 13 x 12 | rise_transition | +0.77 | +2.46 | 0.38 | yes |
| tt_025C_1v80 | buf_8 | A-X | 13 x 14 | cell_rise | -3.59 | -2.41 | 0.48 | yes |
| ss_125C_1v60 | inv_1 | A-Y | 16 x 18 | cell_fall | -12.74 | -2.39 | 0.48 | yes |
| ss_125C_1v60 | nand2_1 | A-Y | 15 x 15 | cell_fall | -4.69 | -2.48 | 0.50 | yes |
| ss_125C_1v60 | nand2_1 | B-Y | 15 x 15 | cell_fall | -8.14 | -2.09 | 0.42 | yes |
| ss_125C_1v60 | o21ai_2 | A1-Y | 15 x 13 | rise_transition | +1.17 | +1.83 | 0.37 | yes |
| ss_125C_1v60 | o21ai_2 | A2-Y | 15 x 13 | cell_fall | -2.04 | -2.04 | 0.41 | yes |
| ss_125C_1v60 | o21ai_2 | B1-Y | 15 x 13 | rise_transition | +3.90 | +2.25 | 0.45 | yes |
| ss_125C_1v60 | buf_8 | A-X | 11 x 10 | cell_rise | -3.32 | -2.49 | 0.50 | yes |
| ss_150C_1v60 | inv_1 | A-Y | 15 x 16 | cell_fall | -15.29 | -2.45 | 0.49 | yes |
| ss_150C_1v60 | nand2_1 | A-Y | 15 x 13 | cell_fall | -4.66 | -2.46 | 0.49 | yes |
| ss_150C_1v60 | nand2_1 | B-Y | 15 x 13 | rise_transition | +1.20 | +2.18 | 0.44 | yes |
| ss_150C_1v60 | o21ai_2 | A1-Y | 15 x 13 | rise_transition | +1.05 | +1.64 | 0.33 | yes |
| ss_150C_1v60 | o21ai_2 | A2-Y | 15 x 13 | cell_fall | -9.10 | -2.00 | 0.40 | yes |
| ss_150C_1v60 | o21ai_2 | B1-Y | 15 x 13 | rise_transition | -1.13 | -2.32 | 0.46 | yes |
| ss_150C_1v60 | buf_8 | A-X | 12 x 10 | fall_transition | -1.11 | -2.46 | 0.49 | yes |

## 2 Pin capacitance

The table below gives the pin capacitances written, in fF, from the charge over swing at the lightest load and the grid slew nearest 50 ps.

| corner | cell | pin | rise (fF) | fall (fF) |
|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A | 2.0563 | 2.0554 |
| tt_025C_1v80 | nand2_1 | A | 2.0566 | 2.0558 |
| tt_025C_1v80 | nand2_1 | B | 2.0221 | 1.9855 |
| tt_025C_1v80 | o21ai_2 | A1 | 3.9650 | 3.9028 |
| tt_025C_1v80 | o21ai_2 | A2 | 4.0417 | 3.9715 |
| tt_025C_1v80 | o21ai_2 | B1 | 4.1133 | 4.1116 |
| tt_025C_1v80 | buf_8 | A | 6.1705 | 6.1639 |
| ss_125C_1v60 | inv_1 | A | 2.0284 | 2.0285 |
| ss_125C_1v60 | nand2_1 | A | 2.0287 | 2.0278 |
| ss_125C_1v60 | nand2_1 | B | 2.0003 | 1.9535 |
| ss_125C_1v60 | o21ai_2 | A1 | 3.9212 | 3.8456 |
| ss_125C_1v60 | o21ai_2 | A2 | 3.9967 | 3.9079 |
| ss_125C_1v60 | o21ai_2 | B1 | 4.0571 | 4.0568 |
| ss_125C_1v60 | buf_8 | A | 6.0870 | 6.0771 |
| ss_150C_1v60 | inv_1 | A | 2.0523 | 2.0513 |
| ss_150C_1v60 | nand2_1 | A | 2.0521 | 2.0517 |
| ss_150C_1v60 | nand2_1 | B | 2.0236 | 1.9778 |
| ss_150C_1v60 | o21ai_2 | A1 | 3.9729 | 3.8983 |
| ss_150C_1v60 | o21ai_2 | A2 | 4.0430 | 3.9571 |
| ss_150C_1v60 | o21ai_2 | B1 | 4.1038 | 4.1030 |
| ss_150C_1v60 | buf_8 | A | 6.1583 | 6.1466 |

## 3 Arcs left out

Every arc passed the unseen-point check, and none was left out.
