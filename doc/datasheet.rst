.. ==============================================================================
.. datasheet.rst
.. Datasheet of the robustmargin characteriser
.. ==============================================================================

robustmargin datasheet
======================

1 Design
--------

robustmargin characterises sky130_fd_sc_hd cells at corners that the PDK does not ship. It simulates the PDK's transistor netlists in ngspice 45 with the combined device models, reads every binary rawfile with its own reader, and writes one Liberty file per corner with NLDM delay and slew tables, pin capacitances, and noise immunity and propagated noise tables. The stages of a run are given in the table below. Each stage reads only what the stage before it wrote.

.. list-table::
   :header-rows: 1

   * - stage
     - module
     - result
   * - kit
     - ``kit.py``, ``netlist.py``
     - corners, header conventions, index values, areas, and each cell's subcircuit re-emitted to ``build/netlists``
   * - plan
     - ``arcs.py``, ``cells.py``
     - arcs and side states from each cell's function, and the index lists
   * - decks
     - ``decks.py``, ``decks/*.sp``
     - one deck for a batch of points
   * - runs
     - ``runner.py``
     - rawfiles in ``build/cache``, keyed by the deck
   * - measures
     - ``rawfile.py``, ``measure.py``
     - crossings, delays, slews and charges
   * - method
     - ``timing.py``, ``noise.py``
     - delay and slew tables, pin capacitances, immunity and propagated noise tables
   * - models
     - ``liberty.py``
     - ``build/lib/sky130_fd_sc_hd__CORNER.lib``
   * - checks
     - ``unseen.py``, ``playback.py``, ``mapping.py``, ``paths.py``
     - the project's own checks of each written library

2 Corners and cells
-------------------

The corners of the CI sample are given in the table below. The hot corners take the header conventions of ss_100C_1v60, the nearest shipped corner, and tt_025C_1v80 takes its own.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - note
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - shipped, held against the PDK's own tables
   * - ss_125C_1v60
     - ss
     - 1.60
     - 125
     - hot low-voltage corner
   * - ss_150C_1v60
     - ss
     - 1.60
     - 150
     - model extrapolation

The library built so far holds the cells of the table below. The CI sample holds six of them at the three corners above, and a2111oi_1 at tt_025C_1v80 in a library of its own. The full run outside CI holds all seven at the three corners, in ``build/release/``. The remaining cell, ebufn_2, and the remaining corners, arc types, use cases and faults of the plan stand on ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - timing in CI
     - noise tables
   * - sky130_fd_sc_hd__inv_1
     - !A
     - three corners
     - none
   * - sky130_fd_sc_hd__nand2_1
     - !(A&B)
     - three corners
     - none
   * - sky130_fd_sc_hd__o21ai_2
     - !((A1|A2)&B1)
     - three corners
     - every pin at both hot corners; B1 and A2 at ss_125C_1v60 in CI
   * - sky130_fd_sc_hd__buf_8
     - A
     - three corners
     - A at both hot corners, outside CI
   * - sky130_fd_sc_hd__a2111oi_1
     - !((A1&A2)|B1|C1|D1)
     - tt_025C_1v80, in its own library
     - none yet
   * - sky130_fd_sc_hd__mux2i_2
     - !((A0&!S)|(A1&S))
     - three corners
     - none yet
   * - sky130_fd_sc_hd__xnor2_1
     - !(A^B)
     - three corners
     - A and B at both hot corners, outside CI

The select pin of mux2i_2 and both pins of xnor2_1 are non-unate, and each is written as one timing group for each sense without ``when``. Each table holds the slowest side state of its sense.

3 Timing method
---------------

3.1 Testbench
~~~~~~~~~~~~~

Each arc under each side state is one testbench, ``decks/timing.sp``. A side state is an assignment of the other inputs under which the output depends on the driven pin, and all of them are derived from the cell's function. The driven input is a straight ramp whose 20 to 80 % time equals the table's slew, as the shipped header's thresholds and ``slew_derate_from_library`` define it. Each grid point runs two transients, one for the rising and one for the falling input, and each starts from its own DC operating point. Note that a single transient with both edges is not used, because the second edge would start from the charge that the first left on inner nodes. The pull-up stack of o21ai_2 shows this, as section 3 of the design review gives. The load is a capacitor on the output, and the supply pins ``VPWR`` and ``VPB`` are at vdd, ``VGND`` and ``VNB`` at 0 V.

Every deck loads a model file that holds the corner's process section of the combined model library alone, includes the cell's re-emitted subcircuit, and sets ``.temp`` from the corner. The model file is written into ``build/models`` by the kit reader. It holds the section's lines as the PDK gives them, with each ``.include`` pointing at the PDK's own file by its absolute path. Note that ngspice takes several seconds to read a ``.lib`` call into the combined library with its 19 sections, and a fraction of a second to read the same section alone, with identical waveforms. A deck without exactly one ``.temp`` line is an error, since ngspice would run it at 27 C. The integration settings are ``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` with KLU.

3.2 Batches, windows and steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deck carries a batch of up to 256 points of one testbench, cell and corner. A testbench with more points is split into even chunks, and the split never depends on the number of workers, so neither do the decks and their cache keys. Its control block sets each point's load and input ramps with ``alter``, runs the point's two transients, appends both to one rawfile with the input, the output and the input current, and never calls ``reset``. The window of each transient is the ramp plus twice the expected delay plus four expected output transitions plus 50 ps, and its maximum step is a fiftieth of the longer of the ramp and the expected output transition. The expectations come from a probe of the testbench at the least slew and at the lightest and heaviest loads, interpolated linearly in load. A point whose output has not settled within 2 % of vdd at the end of a window is run again with windows twice as long, at most twice. A point that still fails, or whose deck fails, leaves its arc out of the library with the reason.

3.3 Runs and cache
~~~~~~~~~~~~~~~~~~

Each worker runs one ngspice process with ``num_threads=1`` in its own folder. The cache key of a deck is the SHA-256 of its text, the contents of every file it includes, the ngspice start-up file and the ngspice version line. The included files are the model file, every PDK file that it includes, and the cell's subcircuit. A run is good only when ngspice exits 0, its log holds no error line, and every rawfile reads completely with its vectors and its stop time. A good run's rawfiles are moved into the cache under a temporary name and renamed. A failed run raises with its deck and the tail of its log, is kept under ``build/failed``, and is never cached.

A cache entry is read back by the same test before it is used. An entry that fails it is reported with its reason, removed, and run again. Each ngspice process runs in a process group of its own. On SIGINT, SIGTERM or SIGHUP the runner ends every ngspice process it started, starts no new one, caches nothing from the runs it ended, removes its run folder and exits with status 128 plus the signal number. Note that ngspice itself ends a transient early on SIGINT and exits 0 with a cut-off rawfile, which is why the terminal's SIGINT is kept away from it.

3.4 Measures and tables
~~~~~~~~~~~~~~~~~~~~~~~

Crossings are interpolated linearly between the time steps that ngspice accepted. Delay runs from the input's 50 % crossing to the output's 50 % crossing, and a slew is the time between the 20 % and 80 % crossings divided by the derate. A table without ``when`` holds, at each entry, the slowest side state's delay and the largest slew over the side states. Pin capacitance is the charge that the input source delivers over an input edge, less the standing current, divided by vdd. It is taken at the lightest load and the grid slew nearest 50 ps, as the largest over the side states, and written as ``rise_capacitance``, ``fall_capacitance`` and their mean.

3.5 Index lists
~~~~~~~~~~~~~~~

The index lists start from the shipped lists of each cell at the nearest shipped corner. ``robustmargin refine`` simulates every grid point, every midpoint of each axis interval at the other axis's grid values, and every cell centre, and adds the midpoint of each interval whose linear interpolation error exceeds half of the unseen-point bound. It runs outside CI, and the lists are committed in ``robustmargin/grids.toml`` with the run that made them.

3.6 Output limits
~~~~~~~~~~~~~~~~~

Every output pin carries ``max_capacitance`` and ``max_transition``, so that the capacitance and slew checks of OpenSTA flag a load or a slew beyond the range the cell was built for. The values follow the rule that the shipped library of the nearest shipped corner uses for that cell, applied to the project's own transition tables. No shipped value is written. The two rules found in the shipped tables are given in the table below.

.. list-table::
   :header-rows: 1

   * - rule
     - ``max_capacitance``
     - ``max_transition``
     - cells built so far
   * - transition limit
     - the load at which the worst output transition first reaches ``default_max_transition`` (1.5 ns), or the last load index where it never does
     - the worst output transition at that load
     - inv_1, nand2_1, o21ai_2
   * - last load
     - the last load index
     - the worst output transition at the last load
     - buf_8

The worst output transition is the greatest over the arcs kept, over ``rise_transition`` and ``fall_transition``, and over input slews up to the ``max_transition`` that the shipped library gives the cell's input pins, 1.5 ns for most cells and 5 ns for buf_8. The row at that slew is interpolated as STA does, and the crossing is found by linear interpolation in load. A cell's rule is found by applying both rules to the shipped tables and comparing with the shipped values. For each of the eight cells of the plan, one of the two rules reproduces the shipped ``max_capacitance`` within 3.04 % at tt_025C_1v80 and ss_100C_1v60, the furthest being inv_1 at ss_100C_1v60 under the transition-limit rule, so a rule is accepted within 3.5 %. At ss_100C_1v60 the shipped value over the rule's value, over the cells of the plan, runs from 0.970 for inv_1 to 1.024 for o21ai_2, so a written limit may lie up to 3 % above the load at which the kit itself would stop. A cell whose shipped values fit neither rule is refused with an error. Every input pin carries the shipped ``max_transition`` of its cell as its own, so that OpenSTA flags a slew into the cell beyond it. The value must lie within the characterised slews. Note that at tt_025C_1v80 the shipped ``max_capacitance`` of inv_1 equals its last load index, 0.1813 pF, where the shipped transition stays just under 1.5 ns, while the project's tables reach 1.5 ns at 0.1407 pF.

4 Noise method
--------------

4.1 Testbench and glitch
~~~~~~~~~~~~~~~~~~~~~~~~

Each input pin under each side state and each noise region is one testbench, ``decks/noise.sp``. The driven pin carries a symmetric triangular glitch that starts and ends on the pin's resting rail. Its height is the peak excursion from that rail in volts, and its width is the full width at half height, so the triangle's base is twice the width. The other inputs are held at the side state's levels, and the load is a capacitor on the output. The four regions take Liberty's names, as the table below gives.

.. list-table::
   :header-rows: 1

   * - region
     - input rests at
     - glitch goes
     - search limit
   * - ``low``
     - VSS
     - up, inside the rails
     - vdd
   * - ``high``
     - vdd
     - down, inside the rails
     - vdd
   * - ``below_low``
     - VSS
     - below VSS
     - vdd beyond the rail
   * - ``above_high``
     - vdd
     - above vdd
     - vdd beyond the rail

Each point is a transient of its own from its own operating point. It starts the glitch at 20 ps, runs to twice the width plus a tail, and limits its step to a twentieth of the width. The tail is twice the width or 0.1 ns plus 4 ns/pF of load divided by the drive strength in the cell's name, whichever is longer. That gives 2 ns/pF for o21ai_2 and 0.5 ns/pF for buf_8, whose 5 pF load would otherwise run 10 ns at a 1 ps step. The output fails when it crosses 50 % of vdd, the input threshold of the shipped header. Otherwise its bump is measured toward the other rail of the output, as the peak of a parabola through the samples around the extreme and as the full width at half height. An overshoot beyond the output's own rail is not tabulated, since it cannot flip a fanout. A bump that is still above half height at the end of its window is run again with a tail twice as long, and a bump whose parabola peak lies above twice its largest sample is run again with half the step, at most four times in all. A point that is still not measured after that, or whose deck fails, stops the run with an error. No value is written for it.

Three kinds of output are taken as no bump, written as height 0 and width 0. The first is an excursion toward the other rail below 1 uV, ngspice's voltage tolerance. The second is an excursion below the 1 mV resolution that the parabola cannot fit, which lies at the solver's tolerance. The third is an excursion below 1 mV that is still not over after the four retries. It is the slow leakage recovery of an inner node after the output was coupled past its own rail. ``tests/test_noise_quiet.py`` simulates such a point of o21ai_2 A1 at ss_125C_1v60 (A2=0 B1=1, a 0.04 ns dip of 0.99 V into 0.067 pF), where the output is pulled more than 5 mV below ground and then rises by microvolts that are still above half their peak after 3.7 ns. An excursion of 1 mV or more that cannot be measured or never ends still stops the run.

4.2 Immunity search
~~~~~~~~~~~~~~~~~~~

For each side state, width and load, the search first simulates the limit height. If the output does not fail there, the entry is the limit, a measured bound from a good run. Otherwise the height is bisected between 0 and the limit until the bracket is narrower than 1 mV, and the entry is the bracket's upper end, so that an entry never lies below a height that failed. All open points of a cell advance together, one bisection step per batch for every pin named, in decks of up to 256 points of one testbench. If such a run stops, each pin runs again alone, so that only the pin that fails is left out. A table entry is the least immunity over the side states, and the side state that gave it is kept with the results. Every entry at the limit is listed in the Liberty file's comment and in the playback report. The beyond-rail searches end at their limit on every cell built so far, since these inputs drive gates only.

4.3 Propagated noise
~~~~~~~~~~~~~~~~~~~~

A propagated table runs over width, input height and load. Its height axis runs from 0.1 vdd to 95 % of the lowest immunity over the table's widths and loads, so that no grid point lies above the immunity of any side state. An entry holds the side state whose bump is the largest, and that bump's width. Heights, of the input glitch and of the output bump, are written as positive magnitudes from their rails, in the header's voltage unit. A bump lower than 1 mV, or with fewer than five steps above half its height, has a width that moves with the time step, and the playback report counts those entries for each table.

4.4 Grids
~~~~~~~~~

The width axis starts with the eight values 0.02, 0.04, 0.07, 0.12, 0.2, 0.35, 0.6 and 1.0 ns, and the load axis with every load index of the cell's shipped delay tables at the nearest shipped corner, to the last. Each height axis starts at the shares 0, 0.25, 0.5, 0.75 and 1 of its span. ``robustmargin refine --noise`` simulates every grid point, every midpoint of each interval at the other axes' grid values, and every cell centre, and adds the midpoint of each interval whose linear error exceeds half the playback bound, for the immunity tables and the propagated height tables. The height axes are kept as shares of their span, so that a committed list still ends below the immunity when the immunity moves. The lists run outside CI and are committed in ``robustmargin/noise_grids.toml`` with the run that made them.

Note that the propagated width tables grow no axis. The bump width changes character along the height axis, from a filtered copy of the glitch at low heights to a short pulse near the immunity, and it jumps where the largest side state changes, so a grid that met half the bound for widths would run to the limit of 24 points on each axis. The width tables are judged by the playback like the others, and a table that misses is left out of the library and listed.

4.5 Liberty groups
~~~~~~~~~~~~~~~~~~

The groups of an input pin are written inside that pin's timing group of the output. The immunity groups ``noise_immunity_low``, ``_high``, ``_below_low`` and ``_above_high`` use a ``noise_lut_template`` over ``input_noise_width`` and ``total_output_net_capacitance``. The groups ``propagated_noise_height_*`` and ``propagated_noise_width_*`` of the four regions use a ``propagation_lut_template`` over ``input_noise_width``, ``input_noise_height`` and ``total_output_net_capacitance``. The ``signoff`` liberty check reads the file with OpenSTA and Yosys, and both read it with no warning. OpenSTA does not use the groups, so the project's playback reads them back with its own reader.

5 Verification
--------------

The project's own checks of a written library are given in the table below. Each exits non-zero when it misses or cannot run.

.. list-table::
   :header-rows: 1

   * - check
     - command
     - bound
   * - timing at unseen points
     - ``robustmargin characterise``
     - the worst error of each table within 5 % or 2 ps, whichever is larger
   * - mapping
     - ``robustmargin map``
     - Yosys maps a 4-bit comparator with no warning and with library cells alone
   * - whole paths
     - ``robustmargin paths``
     - each path delay of OpenSTA within 10 % of ngspice
   * - left-out arcs
     - ``robustmargin characterise``
     - every arc left out stands on ``signoff/pending``, and no other arc does
   * - noise playback
     - ``robustmargin playback``
     - the worst error of each noise table within 5 % or 15 mV for heights and 5 % or 2 ps for widths, whichever is larger
   * - left-out noise tables
     - ``robustmargin playback``
     - every noise table that misses stands on ``signoff/pending`` and is absent from the library, and no other table is

The unseen-point check simulates the centre of every grid cell in a full run, and in CI a fixed subset of eight cells a table that holds the last interval of each axis. Each chosen cell is also judged at a third and at two thirds of its diagonal. An arc whose table misses is left out of the Liberty file and listed by name with its measured error. The noise playback reads the noise groups back from a fresh write of every table with the project's own reader, which fails on any line of a noise group that it cannot parse. It interpolates each table multilinearly, as STA tools do, at the centre of each chosen grid cell and at a third and two thirds of its diagonal, and simulates those points afresh, an immunity by a new search and a propagated entry by a new run of every side state. A full playback takes every grid cell. CI takes a fixed subset, the cells at the corners of the grid and the middle cell, which holds the narrowest widths and the last interval of every axis. A table whose height axis runs past twice vdd is refused without a simulation. A table that misses is left out of the library and listed on ``signoff/pending`` with its measured error, and the library must hold every other table as a fresh write gives it. The ``signoff`` command then judges each library. Only ``SIGNOFF PASS`` is signed off. The configurations are given in the table below.

.. list-table::
   :header-rows: 1

   * - configuration
     - library
     - cells and corners
     - run by
   * - ``signoff/robustmargin.toml``
     - ``build/lib/``
     - inv_1, nand2_1, o21ai_2, buf_8, xnor2_1 and mux2i_2 at the three locked corners, with the committed sample of ``lib/`` held against ``build/sample/``
     - CI
   * - ``signoff/a2111oi.toml``
     - ``build/a2111oi/lib/``
     - a2111oi_1 at tt_025C_1v80
     - CI
   * - ``signoff/release.toml``
     - ``build/release/lib/``
     - all eight cells at the three locked corners
     - the full run

Note that ``signoff/a2111oi.toml`` includes the locked limits file, which names the two hot corners too, while its library holds tt_025C_1v80 alone. ``signoff/pending`` lists the two hot corners for it in ``signoff``'s own form, so its verdict is SIGNOFF OPEN by design. a2111oi_1 at the hot corners is judged by ``signoff/release.toml``.

6 Measured figures
------------------

6.1 CI sample
~~~~~~~~~~~~~

The figures below come from the CI job ``.ci/run`` on a fresh clone of commit 8a9fa17, run on 2026-12-20 from 11:37 UTC with an empty ``HOME`` and bound to two cores by ``taskset -c 0,1``. A noise refinement ran on the other six cores at the same time. The job's own printout and the ``signoff`` reports are the source of each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - wall time of the whole job on 2 cores (limit 60 min, plan 40 min)
     - 22 min 57 s
   * - noise of o21ai_2 B1 and A2 at ss_125C_1v60 and its CI playback
     - about 11 min, from run 2026-12-20T11:45Z to the playback's end at 11:56
   * - tests
     - 984 passed
   * - ``signoff run signoff/robustmargin.toml``
     - SIGNOFF PASS, arcs 396 of 396 items passed, liberty 84 of 84 with the noise groups, rebuilt 2 of 2
   * - kit median error at tt_025C_1v80 (limit 25 %)
     - 11.38 % over the six cells of the sample library, and 15.73 % for a2111oi_1
   * - ``signoff run signoff/a2111oi.toml``
     - SIGNOFF OPEN, open only on the two hot corners that ``signoff/pending`` lists for it
   * - planted fault, temperature left at 25 C
     - caught by ``arcs`` on o21ai_2 at ss_125C_1v60 (+6.9 % against 5 %)
   * - planted fault, length of X3 of a2111oi_1 doubled
     - caught by ``arcs`` on a2111oi_1 A1 at tt_025C_1v80 (+22.0 % against 5 %)
   * - planted faults, immunity swap, propagated swap and heights in mV
     - each caught by the noise playback, on B1 ``noise_immunity_low``, A2 ``propagated_noise_height_below_low`` and B1 ``noise_immunity_low``
   * - noise playback of the CI subset
     - PLAYBACK OPEN, 23 of 24 tables within their bound; A2 ``propagated_noise_width_high`` missed at 3.60 of the bound and stands on the pending list with the other listed width tables
   * - whole paths, largest error (limit 10 %)
     - 4.82 %, at ss_125C_1v60
   * - mapping of the comparator
     - 36 cells at each corner, of inv_1, nand2_1 and o21ai_2
   * - benchmark on 48 points of inv_1, 2 of them the naive way
     - exit 0, ratio 186 in points per core-second
   * - rawfile cache after the job
     - 684 MB, 78407 rawfiles

The job took 20 min 26 s on commit ad21315, before a2111oi_1, xnor2_1 and mux2i_2 were added, and 24 min 57 s on commit 5c2fcd0, before the noise points of all pins of a cell were batched together. Before the noise was added, it took 5 min 11 s on commit ef7f2ef and 4 min 15 s on commit 92cc274. Three earlier jobs of the noise build stopped in the tests. The stop test sent SIGINT to a child that had inherited SIGINT as ignored from the background shell that started the job, and the test now gives the child the default, as a terminal does.

The output limits written by this job are given in the table below, in pF and ns.

.. list-table::
   :header-rows: 1

   * - cell
     - rule
     - tt_025C_1v80
     - ss_125C_1v60
     - ss_150C_1v60
   * - buf_8
     - last load
     - 5 pF, 6.565 ns
     - 5 pF, 8.644 ns
     - 5 pF, 8.359 ns
   * - inv_1
     - transition limit
     - 0.1407 pF, 1.5 ns
     - 0.1065 pF, 1.5 ns
     - 0.1097 pF, 1.5 ns
   * - nand2_1
     - transition limit
     - 0.1383 pF, 1.5 ns
     - 0.1059 pF, 1.5 ns
     - 0.1092 pF, 1.5 ns
   * - o21ai_2
     - transition limit
     - 0.1389 pF, 1.5 ns
     - 0.09998 pF, 1.5 ns
     - 0.1031 pF, 1.5 ns
   * - xnor2_1
     - transition limit
     - 0.06943 pF, 1.5 ns
     - 0.04985 pF, 1.5 ns
     - 0.05149 pF, 1.5 ns
   * - mux2i_2
     - transition limit
     - 0.1080 pF, 1.220 ns, the last load
     - 0.09780 pF, 1.5 ns
     - 0.1008 pF, 1.5 ns

The ``max_capacitance`` of inv_1 at ss_125C_1v60 was computed a second time from the same tables by dense sampling and bisection, and the two agree to seven digits (0.1065202 pF).

6.2 Full run
~~~~~~~~~~~~

The full run judged every grid cell of every table of seven cells at the three corners, each at its centre and at a third and two thirds of its diagonal. It ran as 2026-12-20T10:59Z of commit fbf3064 in 13 min on six cores, while a CI job held the other two, and ``robustmargin report`` wrote ``reports/timing.md`` from it. Every one of the 60 arcs passed, and the worst table of any arc reached 0.50 of its bound. The index lists of inv_1, nand2_1, o21ai_2 and buf_8 were refined as 2026-12-19T22:30Z of commit ebbb9a3 in 5 min 46 s on 8 cores, and those of a2111oi_1, mux2i_2 and xnor2_1 as 2026-12-20T10:48Z from the working tree of commit 0d274b3, on one core and then on six, and replayed from the cache as 2026-12-20T11:31Z of commit 9262fa7.

The same tables were written into ``build/release/`` by run 2026-12-20T11:35Z of commit 3d9b777, ``robustmargin characterise --library release`` with the same corners, from the cache. ``signoff run signoff/release.toml`` judged that library, with the noise tables of section 6.5, at 11:37 UTC from commit 3d9b777. It passed 531 of 531 arc items and 21 of 21 logic items, with a kit median error of 12.51 % at tt_025C_1v80. Its verdict is SIGNOFF OPEN, since ebufn_2 is not built and stands on ``signoff/pending`` at each corner. ``reports/release.md`` gives the figures.

6.3 Model files and batches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI sample was characterised at commit 6ad5aef, whose decks call ``.lib`` into the combined library with batches of 48 points, as run 2026-12-20T01:05Z, and again by the CI jobs of commits 92cc274 and ef7f2ef with the one-section model files and batches of up to 256 points. All 16815 numbers of the 12 table files were identical each time, and the three Liberty files differed only in the run names and in the output and input limits that the later commits add. With four workers on an eight-core machine, the characterise step took 4 min 29 s before the change and 1 min 22 s after it (run 2026-12-20T01:21Z, from a copy of the working tree of that time).

6.4 Speed benchmark
~~~~~~~~~~~~~~~~~~~

``robustmargin bench`` runs the grid points of inv_1 A to Y at ss_125C_1v60 two ways on one core. The first is the project's runner with a cold cache, through the probe and grid stages of a characterisation. The second is the flow a user writes first, one ngspice run a point with a ``.lib`` call into the combined library, on a fixed, evenly spread sample of the points, each deck cut from the project's own deck of that point. The share of model loading is the time of a deck that loads the models and the cell and runs ``op``, times the number of decks, over the wall time. The figures below come from run 2026-12-20T02:33Z of commit ef7f2ef, pinned to one CPU of an eight-core machine.

.. list-table::
   :header-rows: 1

   * - figure
     - project
     - naive flow
   * - points run
     - 288, in 3 decks
     - 20 of the 288
   * - wall time
     - 3.67 s
     - 84.78 s
   * - points per core-second
     - 78.5
     - 0.236
   * - model load with the cell and ``op``
     - 0.194 s, 0.190 to 0.200 s over 5 runs
     - 4.448 s, 3.861 to 5.671 s over 5 runs
   * - share of wall time loading models
     - 15.9 %
     - 104.9 %

The project ran 332.8 times as many points per core-second as the naive flow by wall time, and 333.4 times by CPU time. The sides and the load decks run one after the other, so a change in the machine's load between them enters the figures. The naive share above 100 % shows this, since the median load deck took longer than the points themselves. Run 2026-12-20T02:15Z of commit 92cc274 gave a ratio of 296.5 and shares of 15.1 % and 98.2 %.

6.5 Noise
~~~~~~~~~

The noise index lists were refined outside CI by ``robustmargin refine --noise``. The refinement of o21ai_2 B1 at ss_125C_1v60 ran as 2026-12-20T03:51Z from the working tree of commit 482185f, in five iterations on seven cores, the refinement of A2 at the same corner in six iterations and that of B1 at ss_150C_1v60 in four, each on four cores. They were replayed from the cache as runs 2026-12-20T05:28Z and 2026-12-20T05:52Z. The refinements of A1 at both new corners ran as 2026-12-20T09:32Z of commit 832531b and that of A2 at ss_150C_1v60 as 2026-12-20T09:48Z from the working tree of commit 31c1d17, on four cores. The refinements of buf_8 A ran as 2026-12-20T09:33Z of commit 10282ab on three cores. Both stopped before they converged, at 0.84 and 0.53 of the bound at the midpoints, the first because its load axis would have passed 24 points and the second at the limit of six iterations. The refinements of xnor2_1 A and B ran as 2026-12-20T11:38Z of commit 2e376d1 on six cores, and each stopped after four iterations, between 0.77 and 0.89 of the bound at the midpoints, because an axis would have passed 24 points. ``robustmargin/noise_grids.toml`` holds the lists with the run that made each, as the table below gives.

.. list-table::
   :header-rows: 1

   * - pin
     - corner
     - widths
     - loads
     - height shares, low, high, below_low, above_high
     - side states
   * - o21ai_2 A1
     - ss_125C_1v60
     - 15
     - 19
     - 10, 10, 5, 5
     - 1
   * - o21ai_2 A2
     - ss_125C_1v60
     - 16
     - 22
     - 10, 10, 5, 5
     - 1
   * - o21ai_2 B1
     - ss_125C_1v60
     - 19
     - 21
     - 10, 10, 5, 5
     - 3
   * - buf_8 A
     - ss_125C_1v60
     - 20
     - 21
     - 5, 5, 5, 5
     - 1
   * - o21ai_2 A1
     - ss_150C_1v60
     - 16
     - 19
     - 10, 10, 5, 5
     - 1
   * - o21ai_2 A2
     - ss_150C_1v60
     - 16
     - 20
     - 10, 11, 5, 5
     - 1
   * - o21ai_2 B1
     - ss_150C_1v60
     - 15
     - 19
     - 10, 9, 5, 5
     - 3
   * - buf_8 A
     - ss_150C_1v60
     - 20
     - 24
     - 5, 5, 5, 5
     - 1
   * - xnor2_1 A
     - ss_125C_1v60
     - 22
     - 23
     - 10, 10, 5, 5
     - 2
   * - xnor2_1 B
     - ss_125C_1v60
     - 23
     - 24
     - 10, 9, 5, 5
     - 2
   * - xnor2_1 A
     - ss_150C_1v60
     - 24
     - 22
     - 10, 10, 5, 5
     - 2
   * - xnor2_1 B
     - ss_150C_1v60
     - 21
     - 23
     - 9, 10, 5, 5
     - 2

The full noise run, ``robustmargin noise`` as run 2026-12-20T10:06Z of commit 1e444c8 on seven cores, characterised every pin of o21ai_2 and buf_8 at both new corners in 15 minutes, after ``robustmargin characterise --corner ss_125C_1v60 --corner ss_150C_1v60 --unseen full`` of commit dcc490e. ``robustmargin noise --cell xnor2_1`` added both pins of xnor2_1 as run 2026-12-20T12:26Z of commit bdff2c3 in about 10 minutes. The full playback, run 2026-12-20T12:38Z of commit bdff2c3 on seven cores, judged every grid cell of the 144 tables at its centre and at a third and two thirds of its diagonal, 691,758 table points in all, and took the points of o21ai_2 and buf_8 from the cache of an earlier full playback of the same tables, run 2026-12-20T10:21Z. The report, ``reports/noise.md``, was written by run 2026-12-20T13:04Z of commit a18ce72, which took every point from the cache with the pending rows of the run before in place. Every immunity table and every propagated height table lies within its bound, and 30 of the 48 propagated width tables miss. Each of those is left out of the library and listed on ``signoff/pending``. The table below gives the result for each pin.

.. list-table::
   :header-rows: 1

   * - pin
     - corner
     - points
     - tables within the bound
     - worst immunity or height table, share of bound
     - width tables left out
   * - o21ai_2 A1
     - ss_125C_1v60
     - 42,336
     - 10 of 12
     - 0.42
     - 2
   * - o21ai_2 A2
     - ss_125C_1v60
     - 52,920
     - 10 of 12
     - 0.49
     - 2
   * - o21ai_2 B1
     - ss_125C_1v60
     - 60,480
     - 9 of 12
     - 0.49
     - 3
   * - buf_8 A
     - ss_125C_1v60
     - 41,040
     - 8 of 12
     - 0.73
     - 4
   * - xnor2_1 A
     - ss_125C_1v60
     - 77,616
     - 10 of 12
     - 0.85
     - 2
   * - xnor2_1 B
     - ss_125C_1v60
     - 81,972
     - 10 of 12
     - 0.76
     - 2
   * - o21ai_2 A1
     - ss_150C_1v60
     - 45,360
     - 10 of 12
     - 0.42
     - 2
   * - o21ai_2 A2
     - ss_150C_1v60
     - 49,590
     - 10 of 12
     - 0.49
     - 2
   * - o21ai_2 B1
     - ss_150C_1v60
     - 40,824
     - 9 of 12
     - 0.51
     - 3
   * - buf_8 A
     - ss_150C_1v60
     - 47,196
     - 8 of 12
     - 0.48
     - 4
   * - xnor2_1 A
     - ss_150C_1v60
     - 81,144
     - 10 of 12
     - 0.75
     - 2
   * - xnor2_1 B
     - ss_150C_1v60
     - 71,280
     - 10 of 12
     - 0.77
     - 2

The width tables of o21ai_2 A1 miss by the most, 2222 times the bound at ss_125C_1v60. Each miss, with its point, stands in its row of ``signoff/pending`` and in section 2 of the report.

One immunity entry and one propagated height were compared with a second simulation, a hand-written deck of one point with its glitch written on the source line and its own bisection, in the run of ``tests/test_noise_second.py`` at commit 716d8ae on 2026-12-20 at 05:36 UTC. At 0.2 ns and 0.00415474 pF the least immunity of B1 over its three side states was 1.094531 V against 1.095312 V, both from the side state A1=1 A2=1. At 0.2 ns, 0.6 V and 0.00415474 pF under A1=1 A2=0 the bump was 17.680 mV against 17.565 mV, while the overshoot above vdd on the other side was 25.7 mV. In the same run, ``tests/test_coarse_step.py`` drove B1 5 mV above its immunity of 1.464063 V at 0.07 ns and 0.0005 pF. The project's deck fell to 0.781653 V, and a deck with a 50 ps maximum step fell to 0.782463 V, both below 0.8 V. With the output written on a 50 ps step by ``.option interp``, ``.measure`` found a minimum of 1.015898 V and missed the failure.

7 Limits of the checks
----------------------

The refinement judged the cell centres against half of the bound, so at the centres the unseen-point check repeats the refinement's own runs. The points at a third and at two thirds of each diagonal are the ones that the refinement never simulated. Other points between the grid points are judged only by the ``signoff`` arcs check, which draws one such point for each table.

Pin capacitance is compared by ``signoff`` within a factor of 1.35 only. The project compares it once with the integrated input current of an independent deck, ``tests/test_timing_point.py``, within 3 %.

The planted temperature fault rebuilds o21ai_2 at ss_125C_1v60 with the unseen-point check off, so that only the one cell and corner are simulated again.

OpenSTA's ``report_check_types -max_capacitance -violators`` does not list an excess below about 1 fF. A load 2 % past ``max_capacitance`` is flagged in ``tests/test_output_limits.py``. For a cell whose limit is near 16 fF, as the shipped a2111oi_1 at ss_100C_1v60 has, an excess of 1 fF is 6 %.

The benchmark's load deck holds the models, the cell and an ``op``, so the share of model loading includes one operating point of the cell for each deck.

The noise refinement judged the centres of the immunity and propagated height tables against half of the bound, so at the centres the noise playback repeats points that the refinement simulated in decks of other composition. The points at a third and at two thirds of each diagonal are the ones that it never simulated. The propagated width tables were not refined, and only the playback judges them.

The CI subset plays back five cells of each immunity table and nine of each propagated table. Other cells are judged only by the full playback, which runs outside CI.

The beyond-rail immunity of every pin built so far is the search limit at every entry, so those tables check that the output does not fail and nothing more.

``.measure`` is used only in the tests. On a coarse maximum step it finds the same narrow failure as the rawfile measure, since ngspice places a time point at each corner of the glitch and its error control keeps the steps short there. It misses that failure when the output is written on a coarse step of its own with ``.option interp``, as ``tests/test_coarse_step.py`` shows.
