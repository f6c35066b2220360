togglecurrent
=============

togglecurrent characterises a current-source model of combinational cells of the ihp-sg13g2 standard-cell library (sg13g2_stdcell) from ngspice batch runs of the kit's transistor netlists, at every supply that the configuration names, and writes one Liberty library for each supply from that model. Every table value, pin capacitance and ``max_capacitance`` in a written library is an evaluation of the model. The index values, thresholds, slew derate, units and the slew limit ``default_max_transition`` are read from the header and tables of the shipped typical 1.20 V Liberty, and each cell's area from the kit's LEF. No table value is taken from a shipped Liberty file, and a run that fails stops the flow with an error, never with a made-up value in its place.

Design
------

The arc model
~~~~~~~~~~~~~

An arc is one input pin of a cell with the other inputs held at one sensitising state. Each arc has its own model at each supply, so a pin with several sensitising states has one model for each state.

The model is a small nonlinear circuit. Its unknowns are the voltages ``x`` of the state nodes, the first of which is the cell output ``y``. For every state node ``k`` the model holds the static current ``I_k`` that the cell injects into that node, as a function of the input voltage ``u`` and of ``x``. It also holds the capacitance matrix ``C_kj``, which is the derivative of the charge that the cell draws at node ``k`` with respect to the voltage at node ``j``, the input included. With a load capacitance ``C_L`` on the output the state equation is

.. math::

   C_{xx}(u, x)\,\frac{dx}{dt} = I(u, x) - C_{xu}(u, x)\,\frac{du}{dt} - C_L\,\frac{dy}{dt}

and the current drawn from the driver is

.. math::

   i_u = C_{uu}\,\frac{du}{dt} + C_{ux}\,\frac{dx}{dt}.

The capacitances are not reciprocal, so the whole matrix is kept. The single-stage model with an output current ``I(u, y)`` and input, Miller and output capacitances is the case of one state node.

Device groups
~~~~~~~~~~~~~

The currents and capacitances of an arc are sums over device groups, so that no table grows with the number of state nodes. ``stages.arc_groups`` joins the devices that share a fixed or cut-off node into one group, which ngspice solves inside the group at each operating point. A group's terminals are the state nodes and the switching input that its devices touch. Rails and held inputs are no terminals. Groups with equal terminal sets merge, and every group whose terminals all belong to another joins the smallest group that no other contains, ties going to the earlier terminals, so that the order of the device lines in the netlist never decides. A group of more than three terminals would be split into its devices, with the nodes between them made state nodes. No arc of the seven cells needs that.

For each group the model holds the current ``I_gk`` that the group drives into each of its state-node terminals ``k`` and the capacitances ``C_gkj`` between its terminals. The current into a state node is the sum over the groups that touch it, and ``C_kj`` is the sum over the groups that touch both nodes. Every other entry of the capacitance matrix is zero. The single-stage arcs keep the specified form, because all their devices form one group over the input and the output.

State nodes
~~~~~~~~~~~

The devices of a cell are grouped into channel-connected stages. For each arc, ``stages.arc_nodes`` first marks as fixed every node that a device with its gate held on ties to a rail or to another fixed node, stage outputs included. It then follows the switching input through the gates that it drives and through every channel that is not held off. A reached node is a state node when it joins the output through devices that are not held off, or when it gates a device that touches such a node. Every other internal node is cut off. Fixed and cut-off nodes are not brought out, so ngspice solves them at each operating point.

Some arcs of the built cells have these nodes and groups, and the run report lists every arc. ``togglecurrent groups`` prints the state nodes, fixed and cut-off nodes and groups of every arc and side state of all seven cells of the specification, with their DC points and ramps.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - Arc
     - State nodes
     - Groups (devices)
   * - sg13g2_inv_1
     - A
     - Y
     - (A, Y) of XN0 and XP0
   * - sg13g2_nand2_2
     - A, with B at 1
     - Y (net1 is fixed at VSS)
     - (A, Y) of all four devices
   * - sg13g2_nand2_2
     - B, with A at 1
     - Y, net1
     - (B, Y) of XP1 and XP0, (B, net1) of XN1, (Y, net1) of XN0
   * - sg13g2_a21oi_1
     - A2, with A1 at 1 and B1 at 0
     - Y, net1, net2
     - (A2, net1) of XN2, (A2, net2) of XP1 and XP0, (Y, net1) of XN0 and XN1, (Y, net2) of XP2
   * - sg13g2_a21oi_1
     - B1, with A1 and A2 at 0
     - Y (net2 is fixed at VDD, net1 is cut off)
     - (B1, Y) of all six devices

Probe netlists
~~~~~~~~~~~~~~

A deck cannot place a source on a node inside a subcircuit. The group decks therefore hold the group's own device lines, copied from the kit's ``.subckt`` with their model names and parameters unchanged and only their node names mapped to the deck's nets (``tables.device_lines``). Terminals are driven by sources, rails and held inputs go to ``vdd`` and ``vss``, and fixed and cut-off nodes inside the group are left free. The deck text names no cell or arc, and the tables of a group are stored under the hash of its deck text (``build/groups/CORNER/KEY.npz``), so they are shared only where the whole deck text is equal, held-input levels included. The capacitance cross-check uses a probe copy of the whole ``.subckt`` in which the state nodes that are not ports are appended to the port list (``stages.probe_netlist``). The logic and verification decks include the kit's netlist unchanged, so an error in the copying shows up as a verification miss.

Grids
~~~~~

Every voltage axis, for the input and the state nodes alike, is a uniform grid from -0.35 VDD to 1.35 VDD. At the fastest slew and lightest load the Miller kick takes outputs well above the supply and below ground, so a narrower span would be left during the edge (*Design review of the architecture*, finding DR-3). A group's current table has 121 points an axis when the group has two terminals and 49 when it has three. Its capacitance table has 13 points an axis. Nine points for three terminals were tried and not kept (see Budgets). The configuration has no step count for four axes, so a table of four axes is refused. Tables are interpolated multilinearly. A point outside a table raises an error that names the node, the voltage and, in an evaluation, the time, and nothing is extrapolated. The tables of one group at one supply must stay within 64 MB.

Evaluation
~~~~~~~~~~

``Evaluator.run`` integrates the state equation with a subclass of scipy's ``BDF`` class (``evaluate._BlockSolver``), which it steps itself without ``scipy.integrate.solve_ivp``, and with a Jacobian from the table gradients. Many table entries, each with its own piecewise-linear input and load, are integrated together as one system. The integration runs between the breakpoints of the inputs and then, in doubling spans, until every output lies within ``settle_fraction`` of the supply of the model's DC solution at the final input. The initial state is the model's DC solution at the first input voltage. The model's DC solution is accepted when no node current exceeds the ``abstol`` of the DC decks (``grid.dc_options``), which is the floor below which a table current is solver noise. An evaluation is limited by a count of solver steps, never by seconds. Loads must be finite and zero or more, and waveforms finite. Solver trial points are clamped to the table, while every accepted step is checked against it.

The mass matrix of an entry is the capacitance matrix of its state nodes with the load added to the output's own entry, and it is inverted at every evaluation of the state equation. It must be positive definite. The matrix is not symmetric, so this is taken to mean that every leading principal minor is positive, which ``evaluate._indefinite`` judges by the pivots of elimination without row exchanges. The matrix is checked where every entry starts and at every accepted step, and an evaluation ends where it is not positive definite.

A check after every step would need a second lookup of the capacitance tables, so each evaluation first looks for a proof in the model's tables that covers every point of the table and every load (``evaluate.dominance``). The row margin of a state node is its diagonal entry less the magnitudes of the other state-node entries of its row. For each group the least row margin over the grid points of its table is taken, and these are summed over the groups. The same is done for columns. Multilinear interpolation weights the corner matrices of a cell with shares that are positive and add up to one, and a margin is concave in the matrix, so no point of the table has a margin below that sum. A load only adds to the margin of the output. Where every row margin, or every column margin, is positive, the same holds for every leading block of the mass matrix at every point and load. The eigenvalues of such a block then lie in Gershgorin discs to the right of zero, so its determinant is positive, and no symmetry is needed for this. The mass matrix of such a model can never be singular either. A model whose margins give no proof has its mass matrix looked up again and judged after every accepted step (``evaluate._StepCheck``).

All 52 models of a run of ``togglecurrent --workers 2 library`` at commit 4c0c3e3 on this branch, outside CI, give the proof. The least margin is 0.98 fF by rows and 1.21 fF by columns, both at net1 of sg13g2_a21oi_1 pin A2 at 1.20 V. In a timing outside CI at the same commit, on one core with one BLAS thread and as the median of five repeats of ``Evaluator.run`` on those models, the proof took 0.37 to 0.52 ms of each evaluation. With the proof taken away, the lookup after every step took 13.4 % of the evaluation of the whole table of sg13g2_a21oi_1 pin A2 at 0.80 V and 15.4 % of that of sg13g2_nand2_2 pin B, and 8.1 % and 9.6 % of one waveform of each.

The entries are independent and no derivative depends on the drawn charge, so the Newton matrix falls apart into one small block for each entry. ``_BlockSolver`` inverts the blocks of all entries together in closed form instead of factoring the whole matrix, and keeps what the dense output of each step needs, so that the dense output is made only where a measurement asks for it. A block that is singular gives numbers that are not finite for its own entry, with one entry or many, and the solver then shrinks its step. Every mass matrix and Newton block inverted since the last accepted step is kept with its inverse (``evaluate._Inversions``), and only when a step fails are they searched for a block that was finite while its inverse was not. A block that holds numbers that are not finite is not counted, because it comes from a mass matrix that was singular and is counted itself. The normal path therefore pays one append to a list for each inversion and no test. The subclass relies on internals of the ``BDF`` class of scipy 1.17 that are not part of scipy's interface. It replaces the Jacobian check ``_validate_jac``, the identity ``I`` and the factoring functions ``lu`` and ``solve_lu``, wraps ``_step_impl``, and builds ``BdfDenseOutput`` from the difference array ``D``, ``order``, ``h_abs`` and ``t_old``. The package therefore pins scipy to 1.17.1, and another scipy is taken only once the tests below pass with it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Test in ``tests/test_evaluate.py``
     - Internals that it guards
   * - ``test_block_solver_steps_as_the_dense_solver``
     - the block inverse in place of ``lu`` and ``solve_lu``, ``I`` and the Jacobian check, step for step against the plain ``BDF`` class with its dense LU
   * - ``test_block_solver_and_its_dense_output_against_scipy_bdf``
     - the steps and the dense output made from ``D``, ``order``, ``h_abs`` and ``t_old``, at the steps and between them, against ``solve_ivp`` with ``method="BDF"`` at a relative tolerance of 1e-10, with one and with three state nodes
   * - ``test_evaluation_between_steps_follows_the_exact_response``
     - the dense output of a whole evaluation between its steps, against the exact response of an RC inverter
   * - ``test_dense_output_cut_to_first_order_is_caught`` and ``test_evaluation_with_dense_output_cut_to_first_order_is_caught``
     - that the two comparisons above fail when the dense output is cut to first order, planted by the test as a replacement of ``_BlockSolver.record``
   * - ``test_block_solver_inverts_a_singular_block_as_not_finite_on_both_paths``
     - ``_invert`` and ``_apply`` on a singular block of three states, with one entry and with three, and the block kept as the Newton matrix of its entry
   * - ``test_singular_blocks_are_forgotten_at_an_accepted_step``
     - the kept inversions, cleared after each step that the wrapped ``_step_impl`` accepts

The thresholds, the slew derate, the units and the slew limit are read from the header of the shipped typical 1.20 V Liberty (``sg13g2_stdcell_typ_1p20V_25C``) and used unchanged at every supply. ``Thresholds.input_level`` and ``Thresholds.output_levels`` give the levels of one edge, and every measurement and ramp takes them from there. The delay runs from the last input crossing to the last output crossing, so a non-monotonic edge is measured in its final direction. The transition is the time between the last crossings of the lower and upper slew thresholds, divided by the slew derate.

The charge drawn from the driver is integrated with the states. It is read at the later of two times, the end of the input edge (``evaluate.edge_end``, where the input reaches its final voltage) and the time where the entry's own output enters the settle band about its final value for good (``evaluate.settled_time``). A slow input can still be moving after the output has settled, and the charge of the rest of its edge belongs to the pin. In an ngspice transient of the kit netlist of sg13g2_inv_1 at 1.20 V, with a rising input at the capacitance point, the output settles at 148.3 ps and the input ends at 161.0 ps, and the charge over the swing is 3.532 fF at the first time and 3.739 fF at the second. The library of a run of ``togglecurrent --workers 2 library`` at commit 483a0be, outside CI, writes 3.741 fF. The ngspice figures of this and the next paragraph come from transients of one copy made by ``reference.transient_job`` with the input source's current saved, run outside CI at the same commit.

Charge drawn after that time is not counted, although a cut-off stack node goes on drawing some through leakage for nanoseconds. The drift goes on for as long as a run lasts, so any later read point would be an arbitrary window, and it comes after the output edge whose delay the capacitance serves. The model follows the drift as closely as ngspice does (table below), so it is left out by choice and not for lack of accuracy. Reading at the end of the run would also make the figure depend on the other entries of the batch, because the run ends where its slowest entry settles (6.030 fF in the batch of the 2-core CI run at commit 4e74c12 against 5.894 fF evaluated alone, both read at the end of the run). The table gives sg13g2_nand2_2 pin B at 0.80 V with a falling input at the capacitance point, whose output settles at 221.9 ps, after its input has ended at 161.0 ps. Its transient was stopped at 5.5 ns, and the model was evaluated with its input held after the edge until 5 ns. The library of the run above writes 5.840 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Charge over swing read at
     - ngspice (fF)
     - model (fF)
   * - settling of the output, where the rule reads it
     - 5.833
     - 5.838
   * - 0.5 ns
     - 5.917
     - 5.921
   * - 5 ns
     - 5.992
     - 5.996

``tests/test_characterise.py`` compares the written capacitance with a transient of the kit netlist read by the same rule, within the cross-check's bound (``grid.check_tolerance_pct``). It does so for sg13g2_inv_1 at 1.20 V and 0.80 V on both edges, at the capacitance point and at a slew where the output settles before the input ends (``test_input_capacitance_against_spice``), and for pin B of sg13g2_nand2_2 at 0.80 V on both edges at the capacitance point (``test_stack_node_capacitance_against_spice``). ``test_stack_node_drift_after_the_output_settles_is_not_counted`` checks that the charge of that pin at 5 ns lies above the written value by more than the bound.

Every error that ends an evaluation names the cell, the arc and the corner, with the slew and load of each entry that it concerns. A table exit, a missing DC solution, a mass matrix that is not positive definite and a failed measurement name their own entries. The mass matrix check after a step also gives the time and the voltage of the input and of every state node. A solver step that fails names the entries whose mass matrix or Newton matrix was singular in that step, each once, with the block and the time of the last accepted step. A failed step in which no block was singular, and the step limit, cannot be traced to one entry, so they name every entry of the run with the solver's own message. A mass matrix that becomes singular between two trial points, but at neither of them, gives such a failure, and only a model without the proof above can have one. The slews come from the callers that drive ramps (the ``slews`` argument of ``Evaluator.run``), and an entry without one is named by the point count and length of its input.

Normal operation
----------------

Two commands serve normal use. ``make library`` runs the main job on ``config/sg13g2_lowvdd.toml`` and writes one library for each supply. ``make check`` runs the unit tests and ``make library``, stopping when either fails, and then ``make verify``, ``make benchmark`` and ``make signoff``, each even when an earlier one of the three has failed. It fails when any of them fails and names the failed steps on its last line, so that signoff also judges a build whose verification missed. Both create ``.venv`` in the checkout and install the package into it on first use. ``.ci/run`` installs the system packages it lacks, stops when ngspice, ``sta``, Yosys, Icarus, ``signoff`` or the kit under ``PDK_ROOT`` is missing, prints the pending list and calls ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Action
   * - ``togglecurrent library``
     - characterisation at every corner that the pending list does not leave out, evaluation of the Liberty tables and the libraries (``make library``)
   * - ``togglecurrent verify``
     - arc models against direct transistor runs, and each cell's ``max_capacitance`` against a second evaluation, exit status 1 when an arc or a load limit that is not listed misses (``make verify``)
   * - ``togglecurrent characterise``
     - logic, tables and arc models of every configured cell at every configured corner
   * - ``togglecurrent pending``
     - prints ``signoff/pending``, exit status 1 when a row is of an unknown kind, can match an accuracy check or has a reason of fewer than three words
   * - ``togglecurrent benchmark``
     - times the evaluator against plain ngspice runs on a sample of the shipped index of every arc at the budget's corner, both as CPU seconds of one core and each the median of five repeats, exit status 1 when an arc misses a target without a ``speed:`` row, a ``speed:`` row is refused or an arc that the build plans and keeps is not timed (``make benchmark``, part of ``make check``)
   * - ``togglecurrent groups``
     - runs the logic of the seven cells of the specification at the budget's corner and prints the state nodes, fixed and cut-off nodes and device groups of every arc and side state, with DC points and ramps
   * - ``togglecurrent report``
     - writes ``samples/run_report.md`` and ``samples/sg13g2_nand2_2_typ_0p80V_25C.lib`` from the build of ``make check``

Every command takes ``--config`` (default ``config/sg13g2_lowvdd.toml``) and ``--workers`` (default the number of cores that the process may use, and at least 1). ngspice runs go to a pool of that size, one single-threaded ngspice process for each job, each in its own run folder. Model evaluations go to a pool of processes of that size, each with one BLAS thread. The commands that write under ``build/`` (``library``, ``characterise``, ``verify``, ``benchmark`` and ``groups``) hold a lock on the build folder while they run, so only one of them at a time works on one build folder. ``pending`` and ``report`` only read and may run beside them.

Steps and results
~~~~~~~~~~~~~~~~~

In the paths below ``ARC`` is the pin name when the pin has one sensitising state, and otherwise the pin name followed by each held input and its level (``B1_A10_A21``).

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Step
     - Action
     - Written under ``build/``
   * - Logic
     - ``.op`` at every input vector, output counted as 1 above 0.9 VDD and 0 below 0.1 VDD, function as a sum of products, sensitising side states and timing sense
     - ``runs/CORNER/CELL/logic/``, ``logic/CORNER/CELL.json``
   * - Stages and tables
     - state nodes and device groups of every arc, group current tables by nested ``.dc``, group capacitance tables by triangular-ramp ``.tran``, capacitance cross-check of every arc by ``.ac``, and a ``.dc`` sweep of the kit subcircuit for the DC transfer check of every arc
     - ``runs/CORNER/CELL/ARC/``, ``groups/CORNER/KEY.npz``, ``tables/CORNER/CELL/ARC.npz`` (the cross-check), ``tables/CORNER/CELL/ARC.transfer.npz`` (the ``.dc`` sweep)
   * - Arc models
     - models assembled from the stored tables on every run, each saved once its DC transfer check has passed
     - ``models/CORNER/CELL/ARC.npz``, ``report/characterise.json``
   * - Shipped header
     - thresholds, derate, units, slew limit and each cell's index values from the shipped typical 1.20 V Liberty
     - ``liberty/shipped.json``
   * - Evaluation
     - delay, transition and input charge at every index point, with index refinement, and the load limit of each arc
     - ``timing/CORNER/CELL/ARC.json``
   * - Liberty
     - one library for each supply, after the removal of every library of an earlier build
     - ``lib/sg13g2_csm_CORNER.lib``, ``report/library.json``
   * - Arc verification
     - ``togglecurrent verify``
     - ``runs/CORNER/CELL/ARC/verify_rise/``, ``verify_fall/``, ``report/verify.json``
   * - Sign-off
     - ``signoff run signoff/sg13g2_csm.toml``
     - ``signoff/sg13g2_csm/report.json``

A run folder holds the ``.spiceinit``, the deck, the probe netlist where the deck uses one, the ngspice log and its console output. The raw files are deleted once their arrays are read.

``samples/run_report.md``, written by ``togglecurrent report``, gives the measured figures of the run that it names by commit and core count. It lists the supplies and temperatures that were run with the mark of each (see Configuration), the state nodes, fixed and cut-off nodes and device groups of every arc, the capacitance cross-check errors, the DC transfer errors, the index points and midpoint errors, the load limit of each cell and supply, the count of entries at which each state of a pin is the slowest, the worst arc errors, the benchmark ratios, signoff's verdict and kit median, the groups, DC points, ramps, ngspice runs and CPU seconds of each arc and supply, and the wall time of each step. Where signoff's report gives no time or no items for a check, the run report writes "not given" or "no items" in its place, never a zero, and a time or list of items that cannot be read stops it with ``ReportError``.

Configuration
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Key of ``config/sg13g2_lowvdd.toml``
     - Meaning
   * - ``kit``, ``library``, ``model_section``
     - the kit (``ihp-sg13g2``), its cell library (``sg13g2_stdcell``) and the section of ``cornerMOSlv.lib`` (``mos_tt``)
   * - ``reference_liberty``
     - the shipped Liberty that gives the header and index values
   * - ``limits``, ``pending``
     - the locked limits file and the pending list
   * - ``temperature_range``
     - the specification's temperature range, outside which a corner is marked as extrapolated
   * - ``cells``, ``prerequisites``
     - the cells to characterise, and the cells without which a supply is not written (see Pending list)
   * - ``specification_cells``
     - the seven cells of the specification, whose groups ``togglecurrent groups`` prints
   * - ``[[corner]]`` ``name``, ``vdd``, ``temp``
     - one entry for each supply, compared with the corners of the limits file by ``tests/test_config.py``. No two corners may have the same supply and temperature
   * - ``grid.span``, ``grid.current_steps``, ``grid.capacitance_steps``
     - axis span as fractions of VDD, and points an axis of a group's current and capacitance tables by its number of terminals (see Grids)
   * - ``grid.copies_per_deck``, ``grid.current_copies_per_deck``
     - group copies in one capacitance deck (729) and in one current deck (7)
   * - ``grid.ramp_interval_ps``, ``grid.ramp_substeps``
     - time of the triangular ramp between two grid points (40 ps) and time steps in that interval (4)
   * - ``grid.capacitance_options``, ``grid.dc_options``
     - ``.options`` of the capacitance ramps, and of the DC and ``.ac`` decks (``abstol``, which sets the current floor of the tables, and ``gmin``)
   * - ``grid.check_frequency_hz``, ``grid.check_tolerance_pct``
     - frequency of the ``.ac`` cross-check (1 MHz) and its bound (see Verification)
   * - ``grid.transfer_tolerance_pct``
     - bound of the DC transfer check as a share of the supply (see Verification)
   * - ``grid.max_table_megabytes``
     - size limit of the tables of one arc at one supply
   * - ``evaluation.max_steps``, ``rtol``, ``atol_volts``
     - solver step limit of one evaluation (20000) and the solver's tolerances (1e-4 relative, 10 µV)
   * - ``evaluation.settle_fraction``
     - share of the supply within which every output must settle before an evaluation ends (0.01)
   * - ``evaluation.entries_per_run``
     - table entries integrated together as one system (64)
   * - ``liberty.refine_pct``, ``liberty.max_index_points``
     - index refinement limit (see Liberty contents) and the most points an index may reach (24)
   * - ``liberty.capacitance_slew_index``, ``capacitance_load_index``
     - positions in the shipped index of the slew (1) and load (0) at which input capacitance is evaluated
   * - ``liberty.max_capacitance_search_pct``
     - the band below the slew limit in which ``verify`` accepts a written load limit, and in whose middle half the search for the limit ends (0.5 %)
   * - ``verification.cases``
     - the fixed list of slews and loads of arc verification (``tests/cases/arc_points.toml``)
   * - ``verification.lead_ps``, ``step_ps``, ``transient_options``
     - time before each input edge (20 ps), the time step of the transient (0.5 ps, or a ten-thousandth of its length where that is longer) and its ``.options``
   * - ``budget.corner``, ``entry_ratio``, ``waveform_ratio``
     - the supply of the benchmark and the evaluator's targets as a share of an ngspice run, for a table entry and for one waveform alone
   * - ``budget.characterisation_core_minutes``
     - the budget of characterising the seven cells at four supplies

``config.load`` checks every key before any run. A missing or unknown key, a value of the wrong type or out of its range (a supply of 0 V or less, a span or temperature range that does not increase, a count below its minimum), a prerequisite that is not among the cells, a second corner with the supply and temperature of another, a missing cases or limits file, an ngspice option name that ngspice does not know, or ``grid.dc_options`` without an ``abstol`` above 0 ends in a ``ConfigError`` that names the file and the dotted key. ngspice itself ignores a misspelt option without a word, which is why the names are checked here against the options of the ngspice User's Manual, section Simulator Variables.

A table current below the ``abstol`` of the DC decks is solver noise. Every arc model stores that value as its current floor, and the evaluator accepts a DC solution of the model only when no node current exceeds it. The floor is read when the first arc model is assembled, which comes after the ngspice runs of that arc's tables, so ``config.load`` refuses DC options without a positive ``abstol`` before any run. The value is read as ngspice reads it, with its scale suffix (``1e-12`` and ``1p`` are the same). ``characterise.current_floor`` also stops with ``TableError`` when it is given DC options without a positive ``abstol``, which can happen only to a configuration that ``config.load`` did not read.

A corner whose supply lies above the highest supply of the kit's shipped libraries, or whose temperature lies outside ``temperature_range``, is characterised all the same and marked. The highest shipped supply is the largest ``nom_voltage`` of the ``sg13g2_stdcell`` Liberty files under ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``, read by ``Kit.highest_shipped_supply`` (1.65 V in the installed kit). Characterisation prints each mark on the console before its first run, and the run report lists it with the supplies. The configured corners carry no mark. A Liberty folder that is missing, holds no ``sg13g2_stdcell`` library, or has a library without exactly one readable ``nom_voltage`` in its header stops characterisation with ``KitError`` before any run, so no corner is left unmarked for want of the limit.

Deck templates
--------------

Decks are SPICE templates under ``decks/``, filled by ``string.Template``. Every deck starts with a title line naming the cell and corner, loads the kit's models with ``.lib cornerMOSlv.lib`` and the model section, sets ``.temp``, and writes only the vectors that the step needs with ``write``. ngspice 45 takes at most 999 vectors in one ``write`` and past that prints ``write: too many args.``, writes nothing and exits with status 0. ``runner.fill`` therefore splits the list into files ``result_N.raw`` of at most 500 vectors, and the runner treats that message as a failure. Raw files are read with spicelib. No figure is read from ``.measure`` or ``print`` text.

.. list-table::
   :header-rows: 1
   :widths: 18 44 13 25

   * - Template
     - Circuit
     - Analysis
     - Result
   * - ``logic.sp``
     - one copy of the kit subcircuit for every input vector
     - ``.op``
     - output voltage of every vector
   * - ``dc_surface.sp``
     - copies of one group's device lines whose first two terminals are driven from two shared sweep sources through 0 V sources, with a third terminal as a fixed source on each copy
     - nested ``.dc``
     - ``I_gk`` of every state-node terminal
   * - ``cap_sweep.sp``
     - copies of one group's device lines with one terminal on a triangular ramp and the others at one combination of grid values on each copy
     - ``.tran``
     - ``C_gkj`` for the ramped terminal ``j``
   * - ``cap_check.sp``
     - one probe copy of the whole cell for each node and each of two bias points, with the AC source on that node
     - ``.ac``
     - ``C_kj`` from the imaginary part of the currents
   * - ``dc_transfer.sp``
     - one copy of the kit subcircuit with the switching input on a source, the side inputs at their rails and the output unloaded
     - ``.dc``
     - output voltage at every input from 0 to VDD
   * - ``arc_transient.sp``
     - one copy of the kit subcircuit for each verification point, with a PWL input, the side inputs at their rails and a load capacitor
     - ``.tran``
     - input and output waveform of every copy

The triangular ramp starts one grid step below the first grid point, ends one step above the last, and goes up and down at the same rate. At each grid voltage the difference of the rising and falling currents is ``2 C |dv/dt|``, so the DC current cancels and no interpolation is needed. The ramp takes 40 ps from one grid point to the next, because a node that a group ties to a rail through a device in its linear region lags a faster ramp at 0.80 V (*Design review*, section Capacitance ramps of sg13g2_a21oi_1). A cut-off node inside a group keeps the charge that the start of the ramp leaves on it, so its group's swept capacitance can differ from the ``.ac`` value at the operating point. The largest such error of the built cells is that of sg13g2_a21oi_1 pin B1 with A1 and A2 at 0, at 1.20 V, which the run report lists with the other cross-check errors.

The DC transfer sweep steps the input from 0 to VDD in 240 steps, 5.0 mV at 1.20 V and 3.3 mV at 0.80 V, and its stop lies half a step past VDD, so that rounding in ngspice neither drops nor adds the last point. In a trial outside CI, ``togglecurrent --workers 2 characterise`` on a copy of commit 0a203b4 with 1,200 steps, the narrowest switching region of the built arcs, between the inputs at which the output crosses 90 % and 10 % of the supply, was 2.6 % of the supply wide (sg13g2_o21ai_1 A1 at 0.80 V). 240 steps therefore put six points into it and more than three into every input interval of the 121-point current tables. The worst error of no arc in that trial differed by more than 0.021 % of the supply from the run with 240 steps that the DC transfer check names (see Verification).

Failure handling
----------------

Every error stops the command. ``togglecurrent`` prints the error of the table below on one line, with its class, and exits with status 1. Any other error ends it with its traceback and a non-zero status. ``runner.run_all`` runs every job of a batch and then raises one ``RunError`` that lists each failure, so no table of that batch is stored and no library is written. A failed ngspice run is reported with the first error line of its log, such as ``Timestep too small`` or a library section that is not found. A later run of a job starts in a fresh folder. No failed run is replaced by a made-up value. ``togglecurrent verify`` stops with a ``FlowError`` before any run when a model differs from the configured corner in its supply, temperature or inputs (see Verification), so a build that is older than its configuration is not judged.

An interrupt (Ctrl-C) cancels the queued ngspice runs and evaluations, ends the running ngspice processes and evaluation workers, and prints one line before the command exits with status 130. SIGTERM, as ``kill`` and ``timeout`` send it, takes the same path and exits with status 143, whether it is sent to the command's process alone or to its process group. The ngspice processes run in sessions of their own, so a signal to the group does not reach them, and the command ends them itself. Each evaluation worker asks the kernel (``prctl`` with ``PR_SET_PDEATHSIG``) to kill it when the command's process ends, so no worker outlives a command that is killed with SIGKILL. The workers are forked from the command whatever Python's default start method is, because a worker whose parent is not the command ends itself at once. Each ngspice run makes the same request through ``setpriv --pdeathsig KILL``, which execs ``sh``, and the shell execs ngspice only while its parent is still the command, so a run whose command ended before the request never starts. The request is tied to the thread that started the run, and that thread waits for the run to end. setpriv and the shell run in the process that becomes ngspice, so the benchmark counts their CPU time with the run's. In a trial outside CI at commit 64df74b, whose script was not kept, they added 2.5 ms of CPU time to the median of 400 starts of ``true``, and an ngspice run of one operating point of sg13g2_inv_1 at 0.80 V with the kit's models took a median of 270 ms. ``togglecurrent library`` removes the libraries of every configured corner before it starts, so a build that fails or is interrupted leaves no library of an earlier build in ``build/lib``.

A command that writes under ``build/`` takes an exclusive, non-blocking ``flock`` on ``build/.lock`` before anything else and writes its command line, process id and start time into the file. A second such command on the same build folder is refused at once with ``LockError``, which names the first from that record, and exits with status 1. The lock belongs to the open file, so the kernel releases it when the command and the evaluation workers that it forked have ended, also after SIGKILL, and no stale lock is left. The holder takes the lock before it writes its record, and the kernel frees the lock of a command a moment after the command has ended, so a refused command reads a record that cannot be read or names no running process again, up to 100 times, before it gives up.

.. list-table::
   :header-rows: 1
   :widths: 65 35

   * - Condition
     - Error
   * - a configuration or limits file missing or unreadable, a missing key or a value of the wrong type, a kit other than the limits file's, a second corner with the supply and temperature of another, DC options without an ``abstol`` above 0, or a table with no step count for its number of axes
     - ``ConfigError``
   * - ``PDK_ROOT`` unset, a kit other than ihp-sg13g2, a missing kit folder or file, a cell that is not in the kit's netlist or has no ``SIZE`` in its LEF, an unreadable device line, or a shipped Liberty folder that is missing or gives no readable ``nom_voltage``
     - ``KitError``
   * - a deck template with an invalid placeholder or a value that is missing or cannot be written, ngspice or ``setpriv`` missing, a non-zero exit, a log line that reports a convergence failure, an error, a refused ``write`` or a missing file, a raw file that is missing, unreadable or lacks a vector, a verification load that is negative, or a verification output that does not settle within 2 % of its rail
     - ``RunError``, which names the cell, arc, supply, deck and run folder of a failed run, and the deck, line and placeholder of a template
   * - another command that writes under the same build folder still running, or a build folder in which ``.lock`` cannot be opened
     - ``LockError``, which names that command, its process id and its start time
   * - an output that is neither a 1 nor a 0 at some input vector, or a cell without exactly one output
     - ``LogicError``
   * - a switching input that reaches other than one output
     - ``StageError``
   * - ``.dc`` rows or sweep values that differ from the grid, a capacitance ramp that ends before its period, a gap in a table, a swept capacitance off its AC value by more than the bound, a DC transfer sweep of the cell that differs from its inputs, is not finite or crosses a level other than once, a model's DC transfer off the sweep by more than its bound, a model without a DC solution at an input of the sweep, tables over the size limit, stored ones included, or DC options without ``abstol``
     - ``TableError``
   * - an input or state outside its table
     - ``TableRangeError``, naming node, voltage and time
   * - no DC solution of the model, the solver step limit reached, a solver failure (naming the entries whose block was singular where one was), a capacitance matrix of the state nodes that is not positive definite where an entry starts or at an accepted step, a load that is negative or not finite, a waveform with a time or voltage that is not finite, a model that does not state its current floor, or a waveform that never crosses a threshold
     - ``EvaluationError``
   * - an index that needs more points than ``max_index_points``, a worst transition at the smallest load of the index above a quarter of the search band below the slew limit, or a load-limit search that finds no load within its band in 40 evaluations
     - ``RefinementError``
   * - a shipped Liberty that is unreadable, lacks a header attribute, uses units other than ns and pF, or lacks the cell or its delay table, a cell without an arc from every input, or states of one pin with different indices
     - ``LibertyError``
   * - a model file that is missing or cannot be read, lacks an array or a meta entry, or holds a table that does not fit its terminals, members and step counts or has values that are not finite
     - ``ModelError``, which names the file and says that ``make library`` makes it again
   * - a row that the pending list may not hold, a prerequisite cell left out at a corner that is not left out, a missing, unreadable or empty list of verification cases, a case with a slew of 0 or less or a negative load, a characterisation report that is missing or plans no arc of a cell in use, a planned arc whose model is missing or was made from other tables, a planned arc without a readable pin, side or sense, or a model whose supply, temperature, stated inputs or tables key differ from those that the configuration and the kit give
     - ``FlowError``
   * - a missing pending list, a list that is not UTF-8 or holds a byte-order mark, a row without a reason, or a key that stands twice
     - ``PendingError``, which names the file and line
   * - a run report input that is missing or unreadable, a signoff report without one of its checks or the kit median, or a time or list of items in signoff's report that cannot be read
     - ``ReportError``
   * - ``--workers`` below 1
     - a usage error of the command line, exit status 2

Caching
-------

Tables and evaluations are reused when their inputs are unchanged. The key of a group's tables (``tables.group_key``) is a hash of a format tag and of the template name and filled deck text of every job of the group. The deck text holds the supply, temperature, model section, grid values, options, copy counts and the group's device lines with their held inputs, so a change to any of these or to the cell's netlist gives a new key. The key also covers the kit's MOS model files, the PSP OSDI files and the kit's ``.spiceinit``. The key of an arc's cross-check covers its AC deck and probe netlist and the keys of its groups. The key of an arc's DC transfer sweep covers its deck, which names the kit netlist, and the lines of the cell's subcircuit. The model side of the DC transfer check is never cached, because it judges the model that the run assembles. A file under ``build/groups`` or ``build/tables`` whose stored key matches is used without running ngspice when every member reads back whole, every array has the shape that the key stands for and holds finite values, and the file is within ``max_table_megabytes``, and every arc's stored cross-check is judged again against the configured bound. The shapes of a group's tables follow from its terminals, members and grid steps (``characterise.group_shapes``), and those of an arc's cross-check from its nodes, groups and check points (``characterise.check_shapes``). A file that cannot be read, lacks an array or holds one of another shape is made again with a log line that names it and the reason. A stored file over the size limit stops the build, as a new one does.

Arc models are assembled from the stored tables on every run. A model file states the step counts of its tables, and ``ArcModel.load`` reads every array and checks it against the model's nodes and each group's terminals, members and step counts. ``togglecurrent verify`` and ``togglecurrent benchmark`` load every planned model in the command's own process before any evaluation worker starts, so a damaged model stops them with a ``ModelError``. The key of an arc's evaluations (``timing.cache_key``) is a hash of the model file, the index values, the thresholds, the slew limit, the evaluation and Liberty settings, and the source of ``evaluate.py``, ``interpolate.py``, ``model.py`` and ``timing.py``. A file under ``build/timing`` is used only when its key matches and the digest that it stores of its own values still holds, so a value edited by hand is evaluated again. The header and indices of the shipped Liberty (``build/liberty/shipped.json``) are keyed by the content of the shipped file, the source of ``liberty.py`` and the cells, and are always handed on as read back from the stored JSON, so a cached and a clean build write the same bytes. The logic runs, arc verification and signoff are never cached.

signoff plants each fault in a copy of the project and its build. A fault copy therefore finds the main build's tables and evaluations, repeats only the logic runs of ngspice, and evaluates again only the arcs whose models the patch changes.

Liberty contents
----------------

One library is written for each supply that is not left out, ``build/lib/sg13g2_csm_CORNER.lib``, through the Group model of the ``liberty-parser`` package. It holds every configured cell that ``signoff/pending`` does not name at that supply, whether or not its arcs pass verification.

The header takes the time, voltage, current, resistance, leakage power and load units, the delay and slew thresholds, ``slew_derate_from_library`` and ``default_max_transition`` from the shipped typical 1.20 V Liberty. It adds ``delay_model : table_lookup`` and the library's own ``nom_process``, ``nom_temperature``, ``nom_voltage``, ``voltage_map`` for VDD and VSS, an ``operating_conditions`` group named after the corner and ``default_operating_conditions``. A corner that carries a mark (see Configuration) has its marks as the library-level ``comment``. One ``lu_table_template`` is written for each pair of indices in use, named by its size and a digest of the index values as written.

Each cell has ``area`` from the ``SIZE`` of its macro in the kit's LEF, ``pg_pin`` groups for VDD (``primary_power``) and VSS (``primary_ground``), and input pins with ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``. Input capacitance is the charge that the model draws from the driver over the input swing, divided by the swing, for a rising and for a falling input at the configured slew and load index. A pin with several states takes the largest value, and ``capacitance`` is the larger of rise and fall. The output pin has ``function``, ``max_capacitance`` and the timing groups. ``max_capacitance`` is the smaller of the last load index and the largest load at which the model's rise and fall transitions stay within the slew limit at every slew of the index, the least over the cell's arcs. Where the worst transition at the last load index lies past the middle half of the band ``max_capacitance_search_pct`` below the limit, the load is found by regula falsi between the two index loads around that band, evaluating the model there, and the search ends at a load whose worst transition lies in the middle half of the band. The written value is rounded to a millionth of a pF, and a second evaluation there moves the transition by the jitter of the solver's steps (0.02 % for sg13g2_a21oi_1 at 1.00 V), so a search that stopped anywhere in the band could leave the written load outside it. At low supply this keeps STA from timing a load whose transition its own tables cannot index. A cell without an arc from every input is refused with an error, so no cell is written with an arc missing.

An arc with one sensitising state is an unconditional timing group. A pin with several states has one group with ``when`` and ``sdf_cond`` for each state and one unconditional group (``liberty.largest_entries``). Each of its four tables is, entry by entry, the largest value of that table over the states, so its delay and its transition at one entry can come from different states. Taking one whole state at each entry instead would make a step in the transition table wherever the slowest state changes (*Design review of the architecture*, finding DR-18). Each group has ``related_pin``, ``timing_sense``, ``timing_type : combinational`` and ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` tables. Each entry is a model evaluation with a straight input ramp whose time between the slew thresholds is the index value times the slew derate.

The index values start from those that the shipped Liberty uses for the same cell. Between every two neighbouring points of either index the model is evaluated at the midpoint, and the midpoint is added where linear interpolation of delay or transition differs from that evaluation by more than 2 %. This repeats until no midpoint is added. All states of one pin are refined together on one index (``timing.refine_together``), so a midpoint goes in wherever any state needs it and the unconditional group, which takes the largest value of each table over the states, has the index of its states.

Verification
------------

The specification's bounds are read from ``signoff/sg13g2_csm.limits.toml``. signoff simulates the kit's subcircuits again and judges the written libraries. ``togglecurrent verify`` and the capacitance cross-check are the project's own checks.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Check
     - Compares
     - Bound
   * - signoff ``liberty``
     - OpenSTA and Yosys read every library, voltage, temperature, pins and area agree with the other views, senses fit the function, and every input has a capacitance
     - as signoff states
   * - signoff ``logic``
     - outputs at every input vector settle as the function says
     - as signoff states
   * - signoff ``arcs``
     - each delay and slew table at a grid point, between points and at any sharp bend against ngspice, and pin capacitance as charge over swing
     - 5 % or 2 ps, whichever is larger (``arc_error_pct``, ``arc_error_ps``), and signoff's own factor of 1.35 for capacitance
   * - signoff ``reference``
     - median error of the 1.20 V delays and slews against the kit's typical tables, plain netlists
     - at most 25 % (``reference_plain_pct``)
   * - signoff ``faults``
     - each ``[[fault]]`` entry fails as it states (see Planted faults)
     - every fault caught
   * - ``togglecurrent verify``
     - worst delay error of each arc on both edges against ``arc_transient.sp`` runs of the kit subcircuit, at the straight ramps of ``tests/cases/arc_points.toml``
     - the bound of signoff's ``arcs`` check, read from the limits file
   * - ``togglecurrent verify``, unconditional groups
     - every entry of the unconditional group of a pin with several states, read back from the written library, against the largest entry of its conditional groups
     - equal within 1e-5 relative, the rounding of the written values
   * - ``togglecurrent verify``, states
     - the timing groups of every planned pin in the written library against the side states that the characterisation planned for it
     - one group without ``when`` for a pin of one state, and for a pin of several states one ``when`` group for each state and one group without ``when``
   * - ``togglecurrent verify``, load limits
     - each cell's worst transition at its written ``max_capacitance``, both edges and every index slew, by a second evaluation
     - within the slew limit, and within ``max_capacitance_search_pct`` below it where the load is below the last index
   * - capacitance cross-check
     - every entry of the summed group capacitances of an arc against ``.ac`` on the whole probe cell at two bias points, every node at a different voltage of the grid points that 13- and 9-point axes share, so that a device lost or doubled in the grouping, a factor of two, a lost sign and a swapped index show
     - 2 % of the larger diagonal entry of the entry's row and column (``check_tolerance_pct``), and entries that no group touches zero on both sides
   * - DC transfer check
     - the model's DC output at every input of a ``.dc`` sweep from 0 to VDD against ``dc_transfer.sp`` on the kit subcircuit, as the input at which the output crosses 10 %, 50 % and 90 % of the supply and as the output wherever the cell's transfer has a slope of at most one
     - 0.2 % of the supply (``transfer_tolerance_pct``)

``togglecurrent verify`` evaluates every arc that the last characterisation planned (``build/report/characterise.json``) at the corners and with the cells in use, and refuses to start when a planned model is missing or was made from other tables than the planned ones. It runs one transient for each arc and input edge with one copy for each point. The arc's worst point is the one nearest its bound or furthest past it. A miss of an arc whose cell is listed in ``signoff/pending`` is reported as a listed miss and does not fail. The cross-check runs in every characterisation, on a stored check as on a new one, and stops the build when it fails.

The state check reads the side states that the characterisation planned for every pin of every cell at each corner and compares them with the written library (``flow.state_misses``, ``liberty.state_misses``). A pin with one planned state must have exactly one timing group, without ``when``. A pin with several states must have exactly one group without ``when`` and one ``when`` group for each state, whose ``when`` is the text that the writer forms from the side (``liberty.condition``, for example ``!A1&A2``) and whose ``sdf_cond`` is the one formed from the same side. The conditions are compared as a set, so the order of the groups does not matter, but a missing, extra or repeated state, a ``when`` of another state or with its terms in another order, a planned pin that is not written as an input pin, timing groups from a pin without a planned state, a timing group without ``related_pin``, a cell written twice, and a written cell that is not planned each count as a miss. A planned cell that is missing from the written library is a miss unless ``signoff/pending`` lists the cell or the corner as left out. A cell that is listed and written all the same is judged. This check also covers what the check of the unconditional group cannot see. A pin whose ``when`` groups are dropped and whose one plain group holds the smallest values of its states has no conditional group to compare with, so only the state check fails it. Each miss is printed with its corner and counted in ``state_misses`` of ``build/report/verify.json``. The command fails when any arc misses its bound, a cell misses its load limit, an unconditional table is not the largest over its states or a pin does not hold its planned states, and also when the summary lacks any of these counts (``cli.verify_verdict``).

Before any evaluation or ngspice run, ``flow.stale_models`` compares every planned model with the configuration and the kit as they are now. Each model states its supply, its temperature and, in its ``info``, the inputs that made it (``characterise.model_inputs``): the model section, the whole ``[grid]`` table and a SHA-256 digest of the cell's ``.subckt`` text in the kit's netlist. The model also keeps the key of its tables, which covers the filled text of every deck of its groups and its cross-check and the kit's device models (see Caching). verify forms the arc's plan again from the pin, side and sense in the characterisation report (``characterise.arc_plan``) and its tables key from the deck texts (``characterise.arc_tables_key``), which runs no ngspice. A supply, temperature, stated input or tables key that differs from the configured one, a model that states no inputs, and a garbled pin, side or sense stop the command with a ``FlowError``. The error names the model, the field, the stored value and the configured value, for the first 20 differences. A changed temperature, supply, model section, grid setting or DC option is therefore refused until ``make library`` makes the models again, and so is a changed cell netlist, template of a table deck or device model file. The settings of ``[evaluation]`` and ``[liberty]`` make no model and are not compared. verify evaluates the models with the configured ones, but it does not compare the written libraries, which those settings made, with them.

DC transfer check
~~~~~~~~~~~~~~~~~

The DC transfer check (``transfer.check_transfer``) runs on every arc of every build once the arc's model is assembled. The model is saved only when it passes, and a failure stops the build with a ``TableError`` that names the cell, arc and corner. The model's DC solution at each input of the sweep is found by ``Evaluator.dc_state``, starting from the solution at the input before. A plain difference of output voltage is large wherever the gain is high, and the trial with 1,200 steps (see Deck templates) found a slope of 96 (sg13g2_o21ai_1 A1 at 0.80 V), so the check compares two things. The first is the input at which the output crosses 10 %, 50 % and 90 % of the supply, the levels of a 0 and a 1 in the logic step and the delay threshold. The second is the output itself, but only where the cell's transfer has a slope of at most one on both sides of the point, beyond its unity-gain inputs. Both errors are shares of the supply.

The model's transfer is that of its current tables interpolated between grid points 1.42 % of the supply apart, so it differs slightly from the cell's, and the same tables give the same error on every run. In a run of ``togglecurrent --workers 2 library`` at commit 0a203b4 on this branch, outside CI, the worst threshold error over the 52 arcs of the four built cells at the four supplies was 0.026 % (sg13g2_o21ai_1 A1 at 1.20 V) and the worst output level error 0.058 % (sg13g2_o21ai_1 A2 at 0.90 V). The bound leaves about three times that for other arcs on the same grids. In runs of ``make library`` on copies of the same commit with a fault patch applied, the mirror moved the output of sg13g2_nand2_2 A at 1.20 V by 2.89 % of the supply and the transposed table that of sg13g2_inv_1 A by 49.27 % (see Planted faults).

An error past the bound fails with its size and the input or level where it lies. A model whose output never crosses one of the levels fails with that level. A model without a DC solution at some inputs of the sweep fails with their count and the first of them, unless its solved inputs already miss the bound. A ``.dc`` sweep whose output crosses a level other than once cannot be compared, and fails too. The worst error of each arc goes to ``build/report/characterise.json`` and the run report. In the same run the model side took 14.9 core-seconds for the 52 arcs, 0.21 to 0.45 an arc, which every build pays, and the 52 ``.dc`` runs 19.4 core-seconds, which the cache keeps.

Benchmark
~~~~~~~~~

``togglecurrent benchmark`` times the evaluator against ngspice at the budget's corner on the first edge of every arc that the last characterisation planned (``build/report/characterise.json``) and the pending list keeps. The model integrates every entry of the shipped index (every slew and load) as one system, as the library build does. It then evaluates nine entries alone, those at the first, middle and last index of each axis, where the middle of an axis of ``n`` points is index ``(n - 1) // 2``. Each of these runs loads the model file anew, so the figure for one waveform includes the loading, the interpolation set-up and the DC solution that a user who asks for one waveform pays. ngspice runs the three diagonal entries among the nine (first slew with first load, middle with middle, last with last), each as a plain run of the kit's subcircuit to that entry's own settle time, taken from the model's first evaluation of the table. The step and maximum step of each run are its stop over 1000, so that the cost of a run changes little across the table and three entries can stand for it. The direct runs of verification set their step from the edges instead, so their step count changes with the slew and load of the entry (*togglecurrent architecture*, section Evaluation). When a cell is first built, its ratios from the sample are compared once, outside CI, with those of a benchmark over every entry, and *Design review* records the difference. Both sides are CPU seconds. The model's count is the process time of its loading and integration, with the BLAS libraries held to one thread (``threadpoolctl``). The ngspice count is the user and system time of each ngspice process alone, start-up included, read when the process is reaped (``Job.cpu_seconds``). That process starts as ``setpriv`` and ``sh``, which exec ngspice (see Failure handling), so the count includes the 2.5 ms of CPU time that they took in a trial outside CI, about 0.6 % of a thousand-step run of sg13g2_nand2_2 B, which leans each ratio that much in the model's favour.

Twelve ngspice runs of one deck spread by 10.7 % in CPU time (*Design review of the architecture*, finding DR-19), so every arc is timed in five repeats. Each repeat times the model (the table, then the nine waveforms) and then the three ngspice runs, before the next repeat starts, so that a drift of the machine falls on both sides. Each repeat gives three means, the table's time over its number of entries, the nine waveforms' total time over nine and the three runs' total time over three. Each of these is taken as the median of its five repeats, and each ratio is the quotient of two such medians.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Target
     - Ratio
     - Setting
   * - ``entry``
     - median model time a table entry over median ngspice time a run
     - ``budget.entry_ratio``
   * - ``waveform``
     - median model time of one waveform alone over median ngspice time a run
     - ``budget.waveform_ratio``

The arcs are handed to a pool of processes, one for each worker (``--workers``), and each process times one arc at a time with all its repeats. The ngspice runs of an arc go one at a time from its own process, so with two workers on two cores two arcs are timed at once and each keeps one core.

The benchmark refuses, before any timing, the pending rows that the build refuses (see Pending list) and a build that the configuration no longer makes (see Verification), as ``verify`` does. It fails with an error, before any timing, when the pending list leaves out every cell of its corner while the corner itself is not left out, because it would then time no arc. It also fails when the arcs that it timed are not exactly those that the build plans and the pending list keeps at that corner.

An arc misses a target when its ratio lies above it. A miss is held by the row ``speed:evaluator-entry`` or ``speed:evaluator-waveform`` of ``signoff/pending``. The reason of such a row names each arc that it holds as ``CELL/ARC``, with the arc names of ``build/models`` (for example ``sg13g2_o21ai_1/B1_A11_A20``), and every word of the reason that contains a slash must be such a name. A row is refused when every arc that it names lies below 0.9 of the target, so a ratio near its target keeps its row and cannot make the benchmark pass and fail by turns. The benchmark fails, with exit status 1 and one line for each cause, when an arc misses a target that its row does not hold or when a row is refused. It reads the rows before any timing and stops with an error when a ``speed:evaluator-`` row names another target, stands twice, names no arc, or names an arc that it does not measure at that corner. The rows ``speed:characterisation-projection`` and ``speed:ci-projection`` are not the benchmark's.

The medians, the five repeats of each timed run, the sampled entries with the stop of each ngspice run, the ratios and the state of each arc against each target go to ``build/report/benchmark.json``, and the medians and ratios to the run report.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` whose first line says that it is a deliberate test bug. Each ``[[fault]]`` entry of ``signoff/sg13g2_csm.toml`` names its patch, the command that builds the copy (``make library``), and the signoff item that must fail or the message that the command must print. Three patches edit the assembly of arc models in ``characterise.model_from_tables``, so the stored tables stay valid, and one edits the Liberty writer. The transposed table and the mirror move the DC transfer of their arcs, so the DC transfer check stops their builds on the first arc that each changes. signoff's arcs check passes an unconditional group anywhere within the range of its states, so the fastest-state fault is caught by the project's own check of the written libraries, and the gap stands in ``signoff/pending`` as ``tool:unconditional-slowest``.

.. list-table::
   :header-rows: 1
   :widths: 22 43 35

   * - Patch
     - Change
     - Must fail
   * - ``transposed.patch``
     - the two axes of every current table of sg13g2_inv_1 are swapped at every supply, so ``I(u, y)`` is read as ``I(y, u)``
     - ``make library``, which must stop and print "sg13g2_inv_1 A at typ_1p20V_25C: the model's DC transfer misses the .dc sweep of the cell"
   * - ``miller.patch``
     - the capacitances between input and output (``C_yu`` and ``C_uy``) of every sg13g2_nand2_2 model at 1.20 V are set to zero
     - signoff item ``arcs:sg13g2_nand2_2/typ_1p20V_25C/delay/A-Y/rise/between``
   * - ``fastest.patch``
     - each table of the unconditional group of a pin with several states takes, entry by entry, the smallest value over the states instead of the largest
     - ``make verify``, which must print "sg13g2_o21ai_1 pin B1: the unconditional cell_rise is not the largest over its states"
   * - ``mirror.patch``
     - every sg13g2_nand2_2 model at 1.20 V is replaced by its mirror ``I'(u, x) = -I(VDD - u, VDD - x)``, with the capacitances mirrored alike
     - ``make library``, which must stop and print "sg13g2_nand2_2 A at typ_1p20V_25C: the model's DC transfer misses the .dc sweep of the cell"

A plain sign change of the current would make every equilibrium unstable, so the model would leave its table and the build would stop, which is no catch. The mirror exchanges the pull-up and pull-down currents instead, and it is applied to sg13g2_nand2_2, whose rise and fall delays differ clearly (*Design review of the architecture*, finding DR-8). The grid is symmetric about VDD/2, so the mirror flips every voltage axis of the tables and negates the currents. In the run that the DC transfer check names, the cell's input at 50 % of the output swing is 0.615 V at 1.20 V, away from VDD/2, so the mirror also moves its DC transfer, and the DC transfer check stops the build before signoff's arcs check would see the delays.

Budgets
-------

The budgets are those of *togglecurrent architecture*, section Budgets, whose table of CI steps is for 2 cores. The measured figures of the first two tables come from one run, ``.ci/run`` on a clean clone at commit c1551d5, pinned to 2 cores with an empty HOME, whose run report is the one in ``samples/``. That run took 42 min 43 s. Every step but the benchmark took longer than in the 2-core CI run at commit 250b4ff that the review of that commit reported, for reasons given below the first table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step of ``.ci/run``
     - Budget on 2 cores
     - Measured at commit c1551d5
   * - installs and unit tests
     - 5 minutes
     - 158 s for the unit tests. The installs are not timed alone, and the run less its timed steps leaves 58 s for them, the pending list and signoff's own set-up
   * - characterisation and Liberty
     - 20 minutes (40 core-minutes) for the seven cells at four supplies
     - 505 s for four cells, of which characterisation took 148 s
   * - ``togglecurrent verify``
     - 10 minutes
     - 507 s
   * - design, Yosys, OpenSTA, SDF, Icarus and timed paths
     - 7 minutes
     - not built (``todo:design``)
   * - evaluator benchmark at 0.80 V
     - 4 minutes
     - 108 s for 13 arcs
   * - ``signoff run`` without its faults
     - 2 minutes
     - 39 s
   * - signoff's faults
     - 6 minutes
     - 1,187 s, over the budget, because each fault build still evaluates every arc that its patch changes and the fastest-state fault runs ``make verify`` whole

The unit tests took 158 s against 63 s in that run, mostly for the tests added with the repairs of that review that run ngspice (the input capacitance at 1.20 V and of sg13g2_nand2_2 B, the DC transfer sweeps, the killed and locked commands). The library, verify and signoff's faults took 505, 507 and 1,187 s against 220, 259 and 602 s there. The Liberty evaluation of sg13g2_nand2_2 pin B at 0.80 V, timed outside CI on one core three times each at commits 250b4ff and 9c2e1d1 on the same day and models, took 15.9 to 16.9 CPU seconds at the first and 14.9 to 17.5 at the second, so the evaluation code does not explain it, and single ngspice runs of one deck took either about 0.28 s or about 0.6 s in blocks of consecutive runs on that day (*Design review*, section Findings of the review of the benchmark's cost). The faults do not fit their 6 minutes until each fault remakes only its own cell and supply, which the architecture plans and ``speed:ci-projection`` lists.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Item
     - Budget
     - Measured
   * - evaluator against ngspice, per table entry and per waveform alone
     - 0.02 and 0.2 (``budget.entry_ratio``, ``budget.waveform_ratio``)
     - 0.0156 to 0.0523 per entry and 0.101 to 0.466 per waveform at 0.80 V over the thirteen arcs of the run at commit c1551d5. ``signoff/pending`` lists, arc by arc, every arc that gave 0.85 of a target or more in that run or three others outside CI
   * - memory of one worker
     - 2 GB
     - 195 MB, the largest resident size of an ngspice run or evaluation worker of ``togglecurrent library``
   * - disk under build/ for one full run
     - 2 GB
     - 50 MB, as ``.ci/run`` prints at its end

The figures below, and the projection for the seven cells, come from the 2-core CI run at commit 0f07c9e, whose run report is no longer in ``samples/``, and from a trial outside CI on the same day.

sg13g2_o21ai_1 and sg13g2_a21oi_1 cost 5.7 and 5.8 core-minutes at four supplies, ngspice and evaluation together, of which 2.0 is ngspice for each. An arc costs between 11.2 and 25.3 core-seconds a supply. The machine ran slower in this run than in the run at commit 9b024ef. sg13g2_inv_1 pin A, with the same index points and solver runs and unchanged evaluation code, took 11.5 evaluation core-seconds at 1.20 V against 6.4 there. The CPU seconds of one arc also vary by up to about half from run to run, so these figures are of one run.

The projection for the seven cells takes the unit costs that were measured and multiplies them over the groups and arcs that ``togglecurrent groups`` finds. At one supply the seven cells have 24 arcs with 50 distinct two-terminal groups and 7 three-terminal groups. A two-terminal group took 2.54 ngspice core-seconds on average over the 104 groups of the run above, and the capacitance check of an arc 0.35. A three-terminal group took 70.3 core-seconds at 13 points an axis, 32.5 of them in DC sweeps, the mean of the five three-terminal groups of sg13g2_xor2_1 and the two of sg13g2_mux2_1 at 0.80 V in a trial outside CI on the same day. The Liberty evaluation of an arc took 10.12 core-seconds with one state node, 11.99 with two and 14.15 with three. Arcs with four and five state nodes are taken to add 2.15 core-seconds for each node past three, which is an extrapolation, because no built arc has more than three. The 24 arcs have 6 arcs of one state node, 7 of two, 9 of three, 1 of four and 1 of five.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - One supply (core-s)
     - Four supplies (core-min)
   * - 50 two-terminal groups
     - 127.1
     - 8.5
   * - 7 three-terminal groups at 13 points
     - 492.2
     - 32.8
   * - 24 capacitance checks
     - 8.3
     - 0.6
   * - evaluation of 24 arcs
     - 306.8
     - 20.5
   * - total
     - 934.4
     - 62.3

The projection misses the budget of 60 core-minutes by 2.3, and ``signoff/pending`` lists it as ``speed:characterisation-projection``. The three-terminal groups at 13 points are half of it and the evaluation a third. Nine points for three terminals could not be shown to hold, because the capacitance cross-check of sg13g2_xor2_1 fails for a cause that the count does not change (``todo:xor2-capacitance-check``). The evaluation share falls with the evaluator targets, which ten of the thirteen arcs missed per entry and seven per waveform in at least one of four runs of the benchmark over every entry at that time (the 2-core CI run at commit 83b31ad and three runs on its build at commit c2b3a3c). The run at commit 9b024ef projected 54.6 core-minutes from the same groups on a faster day, so the miss lies within the spread between runs, but it is the figure that this run gives.

Pending list
------------

``signoff/pending`` holds every figure not yet met and every part of the specification not built yet, one row each, as a key and its reason. It holds rows of these sorts.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Key
     - Meaning
   * - ``sg13g2_csm:liberty:CELL/CORNER/present``, ``sg13g2_csm:liberty:CORNER/present``
     - signoff's own keys for a cell or corner that is left out of the written library, with its measured error or the reason it is not built. CELL and CORNER may be shell patterns (``*``, ``?`` and ``[...]``), and each must match at least one cell of ``specification_cells`` or one configured corner.
   * - ``sg13g2_csm:CHECK:ITEM``, where CHECK is a check that signoff runs on a library of kind models other than ``arcs`` and ``reference``, that is ``lock``, ``logic``, ``liberty``, ``spec``, ``rebuilt``, ``goals`` or ``faults``, with a reason that starts with ``tool:``
     - an item where signoff cannot serve, with the own check that stands in
   * - ``todo:PART``
     - a part of the specification that is not built yet (cells, waveforms, views, checks and faults)
   * - ``speed:evaluator-entry``, ``speed:evaluator-waveform``, ``speed:characterisation-projection``, ``speed:ci-projection``
     - a speed figure of the project's own that misses its target and gates no accuracy, with the measured value. The evaluator rows hold the benchmark's misses (see Benchmark), and the projections are those of Budgets

The list is UTF-8 text. Each row is a key, white space and the reason on one line, and empty lines and lines that start with ``#`` are passed over. The build reads the list and never writes it. A cell or corner is left out only when a row of the list names it, and a corner must be listed when one of its prerequisite cells is.

``pending.read`` stops with ``PendingError`` at a list that is not UTF-8, at a byte-order mark, which an editor may put at the start of the file and which would otherwise become part of the first key, at a row without a reason and at a key that stands on two lines. Each error names the file and the line.

``togglecurrent pending`` prints the list and exits with status 1 when it refuses a row, with one line for each refused row that gives the file, the line number, the key and the cause. A row is refused when it is of another kind than these, when its key, read as a pattern, could match a key of the ``arcs`` or ``reference`` check or one that starts with ``verify:``, when it names a cell, corner, check or speed figure that does not exist, or when its reason has fewer than three words, which ``signoff run`` refuses with SIGNOFF ERROR. A misspelt row such as ``sg13g2_csm:liberty:sg13g2_inv1/typ_0p80V_25C/present`` would leave nothing out, so it is refused, and so is a pattern that matches no configured cell or corner. ``.ci/run`` runs the command before ``make check``, and ``togglecurrent library`` and ``verify`` refuse the same rows with ``FlowError`` before they start. ``togglecurrent benchmark`` reads the list with the same reader and judges its own ``speed:evaluator-`` rows (see Benchmark), but applies none of the other refusals. The list is empty only when every part is built, and no release is cut while it holds a row.
