# Timing report

This report is written by `robustmargin report` (robustmargin/checks/report.py) from the tables of the run 2026-12-21T19:34Z 8f34143, made by `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full`. The unseen-point check simulated every grid cell, each at its centre and at a third and two thirds of its diagonal.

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

The table below gives the pin capacitances written, in fF. Each is the capacitor that gives inv_1 the same 20 to 80 % transition as 16 copies of the pin, divided by 16, and the largest over the pin's side states.

| corner | cell | pin | rise (fF) | fall (fF) |
|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A | 2.2344 | 2.2837 |
| tt_025C_1v80 | nand2_1 | A | 2.2412 | 2.2599 |
| tt_025C_1v80 | nand2_1 | B | 2.2069 | 1.9485 |
| tt_025C_1v80 | o21ai_2 | A1 | 4.2614 | 3.9492 |
| tt_025C_1v80 | o21ai_2 | A2 | 4.3882 | 3.7045 |
| tt_025C_1v80 | o21ai_2 | B1 | 4.4621 | 4.5957 |
| tt_025C_1v80 | buf_8 | A | 6.7064 | 5.9860 |
| tt_025C_1v80 | a2111oi_1 | A1 | 2.2024 | 1.8209 |
| tt_025C_1v80 | a2111oi_1 | A2 | 2.1468 | 1.8160 |
| tt_025C_1v80 | a2111oi_1 | B1 | 2.2178 | 1.7426 |
| tt_025C_1v80 | a2111oi_1 | C1 | 2.2381 | 1.6670 |
| tt_025C_1v80 | a2111oi_1 | D1 | 2.3122 | 1.6463 |
| tt_025C_1v80 | mux2i_2 | A0 | 4.4930 | 3.9275 |
| tt_025C_1v80 | mux2i_2 | A1 | 4.4930 | 3.9275 |
| tt_025C_1v80 | mux2i_2 | S | 6.4954 | 6.4526 |
| tt_025C_1v80 | xnor2_1 | A | 4.0302 | 3.8923 |
| tt_025C_1v80 | xnor2_1 | B | 3.6193 | 3.7116 |
| tt_025C_1v80 | ebufn_2 | A | 1.4741 | 1.1691 |
| tt_025C_1v80 | ebufn_2 | TE_B | 3.3177 | 3.3654 |
| ss_125C_1v60 | inv_1 | A | 2.2153 | 2.2806 |
| ss_125C_1v60 | nand2_1 | A | 2.2268 | 2.2897 |
| ss_125C_1v60 | nand2_1 | B | 2.2004 | 1.9456 |
| ss_125C_1v60 | o21ai_2 | A1 | 4.2418 | 3.9507 |
| ss_125C_1v60 | o21ai_2 | A2 | 4.3602 | 4.2593 |
| ss_125C_1v60 | o21ai_2 | B1 | 4.4279 | 4.5327 |
| ss_125C_1v60 | buf_8 | A | 6.6582 | 6.0689 |
| ss_125C_1v60 | a2111oi_1 | A1 | 2.2021 | 1.8041 |
| ss_125C_1v60 | a2111oi_1 | A2 | 2.1311 | 1.7992 |
| ss_125C_1v60 | a2111oi_1 | B1 | 2.2113 | 1.7239 |
| ss_125C_1v60 | a2111oi_1 | C1 | 2.2308 | 1.6566 |
| ss_125C_1v60 | a2111oi_1 | D1 | 2.2992 | 1.6310 |
| ss_125C_1v60 | mux2i_2 | A0 | 4.4610 | 4.6301 |
| ss_125C_1v60 | mux2i_2 | A1 | 4.4610 | 4.6290 |
| ss_125C_1v60 | mux2i_2 | S | 6.4560 | 6.5604 |
| ss_125C_1v60 | xnor2_1 | A | 4.0011 | 3.8730 |
| ss_125C_1v60 | xnor2_1 | B | 3.6362 | 3.6413 |
| ss_125C_1v60 | ebufn_2 | A | 1.3910 | 1.1398 |
| ss_125C_1v60 | ebufn_2 | TE_B | 3.3225 | 3.5486 |
| ss_150C_1v60 | inv_1 | A | 2.2474 | 2.3094 |
| ss_150C_1v60 | nand2_1 | A | 2.2610 | 2.3302 |
| ss_150C_1v60 | nand2_1 | B | 2.2344 | 2.0264 |
| ss_150C_1v60 | o21ai_2 | A1 | 4.3132 | 4.1786 |
| ss_150C_1v60 | o21ai_2 | A2 | 4.4245 | 4.4192 |
| ss_150C_1v60 | o21ai_2 | B1 | 4.4954 | 4.6110 |
| ss_150C_1v60 | buf_8 | A | 6.7579 | 7.0042 |
| ss_150C_1v60 | a2111oi_1 | A1 | 2.2440 | 1.8362 |
| ss_150C_1v60 | a2111oi_1 | A2 | 2.1680 | 1.8313 |
| ss_150C_1v60 | a2111oi_1 | B1 | 2.2509 | 1.7410 |
| ss_150C_1v60 | a2111oi_1 | C1 | 2.2694 | 1.6918 |
| ss_150C_1v60 | a2111oi_1 | D1 | 2.3334 | 1.6607 |
| ss_150C_1v60 | mux2i_2 | A0 | 4.5292 | 4.7026 |
| ss_150C_1v60 | mux2i_2 | A1 | 4.5292 | 4.7018 |
| ss_150C_1v60 | mux2i_2 | S | 6.5593 | 6.6912 |
| ss_150C_1v60 | xnor2_1 | A | 4.0672 | 3.9881 |
| ss_150C_1v60 | xnor2_1 | B | 3.6935 | 3.5877 |
| ss_150C_1v60 | ebufn_2 | A | 1.4062 | 1.1639 |
| ss_150C_1v60 | ebufn_2 | TE_B | 3.3945 | 3.7273 |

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
