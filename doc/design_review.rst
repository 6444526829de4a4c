Design review
=============

The plan was reviewed before any design work by three reviewers who had only
the requirements and the plan. Each one looked for one kind of failure
(ordinary operation, limits and errors, budgets) and worked concrete cases
through the plan with the ngspice, OpenSTA and OpenROAD on this machine. Only
faults shown by a failing case were reported, and the figures below come from
those runs. Every case was accepted and the plan was changed as the fix column
says. The last column gives the test or run that covers the case. Where that
part is not built yet, it names the part and its key in the pending list, so
you can follow the open item there.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - ``write_path_spice`` in OpenSTA 3.1.0 takes each sky130 device line for
       a missing subcircuit and writes an empty deck
     - high
     - OpenSTA gets a stub file with only each cell's ``.subckt`` and
       ``.ends`` lines, the deck's include is pointed at the real cells, and
       every Liberty cell has ``pg_pin`` groups for VPWR, VGND, VPB and VNB
     - ``kopath sta`` writes the stub and points the include at ``cells/``
       (``tests/test_designs.py::test_design_flow_writes_records_decks_and_sdf``);
       ``kopath paths`` runs the decks of the listed paths in ngspice in CI
       (``tests/test_paths.py::test_arrival_is_the_sum_of_printed_stage_and_wire_delays``
       runs the worst adder4 path's deck)
   * - The path deck is not the path OpenSTA timed (no port load, an ideal
       ramp, no ``.meas``, 27 °C), so the path was 27% off
     - high
     - Port loads, ``.temp`` from the header and ``.meas`` on every stage are
       added. Paths start at the first cell input pin in both tools with
       OpenSTA's slew there, and each stage load must match ``report_checks``
       within 1%
     - ``tests/test_paths.py::test_mended_deck_holds_port_load_temperature_safe_names_and_measures``
       and ``::test_load_check_just_inside_and_just_past_one_percent``; the
       load check on every stage of every listed path in ``kopath paths``.
       One stage's load against the SPEF and the pin capacitance by hand is
       ``tests/test_designs.py::test_stage_load_against_spef_and_pin_capacitance``
       and ``tests/test_paths.py::test_stage_load_against_spef_and_pin_capacitance_by_hand``
   * - ebufn_2 three-state arcs never cross 50% into a lumped load, so the
       cell drops out
     - high
     - Enable solves start Z at the opposite rail. The disable delay is taken
       at a 10% move of Z against a 10 kOhm pull to the opposite rail, its
       transitions are written as zero, and the ngspice runs use the same rule
     - ``tests/test_ebufn2.py::test_enable_starts_at_the_opposite_rail``,
       ``tests/test_ebufn2.py::test_disable_delay_against_its_own_deck``,
       ``tests/test_tristate.py``; ``kopath check ramps``, ``check stages``
       and ``check playback`` on every ebufn_2 arc
   * - The dfrtp_1 stored state is left to a bistable operating point and can
       come out opposite to D
     - high
     - Moving nodes come from a short transient with ``.ic`` on a_543 and
       a_1108, and held storage nodes are forced to their stored value in the
       sweeps
     - ``tests/test_dfrtp1.py::test_chain_and_stored_state_of_each_data_level``,
       ``::test_a_master_off_its_stored_level_stops_the_chain``,
       ``::test_a_model_with_the_master_opposite_to_d_fails_the_ramp_check``
   * - mux2_4 a_27 swings past the input axis of the next stage, and a cell
       left out is still mapped by Yosys
     - high
     - Every node has one range, -0.5 V to 2.3 V. Synthesis maps only onto
       cells present in the written Liberty
     - ``tests/test_characterize.py::test_axes_span_every_node_range`` and
       ``tests/test_mux2.py``, which drives S at the fastest slew of the index
       into the smallest load and finds a_27 at 2.054 V and -0.206 V in the
       model (2.054 V and -0.205 V on the transistors) with no range exit.
       The range is now -0.8 V to 2.6 V (kopath architecture, Device
       tables). The mapping tests with a cell left out are
       ``tests/test_designs.py::test_mapping_leaves_a_missing_cell_out`` and
       ``::test_design_that_needs_a_missing_cell_fails``
   * - The mux2_4 Miller fault drives a_27 out of the table and crashes the
       solve, which is no catch
     - high
     - A range exit is a failed stage result with node, time and excursion,
       and the fault entry names that stage item
     - ``tests/test_solve.py::test_range_exit_is_a_failed_result`` and the
       ``mux2_4_miller`` fault entry. With the fault applied, all 168
       mux2_4 stage items on every unseen waveform failed on a range exit
       (a_314, a_206 or a_490); the entry's own check runs the
       upstream_inv2 waveform only. The settled state
       before each edge no longer runs through the charge matrix, because
       with that matrix the faulty models found no settled state and the
       check stopped (``tests/test_solve.py::test_settled_state_does_not_depend_on_the_charge_matrix``)
   * - Three-axis tables take about 18 CPU minutes of characterisation against
       the 2 minutes budgeted
     - high
     - Capacitance grids on three axes use 200 mV steps if the unseen-waveform
       check passes, every AC plot is destroyed after use, and each cell is
       budgeted from its measured cost per point
     - The characterisation log printed by ``kopath characterize`` in CI,
       with the points and cost per point of each cell
   * - The inv_2 NMOS length fault moves the model and the truth together
     - medium
     - The fault has no build step. Models from the clean netlist are compared
       with fresh runs of the patched netlist
     - The ``inv2_nmos_length`` fault in ``signoff/kopath.toml``, whose
       command runs ``kopath check stages`` on the patched copy and must print
       the failing falling-output stage item
   * - ``report_dcalc`` rounds to two decimals in ns, and the JSON path has no
       edges and reports seconds
     - medium
     - ``report_dcalc -digits 5``, edges from the text ``report_checks`` of
       the same path, and each report converted by its own unit
     - ``tests/test_designs.py`` on the reports of regbus in
       ``tests/fixtures/sta/``: ``::test_dcalc_in_the_library_unit``,
       ``::test_text_paths_in_seconds_with_an_edge_per_pin``,
       ``::test_json_paths_in_seconds`` and the garbled and cut-short cases
   * - Mismatch MC costs two to four times the estimate a sample, and the
       path truth moves with the step limit
     - medium
     - CI runs the worst path of each design and ``make run`` runs every path.
       The cost per sample is measured and written, and the step limit is set
       so that halving it moves no result by more than 0.1 ps
     - Step-halving test of the mismatch MC, ``todo:mismatch-mc``
   * - The 30% sigma agreement fails a clean path about 1% of the time and
       misses an error shared by both seed sets
     - medium
     - Both sigmas must be above zero, the false-miss rate is written, a miss
       stays listed with its seeds, and one stage is compared with a Pelgrom
       hand figure within a factor of 1.5
     - MC hand-figure test, ``todo:mismatch-mc``
   * - The 5% bound is not shared out, so a model 4.5% off on ramps passes at
       the grid points and fails between them
     - medium
     - The model on ramps must be within 3.5% or 1.5 ps at every grid point
       and midpoint, with 1% left for interpolation and 0.5% for solver
       truncation
     - ``kopath check ramps`` in CI on every index point and midpoint;
       ``tests/test_checks.py::test_ramp_bound_just_inside_and_past``

Review of the stage-extraction change
-------------------------------------

After the first review the plan was changed so that every stage is measured on
its own devices. That change was reviewed the same way, and the plan was fixed
for each case.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - The held feedback node a_1283 on dfrtp_1 CLK→Q loses the gate charge of
       X0 and X6, and CLK→Q comes out up to 11% fast
     - high
     - A held gate input gets its own row and column of the capacitance matrix
       at its held value, and that charge is added to the node. Built so, it
       left the Q-fall slew 1.68 ps fast at 0.5 fF, so a_1283 became a state
       gate of the keeper instead (see Findings of the dfrtp_1 work)
     - ``kopath check ramps`` and ``check stages`` on dfrtp_1,
       ``tests/test_dfrtp1.py::test_the_slave_settles_on_the_side_it_is_stored_on``
   * - dfrtp_1 D and RESET_B start no modelled arc and would get no
       capacitance, so the stage driving D runs about 17% fast
     - high
     - Such a pin gets a capacitance-only stage, swept with the clock low and
       high, and the larger charge is written
     - ``tests/test_dfrtp1.py::test_d_and_reset_b_capacitance_against_the_transistor_cell``,
       ``::test_the_larger_of_the_clock_low_and_high_charges_is_taken``
   * - Sourcing each stage deck reads the tt models again, about 4 minutes
       more on two cores
     - medium
     - All stages of a cell are instances in one circuit, swept one at a time
       while the others sit at a fixed bias
     - ``kopath/characterize.py`` builds one circuit per cell, and the
       characterisation log shows its time

Review of the branch split
--------------------------

The first models of nand3_1 showed that a stage with a series stack cannot be
one current source. With the stack's inner nodes left out of the state, B->Y
and C->Y at 0.5 fF were up to 29% off in delay and 16% in slew, and a 10 ps
edge drove Y past 2.3 V. Each stage was therefore split into branches, and
every channel node became a state of the model. One reviewer, given only the
requirements, the plan and the change with these figures, worked cases
through it and ran short ngspice decks of the kit-sized cells. Every case was
accepted.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A branch grouped only by channel nodes and polarity merges the two
       halves of a dfrtp_1 transmission gate, which gives four axes (both
       clock phases and two channel nodes), so CLK->Q would be refused
     - high
     - A branch is the devices with one gate net that join the same two
       channel nodes, so every branch has at most one gate and one polarity
     - ``tests/test_netlist.py`` (the nand3_1 and inv_2 branches);
       ``tests/test_characterize.py::test_a_four_axis_branch_is_refused``
   * - A held gate that is itself a state (dfrtp_1's a_1283 on CLK->Q) loses
       the charge of the devices it drives, which made CLK->Q up to 11% fast
     - high
     - A held gate that is a solver state keeps its own row and column of
       the charge matrix at its held value. This was replaced by a state gate
       (see Findings of the dfrtp_1 work)
     - ``kopath check ramps`` and ``check stages`` on dfrtp_1
   * - Summing the Z rows of the ebufn_2 branches puts the driver-off Z
       capacitance about 52% low (1.64 fF against 3.39 fF), because an inner
       node follows Z through the conducting input pair
     - medium
     - The driver-off capacitance is taken from the assembled model with every
       state solved, for both A values, and compared once with a transistor AC
       run
     - ``tests/test_ebufn2.py::test_driver_off_capacitance_counts_the_node_that_follows_z``,
       ``tests/test_ebufn2.py::test_z_capacitance_against_a_transistor_ac_run``
   * - The pseudo-transient start settles a floating Z where ngspice's
       operating point does (1.344 V with A high), already past 50% for the
       enable arc
     - medium
     - On enable arcs Z is held at the opposite rail while the other states
       settle, and the direct runs get the same ``.ic``
     - ``tests/test_ebufn2.py::test_enable_starts_at_the_opposite_rail``
       (Z left to settle starts at 1.344 V with A high and 0.448 V with A low)
   * - The o21ai_2 swap fault has no pair of tables to exchange, because the
       rise and fall currents at Y come from branches of different shapes
     - low
     - The fault swaps the node sums of the PMOS and NMOS branches at Y
     - ``todo:fault-o21ai2-swap``
   * - (found in the project's own runs after the change) 50 mV on the inner
       stack node put the nand3_1 A->Y trip point 2.2 mV off, and 50 mV on
       the gate left A->Y 2 ps fast on a 1.5 ns ramp into 0.5 fF
     - high
     - Three-axis current tables sweep both channel nodes at 25 mV and the
       gate at 25 mV from 0.2 V to 1.6 V
     - ``tests/test_characterize.py::test_gate_is_fine_only_where_devices_turn_on``;
       signoff ``arcs`` on nand3_1

Second review of the plan
-------------------------

A second review of the plan raised the cases below in the project's issue
list.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Case
     - Severity
     - Fix
     - Status
   * - Leaving out one arc or side state makes the rest of the cell optimistic
       or untimed (the o21ai_2 B1→Y default arc about 25% short, nand3_1 paths
       through A lost)
     - high
     - The whole cell is left out when any arc or sensitisation misses, and
       every failing arc is listed with its error
     - fixed: a cell with any arc or side state that misses is left out of the
       Liberty whole, and every missing arc is listed
       (``kopath/liberty/write.py``,
       ``tests/test_liberty.py::test_a_cell_with_a_miss_is_left_out_whole``)
   * - OpenSTA, the CSM and the ngspice deck can each take a different side
       state, up to 25% fast on a stage and with the edge reversed on mux2_4
       S→X
     - high
     - The side state comes from the arc OpenSTA timed. The deck's side inputs
       are tied to it, the CSM uses the same sensitisation, and the record
       stores it
     - The deck's side: ``tests/test_paths.py::test_mux_select_stage_gets_the_edge_the_path_has``,
       ``::test_o21ai_stage_takes_its_timed_when_group_not_the_first`` and
       ``::test_two_groups_that_print_alike_are_ambiguous``; the record
       stores it. The CSM's use of it is not built yet, ``todo:correlation``
   * - The ebufn_2 disable delay passes its 10% point before TE_B moves,
       because Z settles 14% to 22% from the rail against a 2 to 3 kOhm driver
     - high
     - The 10% move is measured from the level Z settles at with the pull
       attached, and only a crossing after the TE_B edge counts
     - fixed: the own netlist settles Z at 1.027 V with A high and 0.250 V
       with A low against the pull, further off than the case says, and the
       move is counted from there (``kopath/crossings.py``,
       ``tests/test_tristate.py``,
       ``tests/test_ebufn2.py::test_disable_delay_against_its_own_deck``)

Review of the device-table change
---------------------------------

The per-branch sweeps swept every branch of every arc on its own, and each
point solved every branch instance in the circuit, so nand3_1 took 2.27 million
points at 0.182 ms each. The plan was changed to one table a distinct device,
swept as a fan of gate values, with branch and arc tables taken as slices and
sums of it. One reviewer, given only the requirements and the plan, reviewed
that change with about twenty single-threaded ngspice runs. Both cases were
checked with runs of the project's own before the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Fans that share one circuit cost more a device-point than a fan alone
       (eight fans at 0.0275 ms against 0.0113 ms for one), and a full cube
       for every device would sweep points that no arc reads
     - high
     - Only a device that some branch uses with both channel ends off the
       rails gets a cube, every other device a one-axis slice. The gate axis
       has 25 mV steps from 0.2 V to 1.6 V and 50 mV elsewhere. Each cell's
       log prints its distinct devices, which are cubes, the points, the cost
       a point and the wall time of each session
     - ``tests/test_characterize.py::test_stacked_device_is_a_cube_and_rail_device_a_slice``;
       the characterisation log of ``kopath characterize`` in CI
   * - Every ``ac`` command solves every instance in the circuit (42 ms with
       one 113-instance fan, 1.12 s with eight), so AC runs on the current
       grid would take many minutes a cell
     - high
     - Charge fans hold only the gate values of the 100 mV charge grid, a
       cube's channel axes use 200 mV and a slice's drain 100 mV, and each AC
       plot is destroyed after it is read. A coarser grid is accepted only
       when the ramp and unseen-waveform checks pass on it
     - The characterisation log in CI; signoff ``arcs`` on inv_2 and
       nand3_1; ``kopath check ramps`` and ``check stages`` in CI
   * - (found in the project's own runs after the change) A lone fan ran at
       0.031 ms a device-point on this machine, not 0.013 ms, and the
       pfet slice fan in the same circuit brought nand3_1's full cube to
       95 s of sweeps, so inv_2 and nand3_1 took 106 s wall on two cores
     - medium
     - A cube is swept with the drain at or above the source only, and the
       other half is filled by exchanging drain and source (the kit's
       devices have equal drain and source geometry). One ``.dc`` steps an
       index along a path through the half plane, because a ``.dc`` a source
       value started every row from scratch (64.8 s of sweeps against 44.1 s,
       both pinned to two cores).
       The diagonal keeps its own run, because BSIM4 splits the channel
       charge differently on either side of V_ds = 0
     - ``tests/test_characterize.py::test_cube_mirror_swaps_drain_and_source``
       and ``test_half_plane_path_moves_one_step_at_a_time``;
       ``tests/test_against_ngspice.py::test_branch_from_device_tables_matches_the_branch_alone``
       on the mirrored half of nand3_1's stack
   * - (found in the project's own runs after the change) A 200 mV charge
       grid counted from -0.5 V has no line at either rail, so a stacked
       device with one end on a rail would read its charge between -0.1 V
       and 0.1 V
     - medium
     - Charge grids are counted from 0 V, with the range ends added
     - ``tests/test_characterize.py::test_every_axis_holds_both_rails``
   * - (found in the project's own runs after the change) At V_ds = 0 BSIM4
       gives the channel charge to drain and source by its forward or reverse
       partition as the operating point's last digits fall, so reordering the
       lines of the charge deck moved nand3_1's rise pin capacitance by 0.6%.
       The mean of both partitions put nand3_1 and inv_2 up to 1 ps further
       from ngspice at six points of their slowest tables
     - medium
     - Charge points where drain and source would meet are set 1 mV apart in
       forward mode, the side the swept terminal moves into
     - ``tests/test_characterize.py::test_charge_points_where_drain_meets_source_are_in_forward_mode``;
       signoff ``arcs`` on inv_2 and nand3_1

Findings of the measurement and check work
------------------------------------------

The double measurement, the checks on ramps and unseen waveforms and the
ngspice playback of the models were built after the reviews above. The cases
below were found in the project's own runs while building them, and each was
fixed before the parts landed.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - On inv_2's slowest ramps into its smallest loads the output crosses
       50% before the input does (-8.5 ps in the first ``kopath check ramps``
       run on inv_2), and a delay that took the input's last crossing before
       the output's found none
     - medium
     - A delay runs from the input's last crossing to the output's last
       crossing, as ngspice's ``rise=last`` and the Liberty writer take it,
       and may be negative
     - ``tests/test_crossings.py::test_delay_takes_the_last_input_edge``;
       ``kopath check ramps`` on inv_2
   * - The solver's step control at 0.2 mV of truncation error left inv_2
       A->Y rise at 0.01 ns into 0.331 pF 0.256 ps (0.02%) from the model's
       own playback in the first ``kopath check playback`` run, past the
       0.2 ps bound, while tighter steps moved the solver onto the playback
     - medium
     - The truncation limit is 0.05 mV. On eight ramps of inv_2 and nand3_1
       solved at both limits that took from 1% fewer to 9% more steps
     - ``kopath check playback`` in CI
   * - XSPICE ``table2D`` and ``table3D`` hold their edge value outside the
       grid without a message, so a playback that leaves the table range
       would look like a good run
     - medium
     - The playback check writes every state node and fails a point whose
       nodes leave the table range
     - ``tests/test_playback.py::test_a_node_just_past_either_edge_is_an_exit``
   * - ngspice reads a table file that ends early as zeros, with exit code 0
       and no message
     - medium
     - Each table's SHA-256 is kept when it is written and compared before
       every playback run
     - ``tests/test_playback.py::test_a_table_cut_short_is_refused_before_ngspice_reads_it_as_zeros``
   * - ngspice's operating point of the nand3_1 B->Y playback with the input
       high walks Y to the table edge and reports a singular matrix, because
       a code model's inputs move at most 0.1 V an iteration
     - medium
     - Every playback starts from ``.nodeset`` cards at the solver's settled
       state, one session for each model and input edge
     - ``tests/test_playback.py::test_operating_point_lands_on_the_settled_state``

Review of the o21ai_2 change
----------------------------

o21ai_2 is the first cell with several side states on one arc and with a
device held on between two moving nodes. Its first checks left the table range
and missed the ramp bound, so the node range and the cube charge grid were
changed. One reviewer, given only the requirements and the plan with the range
change, surveyed the six kit cells in ngspice (every sensitisation, both edges,
16.67 ps, 10 ps and 5 ps full-swing ramps into the smallest load of each cell's
index) and reported the first four rows. The last row comes from the project's
own runs while the cell was built.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - The -0.5 V to 2.3 V range is too narrow at the kit's fastest index
       point (0.01 ns, a 16.67 ps full swing): o21ai_2's Y reaches 2.374 V,
       mux2_4's a_314_297 2.397 V and ebufn_2's a_320_309 2.398 V. The first
       ``kopath check ramps`` run on o21ai_2 failed A2->Y fall at 0.01 ns into
       0.5 fF with a range exit at Y
     - high
     - Every axis spans -0.8 V to 2.6 V, symmetric about half the supply,
       with the same steps. The survey found no node within 0.1 V of either
       end at 16.67 ps or 5 ps
     - ``kopath check ramps`` on o21ai_2;
       ``tests/test_characterize.py::test_axes_span_every_node_range``
   * - No fixed range holds every edge: at a 2 ps full swing inv_2's Y reaches
       2.620 V and -0.835 V, at 0.5 ps 2.826 V and -0.943 V
     - low
     - A 5 ps full-swing input is the stated design basis of the range. A
       faster edge ends in a range exit, a failed result that is never
       clamped. No unseen waveform of ``kopath check stages`` left the range
       on inv_2, nand3_1 or o21ai_2
     - ``tests/test_solve.py::test_range_exit_is_a_failed_result``
   * - The charge grid is coarse in the outer 0.2 V of the range, where the
       1 MHz capacitance falls steeply: ebufn_2's pfet pair on a_320_309
       measured 1.323 fF at 2.5 V, and a 200 mV cube grid gives 0.929 fF there
     - low
     - Cube charges now use 50 mV (last row). Slice drains stay at 100 mV,
       which the reviewer estimated leaves a 9% error on that node at 2.5 V;
       it is measured with ebufn_2 by the ramp and stage checks
     - ``kopath check ramps`` and ``check stages`` on ebufn_2
   * - The plan's cost factor of 1.7 holds only for DC cube points: counted
       from the grids, DC cube points grow 1.68 times and slice points 1.38
       times, and the reviewer measured cube AC work near 1.95 times and
       slice AC work near 1.43 times, which takes dfrtp_1's characterisation
       from about 6 to about 11.5 minutes
     - low
     - Each session's points, cost a point and wall time are printed in the
       characterisation log and kept in ``build/csm/costs.json``. In the
       two-core clean-clone CI run of 220518d the three cells took 358 s wall
       to characterise (o21ai_2's charge session 291 s of it) and the whole CI
       run 28 min 16 s
     - The characterisation log in CI
   * - (found in the project's own runs) On the 200 mV cube charge grid
       o21ai_2 B1->Y with A1 high and A2 low, falling output at 1.5 ns into
       0.5 fF, came out 3.65 ps fast against a 1.5 ps bound, and 16 slow
       points of that state and of A1->Y missed. The A2 pfet pair, held on
       between Y and pu, has a charge matrix that jumps where its drain and
       source cross (BSIM4 swaps their roles: at 1.5 V dQ_Y/dV_Y is 1.131 fF
       on one side and 1.967 fF on the other), and pu trails Y by less than
       0.2 V through the edge, so a coarse grid mixes both sides. The worst
       miss was 1.95 ps on a 100 mV grid
     - high
     - Cube charges use 50 mV on both channel axes, swept in forward mode
       only and mirrored, which halves the AC points. The worst ramp error of
       o21ai_2 is then 1.213 ps, in the same state at 1.5 ns into 0.89 fF.
       The jump is still mixed within one 50 mV cell of the diagonal
     - ``kopath check ramps`` on o21ai_2;
       ``tests/test_characterize.py::test_cube_charge_mirror_swaps_drain_and_source``

Review of the channel-coordinate change
---------------------------------------

The 50 mV charge grid that o21ai_2 needed made every cube expensive again: on
a clean clone of 30d11a3 pinned to two cores, CI took 51 min 42 s, of which
characterisation took 679 s and sign-off's faults check 1,196 s. The cause lay
in the coordinates, not the step. BSIM4 splits the channel charge between drain
and source by its own partition, so the charge matrix jumps where drain and
source cross (pfet_01v8_hvt, W 1, L 0.15, gate 0 V, source 1.5 V: dQ_d/dV_d
0.984 fF at V_ds = 0 on the forward side, 0.570 fF 10 mV into the reverse
side), and on a grid over both channel ends every cell along the diagonal
straddles it. The plan was changed to cube tables over the gate, the source end
and V_ch, graded grids, and sweeps cached by deck hash. One reviewer, given
only the requirements and the plan, reviewed the change with single-threaded
ngspice runs on the project's decks and a one-node solver model, and reported
the first five rows. The reviewer's cases that held (the mirror image, Newton
and XSPICE across a step in C, interpolation between the 1 mV and 50 mV lines
of V_ch, and the cache keys of the four faults) needed no change. The last
rows come from the project's own runs while the change was built.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - Idle fans and an undercounted gate axis break the characterisation
       budget. Every instance is solved at every point, so a fan left idle
       while another is swept costs as much as a swept one: on o21ai_2's
       decks with six idle fans added, as dfrtp_1 would have, a DC
       device-point cost 0.634 ms against 0.061 ms and an AC device-point
       5.06 ms against 0.88 ms. The gate rule over -0.8 V to 2.6 V gives 97
       values, not 85
     - high
     - Every fan of a cell rides one shared path of channel points, a PMOS
       mirrored about half the supply. The path holds every cube point and
       every slice point, so a slice fan sweeps the cube points too and is
       never idle. One ``.dc`` steps an index along the path; the charge
       session steps through it in a ``.control`` loop and excites every fan
       at once. The gate axis has 97 values. In the two-core clean-clone CI
       run of f0edae2, nand3_1's DC session took 1,104,248 device-points in
       25.7 s (0.023 ms each, one cube and one slice fan on 5,692 path points)
       and its charge session 134,190 in 75.0 s (0.56 ms); o21ai_2's took
       1,093,384 in 23.6 s (0.022 ms) and 132,510 in 69.0 s (0.52 ms).
       Characterisation of the three cells took 122.6 s wall
     - The characterisation log in CI;
       ``tests/test_characterize.py::test_path_holds_every_swept_cube_point_and_slice_point``,
       ``::test_charge_deck_excites_every_fan_three_times_a_point``
   * - Trimming the cube grid to the range drops corners that lookups inside
       the range need: the charge point at source end 2.31 V, V_ch 0.26 V lies
       in a cell whose corner (2.4 V, 0.30 V) has its far end at 2.70 V, so the
       solver would read an unswept value without a range failure, and XSPICE
       ``table3D`` needs a full rectangle
     - medium
     - Every corner of a grid cell that holds a point with both ends inside
       the range is swept. Unswept points hold NaN. The solver, its Python
       lookup and the playback writer fail on a NaN that a lookup reads, and
       the playback fills the rest, which no point inside the range reads
     - ``tests/test_characterize.py::test_every_in_range_point_lies_in_a_cell_whose_corners_were_swept``,
       ``::test_a_cell_just_inside_the_range_is_swept_and_one_just_past_is_not``;
       ``tests/test_solve.py::test_compiled_core_stops_on_an_unswept_cube_corner``
   * - A fault's copy may not hold the cached sweeps: past 3 GB, sign-off
       copies a built file over 1 MB only if the fault names it under
       ``needs``, and ``build/`` held 1.5 GB with three cells (975 MB of it
       playback runs)
     - medium
     - The o21ai_2 fault names ``build/tables/sky130_fd_sc_hd__o21ai_2/*``
       under ``needs``. The sweep's text output, every raw file of the checks
       and every playback table are deleted once read. After the two-core
       clean-clone CI run of f0edae2, ``build/`` held 79 MB (45 MB of sweeps
       in ``build/tables/``, 22 MB of models), and the faults check took
       156 s, its o21ai_2 build reading the clean sweeps
     - The faults check's time in the CI log
   * - A PMOS cube anchored on its lower channel end puts its gate-to-source
       voltage across the grid's diagonal: its current came out 18% to 69%
       high at a 0.35 V drain with the gate between 0.9 V and 1.2 V, and
       inv_2's pull-up built that way moved a delay by 1.18 ps
     - medium
     - A cube is anchored on its source end, the lower end of an NMOS and the
       upper end of a PMOS. At a point off every grid line (gate 0.537 V,
       source 1.613 V, drain 0.871 V) the PMOS table gives 8.770 uA against
       8.717 uA from a direct ``.op``, and dQ_d/dV_d 0.2485 fF against
       0.2484 fF from a direct ``.ac``
     - ``tests/test_against_ngspice.py::test_cube_lookup_off_every_grid_line_matches_the_device_alone``
   * - The mirror image assumes equal drain and source geometry: with ad
       0.1755 and as 0.091 the diagonal of the charge matrix would be 0.13 fF
       off and nothing would say so
     - medium
     - Characterisation stops with the device's name and netlist line if a
       device has unequal ``ad`` and ``as``, ``pd`` and ``ps``, or ``nrd`` and
       ``nrs``. Slices are checked too, because a slice's far end sits on
       either bus of the shared path
     - ``tests/test_characterize.py::test_a_device_with_unequal_drain_and_source_geometry_is_refused``
   * - (found in the project's own runs) The architecture allows a 50 mV
       source end where the checks allow it. With the DC source end at 50 mV
       and every other grid as committed, ``kopath check ramps`` failed
       nand3_1 on 8 of 1,014 points (worst delay error 2.613 ps, B->Y fall
       at 1.5 ns, against a 2.262 ps limit) and o21ai_2 on 21 of 1,690
       points (worst 2.816 ps), in a run on this change's working tree
     - medium
     - The source end stays at 25 mV. It halves only the DC sessions, which
       took about 20 s of sweeps a cube cell
     - ``kopath check ramps``
   * - (found in the project's own runs) The new tables move o21ai_2's
       Liberty values by up to 0.72 ps against the library committed at
       30d11a3 (A1 cell_fall at 1.29 ns into 0.5 fF), and 14 of its tables
       by more than 0.2 ps. The ramp check of the same models put 337 of
       o21ai_2's 1,690 ramp points more than 0.2 ps from where the old
       models put them, 316 of them closer to ngspice, and its mean delay
       error fell from 0.164 ps to 0.082 ps. The largest moves are A1->Y
       falling at slow slews, where the old models were 0.9 ps fast. No
       inv_2 or nand3_1 value moved by more than 0.13 ps
     - low
     - None needed: the old grid interpolated across the charge jump, which
       the new coordinates put on a grid line
     - signoff ``arcs`` and ``rebuilt``; ``kopath check ramps``

The two-core clean-clone CI run of f0edae2 took 16 min 44 s in all, against
51 min 42 s on 30d11a3: characterisation 124 s, the ramp check 169 s, the stage
check 90 s, the playback check 241 s, the Liberty 49 s, the unit tests 140 s
and sign-off the rest, its faults check 156 s.

Worst errors before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A grid is kept only where the checks pass on it and no cell's worst ramp or
stage error grows by more than 0.1 ps against the tables before it. The
figures before come from the two-core clean-clone CI run of 220518d (the 50 mV
grid over both channel ends), those after from the two-core clean-clone CI run
of f0edae2. Every figure after is within 0.1 ps of the one before or smaller.
That run put the unseen-waveform transistor runs in one transient a model,
where the run before put a cell's cases in one transient. The run of 4401779,
with the same models and one transient a cell, gave 0.138 ps and 0.297 ps for
the stage slew errors of nand3_1 and o21ai_2, so the grouping alone moves a
stage figure by up to 0.05 ps.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Cell
     - Check
     - Delay before
     - Delay after
     - Slew before
     - Slew after
   * - inv_2
     - ramps
     - 0.286 ps
     - 0.286 ps
     - 0.375 ps
     - 0.375 ps
   * - inv_2
     - stages
     - 0.111 ps
     - 0.111 ps
     - 0.105 ps
     - 0.105 ps
   * - nand3_1
     - ramps
     - 0.712 ps
     - 0.643 ps
     - 0.760 ps
     - 0.853 ps
   * - nand3_1
     - stages
     - 0.205 ps
     - 0.220 ps
     - 0.117 ps
     - 0.146 ps
   * - o21ai_2
     - ramps
     - 1.213 ps
     - 0.853 ps
     - 0.745 ps
     - 0.616 ps
   * - o21ai_2
     - stages
     - 0.481 ps
     - 0.172 ps
     - 0.325 ps
     - 0.349 ps

Findings of the ebufn_2 work
----------------------------

The cases below were found in the project's own runs of ebufn_2, and each was
fixed as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - With a_27 held ideal at the level of !A on TE_B->Z, the first
       ``kopath check ramps`` run on ebufn_2 missed 110 of 1014 points: the
       Z-falling enable up to 5.75 ps (4.7%) fast in delay and 4.6 ps in
       slew, the Z-rising enable 3.4 ps fast. In the transistor cell Z's
       falling edge pulls a_27 down to 1.64 V through the gate charge of the
       output stack, and the same cell with a_27 on an ideal source gave the
       model's figures to 0.05 ps
     - high
     - A stage off the chain whose output gates the chain and whose own
       gates are all side inputs is solved with the model, its output a
       state and its gates held. The next run passed every point, worst
       delay error 0.422 ps. mux2_4's data arcs get the S inverter the same
       way
     - ``tests/test_ebufn2.py::test_te_b_models_keep_a27_as_a_state_with_its_inverter``,
       ``tests/test_characterize.py::test_side_stages_take_only_stages_driven_from_side_inputs``,
       ``tests/test_chains.py::test_every_mux_edge_finds_its_chain``;
       ``kopath check ramps`` on ebufn_2 and mux2_4
   * - On a slow TE_B edge the 1Z disable delay is negative (-780 ps at
       1.5 ns into 3.25 fF), and the ramp check set the transistor run's
       window from the model's delay plus transition, which ended the run
       before TE_B crossed its threshold
     - medium
     - The window counts a negative delay as zero
     - ``kopath check ramps`` on ebufn_2
   * - Against the 10 kOhm pull the own netlist's driver holds Z at 1.027 V
       with A high and 0.250 V with A low, so a move of 10% from the rail is
       already passed before TE_B moves
     - high
     - The move is counted from Z's first sample, the level it settles at
       with the pull, in the solver, the crossing code and ngspice's
       ``.meas``
     - ``tests/test_tristate.py``,
       ``tests/test_ebufn2.py::test_disable_delay_against_its_own_deck``
   * - A device list ordered by the arcs' stages renumbered the devices of
       ebufn_2 and mux2_4 when a side stage was added, which changed the
       sweep decks and threw away their cached sweeps
     - low
     - Distinct devices are taken in netlist order
     - ``kopath characterize`` read every cached sweep after the change
   * - Z tables put the whole index on Z, though OpenSTA adds Z's 3.19 fF:
       A rising at 10 ps, 84.3 ps against the cell's 54.0 ps
     - high
     - Played into the index less Z's written capacitance
     - ``tests/test_ebufn2.py::test_table_at_the_first_index_point_against_the_transistor_cell``;
       the ramp check

Review of the cost change
-------------------------

On a clean clone of 70a6123 pinned to two cores of a 2.0 GHz Xeon of the
project's machine kind, CI took 86 min 6 s: characterisation 775 s (the charge
sessions 1,060 core-seconds), the ramp check about 16 min, the stage check
12 min and the playback check 27 min. The plan was changed so that the charge
matrix comes from BSIM4's operating point in the DC session, with AC kept at
fixed check points, slice fans move to a second circuit of the session, the
playback runs one transient a model and load, every truth step limit comes
from a convergence study, and the unit tests use every core. One reviewer,
given only the requirements and the plan, reviewed the change and reported the
first five rows. The rows after them come from the project's own runs while
the change was built.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - dfrtp_1's stored state is set by ``.ic`` only at the start, so in a
       sequenced playback every CLK edge after the first finds Q already
       held, gives no crossing and fails its ``.meas``, and the cell would
       leave the Liberty
     - high
     - Only combinational arcs are played in sequence. Enable and disable
       arcs keep one transient an edge, and so will dfrtp_1's CLK->Q arcs
     - ``kopath check playback`` on ebufn_2's TE_B arcs and on dfrtp_1's
       CLK->Q arcs
   * - The characterisation budget of 3 minutes on two cores lay below the
       plan's own measurements. The five cells' DC sessions alone took 491
       core-seconds, and every charge point solves all 97 gate instances of a
       fan, not the 35 saved, so the charge sweep solves about 1.36 million
       device-points
     - high
     - The budget counts solved instances. Slice fans leave the cube path for
       a second circuit of the session, which took a 600-point slice of
       ebufn_2's DC sweep from 9.7 s to 2.4 s, and each circuit's current and
       charge device-points, its AC check and the session's wall time are
       printed
     - The characterisation log in CI;
       ``tests/test_characterize.py::test_a_cell_with_cubes_and_slices_has_two_circuits_and_no_cube_point_solves_a_slice``,
       ``::test_a_device_swept_in_the_cube_and_the_slice_circuit_gives_the_same_table``
   * - The playback budget of 3 minutes did not hold: mux2_4's six models at
       three to seven loads each, at 23 s a table read, cost 7 to 16 minutes
       on two cores alone, and enable arcs add one read an edge
     - high
     - The playback points are the index corners and middle, three loads a
       model, one session a load. Each device use's tables are written over
       the cells the solver visits on the same stimuli plus one cell on every
       side, and a node past the written range fails its point
     - The playback check's time in the CI log;
       ``tests/test_playback.py::test_a_node_just_past_its_written_range_is_an_exit``,
       ``::test_a_playback_past_its_written_range_fails_the_point``,
       ``::test_the_written_range_holds_every_visited_cell_and_one_more``
   * - Reverse-mode conductances would be stamped wrongly: an nfet_01v8 at a
       0.9 V gate and a -0.5 V drain reports ``gm`` +0.278 mS while its drain
       current moves by -0.261 mS a volt of gate, so the exchanged frame
       holds for the conductances too, and no AC check point lay in reverse
       mode
     - medium
     - Drain and source are exchanged in every operating-point quantity, and
       ``gm`` and ``gmbs`` are stamped between the exchanged nodes. One AC
       check point of every circuit lies in reverse mode, with the far end
       0.3 V past its rail
     - The AC check points of every session;
       ``tests/test_opcharge.py::test_reverse_mode_exchanges_drain_and_source_in_every_quantity``,
       ``::test_gm_is_stamped_between_the_exchanged_nodes``;
       ``tests/test_characterize.py::test_check_points_lie_one_step_inside_each_rail_and_one_in_reverse``
   * - A distributed executor (a Dask cluster behind ``--scheduler``) starts a
       scheduler and, with bokeh installed, a web dashboard, which the
       requirements exclude, and workers on other machines would write their
       tables under their own ``build/``
     - low
     - Dropped. Each ``kopath characterize CELL`` runs its own session and
       writes its sweeps, run folders and model under its cell's own names,
       so a cluster's own batch scheduler can run one cell a job on a shared
       filesystem, and kopath starts no server. The one shared file is
       ``build/csm/costs.json``, which every run reads and rewrites, so jobs
       that end together can lose each other's cost rows
     - None needed: kopath has no scheduler or server of its own
   * - (found in the project's own runs) Re-reading the tt models for the
       second circuit took 28 s to 39 s on a loaded machine, against the
       plan's 16 s. For nand3_1, whose only slice device is one fan, that is
       more than riding the cube path would cost (about 24 s), while ebufn_2
       saves about 70 s
     - low
     - None: every cell with both kinds keeps its second circuit, so that no
       cube point solves a slice instance. Each circuit's sweep seconds and
       the session's wall time with model loads are printed, so the cost
       stays visible
     - The characterisation log in CI
   * - (found in the project's own runs) The matrices built from the
       operating point leave out impact ionisation, GIDL and gate tunnelling,
       which the stamp does not take. Against the AC-swept tables of the
       session before, nfet_01v8's cube differed by at most 0.323% of a
       point's largest entry (99th percentile 0.143%), at V_ds of 3.4 V, which
       no check point reaches, pfet_01v8_hvt's by 0.000% and the slices by
       0.027%. The current tables were equal to 1e-11 A
     - low
     - None needed: the AC check points agree to 0.00002%, and no Liberty
       value moved by more than 0.030 ps
     - The AC check points of every session; ``kopath check ramps`` and
       ``check stages``
   * - (found in the project's own runs) ngspice's ``.meas`` has no end to
       its window, so an edge of a sequenced playback would take the last
       crossing of a later edge
     - medium
     - Each edge's window is cut into a plot of its own with ``cutout``, and
       the crossing code takes the same samples
     - ``tests/test_playback.py::test_a_windowed_edge_takes_no_crossing_of_an_earlier_or_later_edge``,
       ``::test_the_first_edge_of_a_sequence_matches_the_same_ramp_alone``
   * - (found in the project's own runs) A later edge of a playback sequence
       starts from the state that the edge before it left on the inner nodes
       of a stack, so its figures differ from a single ramp's by up to 7.2 ps
       (nand3_1, o21ai_2) and 3.0 ps (mux2_4)
     - low
     - None needed: the solver plays the same sequence and agrees with the
       playback within the 0.2 ps bound. Only first edges, which start from
       the settled state, are set against the ramp check's transistor runs
     - ``kopath check playback``
   * - (found in the project's own runs) No truth step limit meets the rule
       that no delay or slew moves by more than 0.05 ps against a quarter of
       the limit. The moves stop shrinking with the step (0.0902 ps at the
       ramp check's 1/40 and 0.0949 ps at 1/80, 0.1254 ps at the stage
       check's 0.5 ps), because ngspice's default ``reltol`` sets a floor:
       with ``reltol=1e-4``, nand3_1's slow-ramp moves fell from 0.091 ps to
       0.047 ps at 1/40 against 1/640
     - medium
     - Both checks keep their limits, and the unmet rule stands in the
       pending list as ``todo:truth-steps`` with its figures. The stage
       ladder run again with ``reltol=1e-4`` and KLU still moved 0.1476 ps
       at 2 ps and 0.1189 ps at 1 ps (o21ai_2 B1->Y on the driven RC tail,
       slew), so that tolerance was not taken; the slew of a slow tail needs
       a tighter one. The stage check took KLU alone, which gave the same
       figures to 0.1 fs on mux2_4's first model in 88 s against 109 s
     - ``bench/truth_steps.py`` and ``reports/truth_steps.md``;
       ``tests/test_truth_steps.py`` (the ramp case is a listed miss)

Truth step study
~~~~~~~~~~~~~~~~

``bench/truth_steps.py`` runs each check's own transistor transients on a
ladder of step limits in factors of two, and a candidate passes when no delay
or slew moves by more than 0.05 ps against the rung two below it, at a quarter
of its limit. The figures below come from its run of 2026-12-21 on this
change's working tree, two workers on a shared machine, and are written in
full in ``reports/truth_steps.md``. The whole ramp check ran at 1/10 and 1/20,
and the lower rungs ran the 1,656 items that moved at least an eighth of the
largest move between those two (the largest move of any other item was
0.173 ps). The stage check ran whole down to 0.25 ps, and the 0.125 ps rung
ran the 17 of 20 transients that hold the worst movers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Ramp limit (share of min(ramp, width), floor, ceiling)
     - Largest move
     - Item that moved most
   * - 1/10, 0.4 ps, 20 ps
     - 1.593 ps
     - mux2_4 S->X, 0.088 ns, 0.168 pF, delay
   * - 1/20, 0.2 ps, 10 ps
     - 0.432 ps
     - mux2_4 S->X, 0.122 ns, 0.168 pF, delay
   * - 1/40, 0.1 ps, 5 ps (kept)
     - 0.090 ps
     - nand3_1 A->Y, 1.5 ns, 0.00089 pF, slew
   * - 1/80, 0.05 ps, 2.5 ps
     - 0.095 ps
     - mux2_4 S->X, 1.075 ns, 0.052 pF, delay

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Stage limit
     - Largest move
     - Item that moved most
   * - 16 ps
     - 2.688 ps
     - mux2_4 A0->X, rc_tail_ideal, lumped, slew
   * - 8 ps
     - 0.712 ps
     - mux2_4 A1->X, rc_tail_ideal, lumped, slew
   * - 4 ps
     - 0.269 ps
     - o21ai_2 B1->Y, rc_tail_driven, pi, slew
   * - 2 ps
     - 0.169 ps
     - mux2_4 S->X, rc_tail_driven, lumped, delay
   * - 1 ps
     - 0.166 ps
     - o21ai_2 B1->Y, rc_tail_driven, pi, slew
   * - 0.5 ps (kept)
     - 0.125 ps
     - mux2_4 S->X, rc_tail_driven, lumped, delay

On the multi-stage cells the ramp rule takes its step from the output's
transition, while on mux2_4 S->X into large loads the inner stages switch much
faster than the output, which is why the larger ramp limits fail there. The
stage rungs above ran with SPARSE, before the stage check took KLU.

Worst errors before and after the cost change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures before come from the two-core clean-clone CI run of 40c0c5c,
those after from the two-core clean-clone CI run of da5d1c0, both as
``reports/stages.md`` gives them. The ramp and stage figures are the same to
the last printed digit, and the largest growth is 0.037 ps, the playback delay
of inv_2, whose later edges now run in sequence.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Cell
     - Check
     - Delay before
     - Delay after
     - Slew before
     - Slew after
   * - inv_2
     - playback
     - 0.046 ps
     - 0.083 ps
     - 0.144 ps
     - 0.118 ps
   * - nand3_1
     - playback
     - 0.039 ps
     - 0.041 ps
     - 0.116 ps
     - 0.118 ps
   * - o21ai_2
     - playback
     - 0.054 ps
     - 0.063 ps
     - 0.121 ps
     - 0.129 ps
   * - mux2_4
     - playback
     - 0.051 ps
     - 0.069 ps
     - 0.060 ps
     - 0.062 ps
   * - ebufn_2
     - playback
     - 0.112 ps
     - 0.112 ps
     - 0.077 ps
     - 0.062 ps

The two-core clean-clone CI run of da5d1c0 took 50 min 14 s, against 86 min
6 s for 70a6123 on a machine of the same kind: characterisation 189 s (the
five sessions 153 s), the ramp check 978 s, the stage check 726 s, the
playback check 338 s, the Liberty 261 s, the unit tests 171 s on two workers
and sign-off 309 s, its faults check 295 s. A second CI run shared the machine
for most of it. The run of cdeb053, before the truth step study and KLU, took
46 min 49 s with characterisation 208 s, the ramp check 886 s, the stage check
720 s, the playback check 223 s, the Liberty 206 s, the unit tests 250 s and
sign-off 275 s. Neither meets the 25 minutes this change aimed at, because the
ramp and stage checks' transistor runs now set the time and the study gave
them no larger limit, and both figures stand in the pending list.

Findings of the second cost change
----------------------------------

The two-core CI runs of the cost change above still took 47 to 50 minutes. The
second change went after what the runs spent their time on, measured in the
project's own runs of 2026-12-21: the reading of the kit's model section, the
stretch of each truth run after its output had settled, and the time step of
the disable runs. No reviewer was given this change; every row below comes
from the project's own runs while it was built.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - ngspice took 10.7 s to read the kit's tt section, whose FET file holds
       every FET subcircuit of the kit (2 MB), against 0.38 s for the same
       section with only the FETs the deck names. Every ramp session, stage
       transient, characterisation circuit, fault command and device test
       paid it
     - high
     - Each deck with devices reads a copy of the section with the FET file
       cut to the subcircuits the deck and its netlists name, and those they
       instance, copied whole (``kopath/devicelib.py``). A device the cut
       leaves out fails its run as an unknown subcircuit, and a statement of
       the FET file outside a subcircuit stops the cut
     - ``tests/test_devicelib.py``;
       ``tests/test_against_ngspice.py::test_the_cut_model_library_gives_the_whole_sections_samples``
       (every sample of both inv_2 edges equal); the five cells' models built
       on the cut equal to the last bit to those built on the whole section
   * - The ramp check's truth runs went on for four times delay plus width,
       plus 100 ps, after the ramp: o21ai_2's first session spent 76% of its
       time points after the output's last crossing. The stage transients ran
       to 3 ns, while the latest crossing of any case lay at 0.87 ns
     - high
     - A ramp run first takes a short window, 2.5 model transitions, plus
       20 ps, after the model's output crossing; the stage transient runs to
       1.5 ns. A run whose output (and for a stage, every pin) is not within
       5% of the supply of its end rail at the window's end, or whose figures
       cannot be measured there, runs again in the old window, where it must
       have settled or the check stops
     - ``tests/test_checks.py`` (the short and long windows of both checks,
       by hand and on inv_2 runs); ``tests/test_tristate.py`` (the settle band
       just inside and just past, both edges, a garbled waveform);
       ``kopath check ramps`` and ``check stages`` of 2026-12-21, whose
       ramp figures were equal to the last digit and stage truth figures
       within 5e-7 ps to the runs with the old windows
   * - A disable arc writes no transition, so its width of zero set every
       disable run's step at the 0.1 ps floor: ebufn_2's two disable sessions
       held 1.2 million time points each and took 315 core-seconds, 27% of
       the ramp check
     - high
     - A disable run takes its step from its ramp alone, 1/40 of it within
       0.1 ps and 1.5 ps. Against a run at a quarter of the ceiling the
       largest delay move was 0.0167 ps at 1 ps, 0.0330 ps at 1.5 ps,
       0.0503 ps at 2 ps, 0.226 ps at 4 ps and 0.329 ps at 5 ps, so 1.5 ps is
       the largest ceiling that meets the 0.05 ps rule
     - ``bench/disable_steps.py`` (run of 2026-12-21);
       ``tests/test_checks.py::test_a_disable_run_takes_its_step_from_the_ramp_and_a_driven_run_from_the_shorter_of_ramp_and_width``
   * - A ``.meas`` whose crossing lies past a short window prints an error
       line, which voids the whole session
     - medium
     - A session that runs its failures again allows the two lines ngspice
       prints for a ``.meas`` out of its interval, and no other; the missing
       figure then sends the run to the long window
     - ``tests/test_ngspice.py::test_a_failed_meas_is_allowed_only_where_asked``,
       ``::test_an_allowed_meas_failure_leaves_every_other_error``
   * - The first CI run with the cut (e291bbb) stopped in
       characterisation: the cells are planned on threads of one process, and
       two threads wrote the cut through one temporary name
     - high
     - Every writer takes a temporary file of its own before the rename
     - ``tests/test_devicelib.py::test_threads_and_processes_writing_the_same_cut_at_once_all_get_it``
       (failed on the old writer in five runs of five)
   * - The sweep cache was keyed on the deck's text, which now names the cut
       library by its absolute path, so sign-off's fault copies swept each
       cell again (about 60 s a fault build; faults check 220 s in the CI run
       of 16430e2)
     - medium
     - The cache key writes the cut library's folder as ``build/models``; the
       library's name carries the digest of its content
     - ``tests/test_devicelib.py::test_the_cache_text_of_a_deck_is_the_same_in_any_copy_of_the_project``;
       the faults check's time in CI
   * - The playback sequences settled each edge in the long window
     - low
     - A sequence takes the short windows when the solver's output has settled
       at the end of each, and the long ones otherwise; no cell's worst
       playback error moved by more than 0.02 ps
     - ``tests/test_playback.py::test_a_sequence_whose_solver_output_has_not_settled_takes_the_long_windows``,
       ``::test_the_solver_output_at_a_window_end_within_its_band_counts_as_settled``
   * - The settle guard looks at the output of a ramp run and at the pin and
       output of a stage case, not at the inner nodes of a stack, which can
       creep on after the output has settled
     - low
     - None: the figures are taken at the output, and a node that moved the
       output again would also move it out of the band
     - None beyond the guard itself

Worst errors before and after the second cost change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures before come from the two-core clean-clone CI run of da5d1c0, those
after from the two-core clean-clone CI run of 60142c0, both as
``reports/stages.md`` gives them. Every cell's worst ramp and stage error is
the same to the last printed digit, and so is every other transistor figure
of the ramp check except the disable runs', which moved with their step by at
most 0.054 ps against the 0.1 ps step, none of them a cell's worst point. The
playback's worst errors moved by at most 0.018 ps, since its sequences now
settle each edge in the short windows.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Cell
     - Check
     - Delay before
     - Delay after
     - Slew before
     - Slew after
   * - inv_2
     - playback
     - 0.083 ps
     - 0.101 ps
     - 0.118 ps
     - 0.101 ps
   * - nand3_1
     - playback
     - 0.041 ps
     - 0.042 ps
     - 0.118 ps
     - 0.119 ps
   * - o21ai_2
     - playback
     - 0.063 ps
     - 0.067 ps
     - 0.129 ps
     - 0.121 ps
   * - mux2_4
     - playback
     - 0.069 ps
     - 0.079 ps
     - 0.062 ps
     - 0.063 ps
   * - ebufn_2
     - playback
     - 0.112 ps
     - 0.112 ps
     - 0.062 ps
     - 0.078 ps

The two-core clean-clone CI run of 60142c0 took 21 min 56 s with an empty
HOME: the virtual environment 28 s, characterisation 110 s (the five sessions
99 s), the ramp check 354 s, the stage check 258 s, the playback check 153 s,
the Liberty 246 s, the unit tests 84 s on two workers and sign-off 73 s, its
faults check 63 s; ``build/`` held 170 MB. The run of d9eb633, before the
ramp sessions were ordered by cost and before the playback kept its table
fills, took 25 min 9 s (characterisation 95 s, its sessions 80 s; ramps
397 s, stages 266 s, playback 215 s, Liberty 270 s, unit tests 117 s,
sign-off 110 s, faults 95 s), and the run of 16430e2, before the disable step
rule, the playback's short windows and the portable sweep cache, 34 min 5 s
(characterisation 145 s, ramps 599 s, stages 301 s, playback 272 s, Liberty
328 s, unit tests 117 s, sign-off 234 s, faults 220 s), with other runs of
this work on the machine's other cores. The same step took 80 s to 99 s of
sessions from one quiet run to the next, so these times carry about a fifth
of noise from the machine. The run of 60142c0 meets the 25 minutes and the
120 s of characterisation that the cost change aimed at, so ``todo:ci-time``
and ``todo:characterise-time`` left the pending list; the run of d9eb633 was
9 s over the 25 minutes.

Findings of the dfrtp_1 work
----------------------------

The cases below were found in the project's own runs of 2026-12-21 while
dfrtp_1's CLK->Q arcs were built. No reviewer was given this work. The ramp
figures come from ``kopath check ramps`` on dfrtp_1 alone, four to six cores,
and the node crossings from a transient of the cell beside the model on a
10 ps clock ramp into 0.5 fF.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - special_nfet_01v8 has ``rsh`` times ``nrd`` and ``nrs`` zero, so the
       charge stamp stopped the characterisation ("resistor drain is 0 Ohm,
       not positive")
     - high
     - A zero series resistor joins its inner node to the terminal, as BSIM4
       makes no inner node there; the AC check of dfrtp_1's cube circuit then
       gave a worst difference of 3.4e-5% of the largest entry
     - ``tests/test_opcharge.py::test_a_zero_series_resistor_joins_its_inner_node_to_the_terminal``;
       the characterisation log's AC check
   * - a_27 and a_193 drive the master's transmission gate and keeper, and
       a_761 the keeper's gates, in a stage that CLK->Q leaves out, so the
       clock nodes lacked that charge and CLK->Q came out 8.07 ps (3.9%)
       fast at 53 ps into 3.5 fF
     - high
     - A stage off the chain that the model's nodes gate is solved with the
       model around its storage nodes: a_543 stays held at its stored level,
       and the stage's other channel nodes are states, which start at the
       chain transient's levels, now recorded for every channel node. The
       same point came out 1.21 ps slow
     - ``kopath check ramps`` and ``check stages`` on dfrtp_1
   * - With a_1283 held at its level before the edge in the slave's keeper,
       the Q-fall slew came out 1.68 ps fast at 0.5 fF and 26 of the 338 ramp
       points missed the 1.5 ps floor. The held keeper device left a_1217 at
       1.44 V, where the cell pulls it to 0 V as a_1283 rises, and a_1283's
       20-80% rise took 91.6 ps against 95.3 ps. Reading the held devices'
       charges at a_1283's own volts made it 1.71 ps
     - high
     - A gate driven by a later stage of the chain is a state gate, so the
       slave's loop is closed in the model, and the settled state is searched
       from the chain transient's levels, so the latch settles on its stored
       side. The ramp check's worst slew error became 0.253 ps
     - ``tests/test_dfrtp1.py::test_the_slave_settles_on_the_side_it_is_stored_on``;
       ``kopath check ramps`` on dfrtp_1
   * - CLK has no falling arc, so it had no fall capacitance. Played on a
       falling clock, the solve of the Q-rise model ran to its step limit,
       because the settled state at its end was searched from the levels
       before the rising edge and the latch kept the other state; ending at
       the ramp, the charge came out 1.165 fF against 1.331 fF from the
       transistor cell, since the solve stops once the output has settled
     - medium
     - The clock's other edge is played from the settled state it starts in
       and 0.5 ns past its ramp; 1.331 fF against 1.331 fF
     - ``tests/test_dfrtp1.py::test_clock_capacitance_against_the_transistor_cell``
   * - ``pytest.approx`` keeps its default absolute tolerance of 1e-12 when
       only ``rel`` is given, so every comparison of farads in the tests
       (ebufn_2's driver-off capacitance against the AC run among them)
       passed whatever the values, and those in seconds within 1 ps
     - high
     - Every comparison of seconds, farads and amperes gives ``abs=0``; all
       of them pass so, except one test, which compared a cube's charges
       1e-7 V off the line V_ch = 0 with those on it at 1e-5 and now takes
       1e-9 V
     - the unit tests
   * - The master's devices built first as charge-only uses, every channel
       node held at its level before the edge, kept the keeper's inner nodes
       still where the clock edge charges and discharges them (a_639 at 0 V
       where the cell charges it through XMNF1 as a_193 rises), so the
       model's a_193 crossed 1.9 ps late on a 10 ps clock edge and CLK->Q
       came out up to 5.24 ps (1.9%) slow on a 1.5 ns clock ramp
     - medium
     - The stage is solved around its held storage node, as in the row
       above; the ramp check's worst CLK->Q delay error became 1.38 ps
     - ``kopath check ramps`` on dfrtp_1
   * - dfrtp_1's CLK->Q edges run alone in the playback, one transient an
       edge, and such an edge kept the long window. Its six sessions took
       247 s on one core, the slowest 99.7 s for two edges into 0.175 pF,
       and the playback step of the two-core CI run grew from 153 s to 162 s
       to 381 s
     - medium
     - An edge run alone takes the short window and the settle rule of a
       sequence, and the long window only when the solver's output has not
       settled in it. The six sessions took 158 s on one core, and no figure
       moved by more than 1e-10 ps, dfrtp_1's or ebufn_2's
     - ``kopath check playback`` on dfrtp_1 and ebufn_2

The two-core clean-clone CI run of 03e89be took 30 min 18 s with an empty
HOME: the virtual environment 32 s, characterisation 187 s (the six sessions
172 s, dfrtp_1's 124 s of it), the ramp check 473 s, the stage check 312 s,
the playback check 381 s, the Liberty 247 s, the unit tests 82 s on two
workers and sign-off 93 s, its faults check 81 s. The run of 7ac7843, whose
edges run alone take the short window, took 26 min 9 s: the virtual
environment 56 s, characterisation 159 s (the sessions 146 s, dfrtp_1's
122 s, its cube circuit 1,640,076 current and 185,076 charge device-points
and its slice circuit 66,445 and 18,430), the ramp check 370 s, the stage
check 246 s, the playback check 231 s, the Liberty 272 s, the unit tests
126 s and sign-off 100 s, its faults check 82 s; ``build/`` held 237 MB.
Sign-off passed whole, with the kit median at 8.705% and dfrtp_1 furthest
from the kit at 25.7%. Every worst ramp, stage and playback error of the
five earlier cells in ``reports/stages.md`` is the same to the last printed
digit as in the run of 60142c0.

Findings of the design work
---------------------------

The cases below were found in the project's own runs of 2026-12-21 while the
designs, the placement and the sta driver were built, with Yosys 0.69,
OpenROAD 26Q2 and OpenSTA 3.1.0 on the written Liberty.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - ``write_path_spice`` is killed by signal 11 on each of regbus's three
       worst paths (dfrtp_1 CLK->Q, inv_2, ebufn_2 TE_B->Z enable) and leaves
       an empty deck, while it writes adder4's and muxtree's decks
     - high
     - Each path's deck is written by its own sta process, so a crash costs
       only that deck, and the path's result says that no deck was written
     - ``kopath sta regbus`` in CI; kopath writes such a path's deck itself
       (``tests/test_paths.py::test_enable_path_deck_is_written_after_opensta_crashes``)
   * - The JSON of ``report_checks`` gives an input port the time of its
       external delay (200 ps on adder4's b[0]), while the text gives the
       port 14.26 ps later, after the driving cell
     - medium
     - The record check compares the JSON's port arrival with the text's
       input external delay, and every other pin with the text's own time,
       within the JSON's four significant digits
     - ``tests/test_designs.py::test_records_of_regbus`` and
       ``::test_text_and_json_must_agree_on_arrival``
   * - ``all_registers -data_pins`` returns no pin of dfrtp_1, which has no
       setup arc, so the paths into D and RESET_B were not reported at all
     - medium
     - The driver reports an unconstrained path to every input pin of a
       register that is not its clock, and each record says that the path
       ends at a register input with no check arc in the Liberty
     - ``tests/test_designs.py::test_records_of_regbus`` (ten unconstrained
       paths of regbus, into D and RESET_B)
   * - A path object of ``find_timing_paths`` is freed by the next search, and
       the first driver crashed (signal 11) reading its pins after the
       unconstrained reports
     - medium
     - The driver keeps every path's pin names as soon as the search returns
     - ``kopath sta`` in CI
   * - The kit's own cell LEF makes OpenROAD warn (``ODB-0220``,
       ``NOWIREEXTENSIONATPIN`` is obsolete), and a core margin off the site
       grid makes it warn of a snapped floorplan (``IFP-0028``)
     - low
     - Placement reads the sky130hd platform's technology and merged cell
       LEF, and the core margin is a whole number of sites and rows. Any
       warning fails the placement step
     - ``kopath sta`` in CI; ``tests/test_designs.py::test_tool_messages_find_warnings``
   * - With a cell's inputs tied, o21ai_2 gives a NOR (B1 high) and a NAND (A2
       low), and ``abc -g`` always adds NOT, so a mapping by tied inputs
       alone would map gates the plan does not name
     - low
     - A cell gives a gate type only with every input used, except the
       two-input NAND, AND, NOR and OR, which a wider cell gives with its
       other inputs at the gate's non-controlling level (high for NAND and
       AND, low for NOR and OR). nand3_1 is the NAND with C high
     - ``tests/test_designs.py::test_gate_types_of_the_written_cells`` and
       ``::test_oai_gives_no_nand_or_nor_with_an_input_tied``

The two-core clean-clone CI run of a79c177, the first with the designs, took
18 min 57 s with an empty HOME: the virtual environment 19 s, characterisation
108 s, the ramp check 275 s, the stage check 208 s, the playback check 167 s,
the Liberty 184 s, ``kopath sta`` on the three designs 4.0 s, the unit tests
91 s on two workers and sign-off 74 s, its faults check 62 s; ``build/`` held
238 MB. Sign-off passed whole. The same code's earlier runs on this machine
took 18 min 37 s to 26 min 9 s, so the designs add nothing that the
run-to-run noise does not cover. The run of 5db71d8, whose later changes are
the FLOW_HOME check and two tests, took 20 min 37 s: characterisation 111 s,
the ramp check 292 s, the stage check 217 s, the playback check 190 s, the
Liberty 215 s, ``kopath sta`` 5.3 s, the unit tests 96 s (696 passed and the
listed truth-step miss) and sign-off 84 s, with SIGNOFF PASS. The run of
d32b08c, which only moves the Liberty reader's unit parsing into the kit
module, took 27 min 48 s on the same machine: characterisation 210 s, the ramp
check 428 s, the stage check 268 s, the playback check 201 s, the Liberty
254 s, ``kopath sta`` 6.3 s, the unit tests 145 s and sign-off 113 s, with
SIGNOFF PASS. Every step took 1.2 to 1.9 times as long as in the run of
5db71d8, so the run-to-run spread on this machine is wider than a fifth.

Review of the path study
------------------------

A trial on this machine mapped a 63-cell design onto four of the written
cells and ran its worst paths (11 and 8 stages) in ngspice. OpenSTA was 2.8%
slow on both paths and single stages up to 17 ps (22%) off, and the deck that
``write_path_spice`` emitted neither ran as written nor held the circuit
OpenSTA timed. One reviewer, given only the requirements and the plan,
reviewed the plan's Path decks section with single-threaded ngspice and
OpenSTA runs.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A path from dfrtp_1 CLK->Q never switches in ngspice, because
       ``write_path_spice`` ties D and RESET_B to 0 V and holds the flop in
       reset, and the deck's clock is a 66.7 ps ramp where OpenSTA has an
       ideal clock
     - high
     - The deck step sets RESET_B high, D at the level the timed Q edge
       stores and ``.ic`` on the storage nodes from the arc's stored state,
       and measures the first clock edge; the SDC sets
       ``set_clock_transition``
     - ``tests/test_paths.py::test_flop_deck_switches_q_on_the_first_clock_edge``
       (dfrtp_1 -> inv_2, both Q edges, within 10% of OpenSTA); the listed
       regbus paths in ``kopath paths``
   * - ``write_path_spice`` crashes on every path through ebufn_2 TE_B->Z,
       and one crash in a single sta session loses every deck of the design
     - high
     - One sta process a path deck; kopath writes an enable path's deck
       itself with Z started at the opposite rail, and the record says so
     - ``tests/test_paths.py::test_enable_path_deck_is_written_after_opensta_crashes``;
       regbus's three worst paths in ``kopath paths``
   * - The path step limit and the MC cost were under-counted: at 2 ps
       against 0.5 ps two stage slews of the trial's 11-stage path moved
       0.055 and 0.057 ps, and a truth run reading the whole tt section spends
       about 8 s on models
     - high
     - Path truth at the rule's limit with the model cut; MC takes its own
       step study on its own figures, and the budget is counted again
     - the path step study (``bench/path_steps.py``,
       ``reports/path_steps.md`` of 2026-12-21): on the listed paths 2 ps
       moved no figure by more than 0.0423 ps against 0.5 ps and 4 ps moved
       a slew by 0.166 ps against 1 ps, so the truth runs at 2 ps; the MC
       cost a sample is not built yet, ``todo:mismatch-mc``
   * - Off-path receivers hold their outputs in the deck, and no arc model
       holds those states; the Liberty value instead (o21ai_2 B1 4.11 fF
       sensitised, 2.84 fF with A1 and A2 low) made one stage 4.15 ps (5.1%)
       slow
     - medium
     - Capacitance-only receiver tables for each input pin and held side
       state, looked up by the levels the deck writes
     - not built yet, ``todo:correlation``; the records list every
       receiver's levels
   * - The cascade's pi far node is not the receiver pin: with a second
       receiver behind 500 Ohm on a 31 fF net the far node was 6.7 ps late
     - medium
     - The CSM's net load is the SPEF's RC network with each receiver at its
       pin; the pi stays a lumped load only
     - not built yet, ``todo:correlation``

Findings of the path truth work
-------------------------------

The cases below were found in the project's own runs of 2026-12-21 while the
path decks and the truth runs were built, with OpenSTA 3.1.0 and ngspice-45
on the written Liberty and the three designs.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Case
     - Severity
     - Fix
     - Covered by
   * - ``write_path_spice`` writes each load cell once a deck, so a cell that
       loads two nets of the path has its pin on the later net bare: on
       adder4's b[0] -> equal, o21ai_2 _065_ loads net _012_ with B1 and
       net _014_ with A2, and stage _062_ had 11.07 fF in the deck against
       15.11 fF in ``report_checks`` (-26.7%)
     - high
     - Every receiver pin of a stage's net without a cell gets its own copy
       of the cell from the netlist, with the other inputs at the netlist's
       constants or low, and the record names the loads kopath added
     - ``tests/test_paths.py::test_receiver_that_write_path_spice_left_bare_gets_its_cell``;
       adder4's b[0] -> equal in the path list
   * - A path that ends at a cell pin (regbus _85_/Q -> _85_/D) has no cell
       at its endpoint in ``write_path_spice``'s deck, 0.735 fF against
       1.825 fF
     - high
     - The endpoint's cell is added as a load, as at any bare receiver pin
     - regbus _85_/Q -> _85_/D in the path list
   * - OpenSTA counts a three-state driver's own pin capacitance (ebufn_2 Z,
       3.19 fF) in its net's load, so a deck load of wire and receivers alone
       came out 15.57 fF against 18.77 fF
     - medium
     - The load check adds the driver pin's Liberty capacitance where the
       Liberty gives one; the transistor cell holds that capacitance itself,
       so the deck gets no capacitor for it
     - ``tests/test_paths.py::test_enable_path_deck_is_written_after_opensta_crashes``
   * - With five digits a path's printed stage and wire delays missed its
       arrival by up to 0.03 ps (22 rounded terms on the 11-stage adder4
       path), and ``report_dcalc``'s load line, which stands in the table's
       left border, was never read, so no arc had its load
     - medium
     - The reports print eight digits (0.0001 ps on every path of the three
       designs), a stage's delay in the text must match ``report_dcalc``
       within 1e-6 ns because the two settle the effective capacitance apart,
       and the parser reads the load line
     - ``tests/test_paths.py::test_arrival_is_the_sum_of_printed_stage_and_wire_delays``
       and ``::test_garbled_load_line_of_report_dcalc_fails_with_file_and_line``

The two-core clean-clone CI run of b6faa6f, the first with the path truth,
took 31 min 38 s with an empty HOME: the virtual environment 49 s (matplotlib
is new), characterisation 185 s, the ramp check 476 s, the stage check 310 s,
the playback check 272 s, the Liberty 329 s, ``kopath paths`` on the twelve
listed paths 24.2 s, the unit tests 133 s (737 passed and the listed
truth-step miss) and sign-off 106 s, its faults check 91 s; ``build/`` held
238 MB. Sign-off passed whole, and the path gate passed with regbus
_88_/Q -> bus[3] furthest at +6.38%. The model steps took 1.4 to 1.7 times as
long as in the run of 5db71d8, which is the same code for them, while short
test runs used other cores of the machine; the path truth adds 24 s and its
tests about 10 s of one worker. On a machine 1.7 times slower this run would
take about 54 minutes, inside CI's 60, and if the path study or the mismatch
runs push the two-core run past 35 minutes here, the Liberty's 26 x 32 indices
are the next cost to cut.

