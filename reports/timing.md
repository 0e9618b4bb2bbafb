# Timing report

This report is written by `robustmargin report` (robustmargin/checks/report.py) from the tables of the run 2026-12-22T00:43Z 0e16553, made by `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full`. The unseen-point check simulated every grid cell, each at its centre and at a third and two thirds of its diagonal.

## 1 Grids and unseen points

The table below gives, for each timing group, the size of its index lists and the table of the group that lies nearest its bound of 5 % or 2 ps at the unseen points, with the signed error of the table against the fresh run. A pin with several side states has one group for each, named by its condition.

| corner | cell | arc | grid | worst table | error (ps) | error (%) | share of bound | kept |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A-Y | 13 x 15 | cell_fall | -3.55 | -2.32 | 0.46 | yes |
| tt_025C_1v80 | nand2_1 | A-Y | 12 x 14 | fall_transition | +19.82 | +2.47 | 0.49 | yes |
| tt_025C_1v80 | nand2_1 | B-Y | 12 x 14 | rise_transition | +23.20 | +2.18 | 0.44 | yes |
| tt_025C_1v80 | o21ai_2 | A1-Y | 13 x 13 | cell_fall | -2.08 | -1.51 | 0.30 | yes |
| tt_025C_1v80 | o21ai_2 | A2-Y | 13 x 13 | cell_fall | -0.94 | -1.97 | 0.39 | yes |
| tt_025C_1v80 | o21ai_2 | B1-Y when !A1&A2 | 13 x 13 | cell_fall | -2.54 | -2.06 | 0.41 | yes |
| tt_025C_1v80 | o21ai_2 | B1-Y when A1&!A2 | 13 x 13 | rise_transition | +0.78 | +2.47 | 0.39 | yes |
| tt_025C_1v80 | o21ai_2 | B1-Y when A1&A2 | 13 x 13 | cell_fall | -2.47 | -2.24 | 0.45 | yes |
| tt_025C_1v80 | buf_8 | A-X | 13 x 14 | cell_rise | -3.61 | -2.42 | 0.48 | yes |
| tt_025C_1v80 | a2111oi_1 | A1-Y | 13 x 11 | fall_transition | +0.70 | +1.91 | 0.35 | yes |
| tt_025C_1v80 | a2111oi_1 | A2-Y | 13 x 11 | cell_fall | -6.16 | -1.34 | 0.27 | yes |
| tt_025C_1v80 | a2111oi_1 | B1-Y when !A1&!A2&!C1&!D1 | 13 x 11 | cell_fall | -4.76 | -2.13 | 0.43 | yes |
| tt_025C_1v80 | a2111oi_1 | B1-Y when !A1&A2&!C1&!D1 | 13 x 11 | cell_fall | -4.77 | -2.13 | 0.43 | yes |
| tt_025C_1v80 | a2111oi_1 | B1-Y when A1&!A2&!C1&!D1 | 13 x 11 | cell_fall | -4.73 | -2.11 | 0.42 | yes |
| tt_025C_1v80 | a2111oi_1 | C1-Y when !A1&!A2&!B1&!D1 | 13 x 11 | cell_fall | -4.85 | -2.21 | 0.44 | yes |
| tt_025C_1v80 | a2111oi_1 | C1-Y when !A1&A2&!B1&!D1 | 13 x 11 | cell_fall | -4.86 | -2.22 | 0.44 | yes |
| tt_025C_1v80 | a2111oi_1 | C1-Y when A1&!A2&!B1&!D1 | 13 x 11 | cell_fall | -4.84 | -2.20 | 0.44 | yes |
| tt_025C_1v80 | a2111oi_1 | D1-Y when !A1&!A2&!B1&!C1 | 13 x 11 | cell_fall | -5.08 | -2.39 | 0.48 | yes |
| tt_025C_1v80 | a2111oi_1 | D1-Y when !A1&A2&!B1&!C1 | 13 x 11 | cell_fall | -5.10 | -2.40 | 0.48 | yes |
| tt_025C_1v80 | a2111oi_1 | D1-Y when A1&!A2&!B1&!C1 | 13 x 11 | cell_fall | -5.06 | -2.38 | 0.48 | yes |
| tt_025C_1v80 | mux2i_2 | A0-Y when !A1&!S | 12 x 13 | fall_transition | +0.78 | +3.76 | 0.39 | yes |
| tt_025C_1v80 | mux2i_2 | A0-Y when A1&!S | 12 x 13 | cell_fall | -0.84 | -2.47 | 0.42 | yes |
| tt_025C_1v80 | mux2i_2 | A1-Y when !A0&S | 12 x 13 | fall_transition | +0.77 | +4.25 | 0.38 | yes |
| tt_025C_1v80 | mux2i_2 | A1-Y when A0&S | 12 x 13 | cell_fall | -0.84 | -2.47 | 0.42 | yes |
| tt_025C_1v80 | mux2i_2 | S-Y positive when A0&!A1 | 12 x 13 | cell_rise | -1.07 | -0.67 | 0.13 | yes |
| tt_025C_1v80 | mux2i_2 | S-Y negative when !A0&A1 | 12 x 13 | cell_fall | -1.88 | -1.44 | 0.29 | yes |
| tt_025C_1v80 | xnor2_1 | A-Y positive when B | 13 x 12 | cell_rise | -1.11 | -1.01 | 0.20 | yes |
| tt_025C_1v80 | xnor2_1 | A-Y negative when !B | 13 x 12 | cell_fall | -11.74 | -1.95 | 0.39 | yes |
| tt_025C_1v80 | xnor2_1 | B-Y positive when A | 13 x 12 | cell_rise | -1.08 | -1.02 | 0.20 | yes |
| tt_025C_1v80 | xnor2_1 | B-Y negative when !A | 13 x 12 | cell_fall | -12.76 | -2.16 | 0.43 | yes |
| tt_025C_1v80 | ebufn_2 | A-Z | 15 x 7 | fall_transition | +0.83 | +4.64 | 0.42 | yes |
| tt_025C_1v80 | ebufn_2 | TE_B-Z three_state_enable | 15 x 7 | cell_rise | -7.13 | -2.34 | 0.47 | yes |
| tt_025C_1v80 | ebufn_2 | TE_B-Z three_state_disable | 15 x 7 | cell_fall | -2.11 | -6.13 | 1.06 | no |
| ss_125C_1v60 | inv_1 | A-Y | 16 x 18 | cell_fall | -15.84 | -2.41 | 0.48 | yes |
| ss_125C_1v60 | nand2_1 | A-Y | 15 x 15 | cell_fall | -4.66 | -2.47 | 0.49 | yes |
| ss_125C_1v60 | nand2_1 | B-Y | 15 x 15 | rise_transition | +1.08 | +2.12 | 0.42 | yes |
| ss_125C_1v60 | o21ai_2 | A1-Y | 16 x 15 | cell_fall | -13.33 | -1.61 | 0.32 | yes |
| ss_125C_1v60 | o21ai_2 | A2-Y | 16 x 15 | cell_fall | -5.38 | -1.99 | 0.40 | yes |
| ss_125C_1v60 | o21ai_2 | B1-Y when !A1&A2 | 16 x 15 | cell_fall | -3.19 | -2.33 | 0.47 | yes |
| ss_125C_1v60 | o21ai_2 | B1-Y when A1&!A2 | 16 x 15 | cell_rise | -3.64 | -2.01 | 0.40 | yes |
| ss_125C_1v60 | o21ai_2 | B1-Y when A1&A2 | 16 x 15 | cell_fall | -2.96 | -2.40 | 0.48 | yes |
| ss_125C_1v60 | buf_8 | A-X | 11 x 10 | cell_rise | -3.32 | -2.49 | 0.50 | yes |
| ss_125C_1v60 | a2111oi_1 | A1-Y | 16 x 14 | fall_transition | +1.10 | +1.97 | 0.39 | yes |
| ss_125C_1v60 | a2111oi_1 | A2-Y | 16 x 14 | fall_transition | +0.74 | +1.36 | 0.27 | yes |
| ss_125C_1v60 | a2111oi_1 | B1-Y when !A1&!A2&!C1&!D1 | 16 x 14 | cell_fall | -3.31 | -1.79 | 0.36 | yes |
| ss_125C_1v60 | a2111oi_1 | B1-Y when !A1&A2&!C1&!D1 | 16 x 14 | cell_fall | -3.32 | -1.79 | 0.36 | yes |
| ss_125C_1v60 | a2111oi_1 | B1-Y when A1&!A2&!C1&!D1 | 16 x 14 | fall_transition | +1.01 | +1.78 | 0.36 | yes |
| ss_125C_1v60 | a2111oi_1 | C1-Y when !A1&!A2&!B1&!D1 | 16 x 14 | fall_transition | +1.29 | +1.87 | 0.37 | yes |
| ss_125C_1v60 | a2111oi_1 | C1-Y when !A1&A2&!B1&!D1 | 16 x 14 | fall_transition | +1.05 | +1.92 | 0.38 | yes |
| ss_125C_1v60 | a2111oi_1 | C1-Y when A1&!A2&!B1&!D1 | 16 x 14 | cell_fall | -3.30 | -1.84 | 0.37 | yes |
| ss_125C_1v60 | a2111oi_1 | D1-Y when !A1&!A2&!B1&!C1 | 16 x 14 | cell_fall | -3.37 | -2.03 | 0.41 | yes |
| ss_125C_1v60 | a2111oi_1 | D1-Y when !A1&A2&!B1&!C1 | 16 x 14 | cell_fall | -0.87 | -6.62 | 0.43 | yes |
| ss_125C_1v60 | a2111oi_1 | D1-Y when A1&!A2&!B1&!C1 | 16 x 14 | cell_fall | -0.84 | -3.53 | 0.42 | yes |
| ss_125C_1v60 | mux2i_2 | A0-Y when !A1&!S | 15 x 13 | rise_transition | -3.29 | -2.34 | 0.47 | yes |
| ss_125C_1v60 | mux2i_2 | A0-Y when A1&!S | 15 x 13 | cell_fall | -4.88 | -2.27 | 0.45 | yes |
| ss_125C_1v60 | mux2i_2 | A1-Y when !A0&S | 15 x 13 | rise_transition | -3.36 | -2.39 | 0.48 | yes |
| ss_125C_1v60 | mux2i_2 | A1-Y when A0&S | 15 x 13 | cell_fall | -4.86 | -2.26 | 0.45 | yes |
| ss_125C_1v60 | mux2i_2 | S-Y positive when A0&!A1 | 15 x 13 | cell_fall | -2.66 | -1.02 | 0.20 | yes |
| ss_125C_1v60 | mux2i_2 | S-Y negative when !A0&A1 | 15 x 13 | cell_fall | -12.23 | -1.56 | 0.31 | yes |
| ss_125C_1v60 | xnor2_1 | A-Y positive when B | 13 x 12 | cell_rise | -3.86 | -1.63 | 0.33 | yes |
| ss_125C_1v60 | xnor2_1 | A-Y negative when !B | 13 x 12 | cell_fall | -48.56 | -2.30 | 0.46 | yes |
| ss_125C_1v60 | xnor2_1 | B-Y positive when A | 13 x 12 | cell_rise | -3.70 | -1.61 | 0.32 | yes |
| ss_125C_1v60 | xnor2_1 | B-Y negative when !A | 13 x 12 | cell_fall | -3.27 | -2.47 | 0.49 | yes |
| ss_125C_1v60 | ebufn_2 | A-Z | 13 x 12 | fall_transition | +0.82 | +2.08 | 0.41 | yes |
| ss_125C_1v60 | ebufn_2 | TE_B-Z three_state_enable | 13 x 12 | cell_rise | -8.22 | -2.26 | 0.45 | yes |
| ss_125C_1v60 | ebufn_2 | TE_B-Z three_state_disable | 13 x 12 | cell_fall | +1.22 | +2.58 | 0.52 | yes |
| ss_150C_1v60 | inv_1 | A-Y | 15 x 16 | cell_fall | -15.29 | -2.45 | 0.49 | yes |
| ss_150C_1v60 | nand2_1 | A-Y | 15 x 13 | cell_fall | -4.66 | -2.45 | 0.49 | yes |
| ss_150C_1v60 | nand2_1 | B-Y | 15 x 13 | rise_transition | +1.20 | +2.17 | 0.43 | yes |
| ss_150C_1v60 | o21ai_2 | A1-Y | 17 x 14 | cell_fall | -12.95 | -1.58 | 0.32 | yes |
| ss_150C_1v60 | o21ai_2 | A2-Y | 17 x 14 | cell_fall | -9.10 | -2.00 | 0.40 | yes |
| ss_150C_1v60 | o21ai_2 | B1-Y when !A1&A2 | 17 x 14 | cell_fall | -9.71 | -2.04 | 0.41 | yes |
| ss_150C_1v60 | o21ai_2 | B1-Y when A1&!A2 | 17 x 14 | cell_rise | -15.80 | -1.79 | 0.36 | yes |
| ss_150C_1v60 | o21ai_2 | B1-Y when A1&A2 | 17 x 14 | cell_fall | -9.01 | -2.11 | 0.42 | yes |
| ss_150C_1v60 | buf_8 | A-X | 12 x 10 | fall_transition | -1.10 | -2.44 | 0.49 | yes |
| ss_150C_1v60 | a2111oi_1 | A1-Y | 17 x 14 | fall_transition | +1.12 | +1.88 | 0.38 | yes |
| ss_150C_1v60 | a2111oi_1 | A2-Y | 17 x 14 | fall_transition | +0.80 | +1.37 | 0.27 | yes |
| ss_150C_1v60 | a2111oi_1 | B1-Y when !A1&!A2&!C1&!D1 | 17 x 14 | fall_transition | +1.06 | +1.74 | 0.35 | yes |
| ss_150C_1v60 | a2111oi_1 | B1-Y when !A1&A2&!C1&!D1 | 17 x 14 | fall_transition | +0.89 | +1.73 | 0.35 | yes |
| ss_150C_1v60 | a2111oi_1 | B1-Y when A1&!A2&!C1&!D1 | 17 x 14 | fall_transition | +1.03 | +1.75 | 0.35 | yes |
| ss_150C_1v60 | a2111oi_1 | C1-Y when !A1&!A2&!B1&!D1 | 17 x 14 | fall_transition | +0.98 | +1.86 | 0.37 | yes |
| ss_150C_1v60 | a2111oi_1 | C1-Y when !A1&A2&!B1&!D1 | 17 x 14 | fall_transition | +0.97 | +1.83 | 0.37 | yes |
| ss_150C_1v60 | a2111oi_1 | C1-Y when A1&!A2&!B1&!D1 | 17 x 14 | fall_transition | +0.87 | +1.71 | 0.34 | yes |
| ss_150C_1v60 | a2111oi_1 | D1-Y when !A1&!A2&!B1&!C1 | 17 x 14 | cell_fall | -0.94 | -2.19 | 0.44 | yes |
| ss_150C_1v60 | a2111oi_1 | D1-Y when !A1&A2&!B1&!C1 | 17 x 14 | cell_fall | -0.88 | -8.72 | 0.44 | yes |
| ss_150C_1v60 | a2111oi_1 | D1-Y when A1&!A2&!B1&!C1 | 17 x 14 | cell_fall | -0.80 | -3.60 | 0.40 | yes |
| ss_150C_1v60 | mux2i_2 | A0-Y when !A1&!S | 15 x 12 | fall_transition | +1.07 | +2.11 | 0.42 | yes |
| ss_150C_1v60 | mux2i_2 | A0-Y when A1&!S | 15 x 12 | cell_fall | -4.87 | -2.25 | 0.45 | yes |
| ss_150C_1v60 | mux2i_2 | A1-Y when !A0&S | 15 x 12 | fall_transition | +1.09 | +2.14 | 0.43 | yes |
| ss_150C_1v60 | mux2i_2 | A1-Y when A0&S | 15 x 12 | cell_fall | -4.85 | -2.24 | 0.45 | yes |
| ss_150C_1v60 | mux2i_2 | S-Y positive when A0&!A1 | 15 x 12 | cell_fall | -2.66 | -1.05 | 0.21 | yes |
| ss_150C_1v60 | mux2i_2 | S-Y negative when !A0&A1 | 15 x 12 | rise_transition | +1.14 | +1.63 | 0.33 | yes |
| ss_150C_1v60 | xnor2_1 | A-Y positive when B | 13 x 12 | cell_rise | -3.54 | -1.54 | 0.31 | yes |
| ss_150C_1v60 | xnor2_1 | A-Y negative when !B | 13 x 12 | cell_fall | -47.63 | -2.26 | 0.45 | yes |
| ss_150C_1v60 | xnor2_1 | B-Y positive when A | 13 x 12 | cell_rise | -3.47 | -1.52 | 0.30 | yes |
| ss_150C_1v60 | xnor2_1 | B-Y negative when !A | 13 x 12 | cell_fall | -49.80 | -2.39 | 0.48 | yes |
| ss_150C_1v60 | ebufn_2 | A-Z | 17 x 15 | fall_transition | +0.65 | +1.31 | 0.26 | yes |
| ss_150C_1v60 | ebufn_2 | TE_B-Z three_state_enable | 17 x 15 | cell_rise | -75.61 | -2.35 | 0.47 | yes |
| ss_150C_1v60 | ebufn_2 | TE_B-Z three_state_disable | 17 x 15 | cell_fall | -1.47 | -3.07 | 0.61 | yes |

## 2 Pin capacitance

The table below gives the pin capacitances written, in fF. Copies of the pin fill a net of about 100 fF on inv_1, and each value is the capacitor that gives inv_1 the same 20 to 80 % transition, divided by the number of copies. It is the middle of the least and greatest over 5 loads on each copy's output, from the first load index to 0.5 of the cell's max_capacitance, and the largest over the pin's side states.

| corner | cell | pin | rise (fF) | fall (fF) |
|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A | 2.1283 | 2.0381 |
| tt_025C_1v80 | nand2_1 | A | 2.0524 | 2.0428 |
| tt_025C_1v80 | nand2_1 | B | 2.1146 | 1.9803 |
| tt_025C_1v80 | o21ai_2 | A1 | 4.1718 | 3.9416 |
| tt_025C_1v80 | o21ai_2 | A2 | 4.3133 | 3.8218 |
| tt_025C_1v80 | o21ai_2 | B1 | 4.3212 | 4.0933 |
| tt_025C_1v80 | buf_8 | A | 6.6995 | 6.1349 |
| tt_025C_1v80 | a2111oi_1 | A1 | 2.2097 | 1.9369 |
| tt_025C_1v80 | a2111oi_1 | A2 | 2.1452 | 1.9009 |
| tt_025C_1v80 | a2111oi_1 | B1 | 2.1975 | 1.9063 |
| tt_025C_1v80 | a2111oi_1 | C1 | 2.2067 | 1.7867 |
| tt_025C_1v80 | a2111oi_1 | D1 | 2.2670 | 1.8758 |
| tt_025C_1v80 | mux2i_2 | A0 | 4.5126 | 3.9554 |
| tt_025C_1v80 | mux2i_2 | A1 | 4.5126 | 3.9552 |
| tt_025C_1v80 | mux2i_2 | S | 6.4526 | 6.0317 |
| tt_025C_1v80 | xnor2_1 | A | 4.0210 | 4.0407 |
| tt_025C_1v80 | xnor2_1 | B | 3.5477 | 3.6610 |
| tt_025C_1v80 | ebufn_2 | A | 1.4525 | 1.3089 |
| tt_025C_1v80 | ebufn_2 | TE_B | 3.3097 | 3.5042 |
| ss_125C_1v60 | inv_1 | A | 2.1136 | 2.0118 |
| ss_125C_1v60 | nand2_1 | A | 2.0094 | 2.0189 |
| ss_125C_1v60 | nand2_1 | B | 2.0905 | 1.9607 |
| ss_125C_1v60 | o21ai_2 | A1 | 4.1470 | 3.9616 |
| ss_125C_1v60 | o21ai_2 | A2 | 4.2471 | 3.7974 |
| ss_125C_1v60 | o21ai_2 | B1 | 4.2756 | 4.0860 |
| ss_125C_1v60 | buf_8 | A | 6.6486 | 6.4640 |
| ss_125C_1v60 | a2111oi_1 | A1 | 2.1945 | 1.9771 |
| ss_125C_1v60 | a2111oi_1 | A2 | 2.1295 | 1.9141 |
| ss_125C_1v60 | a2111oi_1 | B1 | 2.1828 | 1.9394 |
| ss_125C_1v60 | a2111oi_1 | C1 | 2.1909 | 1.8387 |
| ss_125C_1v60 | a2111oi_1 | D1 | 2.2484 | 1.9117 |
| ss_125C_1v60 | mux2i_2 | A0 | 4.1920 | 3.9429 |
| ss_125C_1v60 | mux2i_2 | A1 | 4.1919 | 3.9429 |
| ss_125C_1v60 | mux2i_2 | S | 6.3767 | 6.1591 |
| ss_125C_1v60 | xnor2_1 | A | 3.9879 | 4.0394 |
| ss_125C_1v60 | xnor2_1 | B | 3.5593 | 3.5627 |
| ss_125C_1v60 | ebufn_2 | A | 1.4275 | 1.3642 |
| ss_125C_1v60 | ebufn_2 | TE_B | 3.3138 | 3.5216 |
| ss_150C_1v60 | inv_1 | A | 2.1443 | 2.0386 |
| ss_150C_1v60 | nand2_1 | A | 2.0294 | 2.0450 |
| ss_150C_1v60 | nand2_1 | B | 2.1166 | 1.9901 |
| ss_150C_1v60 | o21ai_2 | A1 | 4.2183 | 4.0389 |
| ss_150C_1v60 | o21ai_2 | A2 | 4.3088 | 3.8554 |
| ss_150C_1v60 | o21ai_2 | B1 | 4.3261 | 4.1475 |
| ss_150C_1v60 | buf_8 | A | 6.7544 | 6.7707 |
| ss_150C_1v60 | a2111oi_1 | A1 | 2.2327 | 2.0418 |
| ss_150C_1v60 | a2111oi_1 | A2 | 2.1645 | 1.9781 |
| ss_150C_1v60 | a2111oi_1 | B1 | 2.2216 | 2.0138 |
| ss_150C_1v60 | a2111oi_1 | C1 | 2.2291 | 1.9634 |
| ss_150C_1v60 | a2111oi_1 | D1 | 2.2836 | 1.9424 |
| ss_150C_1v60 | mux2i_2 | A0 | 4.2495 | 3.9874 |
| ss_150C_1v60 | mux2i_2 | A1 | 4.2494 | 3.9875 |
| ss_150C_1v60 | mux2i_2 | S | 6.4812 | 6.3496 |
| ss_150C_1v60 | xnor2_1 | A | 4.0533 | 4.1125 |
| ss_150C_1v60 | xnor2_1 | B | 3.6152 | 3.5619 |
| ss_150C_1v60 | ebufn_2 | A | 1.4490 | 1.4169 |
| ss_150C_1v60 | ebufn_2 | TE_B | 3.3865 | 3.5897 |

The table below gives the capacitance of each three-state output with its driver off, in fF, under each state of its data inputs. The written capacitance is the mean of the larger rise and the larger fall, and each run's load capacitor is the table's total-load index less it.

| corner | cell | pin | state | rise (fF) | fall (fF) | written (fF) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | ebufn_2 | Z | A=0 | 2.5068 | 2.6981 | 3.0329 |
| tt_025C_1v80 | ebufn_2 | Z | A=1 | 3.1718 | 2.8940 | 3.0329 |
| ss_125C_1v60 | ebufn_2 | Z | A=0 | 2.5240 | 2.7950 | 3.1889 |
| ss_125C_1v60 | ebufn_2 | Z | A=1 | 3.3801 | 2.9977 | 3.1889 |
| ss_150C_1v60 | ebufn_2 | Z | A=0 | 2.5442 | 2.8122 | 3.2729 |
| ss_150C_1v60 | ebufn_2 | Z | A=1 | 3.4571 | 3.0886 | 3.2729 |

## 3 Arcs left out

The arcs below were left out of the written Liberty files and stand on the pending list.

- `arc:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/TE_B-Z~three_state_disable  Left out. The cell_fall table misses a fresh run by -2.1 ps (-6.1 %) against 2.0 ps allowed at slew 0.033078 ns and load 0.0186527 pF.`
