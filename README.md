# kopath

kopath builds current-source models (CSMs) of a small set of sky130 cells from its own ngspice runs, writes an NLDM Liberty by playing those models on ramps, and checks the result against transistor-level simulation. The cells are written for this project and copy the device sizes of the sky130_fd_sc_hd cells whose names they carry, so the kit's shipped tt Liberty serves as the plain-netlist reference.

## Setting up

On a fresh machine of the project's kind (ngspice, OpenSTA, Yosys and the sky130A PDK under `$PDK_ROOT` are installed there), you need exactly two commands:

    make run
    make test

`make run` creates `.venv`, characterises every cell that has a netlist in `cells/`, writes `build/lib/kopath__tt_025C_1v80.lib` and prints what was written, what was left out and what stays open. `make test` runs the unit tests and then the project's sign-off. Both rebuild the models and the Liberty only when a netlist, a deck template, `cells/cells.toml`, `pyproject.toml` or a package source is newer than them, so `make test` after `make run` reuses what `make run` built, and a clean clone builds everything.

Sign-off is the installed command `signoff`, which the project needs and does not ship. `make test` runs `signoff run signoff/kopath.toml`, which reads the Liberty with OpenSTA and Yosys, simulates the cells again in ngspice on and between grid points, and compares the tables with the kit's. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`.

## How a model is made

Each cell is one SPICE file, `cells/NAME.spice`, with the kit's cell name and port order. `cells/cells.toml` gives every cell's pins and Liberty function, and the arcs and their side states are derived from the function by Boolean difference.

The netlist is split into stages (channel-connected components) and each stage into branches. A branch is the set of devices of a stage that share one gate net and join the same two channel nodes, so parallel fingers merge and a transmission gate splits in two. Every channel node, including a node inside a series stack, is a state of the model.

A branch's current and charge are the sums of its devices' own, so every table of a cell comes from one table a distinct device (model, W, L and body rail). Each cell has one DC session and one charge session, run side by side. In both, every distinct device is instanced as a fan, one instance a gate value, with zero-volt sources in series with its drain and source, so each instance is read from its own sources. A device that some branch uses with both channel ends off the rails (inside a stack) gets a cube over gate, drain and source; every other device gets a slice with its source on its rail.

| table | axes | step |
|---|---|---|
| current into drain and source (DC) | gate, drain, and source for a cube | gate 25 mV from 0.2 V to 1.6 V and 50 mV elsewhere; drain and source 25 mV |
| charge matrix dQ_i/dV_j (AC at 1 MHz, each terminal excited in turn) | the same | gate 100 mV; a slice's drain 100 mV; a cube's drain and source 200 mV, counted from 0 V so that both rails are grid lines |

The devices are symmetric in drain and source, so a cube is swept with the drain at or above the source only, and the other half is its mirror image. One `.dc` steps an index along a path through that half plane, with the drain and source buses as `pwl` functions of the index, so that every point starts from its neighbour's solution. A slice serves a device drawn either way round for the same reason. In the charge session a point where drain and source would meet is set 1 mV apart in forward mode, because at V_ds = 0 BSIM4 splits the channel charge by its forward or reverse partition as the operating point's last digits fall. Branch and arc tables are slices and sums of the device tables, and a held gate between two gate values is interpolated. The rise current at a node is the sum over its PMOS branches and the fall current the sum over its NMOS branches. Every axis spans -0.5 V to 2.3 V, because internal nodes overshoot the rails on fast edges.

The characterisation log gives, for each cell, its distinct devices and which of them are cubes, and for each session the device-points swept, the cost a device-point and the wall time. `build/csm/costs.json` keeps the same figures.

The solver integrates the branch currents and the charge matrices with implicit trapezoidal steps in charge form, with step control on the local truncation error and a step-count limit. Its inner loop (table lookup with gradients, Newton, step control) is compiled with numba and solves one waveform a call, so a waveform's result does not depend on the others solved with it. The compiled core is cached beside the source in `kopath/csm/__pycache__`; `kopath liberty` loads or compiles it once before its workers start and prints the time. `bench/solver.py` times one nand3_1 A->Y ramp against ngspice's transient of the transistor cell and writes `reports/performance.md`. A solve that leaves the table range returns a failed result with the node, time and voltage. Such an arc is never clamped or given a default.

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
