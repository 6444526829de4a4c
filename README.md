# kopath

kopath builds current-source models (CSMs) of a small set of sky130 cells from its own ngspice runs, writes an NLDM Liberty by playing those models on ramps, and checks the result against transistor-level simulation. The cells are written for this project and copy the device sizes of the sky130_fd_sc_hd cells whose names they carry, so the kit's shipped tt Liberty serves as the plain-netlist reference.

## Setting up

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and the sky130A PDK under `$PDK_ROOT` are installed there), you need exactly two commands:

    make run
    make test

`make run` creates `.venv`, characterises every cell that has a netlist in `cells/`, writes `build/lib/kopath__tt_025C_1v80.lib` and prints what was written, what was left out and what stays open. `make test` rebuilds the models, runs the unit tests and then the project's sign-off.

Sign-off is the installed command `signoff`, which the project needs and does not ship. `make test` runs `signoff run signoff/kopath.toml`, which reads the Liberty with OpenSTA and Yosys, simulates the cells again in ngspice on and between grid points, and compares the tables with the kit's. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`.

## How a model is made

Each cell is one SPICE file, `cells/NAME.spice`, with the kit's cell name and port order. `cells/cells.toml` gives every cell's pins and Liberty function, and the arcs and their side states are derived from the function by Boolean difference.

The netlist is split into stages (channel-connected components) and each stage into branches. A branch is the set of devices of a stage that share one gate net and join the same two channel nodes, so parallel fingers merge and a transmission gate splits in two. Every channel node, including a node inside a series stack, is a state of the model. Every branch of a cell is instanced once in one circuit, on its own rails and with all of its nodes forced by sources of its own. For each arc and side state, one ngspice session per cell sweeps the current tables of every branch, and the charge tables run in a session beside it (a three-axis charge table in a session of its own, with only its branch in the circuit):

| table | axes | step |
|---|---|---|
| current into each channel node (DC) | moving gates, then channel nodes | 25 mV on one or two axes; on three, 25 mV on both channel nodes and on the gate from 0.2 V to 1.6 V, 50 mV elsewhere on the gate |
| charge matrix dQ_i/dV_j (AC at 1 MHz) | the same | 100 mV on one or two axes, 200 mV on three |

A branch's current is read from the source that forces each of its channel nodes, so drain, source and junction currents are all included. The rise current at a node is the sum over its PMOS branches and the fall current the sum over its NMOS branches. Every axis spans -0.5 V to 2.3 V, because internal nodes overshoot the rails on fast edges. The characterisation log gives, for each cell, the points swept and the cost per point.

The solver integrates the branch currents and the charge matrices with implicit trapezoidal steps in charge form, with step control on the local truncation error and a step-count limit. A solve that leaves the table range returns a failed result with the node, time and voltage. Such an arc is never clamped or given a default.

## The Liberty

Thresholds, slew derate, units, operating conditions, the voltage map and the driver waveform are read from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, and cell areas from the kit's LEF. The tables start on the kit's index for each cell and gain midpoints until the model, played between index points, agrees with the table's bilinear interpolation within 1% or 0.4 ps. Pin capacitance is the charge drawn over a full swing, rise and fall apart.

A cell is written whole or not at all. If any arc or side state of a cell fails (a range exit, a failed crossing, or an index that cannot meet the interpolation share), the whole cell is left out, so that no default arc loses its slowest state and no pin loses its arcs. The miss is written to `build/lib/left_out.txt` and must stand in `signoff/pending` with its measured error.

`lib/kopath__tt_025C_1v80.lib` is a committed copy that sign-off holds equal to the built library.

## Commands

| command | does |
|---|---|
| `kopath characterize [CELL…]` | DC and AC sweeps, models in `build/csm/CELL.npz` |
| `kopath liberty [CELL…]` | the Liberty from the models |
| `kopath summary` | what the last build wrote, left out and left open |
| `python -m kopath.pending signoff/pending` | prints the pending list and fails if a row names an accuracy gate |

Each ngspice session runs single-threaded in its own folder under `build/runs/`, and the pool has as many workers as the machine has cores. Limits are counts (grid points, solver steps, Newton iterations, refinement rounds), never wall time.

## The pending list

`signoff/pending` holds one row for every figure not yet met and every cell, arc or part of the method not built yet, each with a plain reason. Keys of the form `kopath:CHECK:ITEM` are sign-off's own. The project's own keys are `todo:PART` for a part not built yet and `miss:CELL/ARC` for a model left out with its measured error. An accuracy gate (the kit median, a delay or slew of the arcs check, the ramp, stage and path checks) may never stand on the list, and CI fails if one does.
