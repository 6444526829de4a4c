# kopath

kopath builds current-source models (CSMs) of a small set of sky130 cells from its own ngspice runs, writes an NLDM Liberty by playing those models on ramps, and checks the result against transistor-level simulation. The cells are written for this project and copy the device sizes of the sky130_fd_sc_hd cells whose names they carry, so the kit's shipped tt Liberty serves as the plain-netlist reference.

## Setting up

On a fresh machine of the project's kind (ngspice, OpenSTA, OpenROAD, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT` are installed there), you need exactly two commands:

    make run
    make test

`make run` creates `.venv`, characterises every cell that has a netlist in `cells/`, checks the models against transistor runs, writes `build/lib/kopath__tt_025C_1v80.lib`, maps, places and times the designs, runs every path in ngspice and prints what was written, what was left out and what stays open. `make test` times the designs, runs the listed paths in ngspice with the path gate, runs the unit tests on every core with pytest-xdist, one test file a worker so that a module's fixtures are built once, and then the project's sign-off. Every step of the build and of CI prints its wall time when it ends (`step: COMMAND ended in N s, exit S`). On a clean clone with an empty HOME, pinned to two cores of the project's 2.0 GHz Xeon, `.ci/run` took 18 min 57 s on a79c177 with the six cells and the three designs, characterisation 108 s and the designs 4 s of it, and 31 min 38 s on b6faa6f with the path truth, `kopath paths` on the twelve listed paths 24 s of it; the design review gives every step's time. Both rebuild the models and the Liberty only when a netlist, a deck template, `cells/cells.toml`, `pyproject.toml` or a package source is newer than them, so `make test` after `make run` reuses what `make run` built, and a clean clone builds everything.

Sign-off is the installed command `signoff`, which the project needs and does not ship. `make test` runs `signoff run signoff/kopath.toml`, which reads the Liberty with OpenSTA and Yosys, simulates the cells again in ngspice on and between grid points, and compares the tables with the kit's. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`.

## How a model is made

Each cell is one SPICE file, `cells/NAME.spice`, with the kit's cell name and port order. `cells/cells.toml` gives every cell's pins and Liberty function, and the arcs and their side states are derived from the function by Boolean difference.

The netlist is split into stages (channel-connected components) and each stage into branches. A branch is the set of devices of a stage that share one gate net and join the same two channel nodes, so parallel fingers merge and a transmission gate splits in two. Every channel node, including a node inside a series stack, is a state of the model.

An arc's stage chain comes from a short transistor-level transient of the whole cell, with one instance for every arc, side state and input edge: the pin ramps in 20 ps, the side inputs are tied and the output drives 2 fF. A stage whose output moves by more than half the supply between the start of the edge and 1 ns is on the chain, in the stages' order from the inputs, and both input edges must move the same nodes. A side input that gates the chain is held at its side value. A stage off the chain whose output gates the chain, and whose own gates are all side inputs, is solved with the model: its output does not move on the arc, but the chain's edge kicks it through the gate charge of the devices it drives, and its own stage pulls it back. Any other gate is held at its level before the edge. On mux2_4 the chain of S->X is S->a_27->a_396->X, and that of A0->X and A1->X is a_396->X with the S inverter solved beside it. On ebufn_2 the chain of A->Z is A->a_27->Z with the TE_B inverter (a_214) beside it, and that of TE_B->Z is TE_B->a_214->Z with the A inverter (a_27) beside it. With a_27 held ideal instead, the TE_B->Z enable came out up to 5% fast, because in the transistor cell Z's falling edge pulls a_27 down to 1.64 V. A three-state probe carries its arc's output rule (below): an enable edge starts Z at the opposite rail, and a disable edge pulls Z through 10 kOhm, so the enable and disable edges of one A state form the rising and falling pair that must move the same nodes. The transient's node levels are kept under `build/tables/CELL/` by the SHA-256 of its deck, the netlist's text and ngspice's version line.

A branch's current and charge are the sums of its devices' own, so every table of a cell comes from one table a distinct device (model, W, L and body rail). Each cell has one ngspice session, and the cells' sessions run side by side. In it, every distinct device is instanced as a fan, one instance a gate value, with zero-volt sources in series with its drain and source, so each instance is read from its own sources. A device that some branch uses with both channel ends off the rails (inside a stack) gets a cube; every other device gets a slice with one end on its rail.

A cube is tabled over the gate, the source end and the channel voltage V_ch = |V_d - V_s|. The source end is the lower channel end of an NMOS and the upper one of a PMOS, so the gate-to-source voltage runs along a grid axis. The kit's devices are equal in drain and source, so the half with the channel reversed is the mirror image, and a lookup takes the ends either way round by their voltages. Characterisation stops with the device's name and netlist line if a device has unequal `ad` and `as`, `pd` and `ps`, or `nrd` and `nrs`. BSIM4 splits the channel charge between drain and source by its own partition, so the charge matrix jumps where V_ch passes zero and is smooth on either side. With V_ch as an axis, that jump lies on the grid line V_ch = 0, which holds the forward-side values swept 1 mV apart, and no grid cell straddles it.

| table | gate | source end (cube) or far end (slice) | V_ch (cube) |
|---|---|---|---|
| current into drain and source (DC) | 25 mV from 0.2 V to 1.6 V, 50 mV elsewhere (97 values) | 25 mV | 0, then 25 mV to 0.6 V, 50 mV to 1.4 V, 100 mV beyond |
| charge matrix dQ_i/dV_j at 1 MHz (from the DC operating point) | 100 mV | 100 mV | 0 and 1 mV, then 50 mV to 0.3 V, 100 mV to 1 V, 200 mV beyond |

Every axis is counted from 0 V, so both rails are grid lines, and the gate and source axes span -0.8 V to 2.6 V, because nodes overshoot the rails on fast edges. In the transistor runs of the design review's section on the o21ai_2 change, o21ai_2's output reached 2.414 V on a 10 ps A2 edge into 0.5 fF, and every node of the six kit cells stayed inside the range on full-swing input ramps of 5 ps and slower, so a faster edge can leave it. A cube sweeps every corner of a grid cell that holds a point with both ends inside the range, and no other point, so the tables hold NaN only where no lookup inside the range reads. A 50 mV source end was tried and rejected, because nand3_1 and o21ai_2 then missed the ramp bound (see the design review).

Every `.dc` point and every `ac` solves every instance in the circuit, so no fan may sit idle while another is swept. The cube fans of a cell ride one shared path of channel points: each point is a source end and a V_ch, an NMOS's buses sit at the source end and V_ch above it, and a PMOS's are mirrored about half the supply, which maps the range onto itself. One `.dc` steps an index along the path, with the buses as `pwl` functions of the index, so that every point starts from its neighbour's solution. A cell that also has slice devices sweeps their fans in a second circuit of the same session over their own far-end axis, so that no cube point solves a slice instance. The second circuit reads the tt models again, which cost tens of seconds with the kit's whole model section and costs well under a second with the cut one (below), while on the cube path ebufn_2's three slice fans took three quarters of its sweep. A cell with only cubes or only slices has one circuit.

Each circuit runs two `.dc` analyses: the current path at the current grid, then the charge path at the charge grid. On the charge path, the instances at the charge grid's gate values save the operating point of the BSIM4 instance inside the kit's subcircuit (its capacitances, overlap and junction capacitances, conductances and its own `vgs`, `vds` and `vbs`), and `kopath/opcharge.py` forms the 3 x 3 charge matrix at the subcircuit's terminals from them. The instance sits behind the series drain and source resistors (`rsh` times `nrd` and `nrs`, since the kit's models have `rdsmod = 0`) and the body resistor network of `rbodymod = 1`, so those are stamped with the instance at 1 MHz and the inner nodes eliminated, as an AC analysis at that frequency would see them. The resistor values come from ngspice's `show` and `showmod` in the same session. In reverse mode (the instance's own `vds` negative) BSIM4 reports every quantity in the exchanged frame, conductances included, so drain and source are exchanged and `gm` and `gmbs` are stamped between the exchanged nodes. Characterisation stops with the device and point if an instance's `vgs`, `vds` or `vbs` is more than 10 mV off its node voltages less the series drops, which happens where ngspice's voltage limiting leaves an off device unsolved, and with the device's name if its model is not BSIM4 4.5, whose capacitances BSIM4 4.6 leaves at zero in `.dc`.

Each circuit ends with three AC analyses (the gates, the drains, then the sources of every fan excited at once) at fixed check points: the source end one charge step inside each rail (a slice on its rail), V_ch at 1 mV and at 0.9 V, one point in reverse mode with the far end 0.3 V past its rail, and the gate at both ends of the charge axis and at half the supply. Characterisation stops if any entry of the matrix built from the operating point differs from AC by more than 0.5% of that point's largest entry, and the log prints the worst difference of each circuit. A branch's slice devices are summed into one table over its nodes, and a held gate between two gate values is interpolated. Its cube devices stay in their own tables, which the solver and the playback read device by device. The rise current at a node is the sum over its PMOS branches and the fall current the sum over its NMOS branches.

A session's sweeps (each fan's currents and operating points along its paths and the AC check, as ngspice gave them) are kept under `build/tables/CELL/` in a file named by the SHA-256 of its deck text and ngspice's version line. The stale-state guard and the AC comparison run on a cached sweep too. A session whose deck is unchanged reads it instead of running and says so in the log, and a cache file that does not read back whole stops the run with its path. The tables are always made from the sweep by the code of the run, so a change to how tables or models are made needs no fresh sweep, while a change to a netlist or a deck template does. The sweep's text output is deleted once read, and so is every raw file of the checks, so `build/` keeps tables, models and logs.

The solver integrates the branch currents and the charge matrices with implicit trapezoidal steps in charge form, into a lumped load or a pi (C_near at the pin, a resistor and C_far), with step control on the local truncation error (0.05 mV) and a step-count limit. Its inner loop (table lookup with gradients, Newton, step control) is compiled with numba and solves one waveform a call, so a waveform's result does not depend on the others solved with it. numba caches the compiled core in `build/numba/` of the checkout rather than in `kopath/csm/__pycache__`, because sign-off's fault copies carry `build/` but not `__pycache__`, and numba keys the cache by the source's text, so a copy loads the core instead of compiling it again (about 20 s). Every command that solves loads or compiles it once before its workers start and prints the time. `bench/solver.py` times one ramp of nand3_1 A->Y and one of mux2_4 S->X (three stages) against ngspice's transient of the transistor cell and writes `reports/performance.md`. The goal is 10 times faster than ngspice on every cell; mux2_4 misses it and stands in `signoff/pending`. A solve that leaves the table range returns a failed result with the node, time and voltage. Such an arc is never clamped or given a default.

ebufn_2's Z floats while TE_B is high, at a level set by leakage (1.344 V with A high and 0.448 V with A low on 10 fF), which may already lie past the output threshold. Its enable and disable arcs therefore follow two rules, which the solver, the transistor runs of every check, the playback and the chain transient all apply in the same way.

| arc | Z before the edge | load | delay ends when | transition |
|---|---|---|---|---|
| `three_state_enable` | held at the opposite rail while every other state settles, then released (`.ic` in ngspice) | the lumped or pi load | Z crosses the output threshold | measured |
| `three_state_disable` | settled with the pull attached | the load and 10 kOhm to the opposite rail | Z has moved 10% of the supply from its settled level towards the pull | written as zero |

Against the pull, the driver holds Z well off its rail (1.027 V with A high and 0.250 V with A low), so the 10% move is counted from the settled level, not from the rail. A disable delay runs from TE_B's last threshold crossing to Z's last crossing of that level, and the crossing counts only after the TE_B edge begins, which is where TE_B has moved 10% of the supply from its own first level. On a slow TE_B edge Z can pass its level before TE_B reaches its threshold, so a disable delay can be negative, as the kit's disable tables are. An output that never moves 10% after the edge begins has no delay and fails the point. In ngspice the level is taken from the run itself (`meas ... find v(z) at=0`), and the crossing code holds the same rule. The state before an edge is settled by a pseudo-transient in which every node has the same fixed capacitance instead of the model's charge matrix, since the settled state does not depend on the charges and a matrix far from diagonal would throw the settling off.

### The flip-flop

dfrtp_1's CLK->Q arcs have the stored state in their side state (`IQ`), which no pin sets, and a fresh operating point can settle either latch of the cell the wrong way. `cells/cells.toml` therefore names the cell's storage nodes with their levels as functions of the inputs and the state: the master's a_543 holds `!D` before a rising clock edge and the slave's a_1108 holds `IQ`. Every transistor run of the cell (the chain transient, the ramp and stage checks and the tests) sets both by `.ic` on its instance, and a ramp session holds the runs of one stored state, since the circuit carries the `.ic` lines. The chain transient also records every channel node, and it stops if a storage node does not sit within 10% of the supply of its stored level before the edge, or if one that does not move has left it by the end of the window, as the master would if it flipped under the clock's high phase.

| arc | side state | chain | held |
|---|---|---|---|
| CLK->Q, Q falls | D low, IQ high, RESET_B high | CLK->a_27->a_193->a_1108 (with a_761)->a_1283->Q | a_543 at 1.8 V |
| CLK->Q, Q rises | D high, IQ low, RESET_B high | the same | a_543 at 0 V |

The master's a_543 does not move on the arc, so it is held at its stored level, which drives a_761 through the master's output inverter in the slave's stage. The slave's keeper (a_1270 and a_1217) is gated by a_1283, the output of a later stage of the chain, and such a gate is a state of the model, not a held gate: the slave's loop is closed in the model as it is in the cell, and the model's settled state is searched from the chain transient's levels before the edge, so the latch settles on its stored side. With a_1283 held at its level before the edge, as first built, the Q-fall slew came out 1.68 ps fast at 0.5 fF, because the keeper's a_1217 stayed at 1.44 V where the cell pulls it to 0 V as a_1283 rises. The clock nodes a_27 and a_193 also drive the master's transmission gate and keeper, and a_761 the keeper's gates, in the master's stage, which the arc does not move. A stage off the chain that the model's nodes gate is solved with the model around its storage nodes: a_543 stays held at its stored level, the stage's other channel nodes (a_448, a_651, a_639 and a_805) are states, and its gates off the model are held at their levels before the edge. Without the master's devices CLK->Q came out 8 ps (3.9%) fast at 53 ps into 3.5 fF; with their gate charge alone, every channel node held, the model's a_193 crossed 1.9 ps late on a 10 ps clock edge, because the keeper's inner nodes, which the clock edge charges and discharges through the devices it turns on, stood still, and CLK->Q came out up to 5.24 ps slow on a 1.5 ns clock ramp. Solved so, the ramp check's worst CLK->Q errors are 1.38 ps in delay and 0.25 ps in slew (`kopath check ramps` on dfrtp_1, 2026-12-21).

D and RESET_B start no modelled arc. Each gets capacitance-only models of the stages it gates, one with the clock low and one with it high, their held gates at the chain transient's levels before and after the first CLK->Q edge; the charge each draws over one ramp each way gives the pin's rise and fall capacitance, and the larger of the two clock levels is written. `tests/test_dfrtp1.py` compares every one of them, and CLK's, with the charge that the transistor cell draws over the same ramp, and they agree within 3.5% (D 1.09 fF, RESET_B 1.88 fF to 2.02 fF, CLK 1.33 fF; the kit, extracted, lists 1.977 fF, 3.596 fF and 1.788 fF). The cell's special_nfet_01v8 devices have no series drain and source resistance (their `rsh` times `nrd` is zero), where BSIM4 makes no inner node, so the charge stamp joins such an inner node to its terminal.

## The Liberty

Thresholds, slew derate, units, operating conditions, the voltage map and the driver waveform are read from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, and cell areas from the kit's LEF. The tables start on the kit's index for each cell and gain midpoints until the model, played between index points, agrees with the table's bilinear interpolation within 1% or 0.4 ps. Pin capacitance is the charge drawn over a full swing, rise and fall apart.

An arc with more than one side state gets one `timing` group for each, with its `when` and `sdf_cond`, and a default group that holds the slowest side state at each index point. An input whose side states give both senses gets one arc a sense, as the kit writes mux2_4's S: positive unate with A0 low and A1 high, negative unate with A0 high and A1 low.

ebufn_2's Z carries `three_state : "TE_B"` and its capacitance with the driver off. TE_B has a `three_state_enable` arc (negative unate) and a `three_state_disable` arc (positive unate), each with a default group and a `when` group for A high and for A low. Each A state fills one table of each arc: with A high the enable drives Z up (`cell_rise`) and the disable lets it go from high (`cell_fall`, the 1Z table), and with A low the other way round. The disable transitions are written as a scalar zero. A table's load index is the net's total capacitance, and OpenSTA adds a driver pin's own capacitance to the net it drives, as the Cap column of `report_checks` shows and the path truth's load check holds to 1%. Every Z table (A->Z and both TE_B->Z arcs) is therefore played into a capacitor of the index less Z's written capacitance, and the ramp and playback checks put that same capacitor on Z, in the model and in the transistor cell. The kit's ebufn_2 index starts at 3.2537 fF, which leaves 0.0605 fF on Z at the first point, and an index point below Z's capacitance stops the Liberty step and both checks. `tests/test_ebufn2.py` runs the transistor cell at the first slew and load of the written A->Z and enable tables, both Z edges, with that capacitor on Z, and holds each delay and transition to 5% or 2 ps. Sign-off's arcs check puts the whole index value on Z instead, so its ngspice runs of ebufn_2 carry Z's own capacitance twice, and 12 of its 24 ebufn_2 delay and slew items come out past the bound, the tables faster by 5.4% to 43.8%. Those items stand in `signoff/pending` as `tool:` rows, so sign-off ends with `SIGNOFF OPEN`, and the ramp check and those tests stand in for them. The driver-off capacitance is taken from the TE_B->Z model of each A state with TE_B high: Z is held at 37 levels from 0 V to the supply while every other state settles, and the charge drawn by every state of Z's stage along that path, over the supply, is the capacitance, the larger of the two A states being written. The whole stage counts because an inner node of the output stack follows Z through a conducting device and draws its charge through the pin. `tests/test_ebufn2.py` compares it with the 1 MHz capacitance of the transistor cell averaged over the supply. Sign-off's arcs check does not simulate `three_state_disable` entries (its note says "entry types that are not simulated: three_state_disable"), so the disable tables rest on the project's own ramp, stage and playback checks, and `tests/test_ebufn2.py` also compares one disable delay with the same disable in a deck of its own, whose level comes from an operating point with the pull attached.

dfrtp_1 carries the kit's `ff` group (`ff ("IQ","IQ_N")` with `clear : "!RESET_B"`, `clocked_on : "CLK"` and `next_state : "D"`), CLK with `clock : "true"`, and Q with `function : "IQ"` and one non-unate `rising_edge` timing group from CLK, which holds `cell_rise` and `rise_transition` from D high and `cell_fall` and `fall_transition` from D low. The group has no `when`, because each Q edge has one side state and that side state holds the stored state. CLK's rise capacitance comes from the CLK->Q models. Its fall capacitance comes from the same models played on a falling clock, from the state that edge starts in and 0.5 ns past its ramp, because that edge moves the clock stages but not Q, and a solve stops once its output has settled. The library leaves out the constraints (setup, hold, recovery, removal and minimum pulse width) and the RESET_B->Q clear arc, which lie outside the clock-to-Q scope of the specification. Sign-off's liberty check notes them and does not fail on them ("arcs that the library leaves out: sky130_fd_sc_hd__dfrtp_1 (RESET_B fall to Q fall, setup of D and 1 more)"). Without a setup arc, OpenSTA leaves a path that ends at a D pin unconstrained. Sign-off's reference check puts the median error against the kit's tables at 10.32%, and dfrtp_1 furthest from the kit at 25.7%, since the kit's tables come from the extracted layout and these from the plain netlist. ebufn_2's tables lie a median 12.6% under the kit's and mux2_4's 12.9% under (sign-off run of 2026-12-21 on eight cores, from `build/signoff/kopath/models/reference.tt.csv`).

A cell is written whole or not at all. If any arc or side state of a cell fails (a range exit, a failed crossing, or an index that cannot meet the interpolation share), the whole cell is left out, so that no default arc loses its slowest state and no pin loses its arcs. The miss is written to `build/lib/left_out.txt` and must stand in `signoff/pending` with its measured error.

`lib/kopath__tt_025C_1v80.lib` is a committed copy that sign-off holds equal to the built library.

## Checking the models

Before the Liberty is written, every model is compared with transistor-level runs of its cell and with its own playback in ngspice. A cell that misses any of the three checks is left out of the Liberty whole.

| command | compares | bound on delay and slew |
|---|---|---|
| `kopath check ramps` | the model against transistor transients on the header's driver waveform, at every point and every midpoint of the kit's index, for every arc, side state and edge | 3.5% or 1.5 ps |
| `kopath check stages` | the model, driven by the exact pin waveform of a transistor run (one transient a model), against that run, on every unseen waveform into a lumped and a pi load | 5% or 2 ps |
| `kopath check playback` | the Python solver against the same model played back in ngspice, at the four corners of the kit's index and one midpoint | 0.2 ps |

Each bound is the larger of the share and the floor, and it holds at the worst point, not the median. A solve that leaves the table range counts as an error past the bound. The ramp bound is the design share of sign-off's 5% that leaves 1% for table interpolation and 0.5% for solver truncation.

The unseen waveforms are SPICE subcircuits in `tests/cases/waveforms/`, each with the ports `out vpwr` and the parameters `v0` and `v1` for the pin's start and end levels. The models are built from DC sweeps only, with AC analyses at a few points to check the charge matrices, so no transient waveform enters them.

| file | waveform at the pin |
|---|---|
| `rc_tail_ideal.sp` | a 20 ps ramp through five RC sections (Elmore delay 180 ps) |
| `rc_tail_driven.sp` | the transistor inv_2 through four RC sections of 3 kOhm and 10 fF |
| `bump_coupled.sp` | a 150 ps ramp with an aggressor coupled through 3 fF as the pin passes its threshold, so it crosses three times |
| `glitch_ahead.sp` | a coupled bump of about a quarter of the supply 150 ps ahead of the edge, which does not cross |
| `upstream_inv2.sp` | the transistor-level output of inv_2 |
| `upstream_nand3.sp` | the transistor-level output of nand3_1, switched on its A input |
| `upstream_mux2.sp` | the transistor-level output of mux2_4, switched on S with A0 low and A1 high, through its three stages |

`loads.toml` beside them gives the loads: 8 fF lumped, and a pi of 3 fF, 600 Ohm and 12 fF.

Each transistor run of the ramp check first runs in a short window, which ends 2.5 times the model's transition, plus 20 ps, after the model's output has crossed its threshold (the input's threshold crossing plus the model's delay), and never before the input ramp ends plus 20 ps; a disable run's short window ends 1.5 times its delay, plus 20 ps, after the ramp. A run whose output has not settled at the window's end, that is, does not lie within 5% of the supply of the rail it moves to, or whose figures cannot be measured there, runs again in a session of its own in the long window (four times delay plus transition, plus 100 ps), where it must have settled or the check stops. A disable arc's output counts as settled once it has moved twice the measured move towards its pull. The stage check runs each model's transient to 1.5 ns, and again to 3 ns if any case's pin or output has not settled by the same rule; the latest crossing of any stage case lay at 0.87 ns and the RC-tail pins settle between 1.2 ns and 1.5 ns. The windows came from the runs of 2026-12-21 on o21ai_2 and mux2_4: ramps in the long window spent 76% of their time points after the output's last crossing (o21ai_2's first session); a first window of 1.5 times delay plus transition, plus 20 ps, after the ramp cut that and sent no run to the long window; one of once delay plus transition, plus 10 ps, sent 14% of o21ai_2's and 10% of mux2_4's runs to the long window and took 449 s against 345 s on two cores; and the window from the output's crossing sent none and took 287 s against 315 s for the 1.5 times window in a run beside it. On the five cells no ramp run took the long window then, and every figure of the ramp check came out equal to the last digit to those of the long window alone; since disable runs take their step from the ramp (below), 33 of ebufn_2's 338 disable runs take the long window and no other run does (`kopath check ramps` of 2026-12-21 on eight cores); the stage check's transistor figures moved by at most 5e-7 ps and its model figures by at most 0.004 ps, since the model now plays the pin waveform up to 1.5 ns (`kopath check ramps` and `kopath check stages` of 2026-12-21 on two cores, against the results of the last build of 41b0c6d).

Every deck with devices reads the kit's tt section through a copy of the section that kopath writes to `build/models/` (`kopath/devicelib.py`): the same lines with their includes made absolute, except that the kit's FET file (`continuous/models_fet.spice`, every FET subcircuit of the kit, 2 MB) is replaced by a file holding only the FET subcircuits that the deck and its included netlists name, and any they instance, copied whole. ngspice took 10.7 s to read the whole section and 0.38 s to read the cut one for o21ai_2, so the cut saves about 10 s a session in characterisation, in both checks and in the unit tests. A device the cut leaves out is an unknown subcircuit to ngspice, which fails the run, and a statement of the FET file outside a subcircuit stops the cut. `tests/test_against_ngspice.py` runs the same inv_2 transient on the whole section and on the cut, and every sample of both edges is equal; the models built on the cut were equal to the last bit to those built on the whole section.

The transistor runs of the ramp check take their largest time step as 1/40 of the shorter of the input ramp and the model's output transition, within 0.1 ps to 5 ps. A disable run has no transition, and its written width of zero once held every disable run at the 0.1 ps floor (1.2 million time points in each of ebufn_2's two disable sessions); it takes 1/40 of its ramp within 0.1 ps to 1.5 ps, the largest ceiling at which `bench/disable_steps.py` found no delay of ebufn_2's 338 disable runs moving by more than 0.05 ps against a run at a quarter of it (0.0167 ps at 1 ps, 0.0330 ps at 1.5 ps, 0.0503 ps at 2 ps, 0.226 ps at 4 ps, 0.329 ps at 5 ps; run of 2026-12-21). The ramp check submits its sessions costliest first, by the time points of their short windows at their step limits times the cell's devices. The transistor runs of the stage check take 0.5 ps, solved with KLU because all cases of a model share one large transient. `bench/truth_steps.py` runs each check's own transients on a ladder of limits in factors of two and writes `reports/truth_steps.md`. A limit passes when no delay or slew moves by more than 0.05 ps against a run at a quarter of it. No limit on either ladder passes yet, because the moves stop shrinking near 0.1 ps where ngspice's tolerances take over, so both checks keep these limits and the unmet rule stands in the pending list.

The playback writes each model as a subcircuit: XSPICE `table2D` sources for the currents of a branch's slice devices, `table3D` sources for each cube device over its gate, source end and V_ch (which behavioural sources work out from its terminals, with the drain's or the source's value picked by the ends' voltages), and a behavioural source a state for the charge matrix terms C_ij dV_j/dt. Each table is written only over the grid cells that the Python solver visits on the same stimuli, plus one cell on every side, which holds every value that a multilinear lookup there reads, and the tables are deleted once the run has read them. ngspice reads every table file again at the start of each analysis, so the reading, not the integration, used to set the cost: one mux2_4 model's full tables took 23 s to read against 1.6 s of integration. The code models interpolate multilinearly, as the solver does, and hold their edge value outside the grid without a message, so the check writes every state node and fails a point, and every later point of its transient, once a node leaves the full tables or the range written for that run. Each playback starts from `.nodeset` cards at the solver's settled state.

The playback points are the four corners of the kit's index and its middle point, for both input edges, so a model has three loads, and each load runs in one session. On a combinational arc, every ramp of a load runs in one transient in sequence, each rise followed by its fall, and each edge is settled before the next by the ramp check's short window, taken from the solver's own delay and transition. If the solver's output has not settled at the end of any window of a sequence, by the ramp check's rule, the whole sequence is laid out again in the long windows (four times delay plus transition, plus 100 ps). An edge run alone takes the same short window and the same rule. It kept the long window before dfrtp_1 was built, and dfrtp_1's playback then took 247 s on one core against 158 s with the short window, its figures the same within 1e-10 ps and ebufn_2's to the last digit (2026-12-21). With the short windows the o21ai_2 playback spent 57 s in ngspice against 85 s (one core, 2026-12-21, with the 1.5 times window), and no cell's worst playback error moved by more than 0.02 ps (inv_2 delay 0.083 ps to 0.101 ps with the window from the output's crossing). Each edge is measured inside its own window: ngspice's `cutout` copies the window into a plot of its own for `.meas`, and the crossing code takes the same samples, so no edge takes a crossing of an earlier or a later one. The Python solver plays the same sequence as one waveform, so both carry the same history between edges, and the largest time step of a sequence is 1 ps or a fiftieth of its fastest output transition. A later edge of a sequence starts from the state the edge before it left on the inner nodes of a stack, so its figures can differ from a single ramp's by a few picoseconds in both the solver and the playback, and only first edges are set against the ramp check's transistor runs. An enable arc, whose output is held at the opposite rail only before its first edge, a disable arc, whose move is counted from the level settled before the run, and dfrtp_1's CLK->Q arcs, whose stored state is set only at the start, keep one transient an edge.

### Measurement

Every transient the project runs has `.meas` lines for its delays and slews, and `kopath/crossings.py` computes each figure again from the raw file, which `kopath/rawfile.py` reads (binary and ASCII, real and complex, split at every sweep and sample boundary). A difference over 0.1 ps fails the run and names both values, and each check prints the largest difference it saw. A delay runs from the input's last threshold crossing to the output's last crossing, so it can be negative on a slow input, as in Liberty. A slew takes both thresholds on the output's last edge. A crossing needs a sample past the threshold, so a threshold that equals a rail is never crossed.

Every deck passes `kopath/lint.py` before ngspice starts. It rejects a `.option seed` card (also on a continuation line, or as an `option` command in a `.control` block) and a `.lib … mc` section, and names the line. A seed is set only by `setseed` in a `.control` block.

### Misses

A check that finds a point past its bound prints the point and exits 1, unless `signoff/pending` lists the cell under a `miss:CELL/…` key with its measured error. `kopath liberty` leaves such a cell out and writes the reason to `build/lib/left_out.txt`. The Liberty step stops if any of the three checks has not run for a cell. The stage check is an accuracy gate, so a miss fails CI until its cell is left out and listed.

`make report` writes `reports/stages.md` from the last check results: each cell's worst error on ramps, on unseen waveforms and against the playback, the run that made them, and a text histogram of errors by stage class (cell, arc, side state and edge) with each class's worst delay and slew errors.

### Deliberate faults

Each fault of the specification is a patch in `tests/faults/` and a `[[fault]]` entry in `signoff/kopath.toml`, which sign-off applies to a copy of the project. `inv2_nmos_length.patch` doubles the length of both inv_2 NMOS fingers in the netlist. It has no build step, because rebuilding the model would move the model and the truth together: the models built from the clean netlist are checked by `kopath check stages` against fresh runs of the patched netlist, and a falling-output stage item must fail. `o21ai2_swap_rise_fall.patch` swaps the rise and fall current tables of the o21ai_2 A1->Y model where the model is made: the A1 pull-up devices take the A1 pull-down device's current table, mirrored about half the supply so that they still pull their node up, and the other way round. Its build step rebuilds the o21ai_2 models from the patched code, `kopath check stages` compares them with unpatched transistor runs, and a falling-output A1->Y item must fail. The patch leaves the sweep decks as they are, so the build reads the clean sweeps from `build/tables/`, and the entry names them under `needs` so that sign-off copies them into the fault's copy however large `build/` grows. `mux2_4_miller.patch` multiplies every gate-to-drain and gate-to-source entry of the mux2_4 devices' charge matrices by 1000, both ways, where the models are made, so every gate couples to its stage's channel nodes, the output among them, a thousand times too strongly. Its build step rebuilds the mux2_4 models from the clean sweeps, and the S->X stage item must fail, which it does on a range exit. `ebufn2_enable_sense.patch` inverts the timing sense of the ebufn_2 enable where the models are made: on the `three_state_enable` models, every table of a branch that TE_B drives is flipped along the TE_B axis, so the model takes TE_B rising as the enabling edge. Its build step rebuilds ebufn_2 from the clean sweeps, and the enable item with Z rising must fail. Each fault's command runs `kopath check stages CELL --waveform upstream_inv2`, the stage check on that one unseen waveform, because sign-off runs every command twice (clean and patched) and the build has already run the whole check; a run limited to some waveforms writes no results.

## Designs and timing

Each design in `designs/NAME/` is a Verilog module `NAME` in `NAME.v` with its constraints in `NAME.sdc`. The SDC creates a 2 ns clock (a virtual one on the combinational designs), sets 0.2 ns input and output delays, drives every data input from inv_2's Y with `set_driving_cell` and puts `set_load` on every output. `kopath sta` maps, places and times them all.

| design | function | cells mapped |
|---|---|---|
| adder4 | four-bit adder with carry in and out, and an equality flag | 23 inv_2, 30 nand3_1, 1 o21ai_2 |
| muxtree | eight-to-one selector, four bits wide, as a tree of two-input muxes | 28 mux2_4 |
| regbus | four-bit accumulator with an asynchronous reset that drives a bus through three-state buffers | 5 dfrtp_1, 4 ebufn_2, 19 inv_2, 1 mux2_4, 18 nand3_1, 6 o21ai_2 |

Synthesis maps onto the cells of the written Liberty and nothing else. ABC's Liberty mapper refuses a library without a two-input NAND, so the gate types come from the Liberty's own functions: a cell gives a gate type of `abc -g` when its function equals the gate with every input used, and a wider NAND, AND, NOR or OR also gives the two-input gate with its other inputs at the non-controlling level. On the written Liberty that is NOT (inv_2), NAND (nand3_1 with C tied high), OAI3 (o21ai_2) and MUX (mux2_4). A cell with a three-state output whose function is one input gives Yosys's `$_TBUF_` (ebufn_2, its TE_B from an inverter of the enable), and `dfflibmap` maps the flip-flops onto dfrtp_1. Yosys runs `proc`, `tribuf`, `synth -flatten -noabc`, `dfflibmap`, the three-state map, `abc -g` and a techmap of each gate onto its cell, and the netlist is accepted only if every instance is a cell of the Liberty. A cell that has been left out of the Liberty is therefore never mapped. A design that cannot be mapped without such a cell stops `kopath sta`, unless `signoff/pending` lists it as `untimed:NAME`, in which case it is reported as not timed.

OpenROAD places each netlist at 30% utilisation on the sky130hd platform's technology and merged cell LEF (the kit's own cell LEF makes OpenROAD warn of an obsolete statement), sources the platform's `setRC.tcl` and writes SPEF with `estimate_parasitics -placement`. `sta/kopath.tcl`, the OpenSTA driver, then reads the Liberty, netlist, SDC and SPEF and writes the twelve worst paths, two at most to an endpoint, as JSON and as text with `-fields {slew cap input_pin}`, an unconstrained path to every non-clock input of a register, `report_dcalc` of every stage on those paths and an SDF file. A second sta process reads the SDF and the SPEF back. Every OpenROAD and OpenSTA run fails its step if its log holds a warning or an error, so OpenSTA reads every file the project writes silently. Yosys's log is kept but not scanned, since it always holds ABC's note that the network is combinational, and on regbus the note that Yosys has limited support for three-state logic.

The text report gives each pin's edge and load in the units that `report_units` prints, the JSON gives times in seconds, and `report_dcalc` prints the library's unit. Each is converted by its own unit, and the path records are accepted only if they agree: every pin's arrival in the JSON matches the text within the JSON's four significant digits, and every stage's delay in the text is a delay that `report_dcalc` printed for that arc and pair of edges. The JSON gives an input port the time of its external delay, before the driving cell, and is compared with that row of the text. A record holds the start and end points, the slack, the arrival and, for every stage, the cell, its pins, both edges, the arc type, the delay, the output slew, the load and the wire delay into the stage. `build/designs/NAME/paths.json` keeps them, and the log lists the three worst paths of each design with their stages. Paths are ordered by slack, ties by endpoint and then startpoint. A path into a dfrtp_1 D or RESET_B pin is unconstrained, because the cell has no setup or recovery arc, and its record says so.

Each chosen path gets a `write_path_spice` deck, written by its own sta process. OpenSTA 3.1.0 reads each X line of a cell netlist as a call to another subcircuit, so it gets a stub file with only each cell's `.subckt` and `.ends` lines, and the deck's include is then pointed at the cells in `cells/`. On every path through an ebufn_2 TE_B->Z enable (regbus's four worst), OpenSTA is killed by signal 11 and writes an empty deck, and kopath writes that path's deck itself. A deck run that ends normally must print no warning either.

The reports print eight digits after the point, so that a path's printed stage and wire delays add up to its arrival (within 0.0001 ps on every path of the three designs, where five digits left 0.03 ps on the 11-stage adder4 path). The text and `report_dcalc` settle a stage's effective capacitance apart and may differ in the eighth digit, so a stage's delay in the text must match `report_dcalc` within 1e-6 ns.

## Path truth

`kopath paths` runs each chosen path in ngspice on the transistor netlists and compares it, stage by stage and as a whole, with what OpenSTA timed. `make test` runs the paths of `designs/ci_paths.txt`, `make run` every path OpenSTA reported. Each line of that list names a design, the startpoint, the endpoint, the end edge and the stage instances, and the list must hold the three worst paths of each design, or `kopath paths` stops.

The deck that ngspice runs is `write_path_spice`'s deck mended to the circuit OpenSTA timed, or kopath's own deck from the same netlist, SPEF and path where OpenSTA crashed. The record says which.

| `write_path_spice` writes | the path deck holds |
|---|---|
| the input port's net, driven by an ideal ramp | a ramp at the first cell input pin with OpenSTA's slew there, converted with the header's 20% and 80% thresholds and `slew_derate_from_library` |
| no capacitor for `set_load`, no `.temp`, no `.meas` | a capacitor on every loaded output port, `.temp` from the header's `nom_temperature`, `.meas` for every stage's delay and output slew, every wire and the path |
| each net's self-loop resistor of 1 mOhm from the SPEF | the loop dropped, and a resistor of 1 mOhm or less between two nodes written as a 0 V source |
| node names with `[`, `]`, `/` and `:` | names made safe for ngspice, and each measured node mapped back to its pin in the record |
| a side state that sensitises the arc (on mux2_4 S it gives X rising where the path has X falling) | the side state OpenSTA timed: the `when` group whose table, at the slew and load that `report_dcalc` printed, gives the delay it printed, or, where only the default group fits, the side state that is slowest there |
| a load cell written once a deck, so that its pin on a later net is bare (o21ai_2 A2 on adder4's b[0] -> equal) | a cell for every receiver pin, with its other inputs at the netlist's constants or low |
| dfrtp_1 with D and RESET_B tied low, which holds it in reset | RESET_B high, D at the level the timed Q edge stores, `.ic` on the storage nodes from the stored state |

The output edge of every timed side state must be the path's, and two side states that both give the printed delay stop the path as ambiguous. The off-path receivers keep the levels that `write_path_spice` wrote, and the record lists them. On an enable stage the three-state net starts at the rail opposite its edge (`.ic`), as the solver's enable rule holds it. Each stage's load in the deck (the SPEF's capacitors, the receivers' Liberty pin capacitance for the net's edge, the driver's own pin capacitance where the Liberty gives one, as for ebufn_2's Z, and the port's `set_load`) must match the capacitance `report_checks` printed within 1%, or the path stops with the stage named.

Each path runs single-threaded in its own folder under `build/runs/`, with a largest time step of 2 ps. That limit comes from the path step study (`bench/path_steps.py`, `reports/path_steps.md`): 2 ps moved no stage delay, slew or wire delay and no path delay of the listed paths by more than 0.0423 ps against 0.5 ps, and 4 ps moved a slew by 0.166 ps against 1 ps. Every figure is measured by `.meas` and by the crossing code, which must agree within 0.1 ps.

`build/paths/DESIGN/records.json` and `records.csv` hold, for each path, the start and end points, the slack, OpenSTA's path delay and ngspice's from the first cell pin, and for each stage the instance, cell, arc, edges, the timed side state and the timing group it came from, the receivers with their levels, the load printed and the deck's, OpenSTA's delay, slew and wire delay and ngspice's, and the deck's writer, with the run's commit, cores and time span. `reports/correlation.md` gives the error histograms by stage class (cell, arc and output edge) and by design as text tables, with the worst stage and path of each class, and `build/paths/` holds their PNG copies.

The path gate (`kopath check paths`, also run by `kopath paths`) requires OpenSTA's path delay within 10% of ngspice's on every recorded path, and with `--list` a record of every listed path. It is an accuracy gate, so a miss fails CI and can never stand in `signoff/pending`. OpenSTA gives a pin the slew of its worst incoming arc, and single stages can be 15% or more off while the path is within 1%, so the stages are reported and the path is judged.

## Commands

| command | does |
|---|---|
| `kopath characterize [CELL…]` | DC and AC sweeps, models in `build/csm/CELL.npz` |
| `kopath check ramps [CELL…]` | the models on ramps against transistor runs, results in `build/checks/ramps/` |
| `kopath check stages [CELL…] [--waveform NAME]` | the models on unseen waveforms against transistor runs; with `--waveform`, on the named waveforms only and without writing results |
| `kopath check playback [CELL…]` | the solver against the ngspice playback of each model |
| `kopath liberty [CELL…]` | the Liberty from the models, without the cells that miss a check |
| `kopath report` | `reports/stages.md` from the last check results |
| `kopath sta [DESIGN…]` | synthesis, placement and OpenSTA reports of the designs, records in `build/designs/NAME/` |
| `kopath paths [DESIGN…] --list FILE` or `--all` | the same flow, then ngspice on the listed or every path, records in `build/paths/NAME/`, `reports/correlation.md` and the path gate |
| `kopath check paths [DESIGN…] [--list FILE]` | the path gate on the last records |
| `kopath summary` | what the last build wrote, left out and left open |
| `python -m kopath.pending signoff/pending` | prints the pending list and fails if a row names an accuracy gate |

Each ngspice session runs single-threaded in its own folder under `build/runs/`, and the pool has as many workers as the machine has cores. Limits are counts (grid points, solver steps, Newton iterations, refinement rounds), never wall time.

A command that meets an expected error (an unknown cell, a missing or garbled input with its file and line, a failed ngspice run with its log's path) prints one line on stderr, `kopath COMMAND: MESSAGE`, writes nothing for the failed part and exits 1. A traceback means an error the code did not expect. Progress lines are flushed as they are printed, so a CI log shows them as the step runs. `--cells DIR` makes `characterize` read `cells.toml` and the netlists from another folder, and `liberty` its `cells.toml`; the checks always run the project's own cells.

## The pending list

`signoff/pending` holds one row for every figure not yet met and every cell, arc or part of the method not built yet, each with a plain reason. Keys of the form `kopath:CHECK:ITEM` are sign-off's own. The project's own keys are `todo:PART` for a part not built yet, `miss:CELL/ARC` for a model left out with its measured error and `untimed:DESIGN` for a design that cannot be mapped onto the written cells. An accuracy gate (the kit median, a delay or slew of the arcs check, the ramp, stage and path checks) may never stand on the list, and CI fails if one does. The one exception is a fault of sign-off itself: a row whose reason starts with `tool:` may name one item of sign-off's arcs check in full, where the command reads the Liberty otherwise than OpenSTA does, while the project's own transistor check of the same tables stays a gate. A `tool:` row with a wildcard, on a whole check or on any other gate fails CI.
