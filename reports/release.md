# Release configuration report

This report gives the verdict of `signoff run signoff/release.toml`, run on 2026-12-22 at 00:55 UTC from commit 0e16553. It judged the full library in `build/release/lib/` that run 2026-12-22T00:43Z 0e16553 of `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full` wrote. The characterise run took the grid points of the seven CI cells and most pin capacitance runs from the shared rawfile cache, and simulated the unseen points of every cell, the grid of ebufn_2 and its pin runs. The library holds all eight cells at the three locked corners. It holds no noise groups, because the noise results of the full noise run were not on the machine of this run. The noise decks do not depend on the pin capacitance, and `reports/noise.md` gives the noise tables and their playback.

## 1 Verdict

The last line of the run was `SIGNOFF OPEN release (not signed off)`. The checks gave the results below.

| check | result | items |
|---|---|---|
| lock | PASS | 1 of 1 |
| liberty | PASS | 108 of 108, 12 of them of ebufn_2 |
| reference | PASS | kit median error at tt_025C_1v80 15.15 % of 19604 entries against the limit of 25 %, mux2i_2 furthest at 21.1 %; the kit ships no table at the two hot corners |
| logic | PASS | 24 of 24 |
| arcs | OPEN | 786 of 825; the 39 others are delay and slew items of ebufn_2, each on a 'tool:' row of `signoff/pending`; all 57 pin capacitance items passed |
| spec, rebuilt, goals, faults | N/A | none is configured for this run |

## 2 Open items

The library is not released while any row stands. The 39 open items of ebufn_2 stand on the rows `release:arcs:sky130_fd_sc_hd__ebufn_2/*/delay/*` and `release:arcs:sky130_fd_sc_hd__ebufn_2/*/slew/*` of `signoff/pending`, whose reason is the tool's. The `arcs` check of `signoff` places each load index of ebufn_2 on Z as an external capacitor, on top of Z's own capacitance, while OpenSTA reads the tables of a three-state output at the external load plus the pin's capacitance, as the kit's tables are indexed. A copy of this configuration that names ebufn_2 alone judged the same tables from run 2026-12-21T03:34Z c20d37d. 39 of the 48 delay and slew items missed when read at the index (worst 11.48 times the bound), and none missed when read at the index plus Z's capacitance (worst 0.57 of the bound). The test `tests/test_three_state_sta.py` stands in for these items. It times the A to Z arc through OpenSTA at tt_025C_1v80 and ss_150C_1v60 and holds it against ngspice at the same total load. The `three_state_disable` arc of ebufn_2 at tt_025C_1v80 is left out of the tables and listed with its error. The noise tables that the full playback found missing stand on `signoff/pending`, and `reports/noise.md` gives them.

## 3 The project's own check

The unseen-point check of the characterise run judged every grid cell of every table of every timing group, each at its centre and at a third and two thirds of its diagonal. Of the 99 timing groups of the eight cells, 98 were kept, and the disable arc of ebufn_2 at tt_025C_1v80 was left out. The figures of each group are in `reports/timing.md`.
