.. ==============================================================================
.. datasheet.rst
.. Datasheet of the robustmargin characteriser
.. ==============================================================================

robustmargin datasheet
======================

1 Design
--------

robustmargin characterises sky130_fd_sc_hd cells at corners that the PDK does not ship. It simulates the PDK's transistor netlists in ngspice 45 with the combined device models, reads every binary rawfile with its own reader, and writes one Liberty file per corner with NLDM delay and slew tables, pin capacitances, and noise immunity and propagated noise tables. Note that the PDK's SPICE netlists carry no diffusion or wiring capacitance, so the tables describe the cells without their layout parasitics, and a laid-out cell is slower than its tables. Netlists extracted from the layout are not built yet and stand on ``signoff/pending``. The stages of a run are given in the table below. Each stage reads only what the stage before it wrote, and a module never imports one of a later stage.

.. list-table::
   :header-rows: 1

   * - stage
     - package or module
     - result
   * - base
     - ``cells.py``, ``arcs.py``, ``measure.py``
     - the cell table, arcs and side states from each cell's function, crossings, delays, slews, charges and bumps
   * - kit
     - ``kit/``
     - corners, shipped header conventions, index values, output rules, areas, one-section model files, and each cell's subcircuit re-emitted to ``build/netlists``
   * - spice
     - ``spice/``
     - deck text from ``decks/*.sp``, ngspice runs, rawfiles in ``build/cache`` keyed by the deck
   * - methods
     - ``methods/``
     - delay and slew tables, pin capacitances, immunity by bisection, propagated noise tables, refined index lists and the resolution floor
   * - models
     - ``liberty/``
     - ``build/lib/sky130_fd_sc_hd__CORNER.lib``, and the reader of its noise groups
   * - checks
     - ``checks/``
     - the unseen-point check, the noise playback, whole paths, mapping, the benchmark and the timing report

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

The library built so far holds the cells of the table below, each at the three corners above. The first seven are in the CI sample and in the full run alike. ebufn_2 is built for the separate libraries only, such as the release library, because the CI job is at its time budget. The remaining corners, arc types, use cases and faults of the plan stand on ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - noise tables
   * - sky130_fd_sc_hd__inv_1
     - !A
     - none
   * - sky130_fd_sc_hd__nand2_1
     - !(A&B)
     - none
   * - sky130_fd_sc_hd__o21ai_2
     - !((A1|A2)&B1)
     - every pin at both hot corners, and B1 and A2 at ss_125C_1v60 in CI
   * - sky130_fd_sc_hd__buf_8
     - A
     - A at both hot corners, outside CI
   * - sky130_fd_sc_hd__a2111oi_1
     - !((A1&A2)|B1|C1|D1)
     - none yet
   * - sky130_fd_sc_hd__mux2i_2
     - !((A0&!S)|(A1&S))
     - none yet
   * - sky130_fd_sc_hd__xnor2_1
     - !(A^B)
     - A and B at both hot corners, outside CI
   * - sky130_fd_sc_hd__ebufn_2
     - A, three-state while TE_B is high
     - A and TE_B at both hot corners on starting lists, outside CI and outside the release library

A side state is an assignment of the other inputs under which the output follows the driven pin. A pin with one side state in all has one timing group without ``when``. A pin with several, such as B1 of o21ai_2, A0, A1 and S of mux2i_2, B1, C1 and D1 of a2111oi_1 and both pins of xnor2_1, has one timing group for each side state, whose ``when`` names that state, for example ``when : "A1&!A2"``. Each group holds its own state's delay, slew and noise tables, so that every table follows one state over its whole grid. The select pin of mux2i_2 and both pins of xnor2_1 are non-unate, and each of their side states has one sense. Note that OpenSTA takes the slowest of the conditional groups when no case is set, and the group that the case names under ``set_case_analysis``. The library holds 30 timing groups at each corner, ten more than one group for each arc would give.

3 Timing method
---------------

3.1 Testbench
~~~~~~~~~~~~~

Each arc under each side state is one testbench, ``decks/timing.sp``. The driven input is a straight ramp whose 20 to 80 % time equals the table's slew, as the shipped header's thresholds and ``slew_derate_from_library`` define it. Each grid point runs two transients, one for the rising and one for the falling input, and each starts from its own DC operating point, because a second edge in the same transient would start from the charge that the first left on inner nodes. The load is a capacitor on the output, and the supply pins ``VPWR`` and ``VPB`` are at vdd, ``VGND`` and ``VNB`` at 0 V.

Every deck loads a model file that holds the corner's process section of the combined model library alone, includes the cell's re-emitted subcircuit, and sets ``.temp`` from the corner. The model file is written into ``build/models`` by the kit reader, with each ``.include`` pointing at the PDK's own file by its absolute path. Note that ngspice takes several seconds to read a ``.lib`` call into the combined library with its 19 sections, and a fraction of a second to read the same section alone, with identical waveforms. A deck without exactly one ``.temp`` line is an error, since ngspice would run it at 27 C. The timing decks run with ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``, the settings of the ``signoff`` re-simulation.

3.2 Batches, windows and steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deck carries a batch of up to 256 points of one testbench, cell and corner. A testbench with more points is split into even chunks, and the split never depends on the number of workers, so neither do the decks and their cache keys. Its control block sets each point's load and input ramps with ``alter``, runs the point's two transients, appends both to one rawfile with the input and the output, and never calls ``reset``. The window of each transient is the ramp plus twice the expected delay plus four expected output transitions plus 50 ps, and its maximum step is a fiftieth of the longer of the ramp and the expected output transition. The expectations come from a probe of the testbench at the least slew and at the lightest and heaviest loads, interpolated linearly in load. A point whose output has not settled within 2 % of vdd at the end of a window is run again with windows twice as long, at most twice. A point that still fails, or whose deck fails, leaves its timing group out of the library with the reason.

3.3 Runs and cache
~~~~~~~~~~~~~~~~~~

Each worker runs one ngspice process with ``num_threads=1`` in its own folder. The number of workers is the number of cores the process may use, or ``--jobs``, which must be 1 or more. The cache key of a deck is the SHA-256 of its text, the contents of every file it includes, the ngspice start-up file and the ngspice version line. A run is good only when ngspice exits 0, its log holds no error line, and every rawfile reads completely with its vectors and its stop time. A good run's rawfiles are moved into the cache under a temporary name and renamed. A failed run raises with its deck and the tail of its log, is kept under ``build/failed``, and is never cached. A cache entry is read back by the same test before it is used, and an entry that fails it is reported, removed and run again.

Each ngspice process runs in a process group of its own, so that a terminal's Ctrl-C reaches the runner alone. On SIGINT, SIGTERM or SIGHUP the runner ends every ngspice process it started, caches nothing from the runs it ended, removes its run folder and exits with status 128 plus the signal number. Each ngspice is started through ``spice/bound.py``, which asks the kernel to kill it when its parent dies (``prctl(PR_SET_PDEATHSIG, SIGKILL)`` before ``exec``, with the parent's pid checked afterwards), so that a SIGKILL of the runner or of its process group leaves no ngspice behind.

3.4 Tables and pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Crossings are interpolated linearly between the time steps that ngspice accepted. Delay runs from the input's 50 % crossing to the output's 50 % crossing, and a slew is the time between the 20 % and 80 % crossings divided by the derate. Each timing group's tables hold its own side state's values.

The capacitance of an input pin is matched on transition time, in ``decks/pin_capacitance.sp``. An inv_1 of the same corner, fed by a 50 ps ramp, drives a number of copies of the pin's cell, whose other inputs are held at one side state and whose outputs each carry one load. The same inv_1 then drives each of a set of reference capacitors, which run from 8 fF to 300 fF in steps of 2 %, so that the sizing run below holds pins of 0.5 fF to 18.75 fF. The matched capacitance of one edge is the reference capacitor that gives the inv_1 output the same 20 to 80 % transition as the copies, interpolated linearly between the reference capacitors and divided by the number of copies.

The number of copies is set so that the copies fill a net of about 100 fF, near the ``max_capacitance`` of inv_1 and o21ai_2 at the hot corners, and every pin therefore sees about the slowest edge that a legal net gives. A sizing run matches each side state with sixteen copies at the cell's first load index, and the number of copies is 100 fF divided by the largest mean of rise and fall over the pin's side states, rounded. Each side state is then matched at five loads on each copy's output, in geometric steps from the cell's first load index to half of its ``max_capacitance``. The ``max_capacitance`` is that of the cell's own tables at the corner by the rule of section 3.6, taken over every timing group that ran, before the unseen-point check, so the pins are measured after the tables. A cell none of whose timing groups ran takes half of its last load index instead. For each edge, the value of a side state is the mean of the least and the greatest matched capacitance over the five loads. The written ``rise_capacitance`` and ``fall_capacitance`` are the largest over the pin's side states, and ``capacitance`` is their mean.

The enable pin of ebufn_2 is measured under each level of A, and for its enable edge each copy's Z is held at the rail opposite its enabled level by a switch that opens before the edge, as in the enable testbench. Its loads are the points of the range less the measured capacitance of Z. A transition outside the reference set, a load range that does not read, a limit that the cell's tables do not give, or a pin that has not settled within 2 % of vdd after two longer windows, stops the corner.

A gate input does not take its charge evenly over an edge, and the share of its Miller charge that falls within the edge depends on the receiver's own output load. A receiver with a light output switches within its input edge and draws its whole Miller charge there, while a receiver whose output carries a load switches later and draws less. No single capacitance holds for both, so the written value is the middle of the range over the loads that a receiver carries in normal use. A net of such receivers is then timed within about half that range either way. The range ends at half the ``max_capacitance``, which is taken as the heaviest load of normal use. On a slow edge a lightly loaded receiver draws more of its Miller charge within the edge, most of all where the charge comes late, as on the stacked inputs of a2111oi_1 falling. This is why the copies fill a heavy net.

3.5 Index lists
~~~~~~~~~~~~~~~

The index lists start from the shipped lists of each cell at the nearest shipped corner. ``robustmargin refine`` simulates every grid point, every midpoint of each axis interval at the other axis's grid values, and every cell centre, and adds the midpoint of each interval whose linear interpolation error exceeds half of the unseen-point bound in any table of any timing group. With ``--resume`` it starts from the committed lists. It runs outside CI, and the lists are committed in ``robustmargin/grids.toml`` with the run that made them.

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
     - inv_1, nand2_1, o21ai_2, a2111oi_1, mux2i_2, xnor2_1
   * - last load
     - the last load index
     - the worst output transition at the last load
     - buf_8

The worst output transition is the greatest over the timing groups kept, over ``rise_transition`` and ``fall_transition``, and over input slews up to the ``max_transition`` that the shipped library gives the cell's input pins, 1.5 ns for most cells and 5 ns for buf_8. The row at that slew is interpolated as STA does, and the crossing is found by linear interpolation in load. A cell's rule is found by applying both rules to the shipped tables and comparing with the shipped values. For each of the eight cells of the plan, one of the two rules reproduces the shipped ``max_capacitance`` within 3.04 % at tt_025C_1v80 and ss_100C_1v60, the furthest being inv_1 at ss_100C_1v60 under the transition-limit rule, so a rule is accepted within 3.5 %. A cell whose shipped values fit neither rule is refused with an error. Every input pin carries the shipped ``max_transition`` of its cell as its own, which must lie within the characterised slews. Note that inv_1 and xnor2_1 at ss_n40C_1v60 fit neither rule within 3.5 % (3.60 % and 4.56 % from the transition-limit rule), so the writer refuses them at that corner, and the corner stands on ``signoff/pending``.

3.7 Three-state arcs
~~~~~~~~~~~~~~~~~~~~

ebufn_2 has three timing groups on Z. The data arc from A is ``positive_unate`` and is measured with TE_B low. The ``three_state_enable`` arc from TE_B is ``negative_unate``, and its ``cell_rise`` is Z going high with A high. The ``three_state_disable`` arc from TE_B is ``positive_unate``, and its ``cell_rise`` is Z leaving low with A low. Z carries ``three_state : "TE_B"``.

The testbenches of the three-state arcs are given in the table below.

.. list-table::
   :header-rows: 1

   * - arc
     - deck
     - Z before the TE_B edge
     - delay runs to
   * - ``three_state_enable``
     - ``decks/enable.sp``
     - held at the rail opposite A by a switch of 1 Ohm on and 1e12 Ohm off, which opens by 10 ps, before the TE_B edge starts at 20 ps
     - the 50 % crossing of Z
   * - ``three_state_disable``
     - ``decks/disable.sp``
     - held at vdd/2 by an ideal source through a zero-volt source that measures the driver's current
     - the last time the driver's current falls through 10 % of its enabled value

The disabled Z rests near A's level through the off driver's leakage, so an enable run must start from the opposite rail, and a run whose Z does not start there stops the corner with an error. The disable delay is a property of the driver's turn-off, which is why the kit's disable tables are flat in load. Its transitions are written as a scalar 0, since the driver leaves Z with no edge of its own, and negative delays are kept as measured.

The capacitance of Z is measured with TE_B high, the driver off, as charge over swing in ``decks/output_pin.sp``, and written as the mean of the larger rise and fall figures over A low and A high. Every table of ebufn_2 is indexed by the total capacitance on Z, as the kit's are, because OpenSTA adds a three-state pin's own capacitance to the external load before it looks a table up and before it checks ``max_capacitance``. The deck's load capacitor is therefore the index less Z's capacitance. The first load index is 0.5 fF plus Z's capacitance at every corner, because the kit's first index at ss_100C_1v60, 3.1048 fF, lies below Z's capacitance at both hot corners and would leave a negative capacitor. ``max_capacitance`` is the total-load value of the kit's rule, with nothing subtracted. The test ``tests/test_three_state_sta.py`` times the A to Z arc at the first load index through OpenSTA on the written Liberty and holds it against ngspice at the same total load.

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

Each point is a transient of its own from its own operating point. It starts the glitch at 20 ps, runs to twice the width plus a tail, and limits its step to a twentieth of the width. The tail is twice the width or 0.1 ns plus 4 ns/pF of load divided by the drive strength in the cell's name, whichever is longer. The noise decks run with ``klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15``, a hundred times tighter than the timing decks. Note that at reltol 1e-3 a 40 to 80 ps output spike of xnor2_1 at 0.5 fF came out 38 % high and half as wide, and that at 1e-4 the width of a bump of two lobes came out up to 34 % short, as section 6.4 gives. The output fails when it crosses 50 % of vdd, the input threshold of the shipped header. Otherwise its bump is measured toward the other rail of the output. An overshoot beyond the output's own rail is not tabulated, since it cannot flip a fanout.

4.2 Bump and resolution floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The peak of a bump is the vertex of the parabola through the three samples around its largest excursion. A peak below the resolution floor is no bump and is written as height 0 and width 0, decided on the peak alone and whatever the window, in the build and in the playback alike. Otherwise the width is the time that the bump spends above half its peak or above the floor, whichever is higher. Next to the peak the level crossings lie on the same parabola, and further out they are interpolated linearly between samples, so that the width equals the full width at half height from twice the floor up and falls to 0 at the floor without a step.

A bump at or above the floor that is still above its level at the end of its window, or a trace still rising at its end at half the floor or more, runs again with a tail twice as long. A bump whose parabola peak lies above twice its largest sample runs again with half the step. After four retries such a point stops the run with an error, and no value is written for it.

The floor is measured by ``robustmargin floor``. Each study point is simulated at the noise decks' reltol of 1e-5 and at 1e-6, and a bump is stable when both its peak and its full width at half height move by less than the playback bounds. The floor is the least stable peak above the largest unstable one, rounded up to 0.1 mV and never below 1 mV. Its value, 1.9 mV, is that of study run 2026-12-20T21:38Z 0847da5, and the study's figures are given in section 6.4. Note that ``robustmargin floor`` exits 1 when the committed floor differs from the one it measures.

4.3 Immunity search
~~~~~~~~~~~~~~~~~~~

For each side state, width and load, the search first simulates the limit height. If the output does not fail there, the entry is the limit, a measured bound from a good run. Otherwise the height is bisected between 0 and the limit until the bracket is narrower than 1 mV, and the entry is the bracket's upper end, so that an entry never lies below a height that failed. All open points of a cell advance together, one bisection step per batch for every pin named. If such a run stops, each pin runs again alone, so that only the pin that fails is left out. Every entry at the limit is listed in the Liberty file's comment and in the playback report. The beyond-rail searches end at their limit on every cell built so far, since these inputs drive gates only.

4.4 Propagated noise
~~~~~~~~~~~~~~~~~~~~

A propagated table of a side state runs over width, input height and load. Its height axis runs from 0.1 vdd to 95 % of that state's lowest immunity over the table's widths and loads, so that no grid point lies above the state's immunity. Heights, of the input glitch and of the output bump, are written as positive magnitudes from their rails, in the header's voltage unit. A bump with fewer than five steps above its level has a width that moves with the time step, and the playback report lists those entries for each table.

Just above the floor the width rises from 0 like a square root of the excess peak, so no grid resolves it there. A width whose peak lies below twice the floor is said to lie at its onset. A width table whose domain holds the onset may miss there, and it is then left out and listed like any other table, with the onset named in its row.

4.5 Grids
~~~~~~~~~

The width axis starts with the eight values 0.02, 0.04, 0.07, 0.12, 0.2, 0.35, 0.6 and 1.0 ns, and the load axis with every load index of the cell's shipped delay tables at the nearest shipped corner, to the last. Each height axis starts at the shares 0, 0.25, 0.5, 0.75 and 1 of its span. ``robustmargin refine --noise`` simulates every grid point, every midpoint of each interval at the other axes' grid values, and every cell centre, and adds the midpoint of each interval whose linear error exceeds half the playback bound, in the immunity, propagated height and propagated width tables of every side state. Points at the onset of a width are not judged, since no grid resolves them. An axis takes at most 24 points. Where more splits are asked for than fit, the axis takes those whose worst midpoint or centre lies furthest from the line, and the grid note names the table that held the axis. The height axes are kept as shares of their span, so that a committed list still ends below the immunity when the immunity moves. The lists run outside CI and are committed in ``robustmargin/noise_grids.toml`` with the run that made them.

4.6 Liberty groups
~~~~~~~~~~~~~~~~~~

The groups of an input pin's side state are written inside that state's timing group of the output. The immunity groups ``noise_immunity_low``, ``_high``, ``_below_low`` and ``_above_high`` use a ``noise_lut_template`` over ``input_noise_width`` and ``total_output_net_capacitance``. The groups ``propagated_noise_height_*`` and ``propagated_noise_width_*`` of the four regions use a ``propagation_lut_template`` over ``input_noise_width``, ``input_noise_height`` and ``total_output_net_capacitance``. The ``signoff`` liberty check reads the file with OpenSTA and Yosys, and both read it with no warning. OpenSTA does not use the groups, so the project's playback reads them back with its own reader.

4.7 Three-state noise
~~~~~~~~~~~~~~~~~~~~~

The noise of ebufn_2 is searched on pin A with TE_B low, the driver on, and on pin TE_B under each level of A. While TE_B rests high, Z is held at the rail opposite A through a 100 kOhm keeper, in the search and in the playback alike, and the window of such a run is at least the keeper's resistance times the point's total load. While TE_B rests low, Z follows A and no keeper is placed. Only a dip of TE_B from high enables the driver and can flip Z. The other TE_B regions, and the beyond-rail regions of A, end at the search limit at every entry, and the Liberty comment and the playback report list them as measured bounds. Each run's load capacitor is the index less Z's capacitance, as in the timing decks.

TE_B has no timing group with a ``when``. The tables of TE_B under A high are therefore written in the ``three_state_enable`` group and those under A low in the ``three_state_disable`` group, each group taking the level of A of its own ``cell_rise``, and the Liberty comment says so. Note that a tool that reads the enable group alone for an enabling dip sees the tables of A high, and neither level is always the worse one. At ss_125C_1v60, 0.6 ns and 0.0954616 pF, A low gives 1.5172 V while A high lies at the limit, and at 0.07 ns A high gives 1.4805 V while A low lies at the limit.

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
     - the worst error of each table of each timing group within 5 % or 2 ps, whichever is larger
   * - left-out timing groups
     - ``robustmargin characterise``
     - every group left out stands on ``signoff/pending``, and no other group does
   * - noise playback
     - ``robustmargin playback``
     - the worst error of each noise table within 5 % or 15 mV for heights and 5 % or 2 ps for widths, whichever is larger
   * - left-out noise tables
     - ``robustmargin playback``
     - every noise table that misses stands on ``signoff/pending`` and is absent from the library, and no other table is
   * - mapping
     - ``robustmargin map``
     - Yosys maps a 4-bit comparator with no warning and with library cells alone
   * - whole paths
     - ``robustmargin paths``
     - each path delay of OpenSTA within 10 % of ngspice, on the five chains of the next table
   * - resolution floor
     - ``robustmargin floor``, outside CI
     - the committed floor equals the measured one

The whole-path check times the chains of the table below at the corner of each written library, where the table names that corner. Each chain is entered by an ideal ramp of each slew given, rising and falling, and each stage is entered on the pin named with its other inputs tied to the levels given. OpenSTA times the chain on the written Liberty file with the ties as constants in the Verilog netlist and the load of each receiver's output set on its net, and ngspice simulates the same netlist built from the PDK's SPICE netlists of the cells. Both measure from the input's 50 % crossing to the output's. The last three chains share their eight stages.

.. list-table::
   :header-rows: 1

   * - chain
     - stages
     - receivers on each internal net
     - load on the output
     - input slews
     - corners
   * - ``buf_o21ai_nand_inv``
     - buf_8 A, o21ai_2 B1 (A1=1, A2=0), nand2_1 A (B=1), inv_1 A
     - none
     - 5 fF
     - 0.05 ns
     - all
   * - ``inv_nand_o21ai_buf``
     - inv_1 A, nand2_1 B (A=1), o21ai_2 A1 (A2=0, B1=1), buf_8 A
     - none
     - 50 fF
     - 0.05 ns
     - all
   * - ``fanout16_inv_nand_o21ai``
     - inv_1 A, nand2_1 B (A=1), inv_1 A, o21ai_2 A1 (A2=0, B1=1), inv_1 A, nand2_1 A (B=1), inv_1 A, inv_1 A
     - sixteen inv_1 inputs A, their outputs open
     - 20 fF
     - 0.05 ns
     - all
   * - ``loaded16_inv_nand_o21ai``
     - as ``fanout16_inv_nand_o21ai``
     - sixteen inv_1 inputs A, each output carrying 40 fF
     - 20 fF
     - 0.05 ns and 1.0 ns
     - all
   * - ``stacked42_inv_nand_o21ai``
     - as ``fanout16_inv_nand_o21ai``
     - forty-two a2111oi_1 inputs D1 (A1=A2=B1=C1=0), their outputs open
     - 20 fF
     - 0.05 ns
     - ss_125C_1v60 and ss_150C_1v60

The unseen-point check simulates the centre of every grid cell in a full run, and in CI a fixed subset of eight cells a table that holds the last interval of each axis. Each chosen cell is also judged at a third and at two thirds of its diagonal, points that the refinement never simulated. A group whose table misses is left out of the Liberty file and listed by name and ``when`` with its measured error.

The noise playback reads the noise groups back from a fresh write of every table with the project's own reader, which fails on any line of a noise group that it cannot parse, and keys each table by its pin and the ``when`` of its timing group. It interpolates each table multilinearly, as STA tools do, at a third and at two thirds of the diagonal of each chosen grid cell, and simulates those points afresh under the table's own side state, an immunity by a new search and a propagated entry by a new run. The refinement simulates every cell centre, so no centre is a gating point. A full playback takes every grid cell. CI takes a fixed subset, the pins and lists of section 6.1. A table whose height axis runs past twice vdd is refused without a simulation. A table that misses is left out of the library and listed on ``signoff/pending`` with its measured error, and for a width table with whether its worst point lies at the onset. The library must hold every other table as a fresh write gives it.

The ``signoff`` command then judges each library. Only ``SIGNOFF PASS`` is signed off. The configurations are given in the table below.

.. list-table::
   :header-rows: 1

   * - configuration
     - library
     - cells and corners
     - run by
   * - ``signoff/robustmargin.toml``
     - ``build/lib/``
     - inv_1, nand2_1, o21ai_2, buf_8, xnor2_1, mux2i_2 and a2111oi_1 at the three locked corners, with the committed sample of ``lib/`` held against ``build/sample/``
     - CI
   * - ``signoff/release.toml``
     - ``build/release/lib/``
     - all eight cells at the three locked corners
     - the full run
   * - ``signoff/library.toml``
     - ``build/library/lib/``
     - all eight cells at the sixteen shipped corners and the two new ones, each shipped corner held against the kit's tables
     - the full run, not made yet

The faults of the plan are planted by ``signoff`` from the patches under ``tests/faults/``, each in a copy of the project. They are given in the table below.

.. list-table::
   :header-rows: 1

   * - fault
     - patch changes
     - caught by
   * - ``temperature_left_at_25C``
     - the deck writer's ``.temp``
     - ``arcs`` of o21ai_2 at ss_125C_1v60
   * - ``a2111oi_length``
     - the netlist reader, X3 (the A1 nfet) of a2111oi_1 at twice its length
     - ``arcs`` of a2111oi_1 at tt_025C_1v80
   * - ``immunity_swap``
     - the writer's low and high immunity groups of o21ai_2
     - the noise playback, on ``noise_immunity_low`` of A2
   * - ``propagated_swap``
     - the writer's below-low and above-high propagated groups of o21ai_2
     - the noise playback, on ``propagated_noise_height_below_low`` of A2
   * - ``millivolt_heights``
     - the writer's scaling of noise heights
     - the noise playback, on ``noise_immunity_low`` of A2
   * - ``pin_capacitance_low``
     - every input pin capacitance written at 85 % of its measured value
     - the whole-path check at ss_125C_1v60, on ``fanout16_inv_nand_o21ai``

6 Measured figures
------------------

6.1 CI sample
~~~~~~~~~~~~~

The figures below come from the CI job ``.ci/run`` on a fresh clone of commit 0e16553, run on 2026-12-22 at 00:47 UTC with an empty ``HOME`` and bound to two cores by ``taskset -c 6,7``. The other cores were idle apart from the release run of section 6.2 and its ``signoff`` run on four of them, in about the job's first ten minutes. The job's own printout and the ``signoff`` report are the source of each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - wall time of the whole job on 2 cores (limit 60 min, plan 40 min)
     - 2233 s (37.2 min)
   * - tests
     - 1811 passed and 2 listed misses in 283 s
   * - ``signoff run signoff/robustmargin.toml``
     - SIGNOFF PASS, 7 checks passed, spec and goals not applicable
   * - kit median error at tt_025C_1v80 (limit 25 %)
     - 15.09 % over 18764 entries, mux2i_2 furthest at 21.1 %
   * - attribution cross-check, nfet_01v8 at ss_125C_1v60 on o21ai_2 A1
     - DEVICES PASS, 27 of 27 deltas and ranks agree with the direct runs
   * - planted faults
     - 6 of 6 caught, in 248 s
   * - noise playback of the CI subset
     - PLAYBACK OPEN, 16 of 48 tables miss, each a width table at the onset, listed and left out
   * - whole paths, largest error over ``buf_o21ai_nand_inv`` and ``inv_nand_o21ai_buf`` (limit 10 %)
     - -4.93 %, ``buf_o21ai_nand_inv`` with a falling input at ss_125C_1v60
   * - whole paths, largest error of ``fanout16_inv_nand_o21ai`` (limit 10 %)
     - -8.25 %, falling input at ss_125C_1v60, -8.09 % at ss_150C_1v60 and -7.64 % at tt_025C_1v80
   * - whole paths, largest error of ``loaded16_inv_nand_o21ai`` (limit 10 %)
     - +6.81 %, 1.0 ns rising input at tt_025C_1v80, +5.38 % at ss_125C_1v60 and +5.33 % at ss_150C_1v60
   * - whole paths, largest error of ``stacked42_inv_nand_o21ai`` (limit 10 %)
     - -6.91 %, falling input at ss_125C_1v60, and -6.77 % at ss_150C_1v60
   * - rawfile cache after the job
     - 50843 files, 707 MB

The CI noise step builds B1 and A2 of o21ai_2 at ss_125C_1v60 on the fixed CI subset of their committed lists, the first five and last four values of every axis, written in ``robustmargin/noise_ci.toml`` by ``robustmargin refine --noise --ci-subset``. The subset takes 13215 transients, 1321 limit runs, 2332 bisection runs and 9562 propagated points with their retries. On the committed lists themselves the step would take about 89850 transients without retries, 7092 limit runs, 13442 bisection runs and 69318 propagated points, counted from the lists and from the entries of the full noise run that lie below the limit. In the CI job of commit 1d1735c, run the same way, the subset's noise step took 507 s and its playback 518 s, so the committed lists would take the noise step alone to about 57 min on two cores. The subset's playback judges every cell of the subset that is a cell of the committed grid, at a third and two thirds of its diagonal, and the noise faults are caught there. Note that the same job on a clean clone of the earlier commit 2d4236a took 2468 s while other runs held part of the remaining cores, past the 40 min planned for it. The margin is too thin to hold under load, so the figure stands on ``signoff/pending`` as ``plan:ci:forty_minutes``.

The pin capacitance step of the job matches each of the 30 side states of the seven cells once in the sizing run and at five loads after it, 180 runs at each corner, where the method before the change of section 3.4 took 30.

The output limits written by this job are given in the table below, in pF and ns.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80 ``max_capacitance``
     - tt_025C_1v80 ``max_transition``
     - ss_125C_1v60 ``max_capacitance``
     - ss_125C_1v60 ``max_transition``
     - ss_150C_1v60 ``max_capacitance``
     - ss_150C_1v60 ``max_transition``
   * - inv_1
     - 0.1407168
     - 1.5
     - 0.1065202
     - 1.5
     - 0.1096936
     - 1.5
   * - nand2_1
     - 0.1383474
     - 1.5
     - 0.1058638
     - 1.5
     - 0.1091757
     - 1.5
   * - o21ai_2
     - 0.1388627
     - 1.5
     - 0.09998055
     - 1.5
     - 0.1030756
     - 1.5
   * - buf_8
     - 5
     - 6.565049
     - 5
     - 8.643585
     - 5
     - 8.359108
   * - a2111oi_1
     - 0.0311379
     - 1.433919
     - 0.02254708
     - 1.5
     - 0.02331562
     - 1.5
   * - mux2i_2
     - 0.108042
     - 1.219744
     - 0.09779944
     - 1.5
     - 0.1007598
     - 1.5
   * - xnor2_1
     - 0.06943211
     - 1.5
     - 0.04985393
     - 1.5
     - 0.05149258
     - 1.5

6.2 Full timing run
~~~~~~~~~~~~~~~~~~~

The full run judged every grid cell of every table of every timing group of the eight cells at the three corners, each at its centre and at a third and two thirds of its diagonal. It ran as run 2026-12-22T00:43Z of commit 0e16553, ``robustmargin characterise --library release``, on four cores. The grid points of the seven CI cells and most pin capacitance runs came from the shared rawfile cache that the runs of the same decks earlier that day had filled, and the run simulated the unseen points of every cell, the grid of ebufn_2 and the pin runs of ebufn_2. ``robustmargin report --library release`` wrote ``reports/timing.md`` from it. Of the 99 timing groups, 33 at each corner, 98 were kept, and the ``three_state_disable`` group of ebufn_2 at tt_025C_1v80 was left out (section 3.7). The kept table nearest its bound, ``cell_fall`` of the ebufn_2 disable arc at ss_150C_1v60, reached 0.61 of it. The index lists of o21ai_2, a2111oi_1, mux2i_2 and xnor2_1, the cells with several side states on a pin, were refined again from the committed lists by ``robustmargin refine --resume`` as run 2026-12-20T16:33Z from the working tree of commit 35a32eb, and replayed from the cache as run 2026-12-20T17:23Z from commit cb88f37 with the lists of 35a32eb as its start. The lists of ebufn_2 are those of run 2026-12-21T02:56Z from the working tree of commit 865618a, and the other lists are those of the earlier refinements that ``robustmargin/grids.toml`` names.

The same run wrote the library of all eight cells into ``build/release/``, and ``signoff run signoff/release.toml`` judged it. The library holds no noise groups, because the results of the full noise run of section 6.5 were not on the machine of that run, and the noise decks do not depend on the pin capacitance. Its verdict was SIGNOFF OPEN. The ``liberty``, ``logic`` and ``reference`` checks passed, and the ``arcs`` check passed 786 of 825 items, all 57 pin capacitance items among them. The 39 others are delay and slew items of ebufn_2, which stand on 'tool:' rows of ``signoff/pending``. ``reports/release.md`` gives the figures.

The reason for these rows was found on a scratch library that holds the tables of ebufn_2 alone, written by run 2026-12-21T03:34Z of commit c20d37d and judged by a copy of the release configuration that names ebufn_2 alone. ``signoff``'s ``arcs`` check places each load index of ebufn_2 on Z as an external capacitor, on top of Z's own capacitance, so 39 of its 48 delay and slew items missed (worst 11.48 times the bound). Read at the index plus Z's capacitance, the way OpenSTA reads them, the same tables met all 48 items (worst 0.57 of the bound). The test ``tests/test_three_state_sta.py`` stands in for these items at tt_025C_1v80 and ss_150C_1v60.

The figures of ebufn_2 from that run are given in the table below, at the least slew of 10 ps and the first load index.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_125C_1v60
     - ss_150C_1v60
   * - capacitance of Z, TE_B high (fF)
     - 3.033
     - 3.189
     - 3.273
   * - first load index (fF)
     - 3.533
     - 3.689
     - 3.773
   * - A to Z, ``cell_rise`` / ``cell_fall`` (ps)
     - 58.6 / 82.5
     - 92.8 / 120.9
     - 92.5 / 118.6
   * - ``three_state_enable``, ``cell_rise`` / ``cell_fall`` (ps)
     - 35.8 / 52.1
     - 51.0 / 78.7
     - 49.6 / 77.2
   * - ``three_state_disable``, ``cell_rise`` / ``cell_fall`` (ps)
     - left out
     - 48.2 / 51.2
     - 49.5 / 50.4

The ``three_state_disable`` arc at tt_025C_1v80 is left out and listed, because its ``cell_fall`` table missed a fresh run at an unseen point by 2.1 ps against 2.0 ps allowed. When Z leaves high, the driver's current passes 10 % of its enabled value along a shelf, so the delay steps by about 5 ps between slews of 0.032 and 0.036 ns, and the refinement of its lists ended after six iterations at 0.95 of the bound. The kit's own tt disable tables gave the kit its ``cell_rise`` of 46.7 ps and ``cell_fall`` of 37.4 ps at the first point, against 29.6 ps and 34.5 ps here at the same external load.

6.3 Speed benchmark
~~~~~~~~~~~~~~~~~~~

``robustmargin bench`` runs the grid points of inv_1 A to Y at ss_125C_1v60 two ways on one core. The first is the project's runner with a cold cache. The second is the flow a user writes first, one ngspice run a point with a ``.lib`` call into the combined library, on a fixed, evenly spread sample of the points. The share of model loading is the time of a deck that loads the models and the cell and runs ``op``, times the number of decks, over the wall time. The figures below come from run 2026-12-20T23:18Z of commit a521bfe, the bench step of the CI job of section 6.1, pinned to one of its two cores.

The two flows compare as the table below gives.

.. list-table::
   :header-rows: 1

   * - figure
     - project
     - naive flow
   * - points
     - 48 of the 288 grid points, both input edges
     - 2 of the 48, one ngspice run each
   * - wall time
     - 2.634 s
     - 18.223 s, 437.4 s scaled to the 48 points
   * - points per core-second
     - 18.23
     - 0.1098
   * - wall time loading models
     - 36.6 %
     - 94.9 %

The project's flow runs 166.1 times as many points per core-second by wall time. A deck that loads the one-section model file, the cell and an ``op`` takes 0.481 s, and one that loads the combined library 8.644 s, each the median of five runs.

6.4 Resolution floor
~~~~~~~~~~~~~~~~~~~~

``robustmargin floor`` ran as run 2026-12-20T21:38Z 0847da5. It simulated every side state and region of the noise pins at both hot corners, at five of the starting widths and five of the shipped loads, with glitch heights from 0.05 vdd to vdd in steps of 0.05 vdd, at reltol 1e-5 and 1e-6. A point whose output failed at either reltol was dropped. The counts and floors are given in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - points simulated
     - kept
     - unstable
     - largest unstable peak (mV)
     - floor (mV)
   * - ss_125C_1v60
     - 20000
     - 18892
     - 111
     - 1.845
     - 1.9
   * - ss_150C_1v60
     - 20000
     - 18857
     - 108
     - 1.611
     - 1.7
   * - both
     - 40000
     - 37749
     - 219
     - 1.845
     - 1.9

Of the unstable records, 206 hold a trace whose samples do not resolve its peak, and every one above 1 mV is a bump of xnor2_1 B under A1=1 at 0.5 fF, unstable by its width. The largest, 1.845 mV at 0.35 ns and 0.48 V at ss_125C_1v60, measured 193.7 ps wide at reltol 1e-5 and 214.7 ps at 1e-6. ``reports/floor.md`` gives the records nearest the floor and the study's limits.

The noise decks were tightened twice before this study. The earlier studies are given in the table below, and each found its floor set by bumps of xnor2_1 at 0.5 fF whose width moved with reltol.

.. list-table::
   :header-rows: 1

   * - run
     - reltol against
     - floor (mV)
   * - 2026-12-20T16:38Z 35a32eb
     - 1e-3 against 1e-4
     - 16.9
   * - 2026-12-20T20:54Z 4b17f73
     - 1e-4 against 1e-5
     - 14.5

At the worst probe point of the first study, 0.2375 ns and 0.72 V on B of xnor2_1 at ss_125C_1v60, the peak and width were 10.41 mV and 39.5 ps at reltol 1e-3, 7.74 mV and 75.4 ps at 1e-4, and 7.54 mV and 78.8 ps at 1e-5 and 1e-6. At the worst point of the second, a bump of two lobes on A of xnor2_1 at ss_150C_1v60, the width was 66.9 ps at reltol 1e-4 and 101.9 ps from 1e-5 to 1e-7.

6.5 Noise
~~~~~~~~~

The noise index lists of o21ai_2 A1 and A2 were refined again for one side state a table by ``robustmargin refine --noise --resume``, which judged the immunity, propagated height and propagated width tables of every side state, as runs 2026-12-20T18:20Z and 2026-12-20T18:21Z of commit ab2af2a, one corner each. The lists of the other pins are those of earlier refinements, which judged the immunity and propagated height tables alone. Their refinement for the width tables is not done, and it stands on ``signoff/pending`` as ``plan:noise:width_refinement``. The lists that ``robustmargin/noise_grids.toml`` holds are given in the table below with the runs that made them.

.. list-table::
   :header-rows: 1

   * - cell and pin
     - corner
     - run
     - widths by loads
     - heights low, high, below low, above high
     - worst midpoint error (share of bound)
     - width tables judged
   * - buf_8 A
     - ss_125C_1v60
     - 2026-12-20T09:33Z 10282ab
     - 20 by 21
     - 5, 5, 5, 5
     - 0.84
     - no
   * - buf_8 A
     - ss_150C_1v60
     - 2026-12-20T09:33Z 10282ab
     - 20 by 24
     - 5, 5, 5, 5
     - 0.53
     - no
   * - o21ai_2 A1
     - ss_125C_1v60
     - 2026-12-20T18:20Z ab2af2a
     - 24 by 22
     - 23, 21, 8, 8
     - 0.83
     - yes
   * - o21ai_2 A2
     - ss_125C_1v60
     - 2026-12-20T18:20Z ab2af2a
     - 24 by 24
     - 24, 18, 8, 8
     - 3.25
     - yes
   * - o21ai_2 B1
     - ss_125C_1v60
     - 2026-12-20T05:28Z f78b2fe-dirty
     - 19 by 21
     - 10, 10, 5, 5
     - 0.50
     - no
   * - o21ai_2 A1
     - ss_150C_1v60
     - 2026-12-20T18:21Z ab2af2a
     - 24 by 23
     - 20, 20, 8, 8
     - 0.85
     - yes
   * - o21ai_2 A2
     - ss_150C_1v60
     - 2026-12-20T18:21Z ab2af2a
     - 24 by 24
     - 24, 18, 9, 8
     - 3.18
     - yes
   * - o21ai_2 B1
     - ss_150C_1v60
     - 2026-12-20T05:52Z 716d8ae-dirty
     - 15 by 19
     - 10, 9, 5, 5
     - 0.50
     - no
   * - xnor2_1 A
     - ss_125C_1v60
     - 2026-12-20T11:38Z 2e376d1
     - 22 by 23
     - 10, 10, 5, 5
     - 0.85
     - no
   * - xnor2_1 B
     - ss_125C_1v60
     - 2026-12-20T11:38Z 2e376d1
     - 23 by 24
     - 10, 9, 5, 5
     - 0.83
     - no
   * - xnor2_1 A
     - ss_150C_1v60
     - 2026-12-20T11:38Z 2e376d1
     - 24 by 22
     - 10, 10, 5, 5
     - 0.89
     - no
   * - xnor2_1 B
     - ss_150C_1v60
     - 2026-12-20T11:38Z 2e376d1
     - 21 by 23
     - 9, 10, 5, 5
     - 0.77
     - no


The full noise run, ``robustmargin noise`` as run 2026-12-20T21:47Z of commit 1d1735c, characterised every pin of o21ai_2, buf_8 and xnor2_1 at both new corners. The full playback, run 2026-12-20T23:34Z of commit a521bfe, judged every grid cell of the 240 tables at a third and two thirds of its diagonal, 1137908 table points in all. It was run again from the rawfile cache as run 2026-12-21T05:58Z of commit 1c0378c, after the library was written again without the listed tables, with the same figures and the verdict PLAYBACK OPEN, and that run wrote ``reports/noise.md``. 160 of the 240 tables passed, all 80 immunity tables and all 80 propagated height tables. None of the 80 propagated width tables passed, and each missed at the onset, where the simulated or tabulated peak, or the height table at a corner of the grid cell, lies below twice the floor. Their worst errors run from 12.97 ps to 717.17 ps, 6.49 to 358.59 times the bound. Each table that missed is left out of the library and listed on ``signoff/pending`` with its error, and ``reports/noise.md`` gives every table. The table below gives the result for each pin and side state.

.. list-table::
   :header-rows: 1

   * - cell and pin
     - corner
     - immunity tables passed
     - height tables passed
     - width tables passed
     - width misses at the onset
   * - buf_8 A
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 A1
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 A2
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 B1[!A1&A2]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 B1[A1&!A2]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 B1[A1&A2]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 A[B]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 A[!B]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 B[A]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 B[!A]
     - ss_125C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - buf_8 A
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 A1
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 A2
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 B1[!A1&A2]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 B1[A1&!A2]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - o21ai_2 B1[A1&A2]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 A[B]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 A[!B]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 B[A]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4
   * - xnor2_1 B[!A]
     - ss_150C_1v60
     - 4 of 4
     - 4 of 4
     - 0 of 4
     - 4 of 4

6.6 Second simulations
~~~~~~~~~~~~~~~~~~~~~~

Each kind of figure that ``signoff`` does not simulate again is compared at one point with a second simulation, a deck of its own written in the test. The figures below were printed by ``tests/test_noise_second.py``, ``tests/test_coarse_step.py`` and ``tests/test_side_state_groups.py`` in a run at commit 1d1735c on 2026-12-20 at 21:56 UTC, the last at 22:00 UTC. Delays and slews are compared with ``.measure`` in ``tests/test_timing_point.py``, and pin capacitance in ``tests/test_pins.py``, both of which assert their bounds and print no figure.

.. list-table::
   :header-rows: 1

   * - figure
     - point
     - project
     - second simulation
   * - immunity of o21ai_2 B1, ``low``, least over the side states (A1=1 A2=1)
     - ss_125C_1v60, 0.2 ns, 0.00415474 pF
     - 1.096094 V
     - 1.096094 V
   * - immunity of o21ai_2 B1, ``low``, A1=0 A2=1
     - ss_125C_1v60, 0.2 ns, 0.00415474 pF
     - 1.133594 V
     - 1.134375 V
   * - propagated height of o21ai_2 B1, ``low``, A1=1 A2=0
     - ss_125C_1v60, 0.2 ns, 0.6 V, 0.00415474 pF
     - 17.617 mV
     - 17.562 mV, with an overshoot above vdd of 25.689 mV on the other side
   * - OpenSTA delay B1 to Y falling, no case set
     - tt_025C_1v80, 0.5 ns, 0.002 pF
     - 80.216 ps, the group of A1&!A2
     - 80.344 ps under A1&!A2
   * - OpenSTA delay B1 to Y falling, ``set_case_analysis`` of !A1&A2
     - tt_025C_1v80, 0.5 ns, 0.002 pF
     - 45.453 ps
     - 45.479 ps
   * - OpenSTA delay B1 to Y falling, ``set_case_analysis`` of A1&A2
     - tt_025C_1v80, 0.5 ns, 0.002 pF
     - 38.322 ps
     - 38.382 ps

In the same run, ``tests/test_coarse_step.py`` drove B1 of o21ai_2 at ss_125C_1v60, 0.07 ns and 0.0005 pF, 5 mV above its immunity of 1.465625 V. The project's deck fell to 0.780067 V, and a deck with a 50 ps maximum step fell to 0.780217 V, both below 0.8 V. With the output written on a 50 ps step by ``.option interp``, ``.measure`` found a minimum of 1.014163 V and missed the failure.

6.7 Device attribution
~~~~~~~~~~~~~~~~~~~~~~

The attribution follows the one-parameter-at-a-time method of the thesis "Variability in FinFETs" (section 4, Tables 4.4 and 4.6). ``robustmargin devices`` finds the device flavours in the netlists of the eight cells, sweeps Id-Vg at ss_100C_1v60 and both hot corners, moves L, W, the threshold and the low-field mobility of one flavour at a time, and ranks the steps by their effect on Ion and on the immunity of o21ai_2, buf_8 and xnor2_1 at 1.0 ns and 4.15 fF. Every delta is then run again in decks that share no mechanism with the study. The figures below come from run 2026-12-21T04:22Z of commit 1c130c1, and ``reports/devices.md`` gives them in full.

The nominal devices at ss_125C_1v60 are given in the table below.

.. list-table::
   :header-rows: 1

   * - flavour
     - W (um)
     - Ion (uA)
     - Ioff (pA)
     - \|Vth\| (V)
   * - nfet_01v8
     - 0.42
     - 97.03
     - 1.99
     - 0.7733
   * - nfet_01v8
     - 0.65
     - 168.11
     - 10.38
     - 0.7397
   * - pfet_01v8_hvt
     - 0.64
     - 54.15
     - 4.47
     - 0.7763
   * - pfet_01v8_hvt
     - 0.94
     - 83.59
     - 4.71
     - 0.7863
   * - pfet_01v8_hvt
     - 1.0
     - 88.87
     - 4.68
     - 0.7890

The cross-check is summarised in the table below, over both hot corners.

.. list-table::
   :header-rows: 1

   * - figure
     - deltas
     - within 5 %
     - judged on the 1 mV floor
     - ranks equal
     - misses
   * - Ion
     - 54
     - 52
     - 0
     - 54
     - 2
   * - immunity
     - 264
     - 242
     - 46
     - 232
     - 45

Each of the 47 misses stands on ``signoff/pending`` with its figures. Note that 43 of them come from one ngspice behaviour. An X line that carries any expression puts a size within about 1 nm of a shared card edge on the card that ends there, so pfet_01v8_hvt at W 1.0 um runs on the next card in the W and L sessions, 0.33 % stronger at ss_125C_1v60 than the netlist as written. The other misses lie within the resolution of the immunity searches.

Note that the threshold step of pfet_01v8_hvt moves the extracted \|Vth\| by 22.5 to 24.6 mV for 30 mV of ``delvto``, past the guard of 3 mV, while nfet_01v8 moves by 29.3 to 29.5 mV. The pfet threshold shift is therefore reported as not run, and the margin-loss traces of the inputs that rest high lack that term. Their remainders of +40 to +101 mV are reported beside them. A probe in the same run showed that ngspice ignores ``delvto`` written on the X line of a kit subcircuit, with no message.

6.8 Studies
~~~~~~~~~~~

The temperature study holds the simulated hot-corner tables against the line through the project's own tables at ss_n40C_1v60 and ss_100C_1v60, extended in temperature, which is what a user without this tool would do. It was run for inv_1 and nand2_1 from the tables of run 2026-12-21T04:31Z of commit 6a5030c, and ``reports/temperature.md`` gives its figures. The main figures are given in the table below, as the extrapolated value less the simulated one.

.. list-table::
   :header-rows: 1

   * - corner
     - rise delay, median
     - rise delay, share below the simulated value
     - worst point, share of the 5 % or 2 ps bound
   * - ss_125C_1v60
     - -1.68 %
     - 100 %
     - 36.26 (fall delay of nand2_1 B at 5 ns and 0.5 fF)
   * - ss_150C_1v60
     - -3.92 %
     - 100 %
     - 73.72 (fall delay of nand2_1 A at 5 ns and 0.5 fF)

Note that the extrapolated rise delay lies below the simulated one at every compared point, so a table extrapolated in temperature is optimistic. The immunity tables are not compared yet, and the study is not yet run on the whole library.

The coarse-step study judges glitches near the immunity of o21ai_2 at ss_150C_1v60 twice, by ``.measure`` on an output written every 50 ps and by the rawfile measure. In run 2026-12-21T03:24Z of commit 6de1e83, 6.1 % of 602 points were judged wrongly, every one of them a pass where the output failed. At 2 % above the immunity 17.8 % of the points were judged wrongly, and at a glitch width of 0.04 ns 45.7 %. ``reports/coarse_step.md`` gives the figures.

7 Limits of the checks
----------------------

The refinement judged the cell centres against half of the bound, so the unseen-point check and the noise playback gate on points at a third and at two thirds of each diagonal, which the refinement never simulated. The timing check also judges the centres, which repeat the refinement's runs. Other points between the grid points are judged only by the ``signoff`` arcs check, which draws one such point for each table.

Pin capacitance is compared by ``signoff`` within a factor of 1.35 only, as charge over swing. The project compares it once with an independent deck, ``tests/test_pins.py``, whose bisection in ngspice's control language sizes a capacitor by ``.measure`` until its slew equals that of forty-two nand2_1 inputs B under A=1, each output carrying 20 fF, at tt_025C_1v80, within 1 % on each edge. The middle of a load range, the sizing run and the largest over the side states are arithmetic on the matched values, and unit tests hold them against values worked by hand. The same test drives a linear capacitor in place of the pins, which must be matched to its own value within 0.2 %.

The planted temperature fault rebuilds o21ai_2 at ss_125C_1v60 and the length fault a2111oi_1 at tt_025C_1v80, each with the unseen-point check off, so that only the one cell and corner are simulated again.

OpenSTA's ``report_check_types -max_capacitance -violators`` does not list an excess below about 1 fF. A load 2 % past ``max_capacitance`` is flagged in ``tests/test_output_limits.py``.

The CI noise step judges B1 and A2 of o21ai_2 at one corner on a subset of their lists. The other pins and corner, and the cells of the committed grid across the subset's gap, are judged only by the full playback, which runs outside CI.

The beyond-rail immunity of every pin built so far is the search limit at every entry, so those tables check that the output does not fail and nothing more.

The floor study simulates five widths and five loads of each pin. More points can only raise the floor. Bumps below the floor, 1.9 mV or 0.12 % of vdd, are written as no bump, and a height entry next to one steps by up to the floor, which the 15 mV height bound holds.

A width table whose domain holds the onset may miss there however it is refined, since the width rises from 0 like a square root of the excess peak. Such a table is left out and listed, and its row says that the miss lies at the onset.

``.measure`` is used only in the tests. On a coarse maximum step it finds the same narrow failure as the rawfile measure, since ngspice places a time point at each corner of the glitch. It misses that failure when the output is written on a coarse step of its own with ``.option interp``, as ``tests/test_coarse_step.py`` shows.
