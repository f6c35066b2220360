Design review
=============

This document keeps the findings of *Design review of the architecture* and the cases of *Cases from a second review of the plan*, each with the fix as it stands in the code and the test or run that covers it. The figures of the failing cases are given in *Design review of the architecture* and are left out here, because the decks that made them were not kept.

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
     - A ten-fold speed target against ngspice for one waveform leaves the five-state sg13g2_mux2_1 arc fewer table lookups than ngspice itself needs Newton iterations.
     - medium
     - ``Evaluator.run`` integrates many table entries as one vectorised system. ``ArcTables.ensure`` in ``timing.py`` puts up to ``entries_per_run`` entries of one edge into each system.
     - ``tests/test_evaluate.py`` compares entries run together with single runs. ``togglecurrent benchmark`` (``make benchmark``) times one table row of every arc against plain ngspice runs on one core and reports the ratio per entry and for one waveform alone. The measured ratio of sg13g2_nand2_2 pin B misses the tenth, and stands in ``signoff/pending`` as ``speed:evaluator-entry``.
   * - DR-11
     - Linear interpolation on the kit's slew index misses the model at the midpoint of sg13g2_nand2_2 pin A at 1.20 V by more than both arc bounds.
     - medium
     - ``ArcTables.refine`` in ``timing.py`` adds the midpoint of every index interval where linear interpolation of delay or transition differs from a model evaluation there by more than ``refine_pct``, and repeats until none does.
     - ``tests/test_liberty_writer.py`` (refinement rule) and the between-points items of signoff's arcs check.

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
     - sg13g2_xor2_1 is not built yet. The case stands in ``signoff/pending`` as ``todo:xor2-stack-tables`` with the rule that the node current is stored as a sum of tables, one for each group of devices that share terminals. Until that is built, ``Config.current_steps`` stops a four-axis table with ``ConfigError``.
