Design review
=============

The table below keeps the faults that were found in Kiln's plan before design work, each with the case that shows it, its severity, the fix and the test or run that covers it. R1 to R10 come from the first review of the plan and S1 to S3 from a second one. Both worked from the plan and the kit's files, and nothing was simulated for either. T1 to T4 come from a review of the places where the built flow departs from the plan (time step, settle window, start-up file, deck grouping, refinement rule and pin capacitance), made by one reviewer with no part in that work, who ran short ngspice decks and one small Kiln configuration. D1 to D5 are the faults that led to the departures of the second build (refinement by table pair, decks packed by point, the time step, the CI sample), each found by a run, and U rows come from a review of those departures by one reviewer with no part in them. E rows come from a review of the three-state cell ebufn_2 (enable start, disable measure, disabled capacitance of Z, written groups) by one reviewer with no part in that work, who ran short ngspice decks on the kit netlists and read the written Liberty with OpenSTA and Yosys. V1 to V5 come from the review of the revised fit, and W rows from a review of the fit as built (the spline across supply in place of the alpha-power form, the spline that carries the node grid to the refined grid, the extended node grid, the capacitance point, the blend weight, the held-out points and what is left out), each made by one reviewer with no part in it. Y rows come from a review of the sessions (an ngspice process that loads a circuit once for every pass of a cell and corner), the packing of several points in a slot and the grouping of instances into circuits, made by one reviewer with no part in that work, who built Kiln, ran hd inv_1 and hdll ebufn_2 at single corners, ran their batch decks alone with ``ngspice -b`` and compared every measure, interrupted a run, and ran the measured decks of the grouping again. Z rows come from a review of the section files of the models (each run folder gets the kit's model library one section a file, and the grouping rule's model load falls with it), made by one reviewer with no part in that work, who read the parser and the cache key, ran hd and hdll a21oi_2 at tt, ss and ff through the whole library and through section files and compared the measures, and ran a small configuration again from a copy of the project in another folder. X1, X2 and X4 come from the review of the third revision of the plan, and their rows here say what was built. Q rows come from a review of the slew ranges as built (the range of each cell at each corner, the slowdown, the fit nodes run ahead of the header corner, the held-out runs inside the range and the runs past it, misses at an anchor by their slew, rows of the list of unmet figures applied to every configuration, the split of a miss, the refusal past the supply margin), made by one reviewer with no part in that work, who read the change, ran the unit tests and one- and two-cell configurations of hdll inv_1, buf_8 and ebufn_2, and ran ``kiln char`` by cell and by corner followed by ``kiln write``. The second of them ran held-out decks of a21oi_2 and inv_1 at tt_100C_1v80 and tt_085C_1v60 and probes in its own copy. N rows come from a review of the temperature inversion study as built (the sweep and bisection in one session with a supply source an instance, the confirmation deck, the fit's estimate, the rows of the list), made by one reviewer with no part in that work, who read the change, ran its unit tests and the study of both CI samples, ran its sweep, bisection and confirmation decks alone with ``ngspice -b``, with extra measures for a second crossing and for the time points across each edge, and ran decks of its own of hdll ebufn_2 with the load matched to each node and with the disable measure. The review of the revised fit was made by a reviewer who tested the scaling on Kiln's own hd a21oi_2 decks with no ngspice run of its own. Where a part is not built yet, the row names the line of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - hd a21oi_2 B1 to Y ``cell_fall`` at 1.5 ns and 0.5 fF is -45.6 ps at tt and 25 C, and an ebufn_2 disable entry changes sign between 25 and 100 C. A fit in ln y has no value there.
     - An entry that is not positive at every fit node is fitted in y, with a natural cubic spline across supply, and judged against 2 ps.
     - ``sign_change_is_linear`` and the other form tests in ``src/fit.rs``, and the held-out check of the CI sample (``make fit-check``).
   * - R2
     - high
     - The first load index of ebufn_2 Z is 0.5 fF plus the pin's own 2.75 fF (hd) or 2.96 fF (hdll). OpenSTA adds the pin capacitance to the net, so a load capacitor of the full index counts it twice (+30% on ``cell_rise`` and +85% on ``rise_transition`` at the lightest load).
     - The simulated load is the index less the pin capacitance written for Z at that corner.
     - ``deck::external_load`` and its test, and the gating check of ebufn_2 (``kiln three-state``, S2) in ``make test``. signoff's arcs items of ebufn_2 load Z with the full index and stand in a 'tool:' row. For every one of them that fails, Kiln's table looked up at signoff's load plus Z's written capacitance lies within 3.5% (hd) and 5.5% (hdll) of signoff's ngspice figure (``make test`` on 2026-12-20).
   * - R3
     - high
     - A pull resistor large enough to hold the rail (90 kohm) makes the disable time about 0.86 ns at 91 fF, where the kit's disable tables are flat at 37 to 149 ps.
     - Z is held at half the supply by an ideal source, and the disable delay ends when the driver's current into it falls to 10% of its enabled value. The enable edge starts from an initial condition at the other rail.
     - ``measure::disable_point`` and ``disable_delay_on_made_up_currents`` in ``src/ngspice_tests.rs``, and the disable check (S3) in ``make test``. The edge from 1 to off steps with slew (E1) and is left out.
   * - R4
     - high
     - tt_n20C_1v30 lies between supply nodes 0.25 V apart. Linear interpolation of ln y misses by about 6% median and 9% worst, judging by the kit's ss tables at 1.35, 1.44 and 1.60 V.
     - Five supply nodes (1.20, 1.35, 1.50, 1.70 and 1.95 V). The alpha-power form is fitted for every entry and its residual and held-out error are reported, but the entry is written from a natural cubic spline in ln y across the supply nodes, which the held-out runs showed to be nearer (W rows).
     - The held-out check at tt_n20C_1v30 in CI (``make fit-check``), with the alpha-power form's own held-out error beside it in ``reports/fit_hdll.md``.
   * - R5
     - high
     - The first CI sample costs 49 to 67 minutes on 2 cores once model loading, signoff, the faults and the Rust build are counted.
     - The CI sample is a21oi_2 at six corners in both libraries plus three extracted hdll cells. Decks are grouped per cell, the hd-netlist fault rebuilds one corner, and ``CARGO_TARGET_DIR`` lives under ``build/``, so that a fault copy takes every dependency from the copied target folder. The copy still compiles the whole Kiln crate, because rustc drops its incremental cache in another working folder, so liberty-db's parser is called from a crate of its own and compiled once.
     - The time of ``.ci/run`` under ``taskset -c 0,1``, recorded in the README with its date. The CI sample is now a21oi_2, inv_1, nand2_1, buf_8 and ebufn_2 of hdll and inv_1, nand2_1 and buf_1 of hd, at the two direct corners and the four fitted ones (D2, D4, V4). The extracted corners are not built yet (``hdll_rc:*``).
   * - R6
     - medium
     - The ss_n40C_1v44 kit tables reach 5 ns of slew (hd buf_8 reaches 5 ns and 5 pF even at tt), while the plan kept the tt grid at every corner.
     - A direct corner takes the kit's grid of that cell at that corner. Fit nodes and fitted corners use the union of the kit's grids.
     - signoff's arcs check at ss_n40C_1v44 in ``make test``. The node grid is the header corner's kit grid extended in slew by the kit grid of the fit's ``slew_corner`` (ss_n40C_1v44), written by ``node_grid`` and used by every fit run in CI.
   * - R7
     - medium
     - One ngspice process per arc and corner spends 54% to 97% of its time loading models.
     - One deck per cell, process section and netlist, with every arc as its own instance and the searches inside ``.control``.
     - The share of core time spent in transient analysis, which every ``kiln run`` prints.
   * - R8
     - medium
     - hd a21oi_2 B1 to Y fall bends between 0.65 and 1.5 ns at 8 fF, so bilinear interpolation is 6% to 7% off at the centre. At a fitted corner the fit error adds to this.
     - Refinement to 1.5% and 0.7 ps at the header corner and at the (1.20 V, -40 C) fit node. S1 extends it to every direct corner.
     - The refinement lines that ``kiln run`` prints (hdll a21oi_2 at tt_025C_1v80 goes from 7 by 7 to 19 by 19 with both conditions checked) and signoff's between-point items at both direct corners in ``make test``.
   * - R9
     - medium
     - At tt_150C_1v80 the quadratic in temperature is extrapolated, no direct run was planned there, and a miss that only signoff sees had no way onto the miss list.
     - Every fitted corner is compared with direct runs, and a miss found by signoff is listed by name with signoff's figure.
     - The held-out check at tt_150C_1v80 in CI, which writes the corner as model extrapolation in the Liberty header, the report and on the terminal, and the ``[[miss]]`` entries of a configuration, through which an arc that only signoff finds is left out and listed with signoff's figure.
   * - R10
     - medium
     - hdll slews and transitions are the 20 to 80% time divided by 0.75 and hd's are not, so a raw comparison makes hdll transitions 1.33 times too large. hd loads also run 50% past hdll's.
     - Both libraries are converted to physical 20 to 80% times, and only the range that both grids cover is compared.
     - Not built yet (``kiln:twins``). It will get a unit test of the conversion of one entry against a hand calculation.
   * - S1
     - medium
     - ss_n40C_1v44 has its own kit grid, seven slews from 10 ps to 5 ns about 2.8 times apart, but centres were simulated only at tt_025C_1v80 and at the tt fit node. signoff samples one point between entries, so an ss table can be more than 5% and 2 ps off in another interval and still pass. The extracted cells at ss have the same gap.
     - The centre check runs at every direct corner, on that corner's own grid and netlist. A centre still outside 5% or 2 ps after the last refinement pass is a miss and stands on the miss list.
     - Fixed. The shortest run that shows the case, ``kiln run configs/probes/hdll_ss_kit_grid.toml`` (hdll a21oi_2 at ss_n40C_1v44 on the kit grid with refinement off), found 6 figures at 5 centres outside 5% and 2 ps (the worst 6.7% and 2.4 ps on ``fall_transition``, and 5.1% and 19.4 ps on ``rise_transition``). With two passes on that corner's own grid none is left, which ``kiln run configs/hdll.toml`` prints in ``make test``.
   * - S2
     - high
     - Kiln takes the pin capacitance of Z (2.8 fF in hd) off the load while signoff loads Z with the full index. At the smallest index (about 3.3 fF) Kiln simulates 0.5 fF and signoff 3.3 fF, so signoff's arcs items could be moved to the pending list with one timed path at one load, held to 10%, in their place. An ebufn_2 table 8% off, or off only at other loads or slews, would then pass.
     - No accuracy item of ebufn_2 goes on the pending list. A gating check compares the ebufn_2 tables with direct runs built apart from Kiln's decks, on and off the grid, with an external load equal to the index less the pin capacitance, and holds them to 5% or 2 ps.
     - The gating check of ebufn_2 in ``make test`` on both libraries at both direct corners, and the deliberate bug ``ebufn2_table_off`` (an interior grid cell of one table 8% high) that it must catch.
   * - S3
     - high
     - The planned second simulation of the disable arcs pulls Z through 1 Mohm. With 2.8 fF of pin and 0.5 fF of load in hd ebufn_2 that is an RC of 3.3 ns, and the output needs about 2.3 ns to reach 50%, against a disable delay of about 0.1 ns found by taking the RC term off. A capacitance error of 0.2 fF shifts the result by 0.14 ns, so a table wrong by a factor of 2 cannot be told from a correct one.
     - Z is pulled to the other rail through about 1 kohm, which makes the RC a few picoseconds, and the delay is timed to the decay of the output to 10% of its enabled offset, for both output states.
     - The disable check in ``make test`` for the edge from 0 to off. The edge from 1 to off is not written (E1), so it has no table to compare.
   * - T1
     - high
     - Both edges of an arc were measured in one instance, the second edge after a settle window. The window only checked the output, so the pull-up node of a21oi_2 (hdll ``pndA``) was still 0.96 V, against 0.63 V at DC, when the input turned back at ss_n40C_1v44. hdll A1 ``cell_rise`` at slew 0.01 ns and 0.5 fF read 108.5 ps against 117.8 ps from a DC start (-7.9%), and hd A1 at ss read -8.1%. The error changed with the window length, and signoff's samples happened to land inside the bound.
     - Every arc has two instances in the transient, one whose input rises from 0 V and one whose input falls from the supply, so each edge starts from its own DC state.
     - The unit test ``each_edge_starts_from_its_own_dc_state`` in ``src/deck.rs``, and signoff's arcs items at both direct corners in ``make test``.
   * - T2
     - medium
     - Refinement splits a whole row or column of the grid for one figure of one arc at either condition, so the grids reach 19 by 19 (hdll tt_025C_1v80) and 20 by 20 (hd tt_025C_1v80), against the plan's 80 to 105 entries. The two direct corners took 677 s (hdll) and 1,445 s (hd) of single-threaded ngspice in ``make liberty``, 92% of the plan's budget for all 19 table sets, and fifteen fit nodes on such grids would come to several thousand seconds a library.
     - Each output edge of each arc is a table pair refined on its own grid, and only that pair's instances are simulated at its new points (D3).
     - ``refine::tests`` (points only where a made-up table bends, none on a bilinear one), and the grid of every pair that ``kiln run`` prints.
   * - T3
     - medium
     - The pin charge was integrated over the whole cycle of one instance, so by charge conservation rise equalled fall and the figure did not depend on slew or load. At the middle point of hdll a21oi_2 B1 it was 4.51 fF where the charge during the input ramp is 3.45 to 3.64 fF.
     - The charge is counted while the input ramps, from each instance's own DC state.
     - ``a21oi_2_input_capacitance_against_ac_sweep`` in ``src/ngspice_tests.rs``, at a slow ramp and a light load where the ramp holds the whole Miller charge (agreement 0.4%).
   * - T4
     - low
     - A centre that missed only at the (1.20 V, -40 C) fit node removed the arc from the tt_025C_1v80 file and was listed under tt_025C_1v80. hdll A1 ``fall_transition`` at slew 0.2024 ns and 0.84 fF missed there by 6.0% and 2.71 ps while every tt centre passed.
     - A miss at the fit node is listed under the node's own name (for example ``tt_n40C_1v20``) and leaves the direct corner's file alone.
     - The miss list of ``kiln run``, which ``make misses`` holds against ``signoff/pending``.
   * - D1
     - high
     - The plan's time step (a tenth of the input ramp, at most 10 ps) is too coarse for a fast output. hdll buf_8 ``rise_transition`` at 0.1225 ns and 1.079 fF was written as 18.88 ps where signoff's ngspice gave 15.81 ps (+19.4%). On the pass-0 decks, 102 of 170 transitions of hdll buf_8 at tt_025C_1v80 and 126 of 850 of hdll a21oi_2 at ss_n40C_1v44 lay more than 0.5% and 0.2 ps from a run with a tenth of the step (worst 20% and 6.9%). ngspice's default ``chgtol`` of 1e-14 C is 5.5 fF at 1.8 V, so its truncation-error control never acted on these nodes.
     - The step is set by ngspice's truncation-error control with gear integration, ``trtol=0.15`` and ``chgtol=1e-17``, and the largest step is a twentieth of the window. On the same decks every delay and transition of a21oi_2 then lay within 0.5% or 0.2 ps of the fine run, and buf_8 all but 3 of 340 figures, in 57% and 92% of the old time.
     - signoff's arcs check in ``make test`` (158 of 158 hdll items pass where the buf_8 item failed before), and ``deck::tests`` for the step and stop time.
   * - D2
     - medium
     - abc maps onto no library of a21oi_2, inv_1 and buf_8 alone. Its ``&nf`` mapper stops on an assertion (``giaNf.c:1330``) and its ``map`` command reports that it could not match both phases of an AIG node and needs the equivalent of AND2 or NAND2. The specified six cells have no such gate either.
     - nand2_1 joins inv_1 in the CI sample and the release set of both libraries.
     - ``make mapping`` in CI on every written library, and ``make full``. A library left without inv_1 or nand2_1 stands under a ``kiln:mapping`` row (W3).
   * - D3
     - medium
     - With one grid a cell, a centre that missed for one figure of one arc added a whole row or column to every arc (T2). hdll a21oi_2 at tt_025C_1v80 ran 14,920 arc-edge points for its two conditions.
     - Refinement by table pair (T2). The same cell ran 8,344 arc-edge points, with pair grids from 10 by 10 to 18 by 19. Because an idle instance costs as much as a busy one, decks are split where the pairs' points differ (``deck::groups``), and conditions keep decks of their own unless they are small (``deck::decks``).
     - ``deck::tests`` (slots of one point, idle instances at their starting rail, grouping by cost), ``characterise::tests`` (the slowest state in both orders, the unconditioned arc beside the conditioned ones) and the times that ``kiln run`` prints.
   * - D4
     - medium
     - With the fit node checked at tt_025C_1v80, the CI sample (four cells in each library) came near the 45-minute budget on two cores, because the node at 1.20 V and -40 C costs about twice the corner itself and the fit that uses it is not built yet.
     - The CI configurations leave out ``[fit.tt]``, so CI refines the tt grids at tt_025C_1v80 alone. The release set keeps the node check. The sample shrank, the method did not.
     - ``kiln:ci-sample`` in ``signoff/pending``, and the CI time in the README.
   * - D5
     - low
     - liberty-db keeps a library attribute whose number does not parse at its default, so ``slew_derate_from_library : 0.7.5;`` was read as 1.0 with no error.
     - The nine threshold and derate numbers are read again from the text, and a missing or unreadable one is an error.
     - ``garbled_or_missing_header_number_is_an_error`` in ``src/kit.rs``.
   * - U1
     - high
     - hd xor2_1 at ss_n40C_1v44. The kit ships A to X (and B to X) as two groups with no ``when``, one positive_unate and one negative_unate, while Kiln wrote one non_unate arc from the slower state with that state's transition. The two states cross in delay near 72 fF (697.6 ps and 696.2 ps at 0.0666 ns and 71.59 fF) where their transitions are 473.6 ps and 833.9 ps, so the merged ``fall_transition`` jumps inside a grid cell. ``kiln char`` ended with 16 misses (up to 41.0% and 194 ps), and both arcs were left out of the ss file.
     - One arc with no ``when`` for each timing sense, as the kit writes them. Within one sense (hd a21oi_2 B1, mux2_1 A0 and A1) the entries stay those of the slowest state, delay and transition alike, because signoff takes the delay of an arc with no ``when`` from its slowest state, and the transition is kept from the same state. The entry-wise maximum of each table, which the reviewer also suggested, was not taken and was not run against signoff.
     - ``unconditioned_arc_where_the_kit_ships_one`` in ``src/characterise.rs``, ``kit_unconditioned_pairs_of_the_release_set`` in ``tests/plan.rs``, and the release run of hd xor2_1 (``make full``).
   * - U2
     - low
     - ``LOAD_COST`` is fixed at 300 instance-slots, measured on a21oi_2, while a model load is worth about 1,300 instance-slots of hdll inv_1 and about 100 of hd a21oi_2 at ss_n40C_1v44. For hdll inv_1 at tt_025C_1v80 with the fit node, the split of pass 2 into two decks took 26.8 s of CPU (median of five) against 23.3 s for one deck.
     - None yet. A wrong split costs at most one model load a deck. Costing each cell from its own pass-0 deck is the fix to make when the cost of the release set matters.
     - ``instances_with_other_points_get_decks_of_their_own`` in ``src/deck.rs``, at the limit and one past it.
   * - U3
     - low
     - The README still described one deck per condition with both edges of an arc in one transient, and the time step as a share of the settle window.
     - The README describes instances, slots, idle instances, the cost rule, the estimated window and the step that ngspice's truncation-error control sets. The architecture's section on decks is not ours to edit and still gives the plan.
     - Reading of the README against ``src/deck.rs``.
   * - U4
     - low
     - ``settle_end``, the retry of an estimated window and ``groups`` at its limit had no test.
     - Tests added.
     - ``settle_window_from_the_cell_around_a_point`` in ``src/characterise.rs``, ``a_retry_doubles_the_window`` and the limit cases of ``instances_with_other_points_get_decks_of_their_own`` in ``src/deck.rs``.
   * - E1
     - high
     - The 10% level of the disable current lies where the end of the TE_B ramp puts a bump into the current of the state that drives 1 (A high), so the delay steps between neighbouring slews. hd ss_n40C_1v44: 78.1 ps at slew 0.0602 ns and 54.4 ps at 0.0794 ns with the first crossing. hdll tt_025C_1v80: 39.05 ps at 0.050 ns and 34.26 ps at 0.051 ns with the last crossing. Probe decks show the same step with Z held at the other rail and with a 1 kohm pull (hd ss, 78.1 ps at 0.073 ns and 48.6 ps at 0.077 ns); the crossing of 50% has kinks but no step.
     - None in the definition, which belongs to the architecture's measurement section. The disable arcs are written as ``three_state_disable_rise`` and ``three_state_disable_fall`` groups, as the hdll kit writes them, so the edge from 0 to off, which is continuous, stays in the file. The edge from 1 to off misses its between-point check in both libraries at both corners and is left out. The last crossing is kept, because it does not call the driver off while it still gives more than 10%.
     - ``kiln:miss`` rows and ``kiln:disable-steps`` in ``signoff/pending``, and the miss list of ``kiln run``.
   * - E2
     - medium
     - With the first crossing, the hdll tt_025C_1v80 1 to off table was written with no miss, although it lay 5.4% and 2.1 ps off at slew 0.049 ns, because the midpoint of that interval landed just inside.
     - With the last crossing the refinement finds that interval (5.5% and 2.11 ps at 0.0494 ns) and the group is left out (E1). A step that lies between a midpoint and a grid point can still pass the midpoint check.
     - The miss list of ``kiln run`` and the off-grid points of the gating check.
   * - E3
     - medium
     - The disable group had no transition tables, and OpenSTA warned on every read (``Warning 1210 ... missing rise_transition``).
     - Each disable group gets a scalar zero transition for its edge, as the kit writes it. In the bench the output is held by an ideal source and does not move.
     - ``three_state_output_and_its_arcs`` in ``src/liberty.rs``, and signoff's liberty check (OpenSTA reads each written library with no warning) in ``make test``.
   * - E4
     - low
     - The disabled capacitance of Z still creeps at the end of the 2 ns window, because the node behind the A-side transistor keeps charging. With 16 ns windows the figure rises by 2.2% (hd tt) to 3.0% (hd and hdll ss). At the first load index this moves the external load by about 0.07 fF, about 1% of the hd tt cell_rise there.
     - None. The window is stated with the measure, and the charge that comes in after it is slower than any edge in the tables.
     - The comparison of the written capacitance with the small-signal admittance of Z, averaged over bias, in the gating check.
   * - E5
     - low
     - ``signoff/pending``, the README and rows R2 and R3 still said that ebufn_2 was not built, and the left-out disable groups had no pending row.
     - Brought up to date with the change.
     - ``make misses`` (every miss stands in ``signoff/pending``) and signoff's pending check in ``make test``.
   * - V1
     - high
     - Scaling the refined header-corner table by the ratio of the fitted to the reference node-grid lookup blows up where the reference is small but positive. hd B1 to Y ``cell_fall`` (!A1&A2) at 1.18 ns and 2.7 fF is 4.16 ps at the reference and 0.45 ps on the node grid, and the ratio writes 4,207 ps where the node's true value is 462 ps.
     - No entry is ever divided. The written entry is the fitted node-grid table carried to the refined point plus an additive correction.
     - ``reference_entry_just_above_zero_gives_no_blow_up`` and ``refined_table_blends_the_anchor_errors`` in ``src/characterise.rs``, and the held-out check (``make fit-check``).
   * - V2
     - high
     - The node grid's interpolation error changes sign between the anchors (hd B1 ``fall_transition`` at 0.97 ns and 79.9 fF: +3.6% at the reference, -4.9% at the node), so carrying one anchor's error over doubles it.
     - The correction blends the two anchors' known errors with a weight per arc and edge from ln of the middle transition, or by least squares over the node grid where the middle hardly moves, clamped to 0 to 1. The node-grid table is carried to the refined grid by a cubic spline along each index rather than bilinear lookup, which leaves smaller errors to blend (W rows).
     - ``weight`` and ``blend`` tests in ``src/fit.rs``, ``refined_table_blends_the_anchor_errors``, and the held-out check at all four fitted corners in CI and in the release run.
   * - V3
     - high
     - At every node-grid point the written entry equals the fitted node value whatever the correction does, so a held-out check on the node grid cannot see V1 or V2.
     - The held-out runs are taken at the refinement centres of the header corner's grid, which are off the node grid, with every state of each arc, and at the capacitance point.
     - ``kiln fit-check`` in ``make test``, and the planted fault ``correction_sign_flipped`` (the header corner's error with its sign flipped), which the held-out check must catch.
   * - V4
     - high
     - Costed from measured runs, a21oi_2 alone in both libraries with its fit nodes and held-out tables comes to 43.5 minutes of CI on two cores.
     - Measured with the fit built: the CI sample of both libraries with a21oi_2, buf_8 and ebufn_2 in hd came to about 12,700 s of ngspice as each run records it while sharing the cores. The sample shrinks before the method: the hd CI sample is inv_1, nand2_1 and buf_1, and hd a21oi_2, buf_8 and ebufn_2 are judged in the release set.
     - The two-core CI time in the README, the cost table of ``reports/fit_hdll.md`` and ``reports/fit_hd.md``, and ``kiln:ci-sample`` in ``signoff/pending``.
   * - V5
     - medium
     - Pin capacitance depends on the slew at which it is measured (A1 of hd a21oi_2 at 8 fF: 3.65 fF at 0.1225 ns, 3.91 fF at 0.2823 ns), and the node grid's middle slew differs from the direct corners'.
     - Capacitance is measured at the header corner's kit-grid middle slew and load at the header corner, at every node and in every held-out run; a disable arc at its first load.
     - The capacitance rows of the held-out check, among them a21oi_2 A1 of hdll at tt_n20C_1v30, fitted against direct at the same slew and load within 0.2 fF.
   * - W1
     - high
     - tt_100C_1v80 and tt_085C_1v60, which CI does not hold out, missed at 264 and 125 of 6,676 a21oi_2 figures. Long-ramp delays such as hdll a21oi_2 B1 to Y ``cell_fall`` (!A1&A2) at 1.5 ns and 2.77 fF are positive at every node but only 4 to 10 ps at 1.95 V, so the spline in ln y gave 31.2 ps where the direct run gives 46.1 ps.
     - For each positive entry the spline is drawn in y where a spline in y predicts each inner supply node from the other nodes better than one in ln y does. Held out at all four corners on the hdll CI cells, the figures outside fell from 404, 142, 7 and 316 to 117, 46, 7 and 326 at tt_100C_1v80, tt_085C_1v60, tt_n20C_1v30 and tt_150C_1v80. The rest stand as listed misses, and the release run holds out all four corners.
     - ``spline_form_chosen_by_the_inner_nodes`` in ``src/fit.rs`` (among its cases, an entry falling from 80 ps at 1.70 V to 4 ps at 1.95 V within 2 ps at 1.80 V), the held-out check, and ``reports/full/fit_*.md``.
   * - W2
     - high
     - The CI sample with the fit would not fit 45 minutes on two cores (12,666 s of ngspice as the runs recorded it).
     - The hd CI sample was cut to inv_1, nand2_1 and buf_1, and the nodes and held-out corners of a cell share their decks (design review V4).
     - The two-core CI time in the README and ``kiln:ci-sample`` in ``signoff/pending``.
   * - W3
     - medium
     - Cells with every arc left out stayed untimed, and OpenSTA silently timed nothing through them.
     - They are left out and listed. Three of twelve CI libraries then lack an inverter and are listed as unmappable.
     - ``make untimed``, ``make mapping``, ``arcless_cell_written``.
   * - W4
     - medium
     - The node slews end at 1.5, 1.77 and 5.0 ns, so fit errors of -7.0 and +3.6 ps at 1.5 and 1.77 ns become +30.8 ps at 2.98 ns at tt_150C_1v80.
     - None yet. Slews in the gap would add about 22% to the cost of the nodes, which CI has no room for. The held-out check catches these points and their arcs are left out and listed.
     - The held-out check at tt_150C_1v80.
   * - W5
     - high
     - The middle transition alone (hdll inv_1 fall, 158.5 against 162.8 ps) gave the weight 1 at tt_100C_1v80.
     - Least squares over the node grid where the middle span is under 0.1.
     - ``weight`` tests, the ``[[watch]]`` row, ``make fit-check``.
   * - W6
     - low
     - ``kiln misses`` matched a key as a substring, so a row for an arc stood for a capacitance miss on its pin, and ``kiln fit-check`` wanted another key for the same miss.
     - Both match the whole first field of a row, and a capacitance miss has the key of its pin.
     - ``miss_keys`` in ``src/main.rs``.
   * - W7
     - low
     - ``spline_lookup`` fell back to bilinear lookup for the disable tables, whose load index has two points.
     - A spline along an index of three points or more, straight along the other.
     - ``spline_lookup_off_the_grid`` in ``src/table.rs``.
   * - X1
     - high
     - CI took 38 to 47 min on two cores, and the extracted cells, the inversion study and two more node slews add at least about 7 min.
     - Built here: the held-out runs are taken only inside each written range, and the node grid gains 2.5 and 3.5 ns. The inversion study runs each cell's sweep and bisection in one ngspice session, every arc edge of the cell on its own supply source, so that all of them bisect in the same transients (24 sweep transients and 8 for the bisection, about 40 a cell with the retries at 0.90 V and the confirmation deck). The extracted cells are not built yet (``hdll_rc:*`` in ``signoff/pending``).
     - The two-core CI time in the README, with the study's ngspice seconds, and ``the_sweep_session_against_a_fresh_deck_and_the_confirmation_deck`` in ``src/inversion.rs``.
   * - X2
     - high
     - One deck for a condition across cells would make a changed netlist change every cell's decks, let one failed instance stop every cell, and split by core count would leave a two-core and a six-core run no shared cache entry.
     - Cells never share a deck. Measured on the five hdll cells of the CI sample at five fit nodes, one deck of all took 479 s of transient analysis and one deck a cell 241 s, because every instance of a transient steps at the time points of all the others. Each cell's fit nodes and held-out runs run in the sessions of its header corner instead, which saves their model loads. Instances are split into circuits by their own work, a rule of the jobs alone. A job that fails runs again with its window doubled in a batch of its own in its session, and a cell whose jobs still fail stops with an error while every other task runs to its end.
     - ``a_failing_instance_runs_again_alone_and_stops_its_cell_only`` in ``src/ngspice_tests.rs``, ``instances_with_much_work_get_circuits_of_their_own`` in ``src/deck.rs``, and the fault copy of ``hd_netlist_for_hdll``, which takes every cell but a21oi_2 from the cache.
   * - X4
     - medium
     - hd buf_8's kit grid runs to 5 ns at tt (its input pin has ``max_transition`` 5.0), so one range a corner would cut it at 1.5 ns, and ``default_max_transition`` was written 1.5 at every corner, ss_n40C_1v44 included, where the kit has 5.
     - Each cell's range ends where the kit's grid of that cell at that corner ends; at a fitted corner it is the header range times the slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. ``default_max_transition`` is the kit's at a direct corner and the largest cell range at a fitted one.
     - ``hd_buf_8_at_tt_and_a_fitted_corner`` and ``hd_inv_1_at_tt_and_a_fitted_corner`` in ``src/range.rs``, ``opensta_looks_up_a_cut_table_as_written`` in ``src/liberty.rs``, and signoff's reference check of hd at tt_025C_1v80.
   * - N1
     - high
     - The fit put hdll ebufn_2 A to Z ``cell_rise`` at 1.816 V and the direct runs at 1.751 V. The direct runs load Z with one external capacitor (6.498 fF, the index less Z's capacitance at 1.80 V and 25 C), while the node tables take off each node's own capacitance, which moves by 0.38 fF from -40 to 125 C.
     - The fit's series of a three-state output is looked up on each node's table at the study's external load plus that node's capacitance of the pin. The fit then gives 1.750 V, 0 mV from the direct runs.
     - The CI study of hdll, whose report gives the difference for ebufn_2 A to Z rise. No unit test builds a node set with a capacitance that moves with temperature.
   * - N2
     - medium
     - A quarter of the sweep's largest step changed nothing in the confirmation deck, because ngspice's truncation-error control sets the step across an edge: hdll ebufn_2 took 24 steps from 10 to 90% of its output in both decks, and a21oi_2 26 and 27.
     - Each sweep and bisection transient counts the time points between the output's slew thresholds (a ``let`` over the waveform), and the confirmation deck's largest step is a quarter of the least mean step that the bracket's runs took there. hdll inv_1 at 1.00 V now takes 1.41 ps a step across the edge against 5.7 and 11.4 ps in the sweep.
     - ``the_sweep_session_against_a_fresh_deck_and_the_confirmation_deck`` in ``src/inversion.rs`` holds the confirmation's step across each edge to a quarter of the sweep's.
   * - N3
     - medium
     - The study passed over every disable arc and said nothing, while the written libraries carry ``three_state_disable_rise`` with a ``cell_rise`` table. A deck with Kiln's disable measure found hdll ebufn_2's flipping between 1.1 and 1.2 V.
     - Disable arcs are studied with the disable measure, the output held at half of the instance's own supply. hdll ebufn_2 ``three_state_disable_rise`` flips at 1.155 V. Its ``three_state_disable_fall``, which no library carries (E1), is studied as well.
     - The CI study of hdll, whose ebufn_2 table has both disable edges.
   * - N4
     - low
     - A ``kiln:inversion`` row naming a cell of no configuration (``sky130_fd_sc_hd__inv_l``) passed, because rows for cells that the run did not study were passed over.
     - A row whose cell belongs to the run's kit library but is not a cell of the kit fails. Rows of the library's other cells (the release set's, in a CI run) and of the other library are still passed over.
     - ``confirmations_against_the_list`` in ``src/inversion.rs``, which also fails an unlisted failed confirmation and a row with nothing failing under it.
   * - Y1
     - high
     - hdll ebufn_2 at tt_025C_1v80: the first pass split its six instances into five circuits, but the second judged the split again and started a circuit of all six, closing the five, and the third started a sixth for an instance whose circuit had been closed. The six-instance batch took 27.9 M device evaluations where circuits of one instance took 7.5 M, about 80 s of CPU and two model loads more.
     - A group runs in the live sessions that hold its instances, whole or one instance each, wherever the idling costs no more than a model load, and starts a session only for what no live session holds. Sessions are kept until the cell's step ends.
     - ``a_pass_runs_in_the_live_sessions_that_hold_its_instances`` in ``src/characterise.rs``, and the ngspice processes of each cell and corner that ``kiln run`` prints.
   * - Y2
     - low
     - The figures depend on the grouping at the level of solver noise: between one circuit of six ebufn_2 instances and five smaller ones, transitions differed by up to 0.40% and delays by up to 1.1% (0.12 ps), and the refined grids of two tables gained or lost a point.
     - None in the method. The README says so, and the committed samples are built again with the grouping that CI uses.
     - signoff's ``rebuilt`` check of the committed samples, within 1% or 0.5 ps.
   * - Y3
     - low
     - The kit report still said that the fit nodes and held-out runs of a library share their decks and split their seconds among the cells.
     - The sentence says that they run in the sessions of the cell's header corner, whose model loads they share.
     - ``reports/kit_hdll.md`` and ``reports/kit_hd.md``, read after the CI run.
   * - Y4
     - low
     - The interrupt test took the name of the circuit file of a session as the deck it ran, which is never a cache entry, so its check that a stopped deck is not cached could not fail, and it could signal while a session waited between batches.
     - The deck a session runs is the newest batch deck in its folder, and the test signals only while a batch that is not in the cache runs.
     - ``sigterm_keeps_finished_decks`` in ``tests/interrupt.rs``.
   * - Y5
     - low
     - The model load behind the grouping rule was taken as 11 s, where the sixteen one-instance decks that set the rule loaded in 7.1 to 10.0 s (7.8 s on average).
     - The load was set to 3,200 device-slots (7.8 s at 2.5 ms a device and slot). Since the section files (Z rows) it is 120.
     - ``LOAD_COST`` in ``src/characterise.rs``.
   * - Z1
     - low
     - A quoted include path with a space in it was split at the space, and ngspice would then fail on the broken line.
     - The quoted path is kept whole, and a quote left open is an error.
     - ``each_section_alone_with_absolute_paths`` and ``a_garbled_library_fails`` in ``src/spice.rs``.
   * - Z2
     - low
     - A section named in upper case got a file that no deck names, and a section given twice was written twice, the last one winning.
     - The file name is in lower case, and a section given twice is an error.
     - The same two tests.
   * - Z3
     - medium
     - The cache key hashes the folder of the model library, but ``corners/*.spice`` include models from ``libs.ref/sky130_fd_pr``, so an edit there (the reviewer changed ``special_nfet_01v8__tt.pm3.spice``) still hit the cache. This predates the section files.
     - None yet. No cell of the CI sample or the release set uses those devices (the special nFET is in hd flip-flops, latches and mux4). Hashing every file that the section's includes reach is the fix.
     - None.
   * - Z4
     - low
     - Two Kiln processes of one configuration share run folders, and each rewrote the section files for every deck and session that it started, so the other's ngspice could read a truncated file.
     - A section file is written only where it differs, through a temporary file and a rename.
     - None. Found by reading.
   * - Z5
     - low
     - ``LOAD_COST`` takes the netlist loading time (0.3 s), while Kiln records a session's load as the elapsed time until ngspice is ready (0.43 s in the reviewer's run), which would give about 170 device-slots.
     - None. Either figure gives nearly every instance of the CI sample a circuit of its own.
     - The ngspice processes and the share of model loading that ``kiln run`` prints.
   * - Z6
     - low
     - The three-state gate keeps the whole library, but its runner writes the section files too, so a library that ngspice reads and the parser rejects would stop the gate.
     - None. It stops with an error naming the library, never with a pass.
     - ``ngspice_run_fails`` in ``tests/cli.rs`` (the parser's error on a file with no section).
   * - Q1
     - high
     - Rows of ``signoff/pending`` found on the old 5 ns ranges left arcs out where their point lies past the new range: hdll inv_1 lost tt_100C_1v80 and tt_085C_1v60 to rows at 4.6 ns, and hd inv_1, nand2_1 and buf_1 kept no timing group at tt_100C_1v80.
     - A row applies by cell, arc and corner, as the rows are keyed. Every ``kiln:miss`` row was measured again by the release run under the new ranges, with every fitted corner held out, and the rows under which nothing failed were taken out.
     - The release run (``make full``) and the table of arcs written in the README.
   * - Q2
     - high
     - ``pending::tests::project_list_reads`` wanted one row of the live list, which the next measurement removed, so ``cargo test`` failed.
     - The test reads every ``kiln:miss`` row of the live list and checks only its shape.
     - ``project_list_reads`` in ``src/pending.rs``.
   * - Q3
     - medium
     - A cell's range depends on the other cells of the configuration, because the slowdown is the largest ratio over all of them: hdll inv_1 at tt_n20C_1v30 ends at 2.5 ns alone, 3.5 ns beside buf_8 and 5 ns in the CI sample.
     - None: the slowdown is taken over the library's arcs, so that one corner has one slowdown. The README says that the release set can give a cell another range than the CI sample.
     - The slowdown and ranges that ``kiln run`` prints.
   * - Q4
     - medium
     - ``kiln char --cell`` took the slowdown over the named cell alone, so ``kiln write`` after it found no header decks in the cache.
     - The fit nodes of every cell run whatever cell is named, and the slowdown is taken over all of them.
     - ``characterise_all`` in ``src/main.rs``; no test runs ``char --cell`` followed by ``write``.
   * - Q5
     - medium
     - The fault configuration of ``hd_netlist_for_hdll`` has no fitted corner, so its header was refined only to 1.5 ns where ``configs/hdll.toml`` refines to 5 ns, and no deck came from the cache.
     - With a fit but no fitted corner to set a range, the header is refined on its whole extended grid, which is as far as ``configs/hdll.toml`` refines it while a fitted corner reaches 5 ns (tt_n20C_1v30 does, in both libraries).
     - The fault stage's time in signoff's report of ``make test``.
   * - Q6
     - medium
     - The note that nothing failed under a row is written even where the row's point lies past the run's range, and two hdll a21oi_2 rows at tt_150C_1v80 (4.19 and 4.60 ns) went on that evidence.
     - None: a row stands for a miss of the arc inside the written range, and a point past it is no longer judged, so the row can go.
     - The release run, which held out tt_150C_1v80 for every cell.
   * - Q7
     - medium
     - A listed row takes the arc out before any check runs, and ``kiln misses --pending`` matches the key alone, so a fresh miss with another figure passes under an old row.
     - Rows are measured again by the release run and their figures replaced. The miss list gives a listed arc as listed, so that it can be told from a fresh miss.
     - ``apply_pending`` and its test in ``fitted_corner_weight_from_the_middle_of_the_node_grid``.
   * - Q8
     - low
     - The runs past the range sit on node-grid points, where the written value is the fit itself, so they see the fit's error and no interpolation error.
     - None: they are there to keep the long-ramp behaviour of the fit in view at 4 percent of the held-out jobs. The report says what they are.
     - The fit report's section past the range.
   * - Q9
     - low
     - Each part of a split also holds the refined grid's error off the node grid, so the parts did not add up to the miss (+0.4% and +5.7% against +5.16%).
     - A third run at the nearest node gives the refined grid's error alone, and the report says that the parts do not add up.
     - The split table of the fit report.
   * - Q10
     - low
     - At the barrier between the fit nodes and the header corners the kit's Liberty was read three times a cell and fitted corner on one thread.
     - Each cell's header range and extended grid are read once.
     - ``characterise_all`` in ``src/main.rs``.
   * - Q11
     - low
     - ``kiln char --corner tt_025C_1v80`` ran the fit nodes but left their cost out of its totals.
     - Node costs are counted whenever the nodes run.
     - The times that ``kiln char`` prints.
   * - Q12
     - low
     - The comment in ``fitted_range`` said that the hdll ss grid ends at 4.9999998 ns; its timing tables end at 5.0.
     - The comment says that a grid can end a hair under 5 ns.
     - ``cap_is_the_last_slew_at_or_below_5_ns`` in ``src/range.rs`` (made-up grid).
   * - Q13
     - low
     - Refining the header only to the longest range saves nothing in the shipped configurations, because tt_n20C_1v30 reaches the 5 ns cap for every cell, while the two new slews cost every node (hdll a21oi_2 from 9,450 to 11,560 jobs).
     - None: the rule follows the ranges, and the node slews let a fitted range end between 1.77 and 5 ns.
     - The ngspice seconds of the nodes in the fit report.
   * - Q14
     - low
     - Nothing limits a fitted supply above the highest node where the nodes stop short of 1.95 V, and a repeated supply node gives a node step of zero.
     - A repeated supply node is refused. Above the highest node and up to 1.95 V the corner is model extrapolation, as the request has it.
     - ``fitted_supply_within_the_margin`` in ``src/config.rs``.
   * - Q15
     - low
     - The three-state gate times the disable edges at the last slew of the written table, now 1.5 ns at tt_025C_1v80 in place of 5 ns, where its bound was set.
     - Not measured again at 1.5 ns: the 0 to off edge passed there at -1.7% of the pulled run.
     - ``kiln three-state`` in ``make test``.
   * - Q16
     - low
     - Rows at the slowest node (tt_n40C_1v20) match no written library, so a run never notes that nothing failed under them.
     - None: such a row is taken out of the list once the header corner's misses at that node no longer hold it.
     - ``kiln misses``.
   * - H1
     - high
     - Fitted node-grid entries went unjudged: hdll inv_1 ``cell_fall`` at 2.5 ns, 0.5 fF and tt_085C_1v60 was 5.6% low.
     - Held-out runs at edge grid points, all corners in CI; a 75 C node, a spline across temperature.
     - ``kiln fit-check``; ``temperature_spline_against_direct_runs``.
