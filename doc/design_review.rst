Design review
=============

This document keeps the findings of *Design review of the architecture* and the cases of *Cases from a second review of the plan*, each with the fix as it stands in the code and the test or run that covers it. Findings DR-12 to DR-15 come from the review of the device-group model. The figures of the failing cases are given in *Design review of the architecture* and are left out here, because the decks that made them were not kept.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 36 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-1
     - ngspice 45 started with the kit's ``.spiceinit`` runs two threads in every process, so a pool of one process per core is oversubscribed and runs many times slower.
     - high
     - ``runner.run`` writes the ``.spiceinit`` of every run folder as the kit's lines followed by ``set num_threads=1`` (``kit.spiceinit_text``). ``Kit.environment`` also sets ``OMP_NUM_THREADS=1``.
     - ``tests/test_runner.py``, in which a running ngspice of the project shows one thread.
   * - DR-2
     - The machine's environment names another kit in ``PDK``, and the kit's ``.spiceinit`` builds its model and OSDI paths from ``$PDK_ROOT/$PDK``, so no deck finds ``cornerMOSlv.lib``.
     - medium
     - ``Kit.environment`` starts every ngspice process with ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` set explicitly.
     - ``tests/test_runner.py``, which runs one deck with ``PDK`` naming another kit in the environment.
   * - DR-3
     - At the first table entry the Miller kick takes the output of sg13g2_inv_1 at 0.80 V, and of sg13g2_nand2_2 at 1.20 V, well outside a table of -0.1 VDD to 1.1 VDD for much of the delay.
     - high
     - Every voltage axis spans -0.35 VDD to 1.35 VDD (``grid.span``). ``UniformAxis.check`` in ``interpolate.py``, the input check of ``Evaluator.run`` and the range check after every accepted solver step raise ``TableRangeError`` with the node, the voltage and the time. Nothing is extrapolated.
     - ``tests/test_interpolate.py`` and ``tests/test_evaluate.py`` (just inside and just past each table edge), ``tests/test_characterise.py`` (first-entry evaluation of the sg13g2_inv_1 arc at 0.80 V inside its tables). ``make library`` evaluates every entry of every arc at every supply and stops on the first table exit.
   * - DR-4
     - With the B-to-X arcs of sg13g2_xor2_1 removed, Yosys still maps the cell and OpenSTA reads the library without a warning, so paths through B are timed as if they did not exist.
     - high
     - ``liberty.cell_group`` raises ``LibertyError`` for a cell that lacks an arc from any of its inputs, so no cell is written with an arc missing.
     - ``tests/test_liberty_writer.py`` (every written cell has a timing group from every input).
   * - DR-5
     - A library without sg13g2_inv_1 or sg13g2_nand2_2 cannot be mapped by ABC, so no mapped design, SDF or timed path exists at that supply.
     - medium
     - The configuration names both cells as ``prerequisites``. ``flow.active_corners`` raises ``FlowError`` when either is listed as left out at a corner whose own corner row is not listed.
     - ``tests/test_pending.py`` (prerequisite rule). Both cells are characterised at every supply by ``make library``.
   * - DR-6
     - One Verilog file serves every supply, and specify values taken at 1.20 V lie below the range of the 0.80 V tables, so signoff's specify-range item fails at the lower supplies.
     - medium
     - The plan takes the first-index entries of the slowest supply. Verilog is not written yet, so there is no fix in the code.
     - Not built yet. The part stands in ``signoff/pending`` as ``todo:verilog``.
   * - DR-7
     - ``write_sdf -include_typ`` writes a typical value that is the mean of the min and max analyses, so Icarus on that SDF reports a path several percent shorter than OpenSTA.
     - high
     - The plan writes SDF without ``-include_typ``, runs Icarus with ``-gspecify -ginterconnect -Tmax``, and lists the INTERCONNECT messages it expects. None of this is built yet.
     - Not built yet. The parts stand in ``signoff/pending`` as ``todo:sdf`` and ``todo:icarus``.
   * - DR-8
     - The exchange of rise and fall currents done as a sign change makes every equilibrium unstable, so the model runs off its table and no delay exists, which is a crash and no catch.
     - medium
     - ``tests/faults/mirror.patch`` replaces the tables of sg13g2_nand2_2 at 1.20 V by the mirror I'(u, x) = -I(VDD - u, VDD - x), with the capacitances mirrored alike, on a cell whose rise and fall delays differ.
     - Its ``[[fault]]`` entry in ``signoff/sg13g2_csm.toml`` must fail the item ``arcs:sg13g2_nand2_2/typ_1p20V_25C/delay/A-Y/fall`` in ``signoff run``.
   * - DR-9
     - The first state-node rule made the NOR output of sg13g2_xor2_1 a state node although the other input, held at 1, ties it to VSS. That gave four-axis tables far over the core-time, disk and per-arc memory budgets.
     - high
     - ``stages.arc_nodes`` fixes a node that a held-on device ties to a rail or to a fixed node, stage outputs included, and cuts off reached nodes that join no state node. The configuration has no ``current_steps`` setting for four axes, so ``Config.current_steps`` stops such a table with ``ConfigError``.
     - ``tests/test_stages.py`` (both pins of sg13g2_nand2_2, sg13g2_xor2_1 with each side state). The run report lists the state, fixed and cut-off nodes and the table axes of every arc.
   * - DR-10
     - The ten-fold speed target against ngspice for one waveform that the plan first set leaves the five-state sg13g2_mux2_1 arc fewer table lookups than ngspice itself needs Newton iterations.
     - medium
     - ``Evaluator.run`` integrates many table entries as one vectorised system. ``ArcTables.ensure`` in ``timing.py`` puts up to ``entries_per_run`` entries of one edge into each system. The targets are set per table entry and for one waveform alone, as shares of an ngspice run (``budget.entry_ratio`` and ``budget.waveform_ratio``).
     - ``tests/test_evaluate.py`` compares entries run together with single runs. ``togglecurrent benchmark`` (``make benchmark``) times the whole table of every arc as one system, nine entries alone and three plain ngspice runs on one core each, each side the median of five interleaved repeats (see DR-21 to DR-25), and fails when an arc misses a target that no ``speed:evaluator-entry`` or ``speed:evaluator-waveform`` row of ``signoff/pending`` holds, or when such a row is refused (finding DR-19 of *Design review of the architecture*). ``tests/test_benchmark.py`` tests the rule at both edges of the band in which a row is kept, and the median, the ratio and ``settle_time`` by hand calculation. The arcs that miss stand in the two rows with their measured ratios and the run that measured them.
   * - DR-11
     - Linear interpolation on the kit's slew index misses the model at the midpoint of sg13g2_nand2_2 pin A at 1.20 V by more than both arc bounds.
     - medium
     - ``ArcTables.refine`` in ``timing.py`` adds the midpoint of every index interval where linear interpolation of delay or transition differs from a model evaluation there by more than ``refine_pct``, and repeats until none does.
     - ``tests/test_liberty_writer.py`` (refinement rule) and the between-points items of signoff's arcs check.

Findings of the review of device groups
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 36 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-12
     - Sharing group tables by device lines and terminals alone ignores the held inputs. The B1 pin of sg13g2_a21oi_1 with A1 and A2 at 00 and at 01 has one group of the same six devices, with one pull-up held on in one state and two in the other. The review gave their output rise at 0.80 V as 22 % apart, a figure of the design phase whose run was not kept. In the 0.80 V library of the 2-core CI run at commit 4e74c12 (``.ci/run`` on a clean clone), ``cell_rise`` with A1 and A2 at 00 is 3.9 % to 27.3 % shorter than at 01 over the 140 entries of the table, and 20.5 % at the median entry.
     - high
     - A group deck holds the group's device lines with the held inputs tied to their rails, and its tables are stored under the hash of the whole deck text (``tables.group_key``), so they are shared only where that text is equal.
     - ``tests/test_tables.py`` (the two B1 states of sg13g2_a21oi_1 give different deck texts), ``tests/test_groups.py`` (the B1 pairs of sg13g2_a21oi_1 and sg13g2_o21ai_1 hold the same devices with other held inputs). Verification of every state comes with those cells.
   * - DR-13
     - A cross-check bound of 2 % of each entry refuses a correct table, because off-diagonal entries fall to a few aF, and entries that no device touches are zero on both sides, which a relative test cannot pass.
     - medium
     - ``tables.check_capacitance`` compares the summed group capacitances with ``.ac`` on the whole probe cell at two bias points, every node at a different voltage, each entry within 2 % of the larger diagonal entry of its row and column, and entries that no group touches zero on both sides.
     - ``tests/test_tables.py`` (a doubled device, a halved entry, a swapped index, swapped check points, a lost sign and untouched entries, each caught, and each entry just inside and just past its bound). The check runs on every arc of every build.
   * - DR-14
     - With groups at 13 points an axis the seven cells would not fit the 60 core-minutes of characterisation, more than half of it in the three-terminal groups of sg13g2_xor2_1 and sg13g2_mux2_1.
     - high
     - Three-terminal capacitance tables were tried at 9 points an axis on sg13g2_xor2_1 at 0.80 V, whose five three-terminal groups took 244.8 ngspice core-seconds at 9 points and 391.8 at 13. These figures come from a trial outside CI during the work that landed as commit 601824f. It characterised sg13g2_xor2_1 alone at typ_0p80V_25C, once with ``capacitance_steps`` of 9 and once of 13 for three terminals, and the figures are the ngspice CPU seconds of the decks of its five three-terminal groups. Its command line and run folders were not kept. The capacitance cross-check of that cell fails at both counts alike, for a cause that the count does not change, so 9 points could not be shown to hold and ``grid.capacitance_steps`` keeps 13 for three terminals. The check failure stands in ``signoff/pending`` as ``todo:xor2-capacitance-check``. The trial used ramps of 10 ps a grid step in 8 time steps, which were changed later (section Capacitance ramps of sg13g2_a21oi_1). The run report gives the cost of every arc, and the manual's budget section projects the seven cells from the measured unit costs.
     - The trial outside CI described in the fix, at 9 and at 13 points. The cost table of the run report.
   * - DR-15
     - ``max_capacitance`` as the load where the transition reaches the slew limit has no solution at 1.20 V, where no transition of the two cells reaches the limit within the load index.
     - medium
     - ``ArcTables.max_load`` takes the smaller of the crossing and the last load index.
     - ``tests/test_load_limits.py`` (sg13g2_inv_1 keeps its last load at 1.20 V, and at 0.80 V is limited below it with a second evaluation within 1 % of the limit). ``togglecurrent verify`` evaluates every cell again at its written limit.

Findings of the review of the CI budget, slow nodes and unconditional groups
----------------------------------------------------------------------------

These findings come from the review of *Design review of the architecture*, section Review of the CI budget, slow nodes and unconditional groups, whose figures are given there. DR-18 and DR-19 are built. DR-16, DR-17 and DR-20 belong to parts that are not built yet, and each stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 36 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-16
     - Verification of seven cells would take about 21.5 minutes on 2 cores against a budget of 10, because every direct run takes ten thousand steps of a stop time that its slowest case sets.
     - high
     - Not built yet. Each case is to run in its own deck with its own stop and a step set from its own edges, with one case of each arc rerun at half the step. The projection stands in ``signoff/pending`` as ``speed:ci-projection``.
     - Not built yet.
   * - DR-17
     - Characterisation of the seven cells does not fit 30 core-minutes without cutting the cost of the seven three-terminal groups of sg13g2_xor2_1 and sg13g2_mux2_1.
     - high
     - Not built yet. The budget is to be 40 core-minutes, with a coarser grid kept only where the cross-check and the direct runs still hold. The projection stands in ``signoff/pending`` as ``speed:characterisation-projection``.
     - Not built yet.
   * - DR-18
     - An unconditional group that takes one whole state at each entry has a step in its transition table where the slowest state changes, so interpolation across it is short (sg13g2_a21oi_1 pin B1, Y falling, 1.20 V).
     - medium
     - ``liberty.largest_entries`` writes each table of the unconditional group as the entry-by-entry largest value over the states, and the manual says so. ``liberty.unconditional_misses``, which ``togglecurrent verify`` runs on the written libraries, judges exactly that rule, and also refuses states on another index, a table that cannot be read and a pin without exactly one unconditional group.
     - ``tests/test_liberty_writer.py``, on three states of sg13g2_a21oi_1 B1 whose largest delay and largest transition come from different states at every entry, in all six orders, with a group built by the other rule caught. The fastest-state fault of ``signoff run``.
   * - DR-19
     - The benchmark flips on timing noise, so an arc near its target needs a ``speed:`` row in one run and has it refused in the next.
     - medium
     - Each side of ``togglecurrent benchmark`` is the median of five interleaved repeats. The benchmark fails when an arc's median misses a target and no ``speed:`` row of that target names the arc, and a row is refused only when every arc that it names measures below 0.9 of its target.
     - ``tests/test_benchmark.py`` (the rule just past both edges of the band, each target, rows that name an arc that was not measured). ``make benchmark`` in every CI run.
   * - DR-20
     - A slow node kept free while the arc's delay holds is never judged on what flags it, because a direct run drives the input from an ideal source.
     - low
     - Not built yet. A slow node is to stay free only while the model's input charge over the edge also lies within 2 % of the direct run's. sg13g2_xor2_1, the cell that has one, stands in ``signoff/pending`` with ``todo:xor2-capacitance-check``.
     - Not built yet.

Findings of the review of the benchmark's cost
----------------------------------------------

These findings come from *Design review of the architecture*, section Review of the benchmark's cost, whose figures are given there. All five are built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 36 25

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-21
     - The benchmark had no line in the table of CI steps, and five repeats of every entry on both sides made it the largest step of a 2-core CI run.
     - high
     - ``togglecurrent benchmark`` evaluates the whole table of each arc as one system, nine entries alone (the first, middle and last index of each axis) and ngspice on the three diagonal entries, five interleaved repeats each (``benchmark.sample``, ``benchmark.time_arc``).
     - ``tests/test_benchmark.py``: ``test_sample_of_the_shipped_seven_by_seven_index``, ``test_sample_of_other_tables``, ``test_benchmark_interleaves_five_repeats_of_its_sample_and_fails_a_miss``. The benchmark took 108.3 s of the 2-core CI run at commit c1551d5 for 13 arcs, against 639 s in the 2-core CI run at commit 250b4ff that the review reported.
   * - DR-22
     - Nine ngspice entries an arc were still too many, and the second core idled while the model was timed.
     - high
     - Three diagonal entries on the ngspice side, run one at a time inside the process that times the arc, while the other worker of the pool times another arc.
     - ``test_benchmark_times_two_arcs_at_once_each_in_its_own_process``.
   * - DR-23
     - Three minutes of spare time covered only a machine 5 % slower.
     - high
     - The table of CI steps in *togglecurrent architecture*, section Budgets, keeps six minutes free and gives the benchmark 4 minutes. The manual's Budgets section compares each step with it.
     - The 2-core CI time by step in the manual's Budgets section.
   * - DR-24
     - The sample was justified by steps set from the edges, while the benchmark's runs take a fixed thousand steps.
     - medium
     - ``benchmark.spice_job`` sets the step and the maximum step of each run to its stop over 1000, the stop being the entry's settle time from the model's evaluation of the table. The manual says why this differs from verification.
     - ``test_benchmark_deck_steps_a_thousandth_of_its_stop_to_the_settle_time_of_its_entry``.
   * - DR-25
     - A one-time comparison of the sample with the full table covers only the cells built at the time.
     - low
     - The comparison is made once for each cell when it is first built, outside CI. For sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1 and sg13g2_a21oi_1 it is in the table below.
     - The three runs named below the table.

The table compares the sample with a benchmark over every entry of the same build, the library of commit 250b4ff at typ_0p80V_25C. The benchmark over every entry is that of commit 250b4ff, five interleaved repeats of every entry of the shipped index on both sides, and it took 1,515.6 s. Samples 1 and 2 are the sample benchmark at commits 6b69825 and 6f405b4 of the benchmark repair, which took 100.2 s and 140.4 s. Each ran as ``togglecurrent --workers 2 benchmark`` on two cores kept for it, outside CI, while other work ran on the other cores of the machine.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Arc
     - Entry, every entry
     - Entry, sample 1
     - Entry, sample 2
     - Waveform, every entry
     - Waveform, sample 1
     - Waveform, sample 2
   * - sg13g2_inv_1 A
     - 0.0279
     - 0.0295
     - 0.0284
     - 0.149
     - 0.175
     - 0.160
   * - sg13g2_nand2_2 A
     - 0.0201
     - 0.0198
     - 0.0193
     - 0.142
     - 0.144
     - 0.142
   * - sg13g2_nand2_2 B
     - 0.0403
     - 0.0403
     - 0.0406
     - 0.340
     - 0.345
     - 0.322
   * - sg13g2_o21ai_1 A1
     - 0.0438
     - 0.0496
     - 0.0439
     - 0.425
     - 0.387
     - 0.379
   * - sg13g2_o21ai_1 A2
     - 0.0323
     - 0.0298
     - 0.0315
     - 0.289
     - 0.272
     - 0.284
   * - sg13g2_o21ai_1 B1_A10_A21
     - 0.0159
     - 0.0187
     - 0.0151
     - 0.118
     - 0.162
     - 0.120
   * - sg13g2_o21ai_1 B1_A11_A20
     - 0.0202
     - 0.0217
     - 0.0219
     - 0.170
     - 0.201
     - 0.186
   * - sg13g2_o21ai_1 B1_A11_A21
     - 0.0163
     - 0.0186
     - 0.0188
     - 0.107
     - 0.136
     - 0.124
   * - sg13g2_a21oi_1 A1
     - 0.0200
     - 0.0249
     - 0.0230
     - 0.193
     - 0.241
     - 0.213
   * - sg13g2_a21oi_1 A2
     - 0.0459
     - 0.0423
     - 0.0436
     - 0.412
     - 0.398
     - 0.370
   * - sg13g2_a21oi_1 B1_A10_A20
     - 0.0166
     - 0.0170
     - 0.0196
     - 0.109
     - 0.116
     - 0.112
   * - sg13g2_a21oi_1 B1_A10_A21
     - 0.0198
     - 0.0166
     - 0.0173
     - 0.116
     - 0.107
     - 0.105
   * - sg13g2_a21oi_1 B1_A11_A20
     - 0.0449
     - 0.0397
     - 0.0443
     - 0.193
     - 0.194
     - 0.222

The sample and the full table differ by up to 25 % per entry (sg13g2_a21oi_1 A1) and 37 % per waveform (sg13g2_o21ai_1 B1_A10_A21), and the two sample runs differ from each other by as much (sg13g2_o21ai_1 B1_A10_A21, 0.162 and 0.120 per waveform). A trial outside CI timed the benchmark's own thousand-step deck on every entry of two arcs twice, on one core, at commit 6b69825, with a script that was not kept. Single runs took either about 0.28 s or about 0.6 s, in blocks of consecutive runs that moved between the two passes, so the spread follows the machine over time and not the entry. On this machine the comparison cannot tell the sample's own error apart from that spread, which is far wider than the 10.7 % of DR-19. The speed rows of ``signoff/pending`` therefore name every arc that reached 0.85 of a target in any of four runs of the sample benchmark, the 2-core CI run at commit c1551d5 among them.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 17 45

   * - Case
     - Failing case
     - Held for the plan
     - What the project does now
   * - 1
     - Arc verification dropped a cell that missed before signoff saw it, so a planted fault, or a real regression, could never fail on its own arc. A miss of a prerequisite cell took the whole supply with it.
     - Yes. In the plan, step 7 decided what step 8 wrote.
     - ``flow.build_library`` leaves out only the cells and corners named in the committed ``signoff/pending`` (``pending.cell_left_out``, ``pending.corner_left_out``) and writes every other cell even when its arc verification misses. The build never edits the list. ``togglecurrent verify`` exits non-zero on a miss of an arc that is not listed, so both verify and signoff see the faulty arc.
   * - 2
     - Characterisation alone could use the 120 core-minutes of CI, the plan's count of ngspice runs was several times too low, and each fault copy would characterise again.
     - Yes. The plan counted a few hundred runs and did not reuse tables across copies.
     - ``tables.current_jobs`` sweeps the third axis of a three-axis current table as cell copies within one deck. Fault copies reuse the main build's tables and evaluations through cache keys built from the deck text, probe netlist and settings (``tables.cache_key``, ``timing.cache_key``). The budget is recounted from a measured run, and the run report in ``samples/`` gives its figures.
   * - 3
     - With the other input at 0, the sg13g2_xor2_1 arc from the pin that gates the upper device of the output NMOS pair leaves the node inside that pair neither fixed nor cut off. I_X then depends on the input, X, that node and the NOR output, which is a four-axis table that the plan excluded.
     - Yes. ``stages.arc_nodes`` gives I_X these four axes on the kit's netlist (pin B, A at 0), and ``tests/test_stages.py`` keeps the case.
     - The node current is stored as a sum of device-group tables (section Findings of the review of device groups). ``togglecurrent groups`` gives pin B of sg13g2_xor2_1 with A at 0 the three-terminal groups (B, X, net1) and (B, X, net3) and no larger one, and ``Config.current_steps`` still stops a four-axis table with ``ConfigError``. sg13g2_xor2_1 is not built yet. Its ``present`` rows and ``todo:xor2-capacitance-check`` stand in ``signoff/pending``.

Repairs after the review of the first release
---------------------------------------------

The review of the first release found its models sound and these faults in the flow around them. Each row names the repair and the test or run that covers it. Most repairs have a test that fails on the code before them. The exceptions are items 14 to 16. In item 14 the stated DC options give the same acceptance as before, so only the refusal of a model without its current floor fails on the old code. Item 15 is covered by signoff's faults check, and item 16 by reading the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 37 28

   * - Item
     - Fault
     - Repair
     - Test or run
   * - 1
     - The 0.80 V library allowed the 1.20 V ``max_capacitance`` of 0.6 pF on sg13g2_nand2_2, where the model's fall transition is more than twice the largest slew index, and no ``default_max_transition`` was written.
     - The header carries the shipped ``default_max_transition``. ``ArcTables.max_load`` gives each arc the smaller of the last load index and the largest load at which both transitions stay within the slew limit at every index slew, found by evaluating between index points. The output takes the least over the cell's arcs.
     - ``tests/test_liberty_writer.py`` (limits just past and within the slew limit, either edge the slower), ``tests/test_load_limits.py`` (sg13g2_inv_1 at 0.80 V is limited below its last load, and a second evaluation there lies within 1 % of the limit). ``togglecurrent verify`` evaluates every cell again at its written limit.
   * - 2
     - A negative load gave a plausible wrong delay, and ``verify`` passed one.
     - ``Evaluator.run``, ``Waveform``, ``transient_job``, ``flow.read_cases`` and the command line refuse negative or non-finite loads, non-finite waveforms, slews of 0 or less and fewer than one worker.
     - ``tests/test_evaluate.py``, ``tests/test_thresholds.py``, ``tests/test_verify_bounds.py``.
   * - 3
     - The configuration was checked only at its top level, and a misspelt ngspice option passed without a word.
     - ``config.load`` checks every key, type and range and every ngspice option name before any run, and refuses with a ``ConfigError`` that names the file and the dotted key.
     - ``tests/test_config.py``.
   * - 4
     - The pending list flagged an accuracy row only when its key spelt ``arcs``, so a pattern could hide one.
     - ``pending.refused_rows`` accepts only the project's row kinds and refuses any key that, read as a pattern, could match an ``arcs``, ``reference`` or ``verify:`` key.
     - ``tests/test_pending.py``.
   * - 5
     - The cache of the shipped header was keyed by its path, so changed thresholds were not read again.
     - ``flow.shipped_data`` keys it by the file's content, the reader's source and the cells.
     - ``tests/test_caches.py``.
   * - 6
     - A cached and a clean run wrote different template names, from NumPy and plain floats.
     - Template names hash the index values as written, and the shipped data is always handed on as read back from JSON.
     - ``tests/test_liberty_writer.py``, ``tests/test_caches.py``. Two library builds of this issue's work, clean and then from the cache, wrote identical files.
   * - 7
     - A corrupted table file ended in a traceback on every run, a tightened size limit was not applied to stored tables, and a value edited in a timing file reached the Liberty.
     - ``tables.read_cached`` reads every member and makes an unreadable file again, applies the size limit, and stored timing serves only while the digest of its values holds.
     - ``tests/test_caches.py``.
   * - 8
     - An interrupt left queued runs going for seconds with a traceback, and a failed build left an earlier Liberty in ``build/lib``.
     - ``runner.run_all`` and ``flow._pool`` cancel the queue and end the running ngspice processes and workers, the command prints one line, and the library step removes earlier libraries first.
     - ``tests/test_runner.py``, ``tests/test_caches.py``.
   * - 9
     - A failed run said only its exit status, and a ``write`` of more than 999 vectors failed silently.
     - The first error line of the log is quoted, ``write: too many args.`` is a failure, and ``runner.fill`` splits the vectors into files of at most 500.
     - ``tests/test_runner.py``.
   * - 10
     - ``verify`` and ``benchmark`` judged whatever model files existed, and a short capacitance ramp was not noticed.
     - ``flow.planned_models`` requires the model of every arc of the last characterisation, made from its tables, and ``tables.assemble`` refuses a ramp that ends before its period.
     - ``tests/test_caches.py``.
   * - 11
     - With symmetric thresholds and nearly equal rise and fall values, a swapped edge would have passed every test.
     - ``Thresholds.input_level`` and ``Thresholds.output_levels`` give the levels of each edge to every measurement.
     - ``tests/test_thresholds.py`` with eight different thresholds, and ``tests/test_characterise.py`` at a point where the rise and fall delays of sg13g2_inv_1 at 0.80 V differ by 18 %.
   * - 12
     - The benchmark set the model's CPU time against ngspice's wall time, on different entries and with several BLAS threads.
     - Both sides are CPU seconds of one core on the same entries, the model with one BLAS thread and the ngspice side with its start-up. Table reports give ngspice CPU seconds.
     - ``tests/test_runner.py`` (CPU seconds of each ngspice process alone) and ``make benchmark``.
   * - 13
     - The verify judgement had no test, and ``make check`` stopped at a failed verify before signoff.
     - ``flow.judge`` decides the verdict, and ``make check`` runs verify, benchmark and signoff each and fails when any fails.
     - ``tests/test_verify_bounds.py``, ``tests/test_make.py``.
   * - 14
     - The DC and cross-check decks used ngspice's default ``abstol`` and ``gmin`` unstated, while the model's DC solution was accepted at a fixed 1 pA.
     - The decks state ``grid.dc_options``, and the acceptance is their ``abstol``, kept in each model.
     - ``tests/test_evaluate.py`` (just inside and just past the floor), ``tests/test_tables.py`` (the three-axis table of sg13g2_nand2_2 pin B at two stack-node voltages against a direct ``.op``).
   * - 15
     - The transposed fault was caught by a message that named no arc.
     - Its ``says`` text names the cell, arc and supply of the first model that the build meets.
     - signoff's ``faults`` check in ``make check``.
   * - 16
     - The documents said that every number came from the project's runs, gave budget figures without their run and cited documents by file name, and a test named a kit that the project does not use.
     - The README and the manual say which values come from the shipped Liberty and the LEF, the budgets name their run, limits in the run report come from the limits file and the configuration, and the wrong-kit tests use ``nokit``.
     - Reading of the documents.

Capacitance ramps of sg13g2_a21oi_1
-----------------------------------

The capacitance cross-check refused sg13g2_a21oi_1 when its ramps took 10 ps from one grid point to the next. Two causes were found, both in trials outside CI during the work that landed as commit 427cab3. The trials swept the groups of sg13g2_a21oi_1 and sg13g2_o21ai_1 at 0.80 V and 1.20 V and compared them with ``.ac`` at the check points of every arc, and their command lines and run folders were not kept. Every figure below comes from them, except those that name the 2-core CI run at commit 4e74c12 (``.ci/run`` on a clean clone), whose cross-check errors are the worst entry of each arc.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failing case
     - Cause and fix
     - Test or run
   * - At 0.80 V, pin B1 with A1 at 1 and A2 at 0: swept C(Y,Y) 3.157 fF against 3.229 fF by ``.ac`` (2.24 % of the diagonal). sg13g2_o21ai_1 pin A2 was 1.71 % off at the same supply, within the bound.
     - net2 is tied to VDD through one pull-up in its linear region and lags a ramp of 0.113 V in 10 ps, so the swept value lies between the ``.ac`` values at 1 GHz (3.228 fF) and 10 GHz (3.119 fF). ``grid.ramp_interval_ps`` is 40 ps and ``grid.ramp_substeps`` 4, at which the trial gave 3.218 fF (0.35 %) for the same entry and 0.24 % for the o21ai_1 arc, and the CI run 0.349 % and 0.242 % for the two arcs. In the trial the capacitance decks of the four built cells took 25 ngspice core-seconds at each of 0.80 V and 1.20 V, against 32 to 33 for those of sg13g2_a21oi_1 and sg13g2_o21ai_1 alone at 10 ps and 8 steps.
     - The cross-check of every arc in every build.
   * - At 1.20 V, pin B1 with A1 and A2 at 0: swept C(Y,Y) 2.428 fF against 2.379 fF (2.03 %), at 1 MHz and 1 GHz alike.
     - net1 is cut off, so only leakage ties it to its operating point. The ramp starts at -0.59 V, where XN1 conducts, and net1 keeps the charge that this leaves on it for the rest of the ramp. With the ramps above the trial gave 2.419 fF (1.67 %) for the entry, and the CI run 1.671 % for the arc. This error is not removed. Triangles of one grid step about each grid point, each copy starting from its own operating point, removed it but took 4 to 7 times the ngspice time and missed pin B1 (A1 at 1, A2 at 0) by 2.3 % at 0.80 V, which points to net2 not settling within one triangle.
     - The cross-check of every arc in every build, whose errors the run report lists.

Repairs after the review of four cells
--------------------------------------

A review of the project with four cells found the faults below. Each row names the repair and the test that fails on the code before it, which was shown for each test by taking out only the repair and running it. Items 12 and 13 are covered by reading the documents. The last three rows are faults that the work on these items found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 37 28

   * - Item
     - Fault
     - Repair
     - Test
   * - 1
     - The manual said that the unconditional group holds the tables of the slowest state, and no test could tell that rule from the entry-by-entry largest value that the code writes.
     - The manual, the run report and the messages describe the rule as built (``liberty.largest_entries``). ``liberty.unconditional_misses`` also refuses states on another index, a table that cannot be read and a pin without exactly one unconditional group.
     - ``tests/test_liberty_writer.py``: ``test_unconditional_group_is_the_largest_of_each_table``, ``test_check_passes_the_largest_of_each_table``, ``test_check_fails_one_whole_state_per_entry``, ``test_check_refuses_states_on_another_index``, ``test_check_fails_a_garbled_table``.
   * - 2
     - ``verify`` judged its own least load limit from the library report, not the ``max_capacitance`` of the written library.
     - ``flow.written_max_capacitance`` reads each cell's value from the written Liberty, every arc of the cell is evaluated there, and a cell or value missing from the library fails.
     - ``tests/test_load_limits.py``: ``test_written_smaller_limit_passes``, ``test_written_larger_limit_fails`` (two arcs of 0.2 and 0.3 pF in both orders), ``test_written_limit_missing_or_garbled_fails``.
   * - 3
     - The benchmark could not fail, and its ``speed:`` rows were kept by hand.
     - ``togglecurrent benchmark`` takes the median of five interleaved repeats of each side and applies the rule of DR-19.
     - ``tests/test_benchmark.py``, with the band's edges at 0.8999 and 0.9001 of a target and ``settle_time`` against a hand calculation.
   * - 4
     - The input capacitance test compared rise and fall values of sg13g2_inv_1 that differ by 0.004 %, and ``pytest.approx`` passed anything within its absolute default of 1e-12.
     - The capacitance is compared with the model's own charge summed by hand along its waveform, on the cell and on two copies whose Miller term is scaled along the input axis so that their edges differ, in femtofarads.
     - ``tests/test_characterise.py``: ``test_input_capacitance_against_hand_calculation``, ``test_only_the_miller_copies_separate_the_edges``.
   * - 5
     - A singular block of three or more states ended in a numpy error, and an error that ended an evaluation named no slew or load.
     - ``evaluate._inverse`` inverts the blocks of a refused stack one by one and gives numbers that are not finite for a singular one, as the single-entry path does. Every error that ends an evaluation names the cell, arc and corner and the slew and load of each entry concerned. Since item 10 of the repairs after the review of the fault and benchmark work, a failed step names the entries whose block was singular, and every entry of the run only where no singular block explains the failure.
     - ``tests/test_evaluate.py``: ``test_singular_block_in_a_stack_spares_the_others``, ``test_block_solver_inverts_a_singular_block_as_not_finite_on_both_paths``, ``test_step_limit_names_every_entry``, ``test_table_exit_names_the_entry_that_left``. The test ``test_singular_block_ends_the_evaluation_naming_every_entry`` asserted the old message and was replaced by the tests of item 10.
   * - 6
     - Three interrupt tests failed where SIGINT was ignored on entry.
     - The fixture ``interrupt_handler`` sets the default handler for the test and restores the old one.
     - The same three tests, run with SIGINT ignored.
   * - 7
     - Runner tests had limits in seconds.
     - Waits are counts of polls of something that must happen, a stopped run is judged by the file that it never writes, and CPU seconds are compared by order.
     - ``tests/test_runner.py``: ``test_interrupt_stops_all_runs``, ``test_stopped_run_is_interrupted``, ``test_cpu_seconds_of_real_runs``, ``test_cpu_seconds_count_each_child_alone``, ``test_ngspice_runs_one_thread``.
   * - 8
     - The dense output of the solver was not covered.
     - Tests only.
     - ``tests/test_evaluate.py``: ``test_block_solver_and_its_dense_output_against_scipy_bdf`` (one and three state nodes), ``test_dense_output_cut_to_first_order_is_caught``, ``test_evaluation_between_steps_follows_the_exact_response``.
   * - 9
     - No group of sg13g2_xor2_1 or sg13g2_mux2_1 was pinned, and the render fixture held a group that the kit never forms.
     - The groups of every state of both cells, worked from the kit netlist, are pinned, and the fixture takes a group that the kit forms.
     - ``tests/test_groups.py``: ``test_groups_of_multi_stage_cells``, ``test_every_state_of_the_multi_stage_cells_is_pinned``, ``test_render_fixture_is_formed_by_the_kit``.
   * - 10
     - No test failed ``verify``'s exit status on an unconditional-group miss.
     - ``cli.verify_verdict`` decides the exit status and fails a summary without its counts.
     - ``tests/test_verify_bounds.py``: ``test_verify_command_exits_one_on_an_unconditional_miss_alone``, ``test_verify_command_exits_one_on_a_summary_without_a_verdict``.
   * - 11
     - A signoff check with no time or no items read as 0.0 s and "0 of 0".
     - The run report writes "not given" or "no items", and a garbled time or list stops it.
     - ``tests/test_report.py``: ``test_check_without_time_reads_as_missing``, ``test_check_without_items_reads_as_missing``, ``test_garbled_check_fails``.
   * - 12
     - The manual named ``solve_ivp`` for the evaluator, and DR-10 and the benchmark's help described a one-row benchmark with a target of a tenth.
     - The manual names the scipy 1.17 internals that ``_BlockSolver`` relies on, the pin of scipy 1.17.1 and the tests that guard them. DR-10 and the help describe the benchmark as built.
     - Reading of the documents.
   * - 13
     - Figures of DR-12, DR-14 and the capacitance-ramp section named no run.
     - Each names its run, or says that it came from a trial outside CI and what the trial ran.
     - Reading of the documents.
   * - 14
     - The ``present`` rows of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8 gave a reason that no longer held.
     - Their reasons give the benchmark rule for the multi-stage cells and the cross-check of sg13g2_xor2_1.
     - ``tests/test_pending.py``: ``test_multi_stage_cells_wait_on_the_benchmark``, ``test_reasons_cite_only_rows_of_the_list``.
   * - 15
     - A truncated or misshaped model file ended ``make verify`` in a traceback that named no file.
     - ``ArcModel.load`` checks every array against the model's meta and raises ``ModelError``, which names the file and the command that remakes it.
     - ``tests/test_bad_input.py``: ``test_damaged_model_stops_verify_with_its_name``.
   * - 16
     - A stored group table of the wrong shape was served from the cache.
     - ``tables.read_cached`` checks every array against the shapes that the group's terminals, members and grid give, and the table is made again where one does not fit.
     - ``tests/test_bad_input.py``: ``test_stored_group_is_judged_by_the_shapes_of_its_key``, ``test_stored_check_is_judged_by_the_shapes_of_its_key``, ``test_characterisation_remakes_a_stored_group_of_wrong_shape``.
   * - 17
     - SIGTERM left the pool workers writing timing files after their parent had gone, and left running ngspice processes to finish.
     - The command takes SIGTERM through the clean-up of an interrupt and exits with status 143. The workers restore the default SIGTERM handler and ask the kernel to end them when their parent dies.
     - ``tests/test_terminate.py``: ``test_sigterm_ends_the_evaluation_workers``, ``test_killed_command_takes_its_workers_along``, ``test_sigterm_ends_the_running_ngspice``, ``test_command_restores_the_sigterm_handler``.
   * - 18
     - A supply above the kit's shipped libraries was written with no mark, and a temperature outside the range was marked only in the run report.
     - ``Kit.highest_shipped_supply`` reads the largest ``nom_voltage`` of the shipped libraries. Both marks reach the console, the run report and the library's ``comment``.
     - ``tests/test_marks.py``, including ``test_the_build_writes_the_marks_of_its_corner`` and ``test_sta_reads_a_marked_library_without_a_warning``.
   * - 19
     - A pending reason of fewer than three words passed ``togglecurrent pending``.
     - ``pending.refusal`` refuses it, for the command and for the build.
     - ``tests/test_pending.py``: ``test_reason_needs_three_words``, ``test_pending_command_refuses_a_reason_of_two_words``, ``test_build_refuses_a_reason_of_two_words``.
   * - 20
     - A second corner with the supply and temperature of another was characterised again.
     - ``config.load`` refuses it with a ``ConfigError`` that names both corners.
     - ``tests/test_config.py``: ``test_same_conditions_under_two_names_name_both``.
   * - 21
     - The input capacitance of an entry depended on its batch, because the charge was read where the slowest entry of the run settled while a cut-off stack node still drifted (sg13g2_nand2_2 pin B at 0.80 V, falling input: 6.030 fF in the library of the 2-core CI run at commit 4e74c12, 5.894 fF when the same model evaluates the entry alone).
     - ``evaluate.measure`` reads the charge where the entry's own output enters its settle band for good, and since item 1 of the repairs after the review of the fault and benchmark work no earlier than the end of the input edge. The library of the 2-core CI run at commit 1eba644 gives 5.840 fF for that entry, as does a run of ``togglecurrent --workers 2 library`` at commit 483a0be outside CI. A transient of the kit netlist read by the same rule, run outside CI at that commit, gives 5.833 fF where the output settles, 5.917 fF at 0.5 ns and 5.992 fF at 5 ns, and the model 5.838, 5.921 and 5.996 fF at the same times.
     - ``tests/test_evaluate.py``: ``test_charge_is_read_where_its_own_output_settles``, on a made-up model whose extra node drifts for nanoseconds. ``tests/test_characterise.py``: ``test_stack_node_capacitance_against_spice`` and ``test_stack_node_drift_after_the_output_settles_is_not_counted`` compare that entry with ngspice. They were not run on the code before this repair.
   * - 22
     - With the written ``max_capacitance`` judged, ``verify`` on the build of the 2-core CI run at commit 4e74c12 failed sg13g2_a21oi_1 at 1.00 V. Its search had stopped 0.016 % inside the band below the slew limit, and the written value, rounded to a millionth of a pF, gave 2.494809 ns against the band's edge of 2.494863 ns.
     - ``ArcTables.max_load`` stops in the middle half of the band, so that the jitter of the solver's steps cannot move a second evaluation across either edge.
     - ``tests/test_liberty_writer.py``: ``test_load_limit_is_the_slower_edge_in_either_order``, ``test_index_load_inside_the_middle_of_the_band_is_kept``.
   * - 23
     - Evaluator and verify-bound tests compared seconds, coulombs and farads with ``pytest.approx``'s absolute default of 1e-12, which passed any charge and a few percent of a delay.
     - Those comparisons have no absolute slack.
     - The same tests in ``tests/test_evaluate.py`` and ``tests/test_verify_bounds.py``.

Repairs after the review of the fault and benchmark work
--------------------------------------------------------

A review of the work that landed at commit 250b4ff and a probe of 41 cases of bad configuration, damaged files, interrupts, kills and repeated runs found the faults below. Each row names the repair and the test that fails on the code before it, which was shown for each test by taking out only the repair and running it, except in items 3, 8, 13 and 19, whose rows say how they are covered. The last four rows are faults that the work on these items found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 37 28

   * - Item
     - Fault
     - Repair
     - Test
   * - 1
     - The input charge was read where the output settles, which can come before the input ramp ends. For sg13g2_inv_1 at 1.20 V with a rising input at the capacitance point (96.6 ps, 1 fF), the output settles at 148.3 ps and the input ends at 161.0 ps, and a transient of the kit netlist gives 3.532 fF at the first time and 3.739 fF at the second, against 3.537 fF written.
     - ``evaluate.measure`` reads the charge at the later of the end of the input edge (``evaluate.edge_end``) and the settling of the entry's own output. A run of ``togglecurrent --workers 2 library`` at commit 483a0be, outside CI, writes 3.741 fF, and every written capacitance of sg13g2_inv_1 and sg13g2_nand2_2 at 1.20 V and 0.80 V lies within 0.17 % of ngspice read by the same rule. No other value of the four libraries changed. The manual says why the later drift of a cut-off node is not counted.
     - ``tests/test_evaluate.py``: ``test_charge_is_read_at_the_later_of_the_input_end_and_the_settling``, ``test_charge_read_after_the_evaluation_fails_naming_the_entry``.
   * - 2
     - The hand calculation of the capacitance test stopped its sum where the code did, and the ngspice comparison ran only at 0.80 V with 5 % slack.
     - The hand calculation sums to the later of the ramp's end and its own settle time, found from the steps, at both supplies. The ngspice comparison runs at typ_1p20V_25C and typ_0p80V_25C, on both edges, at the capacitance point and at a slew where the output settles before the input ends, within ``grid.check_tolerance_pct``.
     - ``tests/test_characterise.py``: ``test_input_capacitance_against_spice`` (5 of 8 cases fail on the code before), ``test_output_settles_before_the_input_ends_at_the_early_point``, ``test_input_capacitance_against_hand_calculation`` (now also at 1.20 V).
   * - 3
     - The manual and item 21 of the repairs after the review of four cells gave 5.840 fF without an ngspice figure.
     - Item 21 and the manual's section Evaluation give the ngspice and model figures at the settling, at 0.5 ns and at 5 ns, with the run that made them.
     - ``tests/test_characterise.py``: ``test_stack_node_capacitance_against_spice``, ``test_stack_node_drift_after_the_output_settles_is_not_counted``. Both pass on the code before, where the output of that entry settles after its input ends.
   * - 4
     - ``liberty.unconditional_misses`` skipped every pin with one group without ``when``, so a writer that dropped the ``when`` groups of sg13g2_a21oi_1 B1 and wrote the smallest value of each table in one plain group passed verify, and signoff's arcs check passes it too (``tool:unconditional-slowest``).
     - verify reads the planned side states of every pin at every corner from the characterisation report (``flow.planned_states``). ``liberty.state_misses`` requires one plain group for a pin of one state, and one plain group and one ``when`` group for each state, with the writer's ``when`` and ``sdf_cond``, for a pin of several. A planned cell missing from the written library fails unless ``signoff/pending`` lists it or its corner. ``cli.verify_verdict`` fails a summary without the misses.
     - ``tests/test_liberty_writer.py``: ``test_dropped_states_with_the_smallest_values_fail``, ``test_missing_state_fails``, ``test_extra_state_fails``, ``test_when_of_another_state_fails``, ``test_one_state_that_gains_a_when_group_fails``, ``test_missing_cell_fails_unless_left_out``. ``tests/test_verify_bounds.py``: ``test_verify_command_exits_one_on_a_state_miss_alone``.
   * - 5
     - The transposed fault was caught only because the transposed model of sg13g2_inv_1 has no DC solution. A transposed table whose model still has one (the (A1, Y) table of sg13g2_a21oi_1 A1 at 0.80 V) passed the build.
     - ``transfer.check_transfer`` compares every arc model with a ``.dc`` sweep of the kit subcircuit with the side inputs held (``dc_transfer.sp``), in the input at which the output crosses 10, 50 and 90 % of the supply and in the output where the cell's slope is at most one, within ``grid.transfer_tolerance_pct`` (0.2 % of the supply). It runs in every build, and the transposed and mirror faults now stop at it on their own arcs. The manual gives the bound's measured reason.
     - ``tests/test_transfer.py``: ``test_transposed_table_with_dc_solutions_fails``, ``test_characterisation_stops_at_a_transposed_table``, ``test_threshold_off_by_its_bound``, ``test_output_level_off_by_its_bound``, ``test_worst_threshold_in_both_orders``, ``test_worst_output_level_in_both_orders``, ``test_inverter_sweep_against_operating_points``. signoff's faults check.
   * - 6
     - Five repeats of every entry on both sides took 1,515.6 s for 13 arcs on 2 cores, far over the benchmark's 4 minutes.
     - The sample of the architecture (DR-21 to DR-25 above). Each repeat's three means are taken, the table's time over its entries, the nine waveforms' over nine and the three runs' over three, each side is the median of its five repeat means, and each ratio is the quotient of two medians.
     - ``tests/test_benchmark.py``: the tests named at DR-21, DR-22 and DR-24, and ``test_ratios_are_medians_of_the_mean_of_each_repeat``.
   * - 7
     - With every cell of its corner left out the benchmark timed nothing and passed. The ``settle_time`` tests had one sample step of absolute slack. The test of committed speed rows built its set of arcs from the rows, so ``sg13g2_inv_1/B`` passed.
     - ``benchmark.kept_models`` and ``benchmark.check_measured`` fail a benchmark that times no arc or other arcs than the build plans and keeps. The ``settle_time`` tests compare with no absolute slack. The arcs of the committed rows are judged against those that the logic step plans for the configuration's cells on the kit netlist.
     - ``tests/test_benchmark.py``: ``test_benchmark_with_every_cell_of_its_corner_left_out_fails``, ``test_benchmark_that_times_fewer_arcs_than_planned_fails``, ``test_benchmark_that_measures_no_arc_fails``, ``test_settle_time_of_an_exponential_against_a_hand_calculation``, ``test_settle_time_of_a_rising_entry_among_others``, ``test_row_naming_a_pin_that_the_cell_lacks_fails``.
   * - 8
     - The refusal of a table whose smallest-load transition lies past the search's ceiling was tested only at 50 ps against about 134 ps, and the second evaluation at the load limit was allowed 1 % below the limit where verify's band is 0.5 %.
     - Tests only. The rule is unchanged. A transition between the ceiling and the slew limit at the smallest load is refused, because writing that load would give up the margin that keeps a second evaluation inside verify's band.
     - ``tests/test_liberty_writer.py``: ``test_smallest_load_either_side_of_the_ceiling_and_the_limit`` (1e-6 either side of the ceiling and of the limit, each edge the slower). ``tests/test_load_limits.py``: ``test_second_evaluation_at_the_load_limit_meets_the_slew_limit``, in the band of ``max_capacitance_search_pct``. There is no repair to take out, so these were shown only to fail on a changed rule and a wider search.
   * - 9
     - Python 3.14 starts pool workers from a forkserver by default. Their parent is then the server, so ``flow._quiet_worker`` would kill every worker and every pool would break on a Python that ``requires-python`` allows.
     - ``flow._pool`` passes ``multiprocessing.get_context("fork")`` as ``mp_context``.
     - ``tests/test_terminate.py``: ``test_pool_forks_its_workers_whatever_the_default`` (the forkserver case fails on the code before).
   * - 10
     - A solver failure on a singular block read as scipy's step-size message and named every entry of its batch, up to the 64 of a table run.
     - Every mass matrix and Newton block inverted since the last accepted step is kept with its inverse (``evaluate._Inversions``), one list append for each inversion. A failed step names the entries whose block was finite while its inverse was not, each once, with the block and the time of the last accepted step. A failure that no singular block explains, and the step limit, still name every entry with the solver's message.
     - ``tests/test_evaluate.py``: ``test_singular_mass_matrix_names_its_entry_alone``, ``test_two_singular_entries_are_each_named_once_in_either_order``, ``test_singular_newton_matrix_names_its_entry_alone``, ``test_each_singular_entry_is_named_with_the_block_that_broke_first``, ``test_singular_blocks_are_forgotten_at_an_accepted_step``.
   * - 11
     - The capacitance matrix of the state nodes was checked positive definite only where an entry starts. A made-up model whose output capacitance falls below zero during the edge was integrated to its end without an error.
     - ``evaluate.dominance`` sums over the groups the least row and column margins of each group's table at its grid points. Where every row margin or every column margin is positive, no point and no load can make a leading minor zero or negative, because multilinear interpolation mixes the corners of a cell with positive weights, the margin is concave, and Gershgorin's discs then lie right of zero. Other models have the matrix looked up after every accepted step (``evaluate._StepCheck``). All 52 models of a run of ``togglecurrent --workers 2 library`` at commit 4c0c3e3, outside CI, give the proof (least margin 0.98 fF, at net1 of sg13g2_a21oi_1 A2 at 1.20 V). With the proof taken away, the lookup after every step cost 13.4 % and 15.4 % of the table evaluation of sg13g2_a21oi_1 A2 and sg13g2_nand2_2 B at 0.80 V.
     - ``tests/test_evaluate.py``: ``test_mass_matrix_that_turns_indefinite_is_caught_at_its_step``, ``test_mass_matrix_kept_positive_definite_passes_with_a_check_at_every_step``, ``test_model_whose_tables_give_the_proof_is_not_looked_up_again``, ``test_dominance_against_hand_calculation``, ``test_proof_needs_every_margin_above_zero``, ``test_dominant_tables_keep_every_leading_minor_positive``.
   * - 12
     - SIGKILL to the command left its ngspice runs going to their end.
     - ``runner.bound_to_parent`` starts each run under ``setpriv --pdeathsig KILL`` and a shell that execs ngspice only while its parent is still the command. ``.ci/run`` installs util-linux where setpriv is missing.
     - ``tests/test_terminate.py``: ``test_killed_command_takes_its_ngspice_runs_along``. ``tests/test_runner.py``: ``test_ngspice_asks_to_be_killed_with_its_parent``, ``test_missing_setpriv_fails``.
   * - 13
     - ``samples/`` came from the CI run at commit 0f07c9e, and the manual's Budgets section was that run's.
     - ``togglecurrent report`` wrote ``samples/`` from the build of the 2-core CI run at commit c1551d5, and the Budgets section gives that run's time of each step.
     - Reading of the documents.
   * - 14
     - A deck template with an invalid placeholder (``${section`` in ``decks/dc_surface.sp``) stopped with a bare ``ValueError``.
     - ``runner.fill`` refuses an invalid placeholder, a missing value and a value that cannot be written with a ``RunError`` naming the deck, line and placeholder.
     - ``tests/test_runner.py``: ``test_deck_with_a_bad_placeholder_names_its_line``, ``test_deck_value_that_cannot_be_written_names_its_line``, ``test_deck_template_needs_vectors``.
   * - 15
     - Two ``make library`` in one checkout cleared each other's run folders, and one ended in a traceback that named only ``ngspice.log``.
     - ``lock.hold`` takes a non-blocking ``flock`` on ``build/.lock`` for every command that writes under ``build/``, and a second one is refused at once with a ``LockError`` that names the first.
     - ``tests/test_terminate.py``: ``test_second_build_is_refused_naming_the_first``, ``test_lock_is_free_after_the_holder_is_killed``. ``tests/test_lock.py``: ``test_every_build_command_is_refused_while_another_holds_the_folder``.
   * - 16
     - With the temperature of typ_0p80V_25C changed to 27 C and no new build, ``make verify`` exited 0, the models at 25 C and the verify decks at 27 C.
     - Each model states the model section, the ``[grid]`` table and a digest of the cell's ``.subckt`` (``characterise.model_inputs``). ``flow.current_models`` compares every planned model's supply, temperature, those inputs and its tables key, formed again from the deck texts without a run, with the configuration and the kit, and verify and the benchmark stop before any run with a ``FlowError`` that names the model, the field, the stored and the configured value.
     - ``tests/test_caches.py``: ``test_verify_refuses_the_build_at_another_temperature``, ``test_benchmark_refuses_the_build_at_another_temperature``, ``test_changed_configuration_is_refused``, ``test_changed_kit_netlist_is_refused``, ``test_changed_device_models_are_refused``, ``test_changed_deck_template_is_refused``, ``test_model_without_its_inputs_is_refused``.
   * - 17
     - ``togglecurrent pending`` accepted a key given twice, a ``speed:`` row of no speed figure, a liberty row whose cell or corner matches nothing configured (``sg13g2_inv1``) and a ``tool:`` row of no signoff check, and a byte-order mark became part of the first key.
     - ``pending.read`` refuses a list that is not UTF-8, a byte-order mark and a key that stands twice, naming the file and line. ``pending.configuration_refusal`` refuses a speed row outside ``pending.speed_keys()``, a liberty row whose cell matches no cell of ``specification_cells`` or whose corner matches no configured corner, and a tool row whose check is not one of signoff's checks of kind models. The pending command, the library, verify and the benchmark apply the same refusals.
     - ``tests/test_pending.py``: ``test_byte_order_mark_is_named``, ``test_key_that_stands_twice_is_refused``, ``test_speed_row_of_no_figure_is_refused``, ``test_liberty_row_that_names_no_cell_or_corner_is_refused``, ``test_tool_row_of_no_signoff_check_is_refused``, ``test_pending_command_names_the_line_of_a_refused_row``. ``tests/test_benchmark.py``: ``test_benchmark_refuses_a_row_that_the_build_refuses``.
   * - 18
     - ``grid.dc_options`` without ``abstol`` was refused only when the first arc model was assembled, after 364 ngspice runs.
     - ``config.load`` refuses DC options without an ``abstol`` above 0, read with its scale suffix by ``config.spice_number``, with a ``ConfigError`` naming the file and ``grid.dc_options``.
     - ``tests/test_config.py``: ``test_dc_options_without_abstol_name_it``, ``test_dc_options_without_abstol_stop_the_command_before_any_run``, ``test_current_floor_of_options_that_bypass_the_check_fails``.
   * - 19
     - The mirror fault expected signoff's item ``arcs:sg13g2_nand2_2/typ_1p20V_25C/delay/A-Y/fall``, but the mirror moves the DC transfer of that arc by 2.89 % of the supply, so the build now stops at the check of item 5 and never writes the library that the item would judge.
     - The fault's entry runs ``make library`` and expects the DC transfer check's message on the same arc.
     - signoff's faults check.
   * - 20
     - The characterisation, library, verify and benchmark reports named the commit checked out when the run ended, so a commit made during a long run was named for code that did not run.
     - Each reads the commit when it starts.
     - ``tests/test_benchmark.py``: ``test_benchmark_names_the_commit_that_it_started_at``. ``tests/test_caches.py``: ``test_characterisation_names_the_commit_that_it_started_at``. The library and verify reports read it in the same way and have no test of their own.
   * - 21
     - The key of an arc's cross-check covered its deck text and group keys but not the probe netlist that its run folder holds.
     - ``tables.check_key`` hashes the run folder's files with the deck.
     - ``tests/test_tables.py``: ``test_check_key_covers_the_probe_netlist``.
   * - 22
     - Tests that call the command line with the checkout's configuration took the lock of the checkout's build folder, so they failed while a build ran there, and the tests that expect exit status 1 passed for the wrong reason.
     - They run on the session's temporary root.
     - The same tests in ``tests/test_verify_bounds.py`` and ``tests/test_benchmark.py``, run while a build holds the checkout's lock.
