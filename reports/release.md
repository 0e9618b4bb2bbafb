# Release configuration report

This report gives the verdict of `signoff run signoff/release.toml`, run on 2026-12-21 at 03:40 UTC from commit 606ac49. It judged the full library in `build/release/lib/` that run 2026-12-21T03:35Z 606ac49 of `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full` wrote, with the noise tables of run 2026-12-20T21:47Z 1d1735c of `robustmargin noise`, less the 80 width tables that `signoff/pending` lists from the full playback of run 2026-12-20T23:34Z a521bfe. The characterise run took every timing point from the shared rawfile cache, which runs of the same decks had filled. The tables of all eight cells were built at the three locked corners, and the library holds seven of them, all but ebufn_2, which `signoff/pending` lists as absent.

## 1 Verdict

The last line of the run was `SIGNOFF OPEN release (not signed off)`. The checks gave the results below.

| check | result | items |
|---|---|---|
| lock | PASS | 1 of 1 |
| liberty | OPEN | 96 of 99; the three others are ebufn_2, absent at each corner and listed on `signoff/pending` |
| reference | PASS | kit median error at tt_025C_1v80 15.09 % of 18764 entries against the limit of 25 %, mux2i_2 furthest at 21.1 %; the kit ships no table at the two hot corners |
| logic | PASS | 21 of 21 |
| arcs | PASS | 771 of 771 |
| spec, rebuilt, goals, faults | N/A | none is configured for this run |

## 2 Open items

ebufn_2 is built but left out, so the library is not released. The rows `release:liberty:sky130_fd_sc_hd__ebufn_2/CORNER/present` of `signoff/pending` keep the run open. Their reason is the tool's. The `arcs` check of `signoff` places each load index of ebufn_2 on Z as an external capacitor, on top of Z's own capacitance, while OpenSTA reads the tables of a three-state output at the external load plus the pin's capacitance, as the kit's tables are indexed. A copy of this configuration that names ebufn_2 alone judged its tables from run 2026-12-21T03:34Z c20d37d. 39 of the 48 delay and slew items missed when read at the index (worst 11.48 times the bound), and none missed when read at the index plus Z's capacitance (worst 0.57 of the bound). The `three_state_disable` arc of ebufn_2 at tt_025C_1v80 is left out of the tables and listed with its error. The noise tables that the full playback found missing are left out of the library and listed on `signoff/pending`, and `reports/noise.md` gives them.

## 3 The project's own check

The unseen-point check of the characterise run judged every grid cell of every table of every timing group, each at its centre and at a third and two thirds of its diagonal. Of the 99 timing groups of the eight cells, 98 were kept, and the disable arc of ebufn_2 at tt_025C_1v80 was left out. The figures of each group are in `reports/timing.md`.
