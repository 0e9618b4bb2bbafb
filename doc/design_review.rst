.. ==============================================================================
.. design_review.rst
.. Design review findings and the tests that cover them
.. ==============================================================================

Design review
=============

1 Findings of the plan review
-----------------------------

The table below holds each finding of the review of the plan, with the failing case, its severity, the fix taken in the design, and the test or run that covers it. A finding whose part is not built yet names its covering test as pending, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - 1
     - A threshold shift set outright, or lost after ``reset``, ran the study unshifted or inverted.
     - high
     - The shift is added to the read-back ``delvto``, batches never call ``reset``, and a guard checks the extracted Vth move.
     - pending (device attribution, ``plan:attribution:perturbations``). The timing decks are checked to hold no ``reset`` by ``tests/test_decks.py::test_points_alter_sources_and_never_reset``.
   * - 2
     - A length fault planted in the netlist reader reached no deck, because decks included the kit netlist directly.
     - high
     - Every deck includes the subcircuit that ``netlist.py`` re-emits into ``build/netlists``, written from the parsed devices, and the cache key hashes that file.
     - ``tests/test_netlist.py`` (all eight cells equal to the kit's text, device by device), ``tests/test_decks.py::test_title_is_the_first_line_and_netlist_is_the_re_emitted_one``, ``tests/test_runner.py::test_relative_include_is_hashed_from_the_worker_folder``. The a2111oi_1 fault and its configuration are pending (``plan:fault:a2111oi_length``, ``plan:config:a2111oi``).
   * - 3
     - The propagated noise height axis crossed the immunity, and interpolation around it failed by 81 mV.
     - high
     - Each height axis ends at 95 % of its lowest immunity.
     - pending (``plan:noise:propagated``).
   * - 4
     - The CI budget was wrong by half, and a 5 ns ramp into 5 pF ran at a 0.5 ps step.
     - high
     - Each point sets its own stop time and maximum step from a probe of its set, one transient measures both edges, and the whole CI run is timed on 2 cores.
     - ``tests/test_timing_tables.py::test_window_grows_with_load_and_ramp``; the timed CI run in section 3 of the datasheet.
   * - 5
     - The above-high and below-low swap fault was dropped on a false premise.
     - medium
     - The fault is planted on the beyond-rail propagated tables, which differ at narrow widths.
     - pending (``plan:fault:propagated_swap``).
   * - 6
     - The three-state arcs of ebufn_2 could not be measured from an unset Z.
     - high
     - Enable runs preset Z at the opposite rail, and disable runs pull Z through 10 kOhm.
     - pending (``plan:arc:three_state_enable``, ``plan:arc:three_state_disable``).
   * - 7
     - The kit's index grids are too coarse for 5 % between points.
     - medium
     - ``robustmargin refine`` adds midpoints where the linear error exceeds half the bound, outside CI, and the lists are committed in ``robustmargin/grids.toml``.
     - ``tests/test_refine.py``; the unseen-point check of every CI run.
   * - 8
     - Rawfiles with every vector filled the disk.
     - medium
     - Each deck saves and writes only the input, the output and the input current.
     - ``tests/test_decks.py::test_points_alter_sources_and_never_reset``; the cache size of the timed CI run in section 3 of the datasheet.
   * - 9
     - ngspice exits 0 after an aborted ``tran`` and leaves a cut-off rawfile.
     - medium
     - A run is good only when every rawfile reads completely, holds its vectors and reaches its stop time, and the log holds no error line.
     - ``tests/test_runner.py::test_run_that_stops_short_of_its_time_is_rejected``, ``test_cut_off_rawfile_is_rejected``, ``test_garbled_deck_raises_and_leaves_no_cache_entry``; ``tests/test_rawfile.py``.
