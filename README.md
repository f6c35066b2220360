# togglecurrent

togglecurrent characterises a current-source model of combinational IHP SG13G2 standard cells from ngspice runs of the kit's transistor netlists, at the nominal 1.20 V and at lower supplies, and writes one Liberty library for each supply from it. The model of an arc is a small nonlinear circuit. Its unknowns are the voltages of the state nodes (the cell output and the internal nodes that carry charge while the input switches), the static current that the cell injects into each state node is tabulated against the input and state-node voltages, and the capacitance matrix of all nodes is tabulated alike. Any input waveform and load is evaluated by integrating that circuit, so slow, rounded and non-monotonic edges at low supply are handled by the same model that fills the Liberty tables.

Every table value, pin capacitance and output load limit in a written view comes from the project's own ngspice runs. The model of an arc is a sum of device groups. Each group's current tables come from nested `.dc` sweeps of its own device lines, and its capacitances from triangular-ramp `.tran` sweeps over many copies, cross-checked by an `.ac` analysis of the whole cell at two bias points of every arc, and the static output of every arc model is compared with a `.dc` sweep of the whole cell. The index values, delay and slew thresholds, slew derate, units and the slew limit (`default_max_transition`) are read from the shipped typical 1.20 V Liberty of the kit, and each cell's area from the kit's LEF. A failed run stops the flow with an error that quotes the ngspice log and names the cell, arc, supply, deck and run folder. The Liberty tables use the shipped index values of each cell with points added where linear interpolation between neighbours misses the model by more than 2 %. The reference manual, *togglecurrent*, and the *Design review* keep the design and the review findings with the test or run that covers each. Both are in `doc/`.

The library holds sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1 and sg13g2_a21oi_1 at typ_1p20V_25C, typ_1p00V_25C, typ_0p90V_25C and typ_0p80V_25C. Every part of the specification not built yet stands in `signoff/pending`.

## Set-up and use

A fresh machine needs Python 3.11 or later with `venv`, GNU make, `setpriv` from util-linux, ngspice 45, OpenSTA (`sta`), Yosys, Icarus Verilog, the `signoff` command, and the ihp-sg13g2 kit under `$PDK_ROOT`. The Python packages are installed into `.venv` inside the checkout by the first command that needs them.

| Command | What it does |
|---|---|
| `make library` | runs the main job on the embedded default configuration (`config/sg13g2_lowvdd.toml`) and writes `build/lib/sg13g2_csm_CORNER.lib` for each supply |
| `make check` | passes the tests: runs the unit tests and the library, then the arc verification against direct transistor runs, the evaluator benchmark and `signoff run signoff/sg13g2_csm.toml`, each of the last three even after another has failed, and fails when any step fails |

`.ci/run` installs what is missing, checks that each tool is present, prints the pending list and calls `make check`.

## Sign-off

The project needs the machine's `signoff` command, configured by `signoff/sg13g2_csm.toml`, which includes the locked specification `signoff/sg13g2_csm.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. While `signoff/pending` holds rows, the best verdict is SIGNOFF OPEN, and no release is cut.

## Results

| Path | Contents |
|---|---|
| `build/lib/` | one Liberty file for each supply |
| `build/models/CORNER/CELL/ARC.npz` | arc models (current and capacitance tables) |
| `build/report/` | characterisation, library and verification reports (JSON) |
| `build/signoff/sg13g2_csm/report.json` | signoff's report |
| `samples/` | a small Liberty sample and the run report, each naming the command and commit that made it |
