# Noise playback report

This report is written by `robustmargin playback` (robustmargin/checks/playback.py) in run 2026-12-21T05:58Z 1c0378c. The tables were made by `robustmargin noise`. Each table was read back from a fresh write of the Liberty file that holds every table, interpolated at every grid cell, each at a third and at two thirds of its diagonal, and held against a fresh simulation of each point under the side state of its timing group. The cell centres are the refinement's own points and are not judged. The bound is 5 % or 15 mV, whichever is larger, for heights, and 5 % or 2 ps for widths.

## 1 Worst error of each table

The table below gives, for each noise table, the number of points played back and its worst signed error, table less simulation, in mV for heights and in ps for widths. A pin with several side states has one table of each kind for each, named by the condition of its timing group. A propagated table that misses is marked at the onset where the simulated or tabulated peak at its worst point, or the height table at a corner of the grid cell that holds it, lies below twice the floor of 1.9 mV, where the refinement judges no width.

| corner | cell | pin | table | points | worst error | unit | share of bound | passed | at the onset |
|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v60 | buf_8 | A | noise_immunity_low | 760 | -59.90 | mV | 0.75 | yes |  |
| ss_125C_1v60 | buf_8 | A | noise_immunity_high | 760 | -29.17 | mV | 0.36 | yes |  |
| ss_125C_1v60 | buf_8 | A | noise_immunity_below_low | 760 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | buf_8 | A | noise_immunity_above_high | 760 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | buf_8 | A | propagated_noise_height_low | 3040 | +3.12 | mV | 0.21 | yes |  |
| ss_125C_1v60 | buf_8 | A | propagated_noise_width_low | 3040 | +171.31 | ps | 85.66 | no | yes |
| ss_125C_1v60 | buf_8 | A | propagated_noise_height_high | 3040 | +4.71 | mV | 0.31 | yes |  |
| ss_125C_1v60 | buf_8 | A | propagated_noise_width_high | 3040 | +201.54 | ps | 100.77 | no | yes |
| ss_125C_1v60 | buf_8 | A | propagated_noise_height_below_low | 3040 | +1.33 | mV | 0.09 | yes |  |
| ss_125C_1v60 | buf_8 | A | propagated_noise_width_below_low | 3040 | -12.97 | ps | 6.49 | no | yes |
| ss_125C_1v60 | buf_8 | A | propagated_noise_height_above_high | 3040 | +2.07 | mV | 0.14 | yes |  |
| ss_125C_1v60 | buf_8 | A | propagated_noise_width_above_high | 3040 | +16.04 | ps | 8.02 | no | yes |
| ss_125C_1v60 | o21ai_2 | A1 | noise_immunity_low | 966 | -36.46 | mV | 0.46 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | noise_immunity_high | 966 | -32.73 | mV | 0.41 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | noise_immunity_below_low | 966 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | noise_immunity_above_high | 966 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_height_low | 21252 | +2.61 | mV | 0.17 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_width_low | 21252 | +414.90 | ps | 207.45 | no | yes |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_height_high | 19320 | +3.15 | mV | 0.21 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_width_high | 19320 | +398.48 | ps | 199.24 | no | yes |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_height_below_low | 6762 | +1.42 | mV | 0.09 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_width_below_low | 6762 | +311.81 | ps | 155.90 | no | yes |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_height_above_high | 6762 | +3.01 | mV | 0.20 | yes |  |
| ss_125C_1v60 | o21ai_2 | A1 | propagated_noise_width_above_high | 6762 | +185.63 | ps | 92.81 | no | yes |
| ss_125C_1v60 | o21ai_2 | A2 | noise_immunity_low | 1058 | -52.34 | mV | 0.66 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | noise_immunity_high | 1058 | -31.77 | mV | 0.40 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | noise_immunity_below_low | 1058 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | noise_immunity_above_high | 1058 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_height_low | 24334 | +3.85 | mV | 0.26 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_width_low | 24334 | +333.41 | ps | 166.71 | no | yes |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_height_high | 17986 | +3.29 | mV | 0.21 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_width_high | 17986 | +286.07 | ps | 143.04 | no | yes |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_height_below_low | 7406 | +2.02 | mV | 0.13 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_width_below_low | 7406 | +158.52 | ps | 79.26 | no | yes |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_height_above_high | 7406 | +1.43 | mV | 0.10 | yes |  |
| ss_125C_1v60 | o21ai_2 | A2 | propagated_noise_width_above_high | 7406 | +292.48 | ps | 146.24 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_low | 720 | -31.77 | mV | 0.40 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_high | 720 | -31.16 | mV | 0.39 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_below_low | 720 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_above_high | 720 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_low | 6480 | +6.40 | mV | 0.43 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_low | 6480 | +324.89 | ps | 162.44 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_high | 6480 | +6.53 | mV | 0.44 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_high | 6480 | +202.91 | ps | 101.45 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_below_low | 2880 | +1.90 | mV | 0.13 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_below_low | 2880 | +439.84 | ps | 219.92 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_above_high | 2880 | +1.64 | mV | 0.11 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_above_high | 2880 | +290.86 | ps | 145.43 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_low | 720 | -36.81 | mV | 0.46 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_high | 720 | -31.42 | mV | 0.40 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_below_low | 720 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_above_high | 720 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_low | 6480 | +8.35 | mV | 0.56 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_low | 6480 | +458.95 | ps | 229.47 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_high | 6480 | +6.70 | mV | 0.45 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_high | 6480 | +204.27 | ps | 102.13 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_below_low | 2880 | +1.64 | mV | 0.11 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_below_low | 2880 | +431.42 | ps | 215.71 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_above_high | 2880 | +1.64 | mV | 0.11 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_above_high | 2880 | +290.84 | ps | 145.42 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_low | 720 | -37.93 | mV | 0.47 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_high | 720 | -32.81 | mV | 0.41 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_below_low | 720 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_above_high | 720 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_low | 6480 | +6.50 | mV | 0.43 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_low | 6480 | +320.97 | ps | 160.48 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_high | 6480 | +6.52 | mV | 0.43 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_high | 6480 | +441.18 | ps | 220.59 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_below_low | 2880 | +1.90 | mV | 0.13 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_below_low | 2880 | +439.79 | ps | 219.90 | no | yes |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_above_high | 2880 | +1.63 | mV | 0.11 | yes |  |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_above_high | 2880 | +510.07 | ps | 255.04 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[B] | noise_immunity_low | 924 | -64.41 | mV | 0.81 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | noise_immunity_high | 924 | -34.11 | mV | 0.43 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | noise_immunity_below_low | 924 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | noise_immunity_above_high | 924 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_height_low | 8316 | +1.88 | mV | 0.13 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_width_low | 8316 | +71.23 | ps | 35.62 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_height_high | 8316 | +1.71 | mV | 0.11 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_width_high | 8316 | +82.94 | ps | 41.47 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_height_below_low | 3696 | +3.68 | mV | 0.25 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_width_below_low | 3696 | +75.34 | ps | 37.67 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_height_above_high | 3696 | +1.55 | mV | 0.10 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[B] | propagated_noise_width_above_high | 3696 | +13.58 | ps | 6.79 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[!B] | noise_immunity_low | 924 | -33.42 | mV | 0.42 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | noise_immunity_high | 924 | -32.20 | mV | 0.40 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | noise_immunity_below_low | 924 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | noise_immunity_above_high | 924 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_low | 8316 | +5.93 | mV | 0.40 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_low | 8316 | +520.55 | ps | 260.27 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_high | 8316 | +5.59 | mV | 0.37 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_high | 8316 | +440.54 | ps | 220.27 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_below_low | 3696 | +1.61 | mV | 0.11 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_below_low | 3696 | +354.32 | ps | 177.16 | no | yes |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_above_high | 3696 | +2.95 | mV | 0.20 | yes |  |
| ss_125C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_above_high | 3696 | +196.98 | ps | 98.49 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[A] | noise_immunity_low | 1012 | -42.62 | mV | 0.53 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | noise_immunity_high | 1012 | -40.80 | mV | 0.51 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | noise_immunity_below_low | 1012 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | noise_immunity_above_high | 1012 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_height_low | 9108 | +3.62 | mV | 0.24 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_width_low | 9108 | +111.18 | ps | 41.45 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_height_high | 8096 | +3.47 | mV | 0.23 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_width_high | 8096 | +121.32 | ps | 60.66 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_height_below_low | 4048 | +5.07 | mV | 0.34 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_width_below_low | 4048 | +350.32 | ps | 175.16 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_height_above_high | 4048 | +4.04 | mV | 0.27 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[A] | propagated_noise_width_above_high | 4048 | +63.41 | ps | 31.70 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[!A] | noise_immunity_low | 1012 | -38.54 | mV | 0.48 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | noise_immunity_high | 1012 | -26.82 | mV | 0.34 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | noise_immunity_below_low | 1012 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | noise_immunity_above_high | 1012 | +0.00 | mV | 0.00 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_low | 9108 | +10.04 | mV | 0.67 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_low | 9108 | +308.63 | ps | 154.31 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_high | 8096 | +8.19 | mV | 0.55 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_high | 8096 | +635.49 | ps | 317.74 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_below_low | 4048 | +4.21 | mV | 0.28 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_below_low | 4048 | +234.51 | ps | 117.25 | no | yes |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_above_high | 4048 | +4.95 | mV | 0.33 | yes |  |
| ss_125C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_above_high | 4048 | +266.06 | ps | 133.03 | no | yes |
| ss_150C_1v60 | buf_8 | A | noise_immunity_low | 874 | -35.33 | mV | 0.45 | yes |  |
| ss_150C_1v60 | buf_8 | A | noise_immunity_high | 874 | -29.34 | mV | 0.37 | yes |  |
| ss_150C_1v60 | buf_8 | A | noise_immunity_below_low | 874 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | buf_8 | A | noise_immunity_above_high | 874 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | buf_8 | A | propagated_noise_height_low | 3496 | +3.46 | mV | 0.23 | yes |  |
| ss_150C_1v60 | buf_8 | A | propagated_noise_width_low | 3496 | +179.49 | ps | 89.75 | no | yes |
| ss_150C_1v60 | buf_8 | A | propagated_noise_height_high | 3496 | +4.96 | mV | 0.33 | yes |  |
| ss_150C_1v60 | buf_8 | A | propagated_noise_width_high | 3496 | +224.63 | ps | 112.32 | no | yes |
| ss_150C_1v60 | buf_8 | A | propagated_noise_height_below_low | 3496 | +1.68 | mV | 0.11 | yes |  |
| ss_150C_1v60 | buf_8 | A | propagated_noise_width_below_low | 3496 | -14.70 | ps | 6.90 | no | yes |
| ss_150C_1v60 | buf_8 | A | propagated_noise_height_above_high | 3496 | +2.07 | mV | 0.14 | yes |  |
| ss_150C_1v60 | buf_8 | A | propagated_noise_width_above_high | 3496 | +17.24 | ps | 8.62 | no | yes |
| ss_150C_1v60 | o21ai_2 | A1 | noise_immunity_low | 1012 | -33.42 | mV | 0.42 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | noise_immunity_high | 1012 | -27.78 | mV | 0.35 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | noise_immunity_below_low | 1012 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | noise_immunity_above_high | 1012 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_height_low | 19228 | +5.20 | mV | 0.35 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_width_low | 19228 | +591.47 | ps | 295.74 | no | yes |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_height_high | 19228 | +4.68 | mV | 0.31 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_width_high | 19228 | +492.47 | ps | 246.23 | no | yes |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_height_below_low | 7084 | +1.42 | mV | 0.09 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_width_below_low | 7084 | +314.84 | ps | 157.42 | no | yes |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_height_above_high | 7084 | +1.42 | mV | 0.09 | yes |  |
| ss_150C_1v60 | o21ai_2 | A1 | propagated_noise_width_above_high | 7084 | +217.97 | ps | 108.99 | no | yes |
| ss_150C_1v60 | o21ai_2 | A2 | noise_immunity_low | 1058 | -41.93 | mV | 0.52 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | noise_immunity_high | 1058 | -34.20 | mV | 0.43 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | noise_immunity_below_low | 1058 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | noise_immunity_above_high | 1058 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_height_low | 24334 | +3.50 | mV | 0.23 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_width_low | 24334 | +368.93 | ps | 184.47 | no | yes |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_height_high | 17986 | +3.21 | mV | 0.20 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_width_high | 17986 | +382.98 | ps | 191.49 | no | yes |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_height_below_low | 8464 | +1.98 | mV | 0.13 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_width_below_low | 8464 | +117.97 | ps | 58.98 | no | yes |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_height_above_high | 7406 | +1.42 | mV | 0.09 | yes |  |
| ss_150C_1v60 | o21ai_2 | A2 | propagated_noise_width_above_high | 7406 | +306.00 | ps | 153.00 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_low | 504 | -50.52 | mV | 0.63 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_high | 504 | -39.76 | mV | 0.50 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_below_low | 504 | -0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | noise_immunity_above_high | 504 | -0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_low | 4536 | +5.58 | mV | 0.37 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_low | 4536 | +259.33 | ps | 129.67 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_high | 4032 | +6.29 | mV | 0.42 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_high | 4032 | +302.55 | ps | 151.28 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_below_low | 2016 | +3.00 | mV | 0.20 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_below_low | 2016 | +371.57 | ps | 185.78 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_height_above_high | 2016 | +2.32 | mV | 0.15 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | propagated_noise_width_above_high | 2016 | +563.54 | ps | 281.77 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_low | 504 | -39.93 | mV | 0.50 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_high | 504 | -38.19 | mV | 0.48 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_below_low | 504 | -0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | noise_immunity_above_high | 504 | -0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_low | 4536 | +8.76 | mV | 0.58 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_low | 4536 | +292.92 | ps | 146.46 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_high | 4032 | +7.25 | mV | 0.48 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_high | 4032 | +304.13 | ps | 102.18 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_below_low | 2016 | +1.69 | mV | 0.11 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_below_low | 2016 | +373.20 | ps | 186.60 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_above_high | 2016 | +2.25 | mV | 0.15 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_above_high | 2016 | +563.51 | ps | 281.76 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_low | 504 | -34.55 | mV | 0.43 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_high | 504 | -39.93 | mV | 0.50 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_below_low | 504 | -0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | noise_immunity_above_high | 504 | -0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_low | 4536 | +5.22 | mV | 0.35 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_low | 4536 | +250.95 | ps | 125.47 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_high | 4032 | +6.27 | mV | 0.42 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_high | 4032 | +238.27 | ps | 119.14 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_below_low | 2016 | +2.99 | mV | 0.20 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_below_low | 2016 | +371.56 | ps | 185.78 | no | yes |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_height_above_high | 2016 | +1.85 | mV | 0.12 | yes |  |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | propagated_noise_width_above_high | 2016 | +356.75 | ps | 178.38 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[B] | noise_immunity_low | 966 | -61.28 | mV | 0.77 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | noise_immunity_high | 966 | -35.42 | mV | 0.44 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | noise_immunity_below_low | 966 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | noise_immunity_above_high | 966 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_height_low | 8694 | +1.90 | mV | 0.13 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_width_low | 8694 | +76.92 | ps | 38.46 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_height_high | 8694 | +1.71 | mV | 0.11 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_width_high | 8694 | +83.67 | ps | 41.83 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_height_below_low | 3864 | +3.68 | mV | 0.25 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_width_below_low | 3864 | +82.16 | ps | 41.08 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_height_above_high | 3864 | +1.52 | mV | 0.10 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[B] | propagated_noise_width_above_high | 3864 | +15.18 | ps | 7.59 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[!B] | noise_immunity_low | 966 | -44.36 | mV | 0.55 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | noise_immunity_high | 966 | -42.79 | mV | 0.54 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | noise_immunity_below_low | 966 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | noise_immunity_above_high | 966 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_low | 8694 | +6.21 | mV | 0.41 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_low | 8694 | +690.33 | ps | 345.16 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_high | 8694 | +5.73 | mV | 0.38 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_high | 8694 | +538.11 | ps | 269.06 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_below_low | 3864 | +1.61 | mV | 0.11 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_below_low | 3864 | +353.45 | ps | 176.73 | no | yes |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_height_above_high | 3864 | +2.81 | mV | 0.19 | yes |  |
| ss_150C_1v60 | xnor2_1 | A[!B] | propagated_noise_width_above_high | 3864 | +245.68 | ps | 122.84 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[A] | noise_immunity_low | 880 | -62.50 | mV | 0.78 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | noise_immunity_high | 880 | -38.19 | mV | 0.48 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | noise_immunity_below_low | 880 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | noise_immunity_above_high | 880 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_height_low | 7040 | +3.74 | mV | 0.25 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_width_low | 7040 | +98.70 | ps | 49.35 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_height_high | 7920 | +3.59 | mV | 0.24 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_width_high | 7920 | +129.30 | ps | 64.65 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_height_below_low | 3520 | +5.03 | mV | 0.34 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_width_below_low | 3520 | +308.61 | ps | 154.31 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_height_above_high | 3520 | +4.35 | mV | 0.29 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[A] | propagated_noise_width_above_high | 3520 | +55.02 | ps | 27.51 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[!A] | noise_immunity_low | 880 | -41.15 | mV | 0.52 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | noise_immunity_high | 880 | -31.42 | mV | 0.39 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | noise_immunity_below_low | 880 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | noise_immunity_above_high | 880 | +0.00 | mV | 0.00 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_low | 7040 | +9.81 | mV | 0.65 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_low | 7040 | +377.10 | ps | 188.55 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_high | 7920 | +8.36 | mV | 0.56 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_high | 7920 | +717.17 | ps | 358.59 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_below_low | 3520 | +4.21 | mV | 0.28 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_below_low | 3520 | +195.92 | ps | 97.96 | no | yes |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_height_above_high | 3520 | +4.92 | mV | 0.33 | yes |  |
| ss_150C_1v60 | xnor2_1 | B[!A] | propagated_noise_width_above_high | 3520 | +360.81 | ps | 180.40 | no | yes |

## 2 Tables left out

The tables below miss their bound. Each is left out of the written Liberty file and stands on `signoff/pending` with its measured error.

- `miss  sky130_fd_sc_hd__buf_8/ss_125C_1v60 A propagated_noise_width_low: 3040 points, worst error +171.31 ps against 2.00 ps allowed (85.66 of the bound) at (0.966667, 0.829059, 0.178973), at the onset (peak 0.000 mV simulated, 3.119 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_125C_1v60 A propagated_noise_width_high: 3040 points, worst error +201.54 ps against 2.00 ps allowed (100.77 of the bound) at (0.966667, 0.978054, 0.40815), at the onset (peak 0.000 mV simulated, 2.724 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_125C_1v60 A propagated_noise_width_below_low: 3040 points, worst error -12.97 ps against 2.00 ps allowed (6.49 of the bound) at (0.06, 1.40667, 0.110693), at the onset (peak 2.345 mV simulated, 2.211 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_125C_1v60 A propagated_noise_width_above_high: 3040 points, worst error +16.04 ps against 2.00 ps allowed (8.02 of the bound) at (0.05, 0.953333, 0.0651733), at the onset (peak 0.000 mV simulated, 1.472 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A1 propagated_noise_width_low: 21252 points, worst error +414.90 ps against 2.00 ps allowed (207.45 of the bound) at (0.933333, 0.619375, 0.0778539), at the onset (peak 0.000 mV simulated, 1.968 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A1 propagated_noise_width_high: 19320 points, worst error +398.48 ps against 2.00 ps allowed (199.24 of the bound) at (0.933333, 0.714375, 0.0326449), at the onset (peak 0.000 mV simulated, 2.210 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A1 propagated_noise_width_below_low: 6762 points, worst error +311.81 ps against 2.00 ps allowed (155.90 of the bound) at (0.766667, 0.443333, 0.0113247), at the onset (peak 0.000 mV simulated, 1.416 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A1 propagated_noise_width_above_high: 6762 points, worst error +185.63 ps against 2.00 ps allowed (92.81 of the bound) at (0.666667, 1.40667, 0.0399401), at the onset (peak 0.000 mV simulated, 1.358 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A2 propagated_noise_width_low: 24334 points, worst error +333.41 ps against 2.00 ps allowed (166.71 of the bound) at (0.360417, 0.770323, 0.224423), at the onset (peak 0.000 mV simulated, 1.451 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A2 propagated_noise_width_high: 17986 points, worst error +286.07 ps against 2.00 ps allowed (143.04 of the bound) at (0.766667, 0.712891, 0.138551), at the onset (peak 0.000 mV simulated, 1.409 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A2 propagated_noise_width_below_low: 7406 points, worst error +158.52 ps against 2.00 ps allowed (79.26 of the bound) at (0.966667, 0.216667, 0.115132), at the onset (peak 0.000 mV simulated, 1.424 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 A2 propagated_noise_width_above_high: 7406 points, worst error +292.48 ps against 2.00 ps allowed (146.24 of the bound) at (0.866667, 1.40667, 0.0886865), at the onset (peak 0.000 mV simulated, 1.341 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[!A1&A2] propagated_noise_width_low: 6480 points, worst error +324.89 ps against 2.00 ps allowed (162.44 of the bound) at (0.733333, 0.264329, 0.0307659), at the onset (peak 0.000 mV simulated, 1.558 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[!A1&A2] propagated_noise_width_high: 6480 points, worst error +202.91 ps against 2.00 ps allowed (101.45 of the bound) at (0.866667, 0.403789, 0.0561889), at the onset (peak 0.000 mV simulated, 0.845 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[!A1&A2] propagated_noise_width_below_low: 2880 points, worst error +439.84 ps against 2.00 ps allowed (219.92 of the bound) at (0.933333, 0.386667, 0.00081377), at the onset (peak 0.000 mV simulated, 1.632 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[!A1&A2] propagated_noise_width_above_high: 2880 points, worst error +290.86 ps against 2.00 ps allowed (145.43 of the bound) at (0.733333, 0.386667, 0.0941027), at the onset (peak 0.000 mV simulated, 1.621 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&!A2] propagated_noise_width_low: 6480 points, worst error +458.95 ps against 2.00 ps allowed (229.47 of the bound) at (0.933333, 0.616901, 0.255649), at the onset (peak 0.000 mV simulated, 1.812 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&!A2] propagated_noise_width_high: 6480 points, worst error +204.27 ps against 2.00 ps allowed (102.13 of the bound) at (0.866667, 0.405768, 0.0561889), at the onset (peak 0.000 mV simulated, 0.850 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&!A2] propagated_noise_width_below_low: 2880 points, worst error +431.42 ps against 2.00 ps allowed (215.71 of the bound) at (0.933333, 0.386667, 0.00081377), at the onset (peak 0.000 mV simulated, 1.592 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&!A2] propagated_noise_width_above_high: 2880 points, worst error +290.84 ps against 2.00 ps allowed (145.42 of the bound) at (0.733333, 0.386667, 0.0941027), at the onset (peak 0.000 mV simulated, 1.621 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&A2] propagated_noise_width_low: 6480 points, worst error +320.97 ps against 2.00 ps allowed (160.48 of the bound) at (0.733333, 0.263216, 0.0307659), at the onset (peak 0.000 mV simulated, 1.549 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&A2] propagated_noise_width_high: 6480 points, worst error +441.18 ps against 2.00 ps allowed (220.59 of the bound) at (0.933333, 0.648568, 0.138551), at the onset (peak 0.000 mV simulated, 1.579 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&A2] propagated_noise_width_below_low: 2880 points, worst error +439.79 ps against 2.00 ps allowed (219.90 of the bound) at (0.933333, 0.386667, 0.00081377), at the onset (peak 0.000 mV simulated, 1.632 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_125C_1v60 B1[A1&A2] propagated_noise_width_above_high: 2880 points, worst error +510.07 ps against 2.00 ps allowed (255.04 of the bound) at (0.933333, 0.726667, 0.0480645), at the onset (peak 0.000 mV simulated, 1.457 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[B] propagated_noise_width_low: 8316 points, worst error +71.23 ps against 2.00 ps allowed (35.62 of the bound) at (0.966667, 0.833154, 0.0380004), at the onset (peak 0.000 mV simulated, 1.254 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[B] propagated_noise_width_high: 8316 points, worst error +82.94 ps against 2.00 ps allowed (41.47 of the bound) at (0.966667, 0.882338, 0.0147451), at the onset (peak 0.000 mV simulated, 1.708 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[B] propagated_noise_width_below_low: 3696 points, worst error +75.34 ps against 2.00 ps allowed (37.67 of the bound) at (0.225, 1.06667, 0.0055032), at the onset (peak 1.980 mV simulated, 1.490 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[B] propagated_noise_width_above_high: 3696 points, worst error +13.58 ps against 2.00 ps allowed (6.79 of the bound) at (0.05, 0.386667, 0.00196601), at the onset (peak 0.000 mV simulated, 1.551 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[!B] propagated_noise_width_low: 8316 points, worst error +520.55 ps against 2.00 ps allowed (260.27 of the bound) at (0.966667, 0.623828, 0.0380004), at the onset (peak 1.902 mV simulated, 2.210 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[!B] propagated_noise_width_high: 8316 points, worst error +440.54 ps against 2.00 ps allowed (220.27 of the bound) at (0.966667, 0.720807, 0.0209317), at the onset (peak 0.000 mV simulated, 2.343 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[!B] propagated_noise_width_below_low: 3696 points, worst error +354.32 ps against 2.00 ps allowed (177.16 of the bound) at (0.666667, 0.386667, 0.00768553), at the onset (peak 0.000 mV simulated, 1.574 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 A[!B] propagated_noise_width_above_high: 3696 points, worst error +196.98 ps against 2.00 ps allowed (98.49 of the bound) at (0.516667, 1.06667, 0.0175572), at the onset (peak 0.000 mV simulated, 1.379 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[A] propagated_noise_width_low: 9108 points, worst error +111.18 ps against 2.68 ps allowed (41.45 of the bound) at (0.370833, 0.82232, 0.00102572), at the onset (peak 2.542 mV simulated, 3.027 mV tabulated, 2.603 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[A] propagated_noise_width_high: 8096 points, worst error +121.32 ps against 2.00 ps allowed (60.66 of the bound) at (0.966667, 0.7025, 0.0336521), at the onset (peak 0.000 mV simulated, 1.925 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[A] propagated_noise_width_below_low: 4048 points, worst error +350.32 ps against 2.00 ps allowed (175.16 of the bound) at (0.966667, 1.40667, 0.0979332), at the onset (peak 0.000 mV simulated, 1.571 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[A] propagated_noise_width_above_high: 4048 points, worst error +63.41 ps against 2.00 ps allowed (31.70 of the bound) at (0.173333, 0.726667, 0.00768553), at the onset (peak 1.991 mV simulated, 1.531 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[!A] propagated_noise_width_low: 9108 points, worst error +308.63 ps against 2.00 ps allowed (154.31 of the bound) at (0.733333, 0.700202, 0.11661), at the onset (peak 0.000 mV simulated, 1.230 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[!A] propagated_noise_width_high: 8096 points, worst error +635.49 ps against 2.00 ps allowed (317.74 of the bound) at (0.966667, 0.719818, 0.0867268), at the onset (peak 0.000 mV simulated, 2.439 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[!A] propagated_noise_width_below_low: 4048 points, worst error +234.51 ps against 2.00 ps allowed (117.25 of the bound) at (0.933333, 0.273333, 0.0941977), at the onset (peak 0.000 mV simulated, 1.151 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_125C_1v60 B[!A] propagated_noise_width_above_high: 4048 points, worst error +266.06 ps against 2.00 ps allowed (133.03 of the bound) at (0.516667, 0.726667, 0.0108081), at the onset (peak 0.000 mV simulated, 1.442 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_150C_1v60 A propagated_noise_width_low: 3496 points, worst error +179.49 ps against 2.00 ps allowed (89.75 of the bound) at (0.966667, 0.827699, 0.249686), at the onset (peak 0.000 mV simulated, 2.959 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_150C_1v60 A propagated_noise_width_high: 3496 points, worst error +224.63 ps against 2.00 ps allowed (112.32 of the bound) at (0.966667, 0.95152, 0.5314), at the onset (peak 0.000 mV simulated, 2.314 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_150C_1v60 A propagated_noise_width_below_low: 3496 points, worst error -14.70 ps against 2.13 ps allowed (6.90 of the bound) at (0.06, 1.40667, 0.110693), at the onset (peak 2.399 mV simulated, 2.268 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__buf_8/ss_150C_1v60 A propagated_noise_width_above_high: 3496 points, worst error +17.24 ps against 2.00 ps allowed (8.62 of the bound) at (0.05, 0.953333, 0.0651733), at the onset (peak 0.000 mV simulated, 1.537 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A1 propagated_noise_width_low: 19228 points, worst error +591.47 ps against 2.00 ps allowed (295.74 of the bound) at (0.933333, 0.618385, 0.0941027), at the onset (peak 0.000 mV simulated, 2.215 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A1 propagated_noise_width_high: 19228 points, worst error +492.47 ps against 2.00 ps allowed (246.23 of the bound) at (0.933333, 0.692109, 0.0778539), at the onset (peak 0.000 mV simulated, 2.374 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A1 propagated_noise_width_below_low: 7084 points, worst error +314.84 ps against 2.00 ps allowed (157.42 of the bound) at (0.766667, 0.443333, 0.0106729), at the onset (peak 0.000 mV simulated, 1.418 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A1 propagated_noise_width_above_high: 7084 points, worst error +217.97 ps against 2.00 ps allowed (108.99 of the bound) at (0.666667, 1.40667, 0.0643133), at the onset (peak 0.000 mV simulated, 1.348 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A2 propagated_noise_width_low: 24334 points, worst error +368.93 ps against 2.00 ps allowed (184.47 of the bound) at (0.433333, 0.734731, 0.224423), at the onset (peak 0.000 mV simulated, 1.517 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A2 propagated_noise_width_high: 17986 points, worst error +382.98 ps against 2.00 ps allowed (191.49 of the bound) at (0.966667, 0.628193, 0.115132), at the onset (peak 0.000 mV simulated, 1.644 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A2 propagated_noise_width_below_low: 8464 points, worst error +117.97 ps against 2.00 ps allowed (58.98 of the bound) at (0.933333, 0.174167, 0.0561889), at the onset (peak 1.906 mV simulated, 0.737 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 A2 propagated_noise_width_above_high: 7406 points, worst error +306.00 ps against 2.00 ps allowed (153.00 of the bound) at (0.733333, 1.06667, 0.0616051), at the onset (peak 0.000 mV simulated, 1.358 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[!A1&A2] propagated_noise_width_low: 4536 points, worst error +259.33 ps against 2.00 ps allowed (129.67 of the bound) at (0.866667, 0.265443, 0.00081377), at the onset (peak 0.000 mV simulated, 1.735 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[!A1&A2] propagated_noise_width_high: 4032 points, worst error +302.55 ps against 2.00 ps allowed (151.28 of the bound) at (0.866667, 0.633229, 0.255649), at the onset (peak 1.926 mV simulated, 1.622 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[!A1&A2] propagated_noise_width_below_low: 2016 points, worst error +371.57 ps against 2.00 ps allowed (185.78 of the bound) at (0.866667, 0.386667, 0.0213712), at the onset (peak 0.000 mV simulated, 1.686 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[!A1&A2] propagated_noise_width_above_high: 2016 points, worst error +563.54 ps against 2.00 ps allowed (281.77 of the bound) at (0.866667, 0.386667, 0.00081377), at the onset (peak 0.000 mV simulated, 1.668 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&!A2] propagated_noise_width_low: 4536 points, worst error +292.92 ps against 2.00 ps allowed (146.46 of the bound) at (0.866667, 0.275091, 0.00234579), at the onset (peak 0.000 mV simulated, 1.731 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&!A2] propagated_noise_width_high: 4032 points, worst error +304.13 ps against 2.98 ps allowed (102.18 of the bound) at (0.866667, 0.638177, 0.255649), at the onset (peak 1.963 mV simulated, 1.664 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&!A2] propagated_noise_width_below_low: 2016 points, worst error +373.20 ps against 2.00 ps allowed (186.60 of the bound) at (0.866667, 0.386667, 0.0157344), at the onset (peak 0.000 mV simulated, 1.691 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&!A2] propagated_noise_width_above_high: 2016 points, worst error +563.51 ps against 2.00 ps allowed (281.76 of the bound) at (0.866667, 0.386667, 0.00081377), at the onset (peak 0.000 mV simulated, 1.668 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&A2] propagated_noise_width_low: 4536 points, worst error +250.95 ps against 2.00 ps allowed (125.47 of the bound) at (0.866667, 0.264082, 0.00081377), at the onset (peak 0.000 mV simulated, 1.717 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&A2] propagated_noise_width_high: 4032 points, worst error +238.27 ps against 2.00 ps allowed (119.14 of the bound) at (0.866667, 0.456696, 0.0307659), at the onset (peak 0.000 mV simulated, 1.618 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&A2] propagated_noise_width_below_low: 2016 points, worst error +371.56 ps against 2.00 ps allowed (185.78 of the bound) at (0.866667, 0.386667, 0.0213712), at the onset (peak 0.000 mV simulated, 1.686 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__o21ai_2/ss_150C_1v60 B1[A1&A2] propagated_noise_width_above_high: 2016 points, worst error +356.75 ps against 2.00 ps allowed (178.38 of the bound) at (0.558333, 0.386667, 0.00545837), at the onset (peak 0.000 mV simulated, 1.642 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[B] propagated_noise_width_low: 8694 points, worst error +76.92 ps against 2.00 ps allowed (38.46 of the bound) at (0.866667, 0.852167, 0.0466971), at the onset (peak 0.000 mV simulated, 1.270 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[B] propagated_noise_width_high: 8694 points, worst error +83.67 ps against 2.00 ps allowed (41.83 of the bound) at (0.966667, 0.858248, 0.0141826), at the onset (peak 0.000 mV simulated, 1.706 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[B] propagated_noise_width_below_low: 3864 points, worst error +82.16 ps against 2.00 ps allowed (41.08 of the bound) at (0.173333, 0.726667, 0.00506674), at the onset (peak 0.000 mV simulated, 1.524 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[B] propagated_noise_width_above_high: 3864 points, worst error +15.18 ps against 2.00 ps allowed (7.59 of the bound) at (0.06, 1.29333, 0.0096833), at the onset (peak 0.000 mV simulated, 1.263 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[!B] propagated_noise_width_low: 8694 points, worst error +690.33 ps against 2.00 ps allowed (345.16 of the bound) at (0.966667, 0.622839, 0.0423488), at the onset (peak 0.000 mV simulated, 2.573 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[!B] propagated_noise_width_high: 8694 points, worst error +538.11 ps against 2.00 ps allowed (269.06 of the bound) at (0.966667, 0.698047, 0.0466971), at the onset (peak 0.000 mV simulated, 2.391 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[!B] propagated_noise_width_below_low: 3864 points, worst error +353.45 ps against 2.00 ps allowed (176.73 of the bound) at (0.666667, 0.386667, 0.00768553), at the onset (peak 0.000 mV simulated, 1.572 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 A[!B] propagated_noise_width_above_high: 3864 points, worst error +245.68 ps against 2.00 ps allowed (122.84 of the bound) at (0.666667, 1.40667, 0.0293037), at the onset (peak 1.900 mV simulated, 1.362 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[A] propagated_noise_width_low: 7040 points, worst error +98.70 ps against 2.00 ps allowed (49.35 of the bound) at (0.966667, 0.854371, 0.0755205), at the onset (peak 0.000 mV simulated, 1.305 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[A] propagated_noise_width_high: 7920 points, worst error +129.30 ps against 2.00 ps allowed (64.65 of the bound) at (0.966667, 0.684688, 0.0539444), at the onset (peak 0.000 mV simulated, 1.793 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[A] propagated_noise_width_below_low: 3520 points, worst error +308.61 ps against 2.00 ps allowed (154.31 of the bound) at (0.666667, 1.06667, 0.0380004), at the onset (peak 0.000 mV simulated, 1.832 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[A] propagated_noise_width_above_high: 3520 points, worst error +55.02 ps against 2.00 ps allowed (27.51 of the bound) at (0.111667, 0.386667, 0.0055032), at the onset (peak 1.954 mV simulated, 1.706 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[!A] propagated_noise_width_low: 7040 points, worst error +377.10 ps against 2.00 ps allowed (188.55 of the bound) at (0.391667, 0.753542, 0.131552), at the onset (peak 0.000 mV simulated, 1.259 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[!A] propagated_noise_width_high: 7920 points, worst error +717.17 ps against 2.00 ps allowed (358.59 of the bound) at (0.966667, 0.702005, 0.131552), at the onset (peak 0.000 mV simulated, 2.440 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[!A] propagated_noise_width_below_low: 3520 points, worst error +195.92 ps against 2.00 ps allowed (97.96 of the bound) at (0.933333, 0.273333, 0.11661), at the onset (peak 0.000 mV simulated, 1.016 mV tabulated, 0.000 mV at the least corner of its cell)`
- `miss  sky130_fd_sc_hd__xnor2_1/ss_150C_1v60 B[!A] propagated_noise_width_above_high: 3520 points, worst error +360.81 ps against 2.00 ps allowed (180.40 of the bound) at (0.766667, 1.06667, 0.0175572), at the onset (peak 0.000 mV simulated, 1.394 mV tabulated, 0.000 mV at the least corner of its cell)`

## 3 Height axes

Each propagated table's height axis ends at 95 % of the lowest immunity of its side state over its widths and loads. The table below gives that end and the gap from it to the largest immunity of the same side state and region. Heights in the gap lie outside the table.

| corner | cell | pin | region | axis end (V) | largest immunity (V) | gap (V) |
|---|---|---|---|---|---|---|
| ss_125C_1v60 | o21ai_2 | A1 | low | 0.8491 | 1.6000 | 0.7509 |
| ss_125C_1v60 | o21ai_2 | A1 | high | 0.9916 | 1.6000 | 0.6084 |
| ss_125C_1v60 | o21ai_2 | A1 | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | A1 | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | A2 | low | 0.7986 | 1.6000 | 0.8014 |
| ss_125C_1v60 | o21ai_2 | A2 | high | 0.9893 | 1.6000 | 0.6107 |
| ss_125C_1v60 | o21ai_2 | A2 | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | A2 | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | low | 0.7860 | 1.6000 | 0.8140 |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | high | 0.8914 | 1.6000 | 0.7086 |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | B1[!A1&A2] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | low | 0.8454 | 1.6000 | 0.7546 |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | high | 0.8973 | 1.6000 | 0.7027 |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | low | 0.7793 | 1.6000 | 0.8207 |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | high | 0.8929 | 1.6000 | 0.7071 |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | o21ai_2 | B1[A1&A2] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | buf_8 | A | low | 0.8899 | 1.6000 | 0.7101 |
| ss_125C_1v60 | buf_8 | A | high | 1.0524 | 1.6000 | 0.5476 |
| ss_125C_1v60 | buf_8 | A | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | buf_8 | A | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | A[!B] | low | 0.8557 | 1.6000 | 0.7443 |
| ss_125C_1v60 | xnor2_1 | A[!B] | high | 1.0012 | 1.6000 | 0.5988 |
| ss_125C_1v60 | xnor2_1 | A[!B] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | A[!B] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | A[B] | low | 0.8624 | 1.6000 | 0.7376 |
| ss_125C_1v60 | xnor2_1 | A[B] | high | 1.0057 | 1.6000 | 0.5943 |
| ss_125C_1v60 | xnor2_1 | A[B] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | A[B] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | B[!A] | low | 0.8082 | 1.6000 | 0.7918 |
| ss_125C_1v60 | xnor2_1 | B[!A] | high | 0.9997 | 1.6000 | 0.6003 |
| ss_125C_1v60 | xnor2_1 | B[!A] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | B[!A] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | B[A] | low | 0.8587 | 1.6000 | 0.7413 |
| ss_125C_1v60 | xnor2_1 | B[A] | high | 0.9738 | 1.6000 | 0.6263 |
| ss_125C_1v60 | xnor2_1 | B[A] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_125C_1v60 | xnor2_1 | B[A] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | A1 | low | 0.8476 | 1.6000 | 0.7524 |
| ss_150C_1v60 | o21ai_2 | A1 | high | 0.9582 | 1.6000 | 0.6418 |
| ss_150C_1v60 | o21ai_2 | A1 | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | A1 | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | A2 | low | 0.7979 | 1.6000 | 0.8021 |
| ss_150C_1v60 | o21ai_2 | A2 | high | 0.9626 | 1.6000 | 0.6374 |
| ss_150C_1v60 | o21ai_2 | A2 | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | A2 | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | low | 0.7927 | 1.6000 | 0.8073 |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | high | 0.8698 | 1.6000 | 0.7302 |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | B1[!A1&A2] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | low | 0.8505 | 1.6000 | 0.7495 |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | high | 0.8773 | 1.6000 | 0.7227 |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | B1[A1&!A2] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | low | 0.7845 | 1.6000 | 0.8155 |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | high | 0.8721 | 1.6000 | 0.7279 |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | o21ai_2 | B1[A1&A2] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | buf_8 | A | low | 0.8884 | 1.6000 | 0.7116 |
| ss_150C_1v60 | buf_8 | A | high | 1.0235 | 1.6000 | 0.5765 |
| ss_150C_1v60 | buf_8 | A | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | buf_8 | A | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | A[!B] | low | 0.8543 | 1.6000 | 0.7457 |
| ss_150C_1v60 | xnor2_1 | A[!B] | high | 0.9671 | 1.6000 | 0.6329 |
| ss_150C_1v60 | xnor2_1 | A[!B] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | A[!B] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | A[B] | low | 0.8595 | 1.6000 | 0.7405 |
| ss_150C_1v60 | xnor2_1 | A[B] | high | 0.9775 | 1.6000 | 0.6225 |
| ss_150C_1v60 | xnor2_1 | A[B] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | A[B] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | B[!A] | low | 0.8075 | 1.6000 | 0.7925 |
| ss_150C_1v60 | xnor2_1 | B[!A] | high | 0.9730 | 1.6000 | 0.6270 |
| ss_150C_1v60 | xnor2_1 | B[!A] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | B[!A] | above_high | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | B[A] | low | 0.8617 | 1.6000 | 0.7383 |
| ss_150C_1v60 | xnor2_1 | B[A] | high | 0.9470 | 1.6000 | 0.6530 |
| ss_150C_1v60 | xnor2_1 | B[A] | below_low | 1.5200 | 1.6000 | 0.0800 |
| ss_150C_1v60 | xnor2_1 | B[A] | above_high | 1.5200 | 1.6000 | 0.0800 |

## 4 Entries at the search limit

An immunity entry at the search limit means that the output did not fail at that height. It is a measured bound from a good run. The entries are listed below by width, with the loads in pF.

- ss_125C_1v60 o21ai_2 A1 noise_immunity_low: 278 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.07 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.0825 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.2375 ns: every load from 0.028887 to the last, 0.286875
  - width 0.25625 ns: every load from 0.028887 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.33125 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.35 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.475 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.0832702 to the last, 0.286875
  - width 0.7 ns: every load from 0.099519 to the last, 0.286875
  - width 0.8 ns: every load from 0.099519 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A1 noise_immunity_high: 382 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.2 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.2375 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.25625 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.275 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.33125 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.35 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.475 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.6 ns: every load from 0.028887 to the last, 0.286875
  - width 0.7 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.8 ns: every load from 0.0426482 to the last, 0.286875
  - width 1 ns: every load from 0.0507726 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A1 noise_immunity_below_low: 528 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.25625 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.33125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A1 noise_immunity_above_high: 528 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.25625 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.33125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A2 noise_immunity_low: 281 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.07 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0070879 to the last, 0.286875
  - width 0.095 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.14 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.44375 ns: every load from 0.058897 to the last, 0.286875
  - width 0.475 ns: every load from 0.058897 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.099519 to the last, 0.286875
  - width 0.7 ns: every load from 0.099519 to the last, 0.286875
  - width 0.8 ns: every load from 0.122939 to the last, 0.286875
  - width 0.9 ns: every load from 0.122939 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A2 noise_immunity_high: 423 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.14 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.16 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.2 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.275 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.35 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.44375 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.475 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.6 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.7 ns: every load from 0.028887 to the last, 0.286875
  - width 0.8 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.9 ns: every load from 0.0426482 to the last, 0.286875
  - width 1 ns: every load from 0.0426482 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A2 noise_immunity_below_low: 576 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.14 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.44375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 0.9 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 A2 noise_immunity_above_high: 576 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.14 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.44375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 0.9 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_low: 256 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.03 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.035 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.0475 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.05125 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.055 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.07 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.095 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.475 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.8 ns: every load from 0.099519 to the last, 0.286875
  - width 1 ns: every load from 0.122939 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_high: 279 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.035 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.0475 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.05125 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.07 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.16 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.2 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.275 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.6 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.8 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.0832702 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_below_low: 399 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_above_high: 399 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_low: 285 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.07 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.16 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.2 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.8 ns: every load from 0.099519 to the last, 0.286875
  - width 1 ns: every load from 0.122939 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_high: 281 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.035 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.04 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.0475 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.05125 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.07 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.16 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.2 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.275 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.6 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.8 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.0832702 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_below_low: 399 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_above_high: 399 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&A2] noise_immunity_low: 239 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.025 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.03 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.035 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.04 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.0475 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.05125 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.055 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.07 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.095 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.12 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.16 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.2 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.275 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.35 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.475 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.099519 to the last, 0.286875
  - width 0.8 ns: every load from 0.122939 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&A2] noise_immunity_high: 279 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.035 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.0475 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.05125 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.07 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.16 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.2 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.275 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.6 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.8 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.0832702 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&A2] noise_immunity_below_low: 399 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 o21ai_2 B1[A1&A2] noise_immunity_above_high: 399 of 399 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.035 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.05125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_125C_1v60 buf_8 A noise_immunity_low: 243 of 420 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.05 to the last, 5
  - width 0.12 ns: every load from 0.0955198 to the last, 5
  - width 0.16 ns: every load from 0.11828 to the last, 5
  - width 0.18 ns: every load from 0.11828 to the last, 5
  - width 0.2 ns: every load from 0.14104 to the last, 5
  - width 0.2375 ns: every load from 0.163799 to the last, 5
  - width 0.275 ns: every load from 0.209319 to the last, 5
  - width 0.3125 ns: every load from 0.232079 to the last, 5
  - width 0.35 ns: every load from 0.2849 to the last, 5
  - width 0.4125 ns: every load from 0.337722 to the last, 5
  - width 0.475 ns: every load from 0.443364 to the last, 5
  - width 0.5375 ns: every load from 0.443364 to the last, 5
  - width 0.6 ns: every load from 0.549007 to the last, 5
  - width 0.7 ns: every load from 0.549007 to the last, 5
  - width 0.8 ns: every load from 0.654649 to the last, 5
  - width 0.9 ns: every load from 0.760292 to the last, 5
  - width 1 ns: every load from 0.865935 to the last, 5
- ss_125C_1v60 buf_8 A noise_immunity_high: 244 of 420 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.0005 to the last, 5
  - width 0.12 ns: every load from 0.0005 to the last, 5
  - width 0.16 ns: every load from 0.0107722 to the last, 5
  - width 0.18 ns: every load from 0.05 to the last, 5
  - width 0.2 ns: every load from 0.05 to the last, 5
  - width 0.2375 ns: every load from 0.11828 to the last, 5
  - width 0.275 ns: every load from 0.186559 to the last, 5
  - width 0.3125 ns: every load from 0.2849 to the last, 5
  - width 0.35 ns: every load from 0.337722 to the last, 5
  - width 0.4125 ns: every load from 0.443364 to the last, 5
  - width 0.475 ns: every load from 0.549007 to the last, 5
  - width 0.5375 ns: every load from 0.549007 to the last, 5
  - width 0.6 ns: every load from 0.654649 to the last, 5
  - width 0.7 ns: every load from 0.760292 to the last, 5
  - width 0.8 ns: 1.07722, 5
  - width 0.9 ns: 1.07722, 5
  - width 1 ns: 5
- ss_125C_1v60 buf_8 A noise_immunity_below_low: 420 of 420 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.0005 to the last, 5
  - width 0.12 ns: every load from 0.0005 to the last, 5
  - width 0.16 ns: every load from 0.0005 to the last, 5
  - width 0.18 ns: every load from 0.0005 to the last, 5
  - width 0.2 ns: every load from 0.0005 to the last, 5
  - width 0.2375 ns: every load from 0.0005 to the last, 5
  - width 0.275 ns: every load from 0.0005 to the last, 5
  - width 0.3125 ns: every load from 0.0005 to the last, 5
  - width 0.35 ns: every load from 0.0005 to the last, 5
  - width 0.4125 ns: every load from 0.0005 to the last, 5
  - width 0.475 ns: every load from 0.0005 to the last, 5
  - width 0.5375 ns: every load from 0.0005 to the last, 5
  - width 0.6 ns: every load from 0.0005 to the last, 5
  - width 0.7 ns: every load from 0.0005 to the last, 5
  - width 0.8 ns: every load from 0.0005 to the last, 5
  - width 0.9 ns: every load from 0.0005 to the last, 5
  - width 1 ns: every load from 0.0005 to the last, 5
- ss_125C_1v60 buf_8 A noise_immunity_above_high: 420 of 420 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.0005 to the last, 5
  - width 0.12 ns: every load from 0.0005 to the last, 5
  - width 0.16 ns: every load from 0.0005 to the last, 5
  - width 0.18 ns: every load from 0.0005 to the last, 5
  - width 0.2 ns: every load from 0.0005 to the last, 5
  - width 0.2375 ns: every load from 0.0005 to the last, 5
  - width 0.275 ns: every load from 0.0005 to the last, 5
  - width 0.3125 ns: every load from 0.0005 to the last, 5
  - width 0.35 ns: every load from 0.0005 to the last, 5
  - width 0.4125 ns: every load from 0.0005 to the last, 5
  - width 0.475 ns: every load from 0.0005 to the last, 5
  - width 0.5375 ns: every load from 0.0005 to the last, 5
  - width 0.6 ns: every load from 0.0005 to the last, 5
  - width 0.7 ns: every load from 0.0005 to the last, 5
  - width 0.8 ns: every load from 0.0005 to the last, 5
  - width 0.9 ns: every load from 0.0005 to the last, 5
  - width 1 ns: every load from 0.0005 to the last, 5
- ss_125C_1v60 xnor2_1 A[!B] noise_immunity_low: 317 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.095 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.1075 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.12 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.14 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.16 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.18 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.2 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0136202 to the last, 0.146494
  - width 0.275 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.35 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.475 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.6 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.7 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.8 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.9 ns: every load from 0.0568433 to the last, 0.146494
  - width 1 ns: every load from 0.0680496 to the last, 0.146494
- ss_125C_1v60 xnor2_1 A[!B] noise_immunity_high: 417 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.16 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.18 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.2 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.2375 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.275 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.35 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.4125 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.475 ns: every load from 0.011933 to the last, 0.146494
  - width 0.5375 ns: every load from 0.011933 to the last, 0.146494
  - width 0.6 ns: every load from 0.0136202 to the last, 0.146494
  - width 0.7 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.8 ns: every load from 0.018682 to the last, 0.146494
  - width 0.9 ns: every load from 0.0220565 to the last, 0.146494
  - width 1 ns: every load from 0.0264049 to the last, 0.146494
- ss_125C_1v60 xnor2_1 A[!B] noise_immunity_below_low: 506 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 A[!B] noise_immunity_above_high: 506 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 A[B] noise_immunity_low: 274 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.1075 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.12 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.14 ns: every load from 0.011933 to the last, 0.146494
  - width 0.16 ns: every load from 0.011933 to the last, 0.146494
  - width 0.18 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2 ns: every load from 0.018682 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.275 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.35 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.475 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.079256 to the last, 0.146494
  - width 0.9 ns: 0.101669, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_125C_1v60 xnor2_1 A[B] noise_immunity_high: 304 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.14 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.16 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.18 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2 ns: every load from 0.0136202 to the last, 0.146494
  - width 0.2375 ns: every load from 0.018682 to the last, 0.146494
  - width 0.275 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.35 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.475 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.9 ns: every load from 0.079256 to the last, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_125C_1v60 xnor2_1 A[B] noise_immunity_below_low: 506 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 A[B] noise_immunity_above_high: 506 of 506 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[!A] noise_immunity_low: 329 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.00089429 to the last, 0.146494
  - width 0.055 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.07 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.0825 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.095 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.12 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.14 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.16 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.18 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.275 ns: every load from 0.018682 to the last, 0.146494
  - width 0.35 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.475 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.6 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.7 ns: every load from 0.0481466 to the last, 0.146494
  - width 0.8 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.9 ns: every load from 0.0680496 to the last, 0.146494
  - width 1 ns: every load from 0.0680496 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[!A] noise_immunity_high: 451 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.00089429 to the last, 0.146494
  - width 0.16 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.18 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.2 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.2375 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.275 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.35 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.4125 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.44375 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.475 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.5375 ns: every load from 0.011933 to the last, 0.146494
  - width 0.6 ns: every load from 0.011933 to the last, 0.146494
  - width 0.7 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.8 ns: every load from 0.018682 to the last, 0.146494
  - width 0.9 ns: every load from 0.018682 to the last, 0.146494
  - width 1 ns: every load from 0.0220565 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[!A] noise_immunity_below_low: 552 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[!A] noise_immunity_above_high: 552 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[A] noise_immunity_low: 303 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.095 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.12 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.14 ns: every load from 0.011933 to the last, 0.146494
  - width 0.16 ns: every load from 0.011933 to the last, 0.146494
  - width 0.18 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2 ns: every load from 0.018682 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.275 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.35 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.475 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.079256 to the last, 0.146494
  - width 0.9 ns: every load from 0.0904623 to the last, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_125C_1v60 xnor2_1 B[A] noise_immunity_high: 324 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.14 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.16 ns: every load from 0.011933 to the last, 0.146494
  - width 0.18 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2375 ns: every load from 0.018682 to the last, 0.146494
  - width 0.275 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.35 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.475 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.9 ns: every load from 0.079256 to the last, 0.146494
  - width 1 ns: every load from 0.0904623 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[A] noise_immunity_below_low: 552 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_125C_1v60 xnor2_1 B[A] noise_immunity_above_high: 552 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.44375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 o21ai_2 A1 noise_immunity_low: 330 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.07 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.14 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.16 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.2 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.2375 ns: every load from 0.028887 to the last, 0.286875
  - width 0.25625 ns: every load from 0.028887 to the last, 0.286875
  - width 0.275 ns: every load from 0.028887 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.475 ns: every load from 0.058897 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.0832702 to the last, 0.286875
  - width 0.7 ns: every load from 0.099519 to the last, 0.286875
  - width 0.8 ns: every load from 0.099519 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A1 noise_immunity_high: 424 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.14 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.16 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.2 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.2375 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.25625 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.275 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.35 ns: every load from 0.0147949 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.475 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.5375 ns: every load from 0.028887 to the last, 0.286875
  - width 0.6 ns: every load from 0.028887 to the last, 0.286875
  - width 0.7 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.8 ns: every load from 0.0426482 to the last, 0.286875
  - width 1 ns: every load from 0.058897 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A1 noise_immunity_below_low: 552 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.14 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.25625 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A1 noise_immunity_above_high: 552 of 552 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.14 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.25625 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.29375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.3125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.38125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A2 noise_immunity_low: 278 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00347638 to the last, 0.286875
  - width 0.07 ns: every load from 0.00513246 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0070879 to the last, 0.286875
  - width 0.095 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.14 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.18 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.2 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.475 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.0832702 to the last, 0.286875
  - width 0.7 ns: every load from 0.099519 to the last, 0.286875
  - width 0.75 ns: every load from 0.099519 to the last, 0.286875
  - width 0.8 ns: every load from 0.122939 to the last, 0.286875
  - width 0.9 ns: every load from 0.122939 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A2 noise_immunity_high: 409 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.14 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.16 ns: every load from 0.00347638 to the last, 0.286875
  - width 0.18 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.2 ns: every load from 0.00513246 to the last, 0.286875
  - width 0.275 ns: every load from 0.0100211 to the last, 0.286875
  - width 0.35 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.475 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.6 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.7 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.75 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.8 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.9 ns: every load from 0.0426482 to the last, 0.286875
  - width 1 ns: every load from 0.0507726 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A2 noise_immunity_below_low: 576 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.14 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.18 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.75 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 0.9 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 A2 noise_immunity_above_high: 576 of 576 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.0825 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.1075 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.14 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.18 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.4125 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.5375 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 0.7 ns: every load from 0.0005 to the last, 0.286875
  - width 0.75 ns: every load from 0.0005 to the last, 0.286875
  - width 0.8 ns: every load from 0.0005 to the last, 0.286875
  - width 0.9 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_low: 178 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.03 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.07 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.095 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.475 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_high: 184 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.03 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.07 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.095 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.275 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.099519 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_below_low: 285 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[!A1&A2] noise_immunity_above_high: 285 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_low: 195 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.095 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.12 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.16 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.2 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.275 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_high: 186 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.07 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.095 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.275 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.099519 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_below_low: 285 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&!A2] noise_immunity_above_high: 285 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&A2] noise_immunity_low: 164 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.025 ns: every load from 0.00144131 to the last, 0.286875
  - width 0.03 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.04 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.055 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.07 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.095 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.12 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.16 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.2 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.275 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.35 ns: every load from 0.0507726 to the last, 0.286875
  - width 0.475 ns: every load from 0.0670214 to the last, 0.286875
  - width 0.6 ns: every load from 0.0832702 to the last, 0.286875
  - width 1 ns: every load from 0.146358 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&A2] noise_immunity_high: 184 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.03 ns: every load from 0.000970655 to the last, 0.286875
  - width 0.04 ns: every load from 0.00279802 to the last, 0.286875
  - width 0.055 ns: every load from 0.00415474 to the last, 0.286875
  - width 0.07 ns: every load from 0.00611018 to the last, 0.286875
  - width 0.095 ns: every load from 0.00806562 to the last, 0.286875
  - width 0.12 ns: every load from 0.0119765 to the last, 0.286875
  - width 0.16 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.2 ns: every load from 0.0176133 to the last, 0.286875
  - width 0.275 ns: every load from 0.0232502 to the last, 0.286875
  - width 0.35 ns: every load from 0.0345238 to the last, 0.286875
  - width 0.475 ns: every load from 0.0426482 to the last, 0.286875
  - width 0.6 ns: every load from 0.0670214 to the last, 0.286875
  - width 1 ns: every load from 0.099519 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&A2] noise_immunity_below_low: 285 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 o21ai_2 B1[A1&A2] noise_immunity_above_high: 285 of 285 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.286875
  - width 0.025 ns: every load from 0.0005 to the last, 0.286875
  - width 0.03 ns: every load from 0.0005 to the last, 0.286875
  - width 0.04 ns: every load from 0.0005 to the last, 0.286875
  - width 0.055 ns: every load from 0.0005 to the last, 0.286875
  - width 0.07 ns: every load from 0.0005 to the last, 0.286875
  - width 0.095 ns: every load from 0.0005 to the last, 0.286875
  - width 0.12 ns: every load from 0.0005 to the last, 0.286875
  - width 0.16 ns: every load from 0.0005 to the last, 0.286875
  - width 0.2 ns: every load from 0.0005 to the last, 0.286875
  - width 0.275 ns: every load from 0.0005 to the last, 0.286875
  - width 0.35 ns: every load from 0.0005 to the last, 0.286875
  - width 0.475 ns: every load from 0.0005 to the last, 0.286875
  - width 0.6 ns: every load from 0.0005 to the last, 0.286875
  - width 1 ns: every load from 0.0005 to the last, 0.286875
- ss_150C_1v60 buf_8 A noise_immunity_low: 285 of 480 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.05 to the last, 5
  - width 0.12 ns: every load from 0.0955198 to the last, 5
  - width 0.16 ns: every load from 0.11828 to the last, 5
  - width 0.18 ns: every load from 0.11828 to the last, 5
  - width 0.2 ns: every load from 0.14104 to the last, 5
  - width 0.2375 ns: every load from 0.186559 to the last, 5
  - width 0.275 ns: every load from 0.209319 to the last, 5
  - width 0.3125 ns: every load from 0.232079 to the last, 5
  - width 0.35 ns: every load from 0.25849 to the last, 5
  - width 0.4125 ns: every load from 0.337722 to the last, 5
  - width 0.475 ns: every load from 0.390543 to the last, 5
  - width 0.5375 ns: every load from 0.443364 to the last, 5
  - width 0.6 ns: every load from 0.496186 to the last, 5
  - width 0.7 ns: every load from 0.549007 to the last, 5
  - width 0.8 ns: every load from 0.654649 to the last, 5
  - width 0.9 ns: every load from 0.760292 to the last, 5
  - width 1 ns: every load from 0.865935 to the last, 5
- ss_150C_1v60 buf_8 A noise_immunity_high: 280 of 480 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.0005 to the last, 5
  - width 0.12 ns: every load from 0.0005 to the last, 5
  - width 0.16 ns: every load from 0.0107722 to the last, 5
  - width 0.18 ns: every load from 0.05 to the last, 5
  - width 0.2 ns: every load from 0.0955198 to the last, 5
  - width 0.2375 ns: every load from 0.14104 to the last, 5
  - width 0.275 ns: every load from 0.209319 to the last, 5
  - width 0.3125 ns: every load from 0.25849 to the last, 5
  - width 0.35 ns: every load from 0.337722 to the last, 5
  - width 0.4125 ns: every load from 0.390543 to the last, 5
  - width 0.475 ns: every load from 0.496186 to the last, 5
  - width 0.5375 ns: every load from 0.549007 to the last, 5
  - width 0.6 ns: every load from 0.654649 to the last, 5
  - width 0.7 ns: every load from 0.760292 to the last, 5
  - width 0.8 ns: 1.07722, 5
  - width 0.9 ns: 1.07722, 5
  - width 1 ns: 5
- ss_150C_1v60 buf_8 A noise_immunity_below_low: 480 of 480 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.0005 to the last, 5
  - width 0.12 ns: every load from 0.0005 to the last, 5
  - width 0.16 ns: every load from 0.0005 to the last, 5
  - width 0.18 ns: every load from 0.0005 to the last, 5
  - width 0.2 ns: every load from 0.0005 to the last, 5
  - width 0.2375 ns: every load from 0.0005 to the last, 5
  - width 0.275 ns: every load from 0.0005 to the last, 5
  - width 0.3125 ns: every load from 0.0005 to the last, 5
  - width 0.35 ns: every load from 0.0005 to the last, 5
  - width 0.4125 ns: every load from 0.0005 to the last, 5
  - width 0.475 ns: every load from 0.0005 to the last, 5
  - width 0.5375 ns: every load from 0.0005 to the last, 5
  - width 0.6 ns: every load from 0.0005 to the last, 5
  - width 0.7 ns: every load from 0.0005 to the last, 5
  - width 0.8 ns: every load from 0.0005 to the last, 5
  - width 0.9 ns: every load from 0.0005 to the last, 5
  - width 1 ns: every load from 0.0005 to the last, 5
- ss_150C_1v60 buf_8 A noise_immunity_above_high: 480 of 480 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 5
  - width 0.04 ns: every load from 0.0005 to the last, 5
  - width 0.07 ns: every load from 0.0005 to the last, 5
  - width 0.095 ns: every load from 0.0005 to the last, 5
  - width 0.12 ns: every load from 0.0005 to the last, 5
  - width 0.16 ns: every load from 0.0005 to the last, 5
  - width 0.18 ns: every load from 0.0005 to the last, 5
  - width 0.2 ns: every load from 0.0005 to the last, 5
  - width 0.2375 ns: every load from 0.0005 to the last, 5
  - width 0.275 ns: every load from 0.0005 to the last, 5
  - width 0.3125 ns: every load from 0.0005 to the last, 5
  - width 0.35 ns: every load from 0.0005 to the last, 5
  - width 0.4125 ns: every load from 0.0005 to the last, 5
  - width 0.475 ns: every load from 0.0005 to the last, 5
  - width 0.5375 ns: every load from 0.0005 to the last, 5
  - width 0.6 ns: every load from 0.0005 to the last, 5
  - width 0.7 ns: every load from 0.0005 to the last, 5
  - width 0.8 ns: every load from 0.0005 to the last, 5
  - width 0.9 ns: every load from 0.0005 to the last, 5
  - width 1 ns: every load from 0.0005 to the last, 5
- ss_150C_1v60 xnor2_1 A[!B] noise_immunity_low: 336 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.0825 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.095 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.1075 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.12 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.14 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.16 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.18 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.2 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2375 ns: every load from 0.011933 to the last, 0.146494
  - width 0.25625 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.275 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.35 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.475 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.6 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.7 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.8 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.9 ns: every load from 0.0568433 to the last, 0.146494
  - width 1 ns: every load from 0.0680496 to the last, 0.146494
- ss_150C_1v60 xnor2_1 A[!B] noise_immunity_high: 426 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.16 ns: every load from 0.00179666 to the last, 0.146494
  - width 0.18 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.2 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.2375 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.25625 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.275 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.35 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.4125 ns: every load from 0.011933 to the last, 0.146494
  - width 0.475 ns: every load from 0.011933 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.6 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.7 ns: every load from 0.018682 to the last, 0.146494
  - width 0.8 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.9 ns: every load from 0.0264049 to the last, 0.146494
  - width 1 ns: every load from 0.0264049 to the last, 0.146494
- ss_150C_1v60 xnor2_1 A[!B] noise_immunity_below_low: 528 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.25625 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 A[!B] noise_immunity_above_high: 528 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.25625 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 A[B] noise_immunity_low: 293 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.095 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.1075 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.12 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.14 ns: every load from 0.011933 to the last, 0.146494
  - width 0.16 ns: every load from 0.011933 to the last, 0.146494
  - width 0.18 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2 ns: every load from 0.018682 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.25625 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.275 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.35 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.475 ns: every load from 0.0481466 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.6 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.7 ns: every load from 0.079256 to the last, 0.146494
  - width 0.8 ns: every load from 0.079256 to the last, 0.146494
  - width 0.9 ns: 0.101669, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_150C_1v60 xnor2_1 A[B] noise_immunity_high: 327 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.00179666 to the last, 0.146494
  - width 0.14 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.16 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.18 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2375 ns: every load from 0.018682 to the last, 0.146494
  - width 0.25625 ns: every load from 0.018682 to the last, 0.146494
  - width 0.275 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.35 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.475 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.9 ns: every load from 0.079256 to the last, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_150C_1v60 xnor2_1 A[B] noise_immunity_below_low: 528 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.25625 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 A[B] noise_immunity_above_high: 528 of 528 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0825 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.1075 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.14 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.25625 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 B[!A] noise_immunity_low: 284 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.00089429 to the last, 0.146494
  - width 0.0475 ns: every load from 0.00128858 to the last, 0.146494
  - width 0.055 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.07 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.095 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.12 ns: every load from 0.00593967 to the last, 0.146494
  - width 0.16 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.18 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.275 ns: every load from 0.018682 to the last, 0.146494
  - width 0.35 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.475 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.6 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.7 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.8 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.9 ns: every load from 0.0568433 to the last, 0.146494
  - width 1 ns: every load from 0.0680496 to the last, 0.146494
- ss_150C_1v60 xnor2_1 B[!A] noise_immunity_high: 381 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.00089429 to the last, 0.146494
  - width 0.16 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.18 ns: every load from 0.00230473 to the last, 0.146494
  - width 0.2 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.2375 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.275 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.35 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.4125 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.475 ns: every load from 0.011933 to the last, 0.146494
  - width 0.5375 ns: every load from 0.011933 to the last, 0.146494
  - width 0.6 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.7 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.8 ns: every load from 0.018682 to the last, 0.146494
  - width 0.9 ns: every load from 0.0220565 to the last, 0.146494
  - width 1 ns: every load from 0.0264049 to the last, 0.146494
- ss_150C_1v60 xnor2_1 B[!A] noise_immunity_below_low: 483 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 B[!A] noise_immunity_above_high: 483 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 B[A] noise_immunity_low: 260 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.00332088 to the last, 0.146494
  - width 0.12 ns: every load from 0.00855846 to the last, 0.146494
  - width 0.16 ns: every load from 0.011933 to the last, 0.146494
  - width 0.18 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2 ns: every load from 0.018682 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.275 ns: every load from 0.0264049 to the last, 0.146494
  - width 0.35 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.475 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.079256 to the last, 0.146494
  - width 0.9 ns: 0.101669, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_150C_1v60 xnor2_1 B[A] noise_immunity_high: 276 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.00089429 to the last, 0.146494
  - width 0.12 ns: every load from 0.00463027 to the last, 0.146494
  - width 0.16 ns: every load from 0.011933 to the last, 0.146494
  - width 0.18 ns: every load from 0.011933 to the last, 0.146494
  - width 0.2 ns: every load from 0.0153075 to the last, 0.146494
  - width 0.2375 ns: every load from 0.018682 to the last, 0.146494
  - width 0.275 ns: every load from 0.0220565 to the last, 0.146494
  - width 0.35 ns: every load from 0.0307532 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0351016 to the last, 0.146494
  - width 0.475 ns: every load from 0.0394499 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0437982 to the last, 0.146494
  - width 0.6 ns: every load from 0.0568433 to the last, 0.146494
  - width 0.7 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.8 ns: every load from 0.0680496 to the last, 0.146494
  - width 0.9 ns: every load from 0.079256 to the last, 0.146494
  - width 1 ns: 0.101669, 0.146494
- ss_150C_1v60 xnor2_1 B[A] noise_immunity_below_low: 483 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494
- ss_150C_1v60 xnor2_1 B[A] noise_immunity_above_high: 483 of 483 entries at 1.6 V,
  - width 0.02 ns: every load from 0.0005 to the last, 0.146494
  - width 0.04 ns: every load from 0.0005 to the last, 0.146494
  - width 0.0475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.055 ns: every load from 0.0005 to the last, 0.146494
  - width 0.07 ns: every load from 0.0005 to the last, 0.146494
  - width 0.095 ns: every load from 0.0005 to the last, 0.146494
  - width 0.12 ns: every load from 0.0005 to the last, 0.146494
  - width 0.16 ns: every load from 0.0005 to the last, 0.146494
  - width 0.18 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2 ns: every load from 0.0005 to the last, 0.146494
  - width 0.2375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.275 ns: every load from 0.0005 to the last, 0.146494
  - width 0.35 ns: every load from 0.0005 to the last, 0.146494
  - width 0.4125 ns: every load from 0.0005 to the last, 0.146494
  - width 0.475 ns: every load from 0.0005 to the last, 0.146494
  - width 0.5375 ns: every load from 0.0005 to the last, 0.146494
  - width 0.6 ns: every load from 0.0005 to the last, 0.146494
  - width 0.7 ns: every load from 0.0005 to the last, 0.146494
  - width 0.8 ns: every load from 0.0005 to the last, 0.146494
  - width 0.9 ns: every load from 0.0005 to the last, 0.146494
  - width 1 ns: every load from 0.0005 to the last, 0.146494

## 5 Bump widths not resolved

A bump with fewer than five time steps above its level, half its peak or the floor, has a width that moves with the time step. Each such entry is listed below for each propagated width table, by width and input height, with the loads in pF. A peak below the floor is no bump and is not listed.

- ss_125C_1v60 o21ai_2 A1 propagated_noise_width_low: 5 of 12144 entries,
  - width 0.055 ns, height 0.800613 V: 0.0232502
  - width 0.25625 ns, height 0.800613 V: 0.146358
  - width 0.33125 ns, height 0.16 V: 0.00279802, 0.00347638
  - width 0.8 ns, height 0.332266 V: 0.00806562
- ss_125C_1v60 o21ai_2 A1 propagated_noise_width_high: 3 of 11088 entries,
  - width 0.29375 ns, height 0.367891 V: 0.0005
  - width 0.4125 ns, height 0.471836 V: 0.00347638
  - width 0.6 ns, height 0.575781 V: 0.00347638
- ss_125C_1v60 o21ai_2 A1 propagated_noise_width_below_low: 3 of 4224 entries,
  - width 0.29375 ns, height 0.16 V: 0.00144131
  - width 0.29375 ns, height 0.245 V: 0.0426482
  - width 0.6 ns, height 0.33 V: 0.00279802
- ss_125C_1v60 o21ai_2 A1 propagated_noise_width_above_high: 1 of 4224 entries,
  - width 0.38125 ns, height 0.67 V: 0.00279802
- ss_125C_1v60 o21ai_2 A2 propagated_noise_width_low: 1 of 13824 entries,
  - width 0.03 ns, height 0.698813 V: 0.058897
- ss_125C_1v60 o21ai_2 A2 propagated_noise_width_high: 3 of 10368 entries,
  - width 0.14 ns, height 0.16 V: 0.00279802
  - width 0.35 ns, height 0.367334 V: 0.0176133
  - width 0.44375 ns, height 0.367334 V: 0.0005
- ss_125C_1v60 o21ai_2 A2 propagated_noise_width_below_low: 0 of 4608 entries.
- ss_125C_1v60 o21ai_2 A2 propagated_noise_width_above_high: 1 of 4608 entries,
  - width 0.35 ns, height 0.5 V: 0.0232502
- ss_125C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_low: 1 of 3990 entries,
  - width 1 ns, height 0.316494 V: 0.0176133
- ss_125C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_high: 1 of 3990 entries,
  - width 0.07 ns, height 0.799946 V: 0.122939
- ss_125C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_below_low: 0 of 1995 entries.
- ss_125C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_above_high: 1 of 1995 entries,
  - width 0.02 ns, height 0.16 V: 0.122939
- ss_125C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_low: 1 of 3990 entries,
  - width 1 ns, height 0.331338 V: 0.0232502
- ss_125C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_high: 2 of 3990 entries,
  - width 0.025 ns, height 0.712978 V: 0.0670214
  - width 0.16 ns, height 0.16 V: 0.0507726
- ss_125C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_below_low: 2 of 1995 entries,
  - width 0.35 ns, height 0.16 V: 0.0232502
  - width 1 ns, height 0.5 V: 0.0670214
- ss_125C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_above_high: 1 of 1995 entries,
  - width 0.02 ns, height 0.16 V: 0.122939
- ss_125C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_low: 1 of 3990 entries,
  - width 1 ns, height 0.314824 V: 0.0147949
- ss_125C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_high: 0 of 3990 entries.
- ss_125C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_below_low: 0 of 1995 entries.
- ss_125C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_above_high: 0 of 1995 entries.
- ss_125C_1v60 buf_8 A propagated_noise_width_low: 1 of 2100 entries,
  - width 0.12 ns, height 0.889883 V: 0.0005
- ss_125C_1v60 buf_8 A propagated_noise_width_high: 1 of 2100 entries,
  - width 0.07 ns, height 0.606211 V: 0.00232079
- ss_125C_1v60 buf_8 A propagated_noise_width_below_low: 1 of 2100 entries,
  - width 0.2 ns, height 1.18 V: 0.0005
- ss_125C_1v60 buf_8 A propagated_noise_width_above_high: 3 of 2100 entries,
  - width 0.02 ns, height 0.16 V: 0.0107722
  - width 0.16 ns, height 0.84 V: 0.00232079
  - width 0.2375 ns, height 1.18 V: 0.0005
- ss_125C_1v60 xnor2_1 A[!B] propagated_noise_width_low: 3 of 5060 entries,
  - width 0.095 ns, height 0.681807 V: 0.018682
  - width 0.275 ns, height 0.790516 V: 0.0680496
  - width 0.8 ns, height 0.333935 V: 0.00463027
- ss_125C_1v60 xnor2_1 A[!B] propagated_noise_width_high: 1 of 5060 entries,
  - width 0.6 ns, height 0.580605 V: 0.00230473
- ss_125C_1v60 xnor2_1 A[!B] propagated_noise_width_below_low: 1 of 2530 entries,
  - width 0.9 ns, height 0.5 V: 0.00230473
- ss_125C_1v60 xnor2_1 A[!B] propagated_noise_width_above_high: 0 of 2530 entries.
- ss_125C_1v60 xnor2_1 A[B] propagated_noise_width_low: 0 of 5060 entries.
- ss_125C_1v60 xnor2_1 A[B] propagated_noise_width_high: 4 of 5060 entries,
  - width 0.16 ns, height 0.95281 V: 0.00463027
  - width 0.2375 ns, height 0.979237 V: 0.011933
  - width 0.275 ns, height 1.00566 V: 0.018682
  - width 0.9 ns, height 0.847102 V: 0.00128858
- ss_125C_1v60 xnor2_1 A[B] propagated_noise_width_below_low: 0 of 2530 entries.
- ss_125C_1v60 xnor2_1 A[B] propagated_noise_width_above_high: 2 of 2530 entries,
  - width 0.07 ns, height 0.5 V: 0.00128858
  - width 0.18 ns, height 1.18 V: 0.0005
- ss_125C_1v60 xnor2_1 B[!A] propagated_noise_width_low: 1 of 5520 entries,
  - width 0.0825 ns, height 0.787985 V: 0.0394499
- ss_125C_1v60 xnor2_1 B[!A] propagated_noise_width_high: 0 of 4968 entries.
- ss_125C_1v60 xnor2_1 B[!A] propagated_noise_width_below_low: 0 of 2760 entries.
- ss_125C_1v60 xnor2_1 B[!A] propagated_noise_width_above_high: 1 of 2760 entries,
  - width 0.35 ns, height 0.5 V: 0.011933
- ss_125C_1v60 xnor2_1 B[A] propagated_noise_width_low: 8 of 5520 entries,
  - width 0.095 ns, height 0.16 V: 0.0005
  - width 0.2 ns, height 0.334678 V: 0.0005
  - width 0.4125 ns, height 0.727703 V: 0.00593967
  - width 0.44375 ns, height 0.771372 V: 0.00128858, 0.00230473
  - width 0.475 ns, height 0.793207 V: 0.0005
  - width 0.7 ns, height 0.771372 V: 0.0005
  - width 0.8 ns, height 0.771372 V: 0.00463027
- ss_125C_1v60 xnor2_1 B[A] propagated_noise_width_high: 3 of 4968 entries,
  - width 0.18 ns, height 0.363438 V: 0.00089429
  - width 0.5375 ns, height 0.566875 V: 0.0005, 0.00089429
- ss_125C_1v60 xnor2_1 B[A] propagated_noise_width_below_low: 1 of 2760 entries,
  - width 0.12 ns, height 0.16 V: 0.0005
- ss_125C_1v60 xnor2_1 B[A] propagated_noise_width_above_high: 5 of 2760 entries,
  - width 0.07 ns, height 0.16 V: 0.00230473
  - width 0.0825 ns, height 0.16 V: 0.00128858
  - width 0.275 ns, height 0.5 V: 0.00089429
  - width 0.35 ns, height 0.84 V: 0.00230473
  - width 0.5375 ns, height 1.52 V: 0.00332088
- ss_150C_1v60 o21ai_2 A1 propagated_noise_width_low: 4 of 11040 entries,
  - width 0.095 ns, height 0.245947 V: 0.0232502
  - width 0.29375 ns, height 0.16 V: 0.0119765
  - width 0.8 ns, height 0.331894 V: 0.00611018
  - width 1 ns, height 0.417842 V: 0.0176133
- ss_150C_1v60 o21ai_2 A1 propagated_noise_width_high: 2 of 11040 entries,
  - width 0.29375 ns, height 0.359541 V: 0.0005
  - width 0.4125 ns, height 0.459311 V: 0.00279802
- ss_150C_1v60 o21ai_2 A1 propagated_noise_width_below_low: 3 of 4416 entries,
  - width 0.29375 ns, height 0.16 V: 0.0005
  - width 0.4125 ns, height 0.245 V: 0.0147949
  - width 0.6 ns, height 0.33 V: 0.00144131
- ss_150C_1v60 o21ai_2 A1 propagated_noise_width_above_high: 3 of 4416 entries,
  - width 0.095 ns, height 0.16 V: 0.00415474
  - width 0.2 ns, height 0.33 V: 0.00144131
  - width 0.7 ns, height 1.18 V: 0.00415474
- ss_150C_1v60 o21ai_2 A2 propagated_noise_width_low: 2 of 13824 entries,
  - width 0.02 ns, height 0.658322 V: 0.0507726
  - width 0.16 ns, height 0.73307 V: 0.099519
- ss_150C_1v60 o21ai_2 A2 propagated_noise_width_high: 7 of 10368 entries,
  - width 0.04 ns, height 0.86229 V: 0.0670214
  - width 0.1075 ns, height 0.16 V: 0.0176133
  - width 0.275 ns, height 0.260327 V: 0.00347638
  - width 0.4125 ns, height 0.360654 V: 0.0100211
  - width 0.475 ns, height 0.360654 V: 0.000970655
  - width 0.75 ns, height 0.561309 V: 0.0507726
  - width 0.8 ns, height 0.460981 V: 0.00611018
- ss_150C_1v60 o21ai_2 A2 propagated_noise_width_below_low: 0 of 5184 entries.
- ss_150C_1v60 o21ai_2 A2 propagated_noise_width_above_high: 2 of 4608 entries,
  - width 0.4125 ns, height 0.5 V: 0.00347638
  - width 0.5375 ns, height 0.67 V: 0.00806562
- ss_150C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_low: 1 of 2850 entries,
  - width 1 ns, height 0.318164 V: 0.0176133
- ss_150C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_high: 0 of 2565 entries.
- ss_150C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_below_low: 0 of 1425 entries.
- ss_150C_1v60 o21ai_2 B1[!A1&A2] propagated_noise_width_above_high: 0 of 1425 entries.
- ss_150C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_low: 1 of 2850 entries,
  - width 1 ns, height 0.332637 V: 0.0232502
- ss_150C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_high: 0 of 2565 entries.
- ss_150C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_below_low: 2 of 1425 entries,
  - width 0.35 ns, height 0.16 V: 0.0232502
  - width 1 ns, height 0.5 V: 0.0670214
- ss_150C_1v60 o21ai_2 B1[A1&!A2] propagated_noise_width_above_high: 0 of 1425 entries.
- ss_150C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_low: 0 of 2850 entries.
- ss_150C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_high: 1 of 2565 entries,
  - width 0.6 ns, height 0.338018 V: 0.00806562
- ss_150C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_below_low: 0 of 1425 entries.
- ss_150C_1v60 o21ai_2 B1[A1&A2] propagated_noise_width_above_high: 0 of 1425 entries.
- ss_150C_1v60 buf_8 A propagated_noise_width_low: 2 of 2400 entries,
  - width 0.2375 ns, height 0.888398 V: 0.0005, 0.00232079
- ss_150C_1v60 buf_8 A propagated_noise_width_high: 4 of 2400 entries,
  - width 0.02 ns, height 0.16 V: 0.0005
  - width 0.07 ns, height 0.591738 V: 0.00232079
  - width 0.12 ns, height 0.807607 V: 0.0005
  - width 0.2375 ns, height 1.02348 V: 0.14104
- ss_150C_1v60 buf_8 A propagated_noise_width_below_low: 0 of 2400 entries.
- ss_150C_1v60 buf_8 A propagated_noise_width_above_high: 1 of 2400 entries,
  - width 0.3125 ns, height 1.52 V: 0.0005
- ss_150C_1v60 xnor2_1 A[!B] propagated_noise_width_low: 3 of 5280 entries,
  - width 0.055 ns, height 0.810867 V: 0.011933
  - width 0.16 ns, height 0.789171 V: 0.0264049
  - width 0.8 ns, height 0.333564 V: 0.00332088
- ss_150C_1v60 xnor2_1 A[!B] propagated_noise_width_high: 1 of 5280 entries,
  - width 0.1075 ns, height 0.16 V: 0.0005
- ss_150C_1v60 xnor2_1 A[!B] propagated_noise_width_below_low: 2 of 2640 entries,
  - width 0.9 ns, height 0.5 V: 0.00128858, 0.00179666
- ss_150C_1v60 xnor2_1 A[!B] propagated_noise_width_above_high: 2 of 2640 entries,
  - width 0.095 ns, height 0.16 V: 0.00179666
  - width 0.7 ns, height 1.18 V: 0.00179666
- ss_150C_1v60 xnor2_1 A[B] propagated_noise_width_low: 0 of 5280 entries.
- ss_150C_1v60 xnor2_1 A[B] propagated_noise_width_high: 11 of 5280 entries,
  - width 0.14 ns, height 0.900824 V: 0.00332088
  - width 0.2 ns, height 0.875278 V: 0.00332088
  - width 0.275 ns, height 0.900824 V: 0.00855846
  - width 0.4125 ns, height 0.824187 V: 0.0005
  - width 0.4125 ns, height 0.92637 V: 0.018682
  - width 0.475 ns, height 0.824187 V: 0.00128858
  - width 0.5375 ns, height 0.875278 V: 0.011933
  - width 0.6 ns, height 0.824187 V: 0.00179666
  - width 0.7 ns, height 0.824187 V: 0.00230473
  - width 0.7 ns, height 0.875278 V: 0.0153075
  - width 0.8 ns, height 0.900824 V: 0.0264049
- ss_150C_1v60 xnor2_1 A[B] propagated_noise_width_below_low: 4 of 2640 entries,
  - width 0.2 ns, height 0.5 V: 0.00128858
  - width 0.4125 ns, height 1.18 V: 0.00179666
  - width 0.6 ns, height 1.52 V: 0.00128858
  - width 0.7 ns, height 1.52 V: 0.0005
- ss_150C_1v60 xnor2_1 A[B] propagated_noise_width_above_high: 2 of 2640 entries,
  - width 0.16 ns, height 1.18 V: 0.00128858
  - width 0.2 ns, height 1.52 V: 0.00128858
- ss_150C_1v60 xnor2_1 B[!A] propagated_noise_width_low: 0 of 4347 entries.
- ss_150C_1v60 xnor2_1 B[!A] propagated_noise_width_high: 1 of 4830 entries,
  - width 0.475 ns, height 0.363252 V: 0.00128858
- ss_150C_1v60 xnor2_1 B[!A] propagated_noise_width_below_low: 0 of 2415 entries.
- ss_150C_1v60 xnor2_1 B[!A] propagated_noise_width_above_high: 2 of 2415 entries,
  - width 0.35 ns, height 0.5 V: 0.0220565
  - width 1 ns, height 1.18 V: 0.0005
- ss_150C_1v60 xnor2_1 B[A] propagated_noise_width_low: 2 of 4347 entries,
  - width 0.16 ns, height 0.86168 V: 0.079256
  - width 0.4125 ns, height 0.68626 V: 0.00089429
- ss_150C_1v60 xnor2_1 B[A] propagated_noise_width_high: 2 of 4830 entries,
  - width 0.07 ns, height 0.16 V: 0.00128858
  - width 0.7 ns, height 0.553516 V: 0.0005
- ss_150C_1v60 xnor2_1 B[A] propagated_noise_width_below_low: 0 of 2415 entries.
- ss_150C_1v60 xnor2_1 B[A] propagated_noise_width_above_high: 3 of 2415 entries,
  - width 0.095 ns, height 0.16 V: 0.00089429
  - width 0.16 ns, height 0.5 V: 0.00463027
  - width 0.6 ns, height 1.18 V: 0.00128858
