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
     - ``tests/test_devices.py::test_a_session_with_a_reset_after_the_shift_is_refused`` (a session with a ``reset`` after the shift, run in ngspice, is refused by the logged-value check), ``test_a_reset_that_drops_the_shift_is_caught``, ``test_a_shift_from_zero_instead_of_the_read_back_value_is_caught``, ``test_pfet_session_subtracts_the_shift_from_the_read_back_value``, ``test_pfet_shift_raises_its_vth_and_lowers_its_drive``, ``test_guard_holds_just_inside_and_fails_just_past_three_millivolts``; the cross-check of ``robustmargin devices``, whose threshold steps run through a generated ``dvt`` term. The timing decks are checked to hold no ``reset`` by ``tests/test_decks.py::test_points_alter_sources_and_never_reset``.
   * - 2
     - A length fault planted in the netlist reader reached no deck, because decks included the kit netlist directly.
     - high
     - Every deck includes the subcircuit that ``netlist.py`` re-emits into ``build/netlists``, written from the parsed devices, and the cache key hashes that file.
     - ``tests/test_netlist.py`` (all eight cells equal to the kit's text, device by device), ``tests/test_decks.py::test_title_is_the_first_line_and_netlist_is_the_re_emitted_one``, ``tests/test_runner.py::test_relative_include_is_hashed_from_the_worker_folder``. The fault ``a2111oi_length`` of ``signoff/robustmargin.toml`` doubles the length of X3 in the reader, and the ``signoff`` faults check catches it on the a2111oi_1 arcs at tt_025C_1v80 in CI.
   * - 3
     - The propagated noise height axis crossed the immunity, and interpolation around it failed by 81 mV.
     - high
     - Each height axis ends at 95 % of its lowest immunity, the midpoint rule covers the height axis, and the playback report gives the gap from each axis end to the largest immunity.
     - ``tests/test_noise.py::test_height_axis_from_a_tenth_of_vdd_to_95_percent_of_the_lowest_immunity``, ``test_propagated_point_that_fails_below_the_immunity_raises``; the CI playback and the full playback of section 6.5 of the datasheet.
   * - 4
     - The CI budget was wrong by half, and a 5 ns ramp into 5 pF ran at a 0.5 ps step.
     - high
     - Each point sets its own stop time and maximum step from a probe of its set, one transient measures both edges, and the whole CI run is timed on 2 cores.
     - ``tests/test_timing_tables.py::test_window_grows_with_load_and_ramp``; the timed CI run in section 6.1 of the datasheet.
   * - 5
     - The above-high and below-low swap fault was dropped on a false premise.
     - medium
     - The fault is planted on the beyond-rail propagated tables of o21ai_2. On B1 the largest-bump tables agree within 0.39 of the bound, so CI also builds A2, whose below-low bumps are 5 to 17 times the bound larger than its above-high ones at 20 to 70 ps (finding N2).
     - The ``propagated_swap`` fault in the faults check of every CI run; ``tests/test_playback.py::test_subset_holds_the_corner_cells_and_the_middle``.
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
     - Each deck saves and writes only the input and the output, and a disable deck the driver's current.
     - ``tests/test_decks.py::test_points_alter_sources_and_never_reset``; the cache size of the timed CI run in section 6.1 of the datasheet.
   * - 9
     - ngspice exits 0 after an aborted ``tran`` and leaves a cut-off rawfile.
     - medium
     - A run is good only when every rawfile reads completely, holds its vectors and reaches its stop time, and the log holds no error line.
     - ``tests/test_runner.py::test_run_that_stops_short_of_its_time_is_rejected``, ``test_cut_off_rawfile_is_rejected``, ``test_garbled_deck_raises_and_leaves_no_cache_entry``; ``tests/test_rawfile.py``.

2 Cases of the second review
----------------------------

The four cases below came from a second reading of the plan. Each was probed by the shortest simulation that could show it, and all four held for the plan. The probes and their figures are in the report of the second review probes, from the run of ``tests/cases/review/probes.py`` on 2026-12-19 at 21:39 UTC. Each concerned a part that was not built yet, so its rule stood in the reason of its pending row until the part was built. R4 is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - R1
     - The attribution ranks parameters by fixed steps and by the size of the change alone, so it cannot trace a hot-corner loss. Heating lowers the pfet_01v8_hvt \|Vth\| by 44.8 mV from 100 C to 125 C, and the probed noise_immunity_low of o21ai_2 rises by 1.2 mV.
     - high
     - Each loss must be defined as the 100 C immunity less the hot one, and traced as the signed sensitivity of each parameter times its change extracted between the two corners, with the remainder reported.
     - ``tests/test_devices.py::test_loss_terms_by_hand``, ``test_a_term_that_raises_the_immunity_enters_negative``; the margin-loss section of ``reports/devices.md``.
   * - R2
     - mux2i_2, xnor2_1 and ebufn_2 are judged by no configuration, and a2111oi_1 only at tt_025C_1v80, so a wrong hot-corner table could reach a release.
     - high
     - A release configuration must judge all eight cells at the three locked corners, and no release is cut before it gets SIGNOFF PASS and the full noise playback passes.
     - ``signoff/release.toml`` and ``reports/release.md``; the release itself is pending (``plan:release:signoff``). CI also builds mux2i_2 and xnor2_1 at the three locked corners.
   * - R3
     - The disabled Z of ebufn_2 rests at 1.202 V with A high at ss_125C_1v60, so a full dip on TE_B never takes it across 0.8 V. From a Z preset to 0 V and released, a dip of 1.005 V flips it.
     - high
     - Noise runs with TE_B resting high must preset Z at the rail opposite A and release it before the glitch, in the search and in the playback. Finding P4 of section 5 replaces the released preset with a keeper.
     - pending (``plan:noise:three_state_start``)
   * - R4
     - Immunity above the fifth load was extrapolated. For B1 of o21ai_2 at 1.0 ns, the line through the fourth and fifth loads gives 1.700 V at the sixth against 1.561 V simulated, 139 mV optimistic against a 78 mV bound.
     - high
     - The noise load axis must run to the last load index of the cell's delay tables, for immunity and propagated noise, and the playback must hold its last interval.
     - ``tests/test_noise_grid_file.py::test_load_axis_runs_to_the_last_shipped_load``, ``tests/test_playback.py::test_subset_holds_the_corner_cells_and_the_middle``

3 Design changes against the plan
---------------------------------

The design changes made while building the pipeline were reviewed once against the plan. Each finding is given below with the fix taken. Findings D1 and D2 were shown by ngspice runs of the review, and D3 by two OpenSTA sessions. D4 to D7 were found by reading the code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - D1
     - The falling input edge of a testbench started from the state that the rising edge left. The pull-up stack of o21ai_2 under A1=1 A2=0 kept charge on its inner node, so the B1 rise transition was 6.8 % below a start from the operating point at 22 of 195 entries at ss_125C_1v60, and it moved with the window length.
     - high
     - Each input edge is a transient of its own from its own operating point, and both are written as two plots of one rawfile. This replaces the plan's one transient for both edges, at the cost of a second operating point a grid point.
     - ``tests/test_timing_point.py::test_rise_after_a_fall_starts_from_the_operating_point``, ``tests/test_decks.py::test_each_input_edge_is_a_transient_of_its_own``; the refinement and the CI run of section 6 of the datasheet.
   * - D2
     - The unseen-point check judged the same cell centres that the refinement had simulated with the same windows, so it could not fail on a committed grid.
     - medium
     - Each chosen cell is also judged at a third and at two thirds of its diagonal, points that the refinement never simulates.
     - ``tests/test_timing_tables.py::test_unseen_points_hold_each_centre_and_two_points_off_it``; the full run.
   * - D3
     - The written library takes the kit's library name, and OpenSTA times a cell with whichever file of that name it read last, so the mapping and path checks would accept the kit's own tt file.
     - low
     - Both checks refuse a Liberty file that the project's writer did not write. The name is kept, so that the file is a drop-in for the kit's.
     - ``tests/test_liberty.py::test_only_written_libraries_are_accepted``
   * - D4
     - The fault build runs with the unseen-point check off, so an arc listed on the pending list would be kept and the comparison would fail the build.
     - low
     - With the check off, the comparison is not made and a note says so.
     - The faults check of every CI run.
   * - D5
     - The cache key did not hold the ngspice start-up file, so a change of its settings would be served old rawfiles.
     - low
     - The start-up file's text is part of the key.
     - ``tests/test_runner.py::test_key_holds_the_start_up_file``
   * - D6
     - A cell and corner without refined lists fell back to the kit's lists, and a misspelt entry of the grid file went unnoticed.
     - low
     - Characterisation refuses a cell and corner without committed lists, and the grid file's entries are checked.
     - ``tests/test_timing_tables.py::test_cell_without_committed_lists_is_refused``, ``test_misspelt_or_garbled_grid_file_raises``
   * - D7
     - One failed deck stopped the whole corner, where the plan leaves out only the arc it served.
     - low
     - A failed deck's points are recorded with the reason, the arcs they serve are left out, and the pending list must name them.
     - ``tests/test_timing_tables.py::test_failed_deck_leaves_its_points_out_with_the_reason``, ``tests/test_runner.py::test_keep_going_returns_the_failure_in_place``

4 Findings after the first build
--------------------------------

The first build was run again from a clean clone and read against the plan. The two findings below changed the plan. Each is given with the fix taken in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - B1
     - The written output pins carried neither ``max_capacitance`` nor ``max_transition``, while the kit writes both on every output. OpenSTA then flagged no load beyond the characterised range.
     - medium
     - Every output pin carries both, by the rule that the shipped tables of the nearest shipped corner follow, applied to the project's own transition tables.
     - ``tests/test_output_limits.py::test_hand_calculation_of_a_crossing_off_the_slew_grid``, ``test_written_limit_is_the_hand_crossing``, ``test_sta_flags_a_load_past_max_capacitance``, ``tests/test_kit.py::test_output_rules_of_the_built_cells``, ``test_rule_on_the_kits_own_tables``; the output limits of the CI run in section 6.1 of the datasheet.
   * - B2
     - A ``.lib`` call into the combined model library, with its 19 sections, took 5.7 to 9 s, so model loading took almost all of a run.
     - high
     - Each deck loads a one-section model file, generated into ``build/models`` from the kit's combined library with absolute include paths. A deck holds up to 256 points of one testbench, cell and corner, split into even chunks without regard to the number of workers.
     - ``tests/test_models.py::test_model_file_gives_identical_waveforms_at_tt_ss_and_ff``, ``test_missing_or_garbled_section_name_fails``, ``test_cache_key_follows_the_model_file_and_its_includes``, ``tests/test_timing_tables.py::test_decks_of_a_table_do_not_depend_on_the_workers``; the table comparison and the benchmark of section 6 of the datasheet.

5 Review of the changed plan
----------------------------

The changed plan was reviewed once more, and five findings came back. Four concern parts that are not built yet, so the rule stands in the reason of the pending row named, until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - P1
     - A narrow glitch lifts the output beyond its own rail by more than it dips it, so a propagated height taken on the larger side gives the harmless overshoot, and the width jumps where the smaller side crosses half height.
     - high
     - The bump is measured toward the rail that the glitch pushes the output to, with its width on that side, and a test must hold a two-sided bump.
     - ``tests/test_noise.py::test_overshoot_beyond_the_own_rail_is_not_the_bump``, ``test_low_output_undershoot_is_not_the_bump``, ``tests/test_noise_second.py::test_propagated_height_agrees_with_second_deck``
   * - P2
     - The immunity knee runs diagonally across the whole grid, so a CI sample on a few shipped loads missed the bound at the load midpoints.
     - high
     - Noise grids are refined outside CI and committed as fixed lists, and the CI sample is drawn from them.
     - ``robustmargin/noise_grids.toml`` from the refinement runs of section 6.5 of the datasheet; ``tests/test_refine_noise.py``
   * - P3
     - The loss trace had no mobility term, and the threshold terms alone gave ten times the loss of o21ai_2 B1 from 100 C to 125 C.
     - high
     - A mobility step through ``mulu0``, a parameter change for each W bin, and a direct cross-check through a generated ``mulu0`` term.
     - ``tests/test_devices.py::test_direct_copy_adds_dvt_and_mulu0_terms``, ``test_a_mobility_read_before_set_up_is_caught``, ``test_nfet_study_agrees_with_its_direct_decks``; the mobility terms and the cross-check of ``reports/devices.md``.
   * - P4
     - A released preset of the disabled ebufn_2 output floats after a TE_B dip, so its propagated height depends on the stop time.
     - high
     - Z is held at the rail opposite A through the 10 kOhm keeper of the disable run, in the search and in the playback.
     - pending (``plan:noise:three_state_start``)
   * - P5
     - The budget counted one transient for both edges and a rate far above the measured one.
     - medium
     - The budget is recounted at measured rates, and the CI run timed on two cores overrides it.
     - The timed CI run of section 6.1 of the datasheet.

6 Review of the repairs
-----------------------

The repairs of sections 4 and 5 were reviewed once against the plan. The review worked each case with a short probe or a bug planted in a copy of the project. Each finding is given below with the fix taken or the reason it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - V1
     - No input pin carried ``max_transition``, and OpenSTA does not fall back to ``default_max_transition``. A buf_8 output of 6.06 ns into an inv_1 input was not flagged.
     - medium
     - Every input pin carries the shipped ``max_transition`` of its cell, which must lie within the characterised slews.
     - ``tests/test_output_limits.py::test_sta_flags_a_slew_past_an_inputs_max_transition``, ``tests/test_liberty.py::test_inputs_carry_the_shipped_slew_limit``
   * - V2
     - The cache-key test changed the model file's text, so it still passed when the key stopped following the files that the model file includes.
     - medium
     - The test keeps the model file's text and changes only an included file.
     - ``tests/test_models.py::test_cache_key_follows_the_model_file_and_its_includes``, failing on the planted bug
   * - V3
     - Characterisation and refinement wrote their model files and netlists into the default build folder, whatever the runner's.
     - low
     - Both take the runner's build folder.
     - ``tests/test_timing_tables.py::test_characterisation_writes_its_models_and_netlists_in_the_runner_build``
   * - V4
     - The benchmark's share of model loading came out at 115.5 % on a busy machine, since the load decks run apart from the points.
     - low
     - Each load deck runs five times, its least and greatest time are printed beside the median, and a share above 100 % is printed with a note.
     - ``tests/test_bench.py::test_share_past_the_whole_is_noted``
   * - V5
     - OpenSTA's violator list leaves out a capacitance excess below about 1 fF.
     - low
     - Kept, since it is OpenSTA's own output, and written in section 7 of the datasheet.
     - ``tests/test_output_limits.py::test_sta_flags_a_load_past_max_capacitance`` (2 % past the limit)
   * - V6
     - OpenSTA adds the driver pin's own capacitance to the load it checks, which will matter for the Z pin of ebufn_2.
     - low
     - The rule stands in the reason of the ebufn_2 row of ``signoff/pending`` until the cell is built.
     - pending (``plan:cell:sky130_fd_sc_hd__ebufn_2``)
   * - V7
     - The output rule reproduces the shipped ``max_capacitance`` only within 3.04 %, and the acceptance of 3.5 % lies just above it.
     - low
     - The spread and its sign are given in section 3.6 of the datasheet, and the acceptance is not widened.
     - ``tests/test_kit.py::test_rule_on_the_kits_own_tables``
   * - V8
     - A writer that read its rules from the wrong shipped corner was not caught by any test.
     - low
     - A test holds the corner each rule is read from.
     - ``tests/test_liberty.py::test_rules_come_from_the_nearest_shipped_corner``
   * - V9
     - The review table named a placeholder as the test of B1, and the datasheet held the figures of an older commit.
     - low
     - Both are filled in from the runs of this commit.
     - This table and section 6 of the datasheet.
   * - V10
     - ``timing.chunks`` of no points raised a division error.
     - low
     - No points give no chunks.
     - ``tests/test_timing_tables.py::test_chunks_are_even_and_at_most_256``
   * - V11
     - Every cached rawfile is now read in full before use, about 0.9 s for the 110 MB of the CI sample, and SIGHUP left the run folder and its ngspice behind.
     - low
     - The read is kept, since a damaged entry must be found before it is used. SIGHUP is handled as SIGTERM.
     - ``tests/test_runner.py::test_signal_ends_the_runs_and_keeps_nothing``

7 Review of the noise build
---------------------------

The noise immunity search, the propagated noise tables and their playback were reviewed once, with the decisions that differ from the plan. The review ran short probes on a copy of the project with its cache, and a cold run for timing. The findings are given below with the fix taken or the reason a finding stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - N1
     - The committed noise grid was still the starting grid of 8 widths, 7 loads and five height shares, and the CI playback missed four tables by 3.0 to 8.0 times the bound.
     - high
     - The grid of o21ai_2 B1 at ss_125C_1v60 was refined to 19 widths, 21 loads and ten in-rail height shares and committed with its run.
     - The CI playback of commit 5c2fcd0 in section 6.1 of the datasheet, where all twelve tables of B1 lie within their bound at the CI subset.
   * - N2
     - The above-high and below-low propagated tables of o21ai_2 B1 hold the largest bump over three side states, and they agree within 0.39 of the bound at every point, so their swap was not caught. The plan's 157.6 mV against 118.9 mV is one side state.
     - high
     - CI also builds pin A2, which has one side state. Its below-low bumps at 20 to 70 ps are 5 to 17 times the bound larger than its above-high ones, and the fault names A2.
     - The ``propagated_swap`` fault in the faults check of every CI run.
   * - N3
     - The in-rail width tables grow no axis, so they may never pass a full playback, and no release can be cut while they stand on the pending list.
     - high
     - Kept. The width of the bump falls from 988 ps to 155 ps along the height axis at 1.0 ns under one side state, and splitting for widths would take every axis to the limit of 24 points, which the review estimated at about 125,000 transients in CI. A width table that misses is left out and listed by name with its error, and the release waits on it.
     - The full playback of section 6.5 of the datasheet.
   * - N4
     - A table left out after a miss came back on the next write, a second playback passed the library without it, and a noise group moved outside its timing group was dropped unread.
     - medium
     - Every write leaves out the tables that ``signoff/pending`` lists. The playback judges a fresh write of all tables and checks that the library holds them less the listed ones. A noise group outside a timing group is an error.
     - ``tests/test_cli.py::test_library_must_hold_the_fresh_tables_less_the_listed``, ``test_pending_rows_leave_their_tables_out``, ``tests/test_playback.py::test_noise_group_outside_a_timing_group_raises``
   * - N5
     - A table listed after a miss in the full playback passed the CI subset, which failed CI as a stale row.
     - medium
     - A listed table that passes is an error in a full playback and a note in the CI subset.
     - ``tests/test_cli.py::test_listed_table_that_passed_the_ci_subset_is_a_note``, ``test_listed_table_that_passed_is_caught_in_a_full_playback``
   * - N6
     - A timing arc left out made every write of the corner fail, since the pin's noise had no timing group.
     - medium
     - The pin's noise is left out with a note in the Liberty comment.
     - ``tests/test_liberty_noise.py::test_noise_of_a_pin_whose_arc_is_left_out_is_left_out_with_a_note``
   * - N7
     - The CI cost of a refined noise grid was not budgeted.
     - medium
     - The CI job is timed on two cores with the refined grids, and the figure is in the datasheet.
     - The timed CI run of section 6.1 of the datasheet.
   * - N8
     - One point that failed stopped the noise of every pin of the run.
     - medium
     - A pin whose search fails is left out with the reason, the other pins go on, and the command exits 1. No value is written for the failed pin.
     - ``tests/test_cli.py::test_a_pin_whose_search_fails_is_left_out_and_the_others_go_on``
   * - N9
     - ``robustmargin noise`` with no options stopped on the first pin without a committed grid.
     - low
     - With no pin named, every pin with a committed grid at the corner is built.
     - ``tests/test_cli.py::test_default_noise_pins_are_the_committed_grids``
   * - N10
     - On a tie at the search limit, a side state that did not fail could mark the entry as a bound while another failed there.
     - low
     - On a tie, the side state that failed was taken. Each table now holds one side state (row N1), so no state is chosen between.
     - ``tests/test_side_state_groups.py``
   * - N11
     - Pins kept from an earlier run took the new run's name, and the Liberty comment named only the last run.
     - low
     - Each pin keeps its own run, which the Liberty comment names, and the first comment line names the run that wrote the file.
     - ``tests/test_liberty.py`` (the comment's first line)
   * - N12
     - The choice of side state in both orders, the retry limit and the written grid file had no tests.
     - low
     - Tests added. The playback's ``play`` and the noise refinement are run end to end with synthetic searches and bumps in place of ngspice.
     - ``tests/test_timing_tables.py::test_each_group_holds_its_own_side_states_tables``, ``tests/test_noise.py::test_bump_that_never_ends_raises_after_the_retries``, ``tests/test_refine_noise.py::test_written_noise_lists_read_back``, ``tests/test_play_and_refine.py``
   * - N13
     - The verification table had no playback row, the pending rows of the built parts still said not built, CI wrote no playback report, and widths not resolved were counted but not named.
     - low
     - The datasheet and the pending list are brought up to date, CI writes ``build/reports/playback.md``, and the report names each entry whose width is not resolved.
     - This table and ``signoff/pending``.

8 Findings of the full noise run
--------------------------------

The full noise run over the remaining pins stopped three times before it finished. Each stop is given below with the fix taken and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - F1
     - The time after the glitch grew by 2 ns/pF of load, sized for o21ai_2, so buf_8 at its 5 pF load ran 10 ns at a 1 ps step.
     - medium
     - The time per pF is 4 ns/pF divided by the drive strength in the cell's name, which leaves o21ai_2 at 2 ns/pF and its decks unchanged. A bump that is not over still runs again with twice the time.
     - ``tests/test_noise.py::test_first_tail_shrinks_with_the_drive``, ``test_drive_strength_is_read_from_the_cell_name``
   * - F2
     - o21ai_2 A1 at ss_125C_1v60 stopped on a point whose output, coupled below ground by the falling glitch, crept back above ground by microvolts that were still above half their peak after the fourth retry.
     - high
     - An excursion below the 1 mV resolution that is not over after the retries is taken as no bump, height 0 and width 0. One of 1 mV or more still stops the run.
     - ``tests/test_noise_quiet.py``, ``tests/test_no_bump.py::test_sub_floor_bump_whose_tail_outlasts_every_window_is_no_bump_without_a_retry``, ``tests/test_noise.py::test_bump_that_never_ends_raises_after_the_retries``
   * - F3
     - buf_8 A at ss_125C_1v60 stopped on a bump of 1.3 uV whose parabola peak was above twice its largest sample.
     - high
     - An excursion below the 1 mV resolution that the parabola cannot fit is taken as no bump. One of 1 mV or more still stops the run.
     - ``tests/test_noise.py::test_spike_is_decided_on_its_parabola_peak_against_the_floor``

9 Findings on the remaining cells
---------------------------------

The remaining cells of the specification were probed before their build, and the change that adds a2111oi_1, mux2i_2 and xnor2_1 was reviewed once. Finding T1 changes the plan for ebufn_2 and is not fixed yet. Findings V1 to V9 are those of the review, and F4 was found in the first noise refinement of xnor2_1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - T1
     - The 10 kOhm pull of the disable run and of the TE_B noise keeper is stronger than the enabled ebufn_2 driver at ss_125C_1v60. With A high and the pull to ground, Z rests at 0.710 V, below the 50 % threshold, and with A low and the pull to vdd at 0.389 V. At ss_150C_1v60 the figures are 0.738 V and 0.407 V. A disable run would start far more than 10 % of vdd from the rail, and a TE_B dip could never take the kept output across 50 %.
     - high
     - Open. The pull must be chosen again before ebufn_2 is built. Through 1 MOhm the enabled output rests within 0.6 % of vdd of its rail, but the 10 % move after a disable is then set by the pull and the load rather than by the cell. Both three-state rows of ``signoff/pending`` name the finding.
     - ``tests/test_three_state_pull.py``
   * - V1
     - The made-up library of ``tests/test_paths.py`` took every built cell, so a2111oi_1 had no made-up numbers and eleven tests failed, which stopped the CI job in its first stage.
     - high
     - The made-up library holds the cells that it has numbers for.
     - ``tests/test_paths.py`` and the CI run of section 6.1 of the datasheet.
   * - V2
     - ``[[rebuilt]]`` named ``lib/*.lib`` before the sample was committed, and a failing first configuration would have hidden the verdict of the second.
     - high
     - The sample of nand2_1 at both hot corners is written from a CI-state build and committed, and ``.ci/run`` runs both configurations before it fails.
     - ``rebuilt`` in the CI run.
   * - V3
     - ``signoff/a2111oi.toml`` declared its one corner itself and included no locked limits file, so a bar later added to the locked file would not reach it.
     - medium
     - The configuration included the locked limits file. It was later removed, and a2111oi_1 is judged in the CI library at the three locked corners (row N5).
     - ``signoff run signoff/robustmargin.toml`` in the CI run of section 6.1 of the datasheet.
   * - V4
     - ``robustmargin write --cell`` without a folder wrote the named cell alone over the main library.
     - low
     - ``--cell`` needs ``--into``, and a folder that the commands build themselves is refused.
     - ``tests/test_cli.py::test_chosen_cells_need_a_folder_of_their_own``, ``test_written_cells_do_not_go_into_a_built_folder``
   * - V5
     - A library folder holds every cell characterised into it, so the full run's tables in ``build/`` would have entered the CI library.
     - low
     - The full run writes into ``build/release/`` with ``--library release``, apart from the CI library. A folder still gathers every cell characterised into it, since a fault build remakes one cell inside its library, so the review's case that expects the named cells alone is not taken.
     - ``tests/test_cli.py::test_a_separate_library_holds_only_its_own_tables``, ``signoff/release.toml``
   * - V6
     - CI built no non-unate arc.
     - medium
     - xnor2_1 and mux2i_2 join the CI library at the three locked corners and ``signoff/robustmargin.toml``.
     - ``arcs`` in the CI run.
   * - V7
     - The pull test ran ngspice without the runner's start-up file, so with more than one thread and without the kit's behaviour setting.
     - low
     - The test writes the runner's start-up file, and its figures were taken again with it at both hot corners.
     - ``tests/test_three_state_pull.py``
   * - V8
     - Two rows of this review named pending rows that the change had removed, the release verdict had no report, and the refined lists named a working tree as their run.
     - low
     - The rows name the configurations, ``reports/release.md`` gives the release run, and the refinement was replayed from the cache on a clean tree.
     - This table, ``reports/release.md``, ``robustmargin/grids.toml``
   * - V9
     - The CI time in the datasheet was not measured again after the change.
     - low
     - The whole job was timed again on two cores.
     - Section 6.1 of the datasheet.
   * - F4
     - The first noise refinement of xnor2_1 A at ss_125C_1v60 stopped on a bump of 1.07 mV, just above the resolution, whose parabola peak lay above twice its largest sample at a step of a twentieth of the width.
     - medium
     - A bump of 1 mV or more whose peak the samples do not resolve runs again with half the step, at most four times, and one still not resolved stops the run. The refinement of commit 2e376d1 passed the same iteration.
     - ``tests/test_noise.py::test_coarse_bump_runs_again_at_half_the_step_and_is_kept``, ``test_coarse_bump_after_the_retries_raises``, ``test_spike_is_decided_on_its_parabola_peak_against_the_floor``; the stopped refinement, ``robustmargin refine --noise --cell xnor2_1`` started at 11:21 UTC on 2026-12-20 from commit 9262fa7

10 Findings after the noise build
---------------------------------

The noise build of o21ai_2, buf_8 and xnor2_1 and the timing of a2111oi_1, mux2i_2 and xnor2_1 were run again from a clean clone and read against the plan. The findings below changed the plan, and each is given with the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - N1
     - A propagated width table changed side state between its entries. On xnor2_1 A low at ss_125C_1v60 (0.153 ns, 0.848 V, 0.132 pF) the largest bump was B=1's at six corners of a grid cell, 87 to 98 ps wide, and B=0's at two, 1748 and 2433 ps, so the table missed by +937 ps.
     - high
     - One timing group per side state, named by its ``when``, with that state's delay, slew and noise tables. The playback keys a table by its pin and ``when`` and holds it against its own state's run.
     - ``tests/test_side_state_groups.py`` (the groups and ``when`` of o21ai_2 B1, OpenSTA with no case and under ``set_case_analysis`` against ngspice), ``tests/test_timing_tables.py::test_each_group_holds_its_own_side_states_tables``, ``tests/test_play_and_refine.py::test_play_holds_each_side_state_against_its_own_run``; the full playback of section 6.5 of the datasheet
   * - N2
     - Whether a sub-millivolt bump was kept depended on its window. At o21ai_2 A1 low (0.147 ns, 0.749 V, 0.256 pF) four grid corners kept 25 to 114 uV bumps 967 to 8328 ps wide and four were cut to 0, so the table missed by 4445 ps.
     - high
     - One no-bump rule on the peak alone below a measured floor, in the build and the playback, and the width taken above the higher of half the peak and the floor.
     - ``tests/test_no_bump.py``, ``tests/test_noise_quiet.py``, ``tests/test_floor.py``; the floor study of section 6.4 of the datasheet
   * - N3
     - The width tables grew no axis, so a grid refined for heights left the width between points unchecked.
     - medium
     - The midpoint rule covers the width tables of every side state. Points at the onset, below twice the floor, are not judged, since no grid resolves them there.
     - ``tests/test_play_and_refine.py::test_width_table_of_one_side_state_grows_the_widths``, ``test_width_kink_grows_an_axis_only_past_the_onset``; the refinement runs of section 6.5 of the datasheet
   * - N4
     - The planned 10 kOhm pull of ebufn_2 is stronger than its enabled driver.
     - high
     - The plan now starts an enable run from a released switch, measures the disable delay by the driver's current into an ideal source, and keeps Z through 100 kOhm. ebufn_2 is not built yet.
     - pending (``plan:cell:sky130_fd_sc_hd__ebufn_2``)
   * - N5
     - The rows of a2111oi_1's own configuration at its two hot corners could never be cleared, so no release could be cut.
     - medium
     - a2111oi_1 joins the CI library at the three locked corners, the length fault is planted there, and its own configuration and rows go.
     - ``signoff run signoff/robustmargin.toml`` in the CI run of section 6.1 of the datasheet

11 Review of the plan changed after the noise build
---------------------------------------------------

The plan changed after the noise build was reviewed once. The findings are given below with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - Q1
     - ebufn_2 tables indexed by the external load would be read about 3 fF too high by OpenSTA.
     - high
     - Every ebufn_2 table is indexed by the total capacitance. ebufn_2 is not built yet.
     - pending (``plan:cell:sky130_fd_sc_hd__ebufn_2``)
   * - Q2
     - The width near the floor has no finite slope. On o21ai_2 A1 at 1.0 ns and 0.256 pF the width went from 0 ps at 0.6725 V input to 311.5 ps at 0.67375 V.
     - high
     - A width table whose domain holds the onset is left out and listed where it misses, and the report and its row say whether the miss lies at the onset. No bound is eased.
     - ``tests/test_playback.py::test_onset_is_a_peak_or_a_cell_corner_below_twice_the_floor``, ``test_pending_row_of_a_width_miss_gives_its_error_point_and_onset``; the full playback of section 6.5 of the datasheet
   * - Q3
     - The playback gated on the cell centres, which the refinement bisects, so it could not fail on a committed grid.
     - medium
     - The gating points are a third and two thirds along each cell's diagonal, and the report names the centres as the refinement's points.
     - ``tests/test_playback.py::test_points_of_a_cell_are_the_thirds_of_its_diagonal_and_not_its_centre``, ``tests/test_play_and_refine.py::test_truth_bent_at_a_cell_centre_alone_passes``
   * - Q4
     - The Monte Carlo cross-check used the plain formula's device sigma, three to four times too small for nfet_01v8.
     - medium
     - Each device's sigma is to be measured from its drawn values. The Monte Carlo study is not built yet.
     - pending (``plan:montecarlo:sigma``)
   * - Q5
     - The CI noise budget was counted for one pin at a tenth of its size.
     - medium
     - The CI noise step is counted from the committed lists and timed on two cores. The committed lists would take the job past 40 min, so the step runs a fixed subset of them, written in ``robustmargin/noise_ci.toml``, which keeps the first five and last four values of every axis.
     - the timed CI run of section 6.1 of the datasheet

12 Findings of the side-state and floor build
---------------------------------------------

The build of the repairs above found the cases below, by a study, a probe or a test written against the code. Each is given with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - S1
     - At reltol 1e-3 and a step of a twentieth of the glitch width, a 40 to 80 ps output spike of xnor2_1 at 0.5 fF came out at 10.41 mV and 39.5 ps, against 7.54 mV and 78.8 ps at reltol 1e-5 and 1e-6, so the first floor study measured 16.9 mV.
     - high
     - The noise decks were moved to reltol 1e-4 (row S2 gives the next step). The timing decks keep 1e-3, the setting of the ``signoff`` re-simulation.
     - ``reports/floor.md``; ``tests/test_noise_second.py``, ``tests/test_coarse_step.py``
   * - S2
     - At reltol 1e-4 against 1e-5 the floor was still 12.4 mV, and 14.5 mV on the study's fixed axes. Every unstable bump above 3 mV was xnor2_1 at 0.5 fF, and the largest was a bump of two lobes whose dip sits at half its peak, so its width at half height moved from 66.9 ps to 101.9 ps.
     - medium
     - The noise decks run at reltol 1e-5, where that width no longer moves, and the floor measured against 1e-6 is 1.9 mV.
     - ``robustmargin floor`` run 2026-12-20T21:38Z 0847da5, ``reports/floor.md``
   * - S3
     - The width stepped by up to a sample step where the largest sample passed the floor, since the crossings moved from the parabola to straight lines between samples.
     - medium
     - Next to the peak the crossings lie on the parabola through the peak's samples.
     - ``tests/test_no_bump.py::test_width_rises_without_a_step_through_the_floor``
   * - S4
     - A trace still rising at the end of its window was judged on its last sample, which may lie below the floor while its peak does not.
     - medium
     - A trace whose largest sample is its last, at half the floor or more, runs again with a longer window.
     - ``tests/test_no_bump.py::test_excursion_still_rising_at_the_window_end_is_not_taken_as_no_bump``
   * - S5
     - The noise refinement stopped as soon as an axis would pass 24 points, so a width table that asked for splits everywhere left the whole grid as it was.
     - high
     - An axis takes the splits whose midpoints lie furthest from the line up to 24 points, the refinement goes on, and the grid note names the table that held the axis. Points at the onset are not judged.
     - ``tests/test_play_and_refine.py::test_capped_axis_takes_the_worse_split_in_both_orders``, ``test_refinement_stopped_at_the_axis_limit_names_the_table_that_held_it``
   * - S6
     - A pending row keyed by the bare pin of a pin with several side states named no table, and neither the playback nor the writer said so. The timing report named the three groups of o21ai_2 B1 alike.
     - medium
     - A full playback fails on a row of a played cell and corner that names no table, and the report names each group by its ``when``.
     - ``tests/test_cli.py::test_listed_row_that_names_no_played_table_is_caught_in_a_full_playback``, ``tests/test_report.py::test_groups_of_a_pin_with_several_side_states_are_named_by_their_when``
   * - S7
     - A run name came from ``git describe --dirty``, which does not see untracked files, so a run with a new module was named after a clean commit.
     - low
     - A tree with any change or untracked file is named dirty.
     - the run names of section 6 of the datasheet
   * - S8
     - ngspice writes its progress to a pipe and dies of SIGPIPE soon after its parent, so a test with a real ngspice passed without the death signal.
     - low
     - The SIGKILL test also runs a silent stand-in, which outlives its parent without the death signal and ends with it.
     - ``tests/test_parent_death.py::test_sigkill_of_the_runner_ends_a_silent_run``

13 Review of the side-state, floor and layout changes
-----------------------------------------------------

The changes of sections 10 to 12 and the new layout of the package were reviewed once, by one reviewer who had no part in them, with probes in a copy of the project. The findings are given below with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - W1
     - The CI playback on the noise lists refined for the old tables missed six tables, none of them listed, so CI failed.
     - high
     - The lists of every noise pin were refined again for one side state a table, the CI subset was cut from them, and the pending list was written from a full playback of the new method.
     - the refinement, the full playback and the CI run of section 6 of the datasheet
   * - W2
     - Fourteen pending rows keyed by the bare pin of a pin with several side states named no table, and they were dropped without a word, so the library held tables that the list called left out.
     - medium
     - Every noise row is checked against the side states of its cell when the list is read, and a row that names no side state's table fails.
     - ``tests/test_cli.py::test_noise_row_that_names_no_side_states_table_is_refused``, ``test_every_row_of_the_committed_pending_list_reads``
   * - W3
     - A width miss whose grid cell held corners between the floor and twice the floor was called not at the onset, while the refinement judged nothing there.
     - medium
     - A propagated miss lies at the onset where the simulated or tabulated peak, or the height table at a corner of its grid cell, lies below twice the floor.
     - ``tests/test_playback.py::test_onset_is_a_peak_or_a_cell_corner_below_twice_the_floor``
   * - W4
     - A side state's group left out made STA take a faster group of the same pin and sense in its place.
     - medium
     - When a group is left out, every group of the same pin and sense goes with it, and each stands on the pending list.
     - ``tests/test_unseen.py::test_a_group_left_out_takes_the_other_groups_of_its_pin_and_sense``
   * - W5
     - The CI budget was not measured after the changes.
     - low
     - The CI job was timed on two cores, and the datasheet gives the figure.
     - section 6.1 of the datasheet
   * - W6
     - The CI playback judged only the first and last committed interval of each axis of the subset, so most of the subset fed no check.
     - low
     - Every cell of the subset that is a cell of the committed grid is judged.
     - ``tests/test_noise_subset.py::test_ci_playback_judges_every_cell_of_the_committed_grid_alone``
   * - W7
     - The immunity-swap fault was named by its weakest line, caught at 1.26 of the bound.
     - low
     - The immunity-swap and millivolt faults are named by A2, caught at 4.90 of the bound and by the height check.
     - the faults check of the CI run
   * - W8
     - A height entry steps by the floor next to a no-bump entry, which takes 12.4 of the 15 mV bound.
     - low
     - A test holds the floor at least 2 mV below the height bound's own floor, and a height miss is marked at the onset by the same rule as a width. The floor measured at reltol 1e-5 is 1.9 mV.
     - ``tests/test_no_bump.py::test_floor_lies_below_the_heights_own_bound``, ``tests/test_playback.py::test_a_height_miss_at_the_floor_is_at_the_onset``
   * - W9
     - After the move, a bisection error was no longer a noise error, so a pin whose search failed ended the run in a traceback.
     - low
     - The noise command and the entry point take the search and floor errors, and a pin whose bisection fails is left out as before.
     - ``tests/test_cli.py::test_search_and_floor_errors_end_the_command_in_one_line``, ``test_a_pin_whose_bisection_fails_is_left_out_and_the_others_go_on``
   * - W10
     - Committed generated files named generators by their old paths.
     - low
     - They were written again, and a test checks that every generator a committed file names exists.
     - ``tests/test_generated.py``
   * - W11
     - Noise results on the CI subset could be played back in full, or enter the release library.
     - low
     - A full playback and a separate library refuse results on the CI subset, and a library takes the noise of its own cells alone.
     - ``tests/test_noise_subset.py::test_full_playback_refuses_results_on_the_subset``, ``test_a_separate_library_refuses_noise_on_the_subset``
   * - W12
     - The floor study took its widths and loads from the committed grids, which the refinement was changing, so a rerun could give another floor.
     - low
     - The study takes the starting widths and the shipped loads, which no refinement moves, and ``robustmargin floor`` exits 1 when the committed floor differs.
     - ``tests/test_floor.py::test_study_axes_are_the_starting_widths_and_the_shipped_loads``; the floor run of section 6.4 of the datasheet

14 Findings of the three-state and study build
----------------------------------------------

The timing of ebufn_2, the reference histograms and the temperature and coarse-step studies were built and run against the plan. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - T1
     - The kit's first load index of ebufn_2 at ss_100C_1v60, 3.1048 fF, lies below Z's own capacitance at both hot corners (3.189 and 3.273 fF), so the deck's capacitor, the index less Z's capacitance, would be negative.
     - high
     - The first load index of ebufn_2 is 0.5 fF plus Z's measured capacitance at every corner, the kit's external load on the project's own pin.
     - ``tests/test_three_state_arcs.py::test_first_load_keeps_the_kits_external_load_on_the_measured_output``, ``test_a_load_below_the_output_capacitance_or_none_measured_raises``
   * - T2
     - ``signoff``'s ``arcs`` check places each load index of ebufn_2 on Z as an external capacitor, on top of Z's own capacitance, while OpenSTA reads the tables at the external load plus the pin's capacitance. 39 of 48 items missed, and none missed when the same tables were read at the index plus Z's capacitance.
     - high
     - A 'tool:' row stands for each corner, ebufn_2 is left out of the release library by those rows, and the OpenSTA test stands in. The tables stay indexed by the total load.
     - ``tests/test_three_state_sta.py::test_opensta_reads_the_first_load_where_ngspice_ran_it``; the scratch-library check of run 2026-12-21T03:34Z c20d37d
   * - T3
     - A cell that the pending list named as absent from a library was still written into it, so ``signoff`` would judge it.
     - medium
     - A cell listed as absent from a configuration's library at a corner is left out of that Liberty file, and a garbled or unknown row fails.
     - ``tests/test_cli.py::test_absent_cells_are_read_at_their_corner``, ``test_garbled_absent_rows_raise``; the release run 2026-12-21T03:35Z 606ac49
   * - T4
     - When Z leaves high at tt_025C_1v80, the driver's current passes 10 % of its enabled value along a shelf, so the disable delay steps by about 5 ps between slews of 0.032 and 0.036 ns, and an unseen point missed by 2.1 ps against 2.0 ps.
     - medium
     - The arc is left out at that corner and listed with its error. The first and the last crossing give the same values on this grid, so neither definition removes the step.
     - ``tests/test_three_state_measure.py::test_the_last_fall_through_the_share_counts``; the release run 2026-12-21T03:35Z 606ac49
   * - T5
     - The shipped ``max_capacitance`` of inv_1 and xnor2_1 at ss_n40C_1v60 fits neither output rule within 3.5 % (3.60 % and 4.56 %), so the writer refuses both there.
     - medium
     - The corner stands on ``signoff/pending`` with the figures, and the two cases stay in the tests as listed misses. The tolerance is not widened.
     - ``tests/test_shipped_corners.py``
   * - T6
     - A test case that fails had no way to stay in the suite as a listed miss without failing CI.
     - low
     - Such a case is marked as an expected failure with ``strict=True`` and names its pending row, so it fails the suite once it passes.
     - ``tests/test_shipped_corners.py``
   * - T7
     - A step of 30 mV in ``delvto`` moves the extracted \|Vth\| of pfet_01v8_hvt by 22.5 to 24.6 mV at every width and both hot corners, against 29.3 to 29.5 mV for nfet_01v8, so the guard of 3 mV fails.
     - medium
     - The pfet threshold shift is reported as not run, as the plan asks, and stands on ``signoff/pending``. The high-input loss traces lack that term, and their remainders are reported beside them.
     - ``tests/test_devices.py::test_guard_holds_just_inside_and_fails_just_past_three_millivolts``; the attribution run of ``reports/devices.md``
   * - T8
     - In ngspice 45 an X line that carries any expression puts a size within about 1 nm of a shared card edge on the card that ends there, so pfet_01v8_hvt at W 1.0 um runs on the wrong card in the W and L sessions (+0.33 % Ion at ss_125C_1v60).
     - medium
     - Instance steps run on the netlist as written, and each flavour's W and L steps run in a session of their own with their own nominal. The pfet W and L deltas still miss their direct runs, and each miss stands on ``signoff/pending`` with its figures.
     - the cross-check of ``reports/devices.md``
   * - T9
     - Each immunity delta is the difference of two searches at 0.25 mV, so it carries up to 0.5 mV of error, more than 5 % of any delta below 10 mV.
     - low
     - Ranks tie within one resolution. Deltas below 1 mV are held against that floor, and the misses that remain are listed. The bound is not widened.
     - ``tests/test_devices.py``; the cross-check of ``reports/devices.md``

15 Review of the three-state, study and attribution changes
-----------------------------------------------------------

The changes of section 14 and the device attribution were reviewed once, by one reviewer who had no part in them, with probes in a copy of the project. The findings are given below with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - V1
     - Leaving ebufn_2 out of the release library hid the cell from every ``signoff`` check, not only from the delay and slew items that the tool loads differently.
     - high
     - ebufn_2 is written into the release library, and 'tool:' rows stand on its delay and slew items alone. A probe showed that ``signoff`` takes such rows as open. The absent-cell rows stay for whole cells.
     - the release run of ``reports/release.md``
   * - V2
     - The OpenSTA test that stands in for the tool rows timed only the data arc at tt_025C_1v80.
     - medium
     - The test runs at tt_025C_1v80 and at ss_150C_1v60. The enable arc is not timed through OpenSTA yet, and that stands on ``signoff/pending``.
     - ``tests/test_three_state_sta.py::test_opensta_reads_the_first_load_where_ngspice_ran_it``
   * - V3
     - The immunity cross-check holds deltas of 1 to 5 mV to 5 %, tighter than the 0.25 mV resolution of each search.
     - medium
     - Open. The compared searches are not run at a finer resolution yet, and the row stands on ``signoff/pending``. The bound is not widened.
     - ``plan:attribution:resolution``
   * - V4
     - A zero delta against a zero direct delta agreed, so a step that did nothing in both would pass, and the mobility step has no guard of its own.
     - medium
     - A step whose direct delta is exactly 0 never agrees without a floor. The mobility guard is open and stands on ``signoff/pending``.
     - ``tests/test_devices.py::test_a_step_that_did_nothing_never_agrees_without_a_floor``
   * - V5
     - A target whose search ended at the limit in any step became a note and was never counted.
     - medium
     - A step at the limit keeps the limit as its height and is compared as such, and a nominal at the limit in the study or the direct run alone is a miss.
     - ``tests/test_devices.py::test_a_nominal_at_the_limit_in_one_mode_alone_is_a_miss``, ``test_a_step_at_the_limit_takes_the_limit_as_its_height``
   * - V6
     - The CI time was not measured after the additions of this round.
     - low
     - The CI job was timed again on two cores from a clean clone, and the datasheet and the pending row give the figure.
     - section 6.1 of the datasheet
   * - V7
     - An absent-cell reader that met a liberty row on another item, or a pattern, stopped the write.
     - low
     - Such rows are passed by, and only exact present rows leave a cell out.
     - ``tests/test_cli.py::test_rows_on_other_liberty_items_leave_no_cell_out``
   * - V8
     - The expected failures of the listed misses took any exception as the miss.
     - low
     - They expect the kit error of a shipped value that follows no rule, and any other error fails them.
     - ``tests/test_shipped_corners.py``
   * - V9
     - TE_B of ebufn_2 has no timing group with a ``when``, so its noise tables under the two levels of A need a place of their own.
     - medium
     - The tables under A high are written in the ``three_state_enable`` group and those under A low in the ``three_state_disable`` group, and the Liberty comment says so. A tool that reads one group sees one level of A, and neither is always the worse.
     - ``tests/test_three_state_noise.py::test_enable_pin_tables_are_named_by_data_state_and_placed_by_rise_table``, ``test_each_pin_state_stands_in_its_own_timing_group``
   * - V10
     - A TE_B dip from a disabled Z, with Z held by the 100 kOhm keeper, must flip Z at the searched height.
     - high
     - A hand-written deck run by ngspice directly flips Z at the searched height and holds it 2 mV below, for both levels of A. The TE_B immunity at 0.2 ns and 5 fF is 1.4961 V with A high, against 1.495 V in the plan.
     - ``tests/test_three_state_noise.py::test_te_b_dip_flips_z_at_the_searched_height_in_a_second_deck``, ``test_keeper_stands_in_exactly_the_decks_with_te_b_resting_high``
   * - V11
     - The floor study reads each cell's shipped loads, which lie below Z's own capacitance at the hot corners.
     - low
     - The floor study leaves out three-state cells, so the 1.9 mV floor is measured on o21ai_2, buf_8 and xnor2_1 alone, and ebufn_2 uses it unmeasured. The floor study of ebufn_2 stands on ``signoff/pending``.
     - ``plan:noise:three_state_start``

16 Review of the pin capacitance change
---------------------------------------

The input pin capacitance was changed from the charge over swing of the plan to a capacitance matched on transition time (section 3.4 of the datasheet). The Z pin of ebufn_2 keeps the charge over swing, since each deck's load is the index less that value. The change was reviewed once, by one reviewer who had no part in it, with probes in a copy of the project. The table below gives the change and each finding with the fix taken or the reason it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - C1
     - Chains whose nets each drive sixteen inv_1 inputs missed the 10 % path bound at both hot corners.
     - high
     - Input pin capacitance is matched on transition time.
     - ``robustmargin paths``, fault ``pin_capacitance_low``, ``tests/test_pins.py``
   * - C2
     - The committed sample in ``lib/`` still held the charge figures.
     - high
     - The sample was written again from the build of the change.
     - the ``rebuilt`` check of ``signoff`` in every CI run
   * - C3
     - The enable edge of TE_B started with Z near its driven level, so Z barely swung and most of its Miller charge was missed.
     - medium
     - Each copy's Z is held at the rail opposite its enabled level by a switch that opens before the edge, as in the enable testbench.
     - ``tests/test_pins.py::test_enable_pin_deck_starts_each_output_at_the_rail_opposite_its_enabled_level``, ``test_data_pin_deck_has_no_start_switch``
   * - C4
     - The method was judged on inv_1 receivers alone, and its value depends on the number of copies.
     - medium
     - The review's probe runs at commit 7f8bf5b, of the same chain with nand2_1 B, xnor2_1 A, o21ai_2 B1 and a2111oi_1 D1 receivers at ss_125C_1v60, gave -4.07 %, -4.67 %, -1.35 % and -7.88 %, all within the bound. They are not in the check.
     - the review's probe runs only
   * - C5
     - Settling at the 2 % limit, the retries with longer windows, the loads of the copies and a rawfile without the pin vector were not tested, and the last raised a bare ``KeyError``.
     - medium
     - The cases were added, and a missing vector raises the measurement's own error.
     - ``tests/test_pins.py``
   * - C6
     - Receivers with other inputs would be written with those inputs floating.
     - low
     - The receiver's ties are written in the Verilog and the deck.
     - ``tests/test_paths.py::test_receivers_with_other_inputs_are_tied``
   * - C7
     - Only the first load index is measured on each copy's output. inv_1 A rising at ss_150C_1v60 took 3.2 % more at 5 fF in the review's probe run at commit 7f8bf5b.
     - low
     - Superseded by C9.
     - section 3.4 of the datasheet
   * - C8
     - Tables of an earlier build hold charge figures, and ``robustmargin write`` would put them into a new library without notice.
     - low
     - Left. Each result names its run and commit, which the Liberty comment repeats, but the writer does not refuse an older result.
     - none
   * - C9
     - Chains whose nets drive receivers loaded with 40 fF missed the path bound at every locked corner.
     - high
     - Each side state is taken as the middle of its range over loads up to half its max_capacitance.
     - ``robustmargin paths``, ``tests/test_pins.py``
