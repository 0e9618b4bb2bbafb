# robustmargin

robustmargin re-characterises sky130_fd_sc_hd standard cells at hot automotive corners that the PDK does not ship, 125 C and 150 C at 1.60 V on the slow process. It simulates the PDK's own transistor netlists in ngspice, measures every figure from the binary rawfiles, and writes Liberty files with NLDM timing, noise immunity and propagated noise tables. The PDK's SPICE netlists carry no diffusion or wiring capacitance, so the tables describe the cells without their layout parasitics, and laid-out cells are slower than the tables. Netlists extracted from the layout are not built yet, as `signoff/pending` lists. The design, the method and the measured figures are described in the datasheet, `doc/datasheet.rst`.

## 1 Set-up

Two commands set the project up on a fresh machine, run from the repository's root. The first installs the package and builds the hot-corner library of every cell built so far, with the noise tables of the noise cells, into `build/lib/`. The second installs the package with its test tools and runs the tests.

```sh
python3 -m pip install -e . && robustmargin characterise && robustmargin noise
python3 -m pip install -e ".[test]" && python3 -m pytest -q
```

## 2 Tools

The tools below must be on the machine. The Python packages are installed by the commands above.

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, pandas, matplotlib, pytest | the package and its tests |
| ngspice 45 | every simulation, in batch mode |
| the sky130A PDK under `$PDK_ROOT` | device models, cell netlists, shipped Liberty headers, LEF |
| Yosys | the mapping check |
| OpenSTA (`sta`) | the whole-path check |
| `signoff` | the project's sign-off of each written library |

## 3 Sign-off

A library is signed off by the `signoff` command, which re-simulates the written Liberty and judges it:

```sh
signoff run signoff/robustmargin.toml
```

Only the last line `SIGNOFF PASS` means that a library is signed off. `SIGNOFF OPEN` means that every failing item stands on the list of open items, `signoff/pending`, and such a library must not be released. The configuration judges the sample library in `build/lib/`, seven cells at the three locked corners, and holds the committed Liberty sample in `lib/`, nand2_1 at both hot corners, against the one that the CI job writes into `build/sample/`.

A second configuration, `signoff/release.toml`, judges the full library of all eight cells at the three locked corners, which the full run outside CI writes into `build/release/lib/` with `robustmargin characterise --library release --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full`. A third configuration, `signoff/library.toml`, judges the whole library of all eight cells at the sixteen shipped corners and the two new ones, which the full run outside CI writes into `build/library/lib/` with `robustmargin characterise --library library` and every corner named. Its reference check holds each shipped corner against the kit's tables, and a corner that misses is left out of the library and listed. The CI job `.ci/run` builds the sample library afresh, prints `signoff/pending`, and runs the command above. It fails when the verdict is `SIGNOFF FAIL`.

`signoff` confirms that OpenSTA and Yosys read the noise groups cleanly but does not simulate them. The noise tables are judged by `robustmargin playback`, whose last line is `PLAYBACK PASS` when every table lies within its bound. `PLAYBACK OPEN` means that every table that missed is listed on `signoff/pending` and was left out of the Liberty file, and `PLAYBACK FAIL` (exit 1) means a miss that is not listed, a library that does not hold the tables less the listed ones, or, in a full playback, a listed table that passed.

## 4 Commands

The `robustmargin` command has the subcommands below.

| command | action |
|---|---|
| `robustmargin corners` | lists the sixteen shipped corners and the two new ones |
| `robustmargin characterise` | characterises cells and writes one Liberty file per corner (`--cell`, `--corner`, `--unseen full\|ci\|none`, `--library`, `--jobs`); ebufn_2 is built into a separate library such as the release only, never into the main library of the CI job |
| `robustmargin noise` | characterises noise immunity and propagated noise at the new corners and rewrites their Liberty files (`--cell`, `--pin`, `--corner`, `--ci` for the fixed CI subset of the committed lists, `--library` for a separate library, which the noise of ebufn_2 needs, `--jobs`) |
| `robustmargin write` | rewrites the Liberty files of the named corners from the stored tables and noise results, or writes the named cells alone into another folder (`--corner`, `--cell`, `--into`) |
| `robustmargin playback` | writes every noise table afresh, reads the groups back, simulates unseen points and judges each table, and checks that the library holds the tables less the listed ones (`--corner`, `--ci`, `--report`, `--library`, `--jobs`) |
| `robustmargin refine` | refines the index lists by the midpoint check and rewrites `robustmargin/grids.toml`, or with `--noise` the noise lists in `robustmargin/noise_grids.toml` (`--resume` starts from the committed lists); with `--noise --start` it writes the starting lists unrefined, and with `--noise --ci-subset` the fixed CI subset `robustmargin/noise_ci.toml`; it runs outside CI |
| `robustmargin floor` | measures the resolution floor of the output bump, writes `reports/floor.md`, and exits 1 when the committed floor differs; it runs outside CI |
| `robustmargin map` | maps a small design onto each written Liberty file with Yosys |
| `robustmargin paths` | times five chains of cells, three of them with receivers on each internal net, with OpenSTA and with ngspice, and compares them |
| `robustmargin devices` | sweeps Id-Vg of every device flavour at the new corners, ranks steps of L, W, threshold and mobility by their effect on Ion and on the immunity of the noise cells, traces each margin loss from ss_100C_1v60, holds every delta against direct runs and writes `reports/devices.md`; with `--ci` it runs the cross-check of one flavour at one corner on one cell pin (`--corner`, `--flavour`, `--cell`, `--pin`, `--jobs`, `--ci`) |
| `robustmargin report` | writes the short timing report `reports/timing.md` from the written tables of the main library, or with `--library` of a separate one (`--cell`, `--corner`) |
| `robustmargin bench` | times the project's runner against one ngspice run a point with the combined model library, on one core (`--points`, `--naive`) |
| `robustmargin histograms` | draws one histogram of the error against the kit's tables for each arc class from the reference rows of a `signoff` run, and writes the table of median and 90th-percentile error by arc class and corner into `build/reports/` (`--config`, `--output`) |
| `robustmargin library-report` | writes the short report of the whole library from the last `signoff run signoff/library.toml` and its reference rows, from the template in `robustmargin/studies/templates/` (`--config`, `--command-line`, `--output`) |
| `robustmargin study temperature` | compares the hot-corner tables with a linear extrapolation in temperature of the tables at ss_n40C_1v60 and ss_100C_1v60, and with `--noise` the in-rail immunity tables against fresh searches at those corners (`--cell`, `--library`, `--hot-library`, `--jobs`); it runs outside CI |
| `robustmargin study coarse-step` | judges glitches near the immunity at ss_150C_1v60 by `.measure` on a coarse output step and by the rawfile measure, and gives the share judged wrongly (`--cell`, `--pin`, `--width`, `--load`, `--step`, `--jobs`); it runs outside CI |

A run stopped by SIGINT, SIGTERM or SIGHUP ends its own ngspice processes, caches nothing from the runs it ended, and exits with status 128 plus the signal number. A run killed outright takes its ngspice processes with it, since the kernel ends each when its parent dies. The next run resumes from the cache. `--jobs` must be 1 or more. A cache entry whose rawfiles fail their read is reported, removed and run again. An unknown cell or corner name is refused with a one-line error before any simulation starts.
