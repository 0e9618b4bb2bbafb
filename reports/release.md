# Release configuration report

This report gives the verdict of `signoff run signoff/release.toml`, run on 2026-12-20 at 11:37 UTC from commit 3d9b777. It judged the full library in `build/release/lib/` that run 2026-12-20T11:35Z 3d9b777 of `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full` wrote, with the noise tables of run 2026-12-20T10:06Z 1e444c8 of `robustmargin noise`. That run took every point from the cache of run 2026-12-20T10:59Z fbf3064, which simulated them. The library holds seven of the eight cells, all but ebufn_2, at the three locked corners.

## 1 Verdict

The last line of the run was `SIGNOFF OPEN release (not signed off)`. The checks gave the results below.

| check | result | items |
|---|---|---|
| lock | PASS | 1 of 1 |
| liberty | OPEN | 96 of 99; the three others are ebufn_2, absent at each corner and listed on `signoff/pending` |
| reference | PASS | kit median error at tt_025C_1v80 12.51 % against the limit of 25 %; the kit ships no table at the two hot corners |
| logic | PASS | 21 of 21 |
| arcs | PASS | 531 of 531, of them 240 delays, 240 slews and 51 pin capacitances |
| spec, rebuilt, goals, faults | N/A | none is configured for this run |

## 2 Open items

ebufn_2 is not built, so the library is not released. The rows `release:liberty:sky130_fd_sc_hd__ebufn_2/CORNER/present` of `signoff/pending` keep the run open, and the plan's rows of the cell and its three-state arcs stand there too.

## 3 The project's own check

The unseen-point check of run 2026-12-20T10:59Z judged every grid cell of every table, each at its centre and at a third and two thirds of its diagonal. Every arc of the seven cells lies within 5 % or 2 ps, and the worst table of any arc reached 0.50 of its bound. The figures of each arc are in `reports/timing.md`.
