# Release configuration report

This report gives the verdict of `signoff run signoff/release.toml`, run on 2026-12-21 at 02:00 UTC from commit 65ca675. It judged the full library in `build/release/lib/` that run 2026-12-21T01:56Z 65ca675 of `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full` wrote, with the noise tables of run 2026-12-20T21:47Z 1d1735c of `robustmargin noise`, less the 80 width tables that `signoff/pending` lists from the full playback of run 2026-12-20T23:34Z a521bfe. The characterise run took every timing point from the shared rawfile cache and ran no timing deck of its own. The library holds seven of the eight cells, all but ebufn_2, at the three locked corners.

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

ebufn_2 is not built, so the library is not released. The rows `release:liberty:sky130_fd_sc_hd__ebufn_2/CORNER/present` of `signoff/pending` keep the run open, and the plan's rows of the cell and its three-state arcs stand there too. The noise tables that the full playback found missing are left out of the library and listed on `signoff/pending`, and `reports/noise.md` gives them.

## 3 The project's own check

The unseen-point check of the characterise run judged every grid cell of every table of every timing group, each at its centre and at a third and two thirds of its diagonal. All 90 timing groups were kept. The figures of each group are in `reports/timing.md`.
