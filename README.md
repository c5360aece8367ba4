# Kiln

Kiln re-characterises sky130 standard cells with ngspice 45 and writes Liberty that OpenSTA and Yosys read. We need it for supply and temperature points that the shipped sky130_fd_sc_hd and sky130_fd_sc_hdll corners do not cover. The cells are taken in twin pairs, each hdll cell beside the hd cell of the same name: a21oi_2, mux2_1, nand3_4, xor2_1, buf_8 and the three-state ebufn_2. inv_1 and nand2_1 are added to both libraries, because abc maps a design onto a library only when it holds an inverter and a two-input NAND (or AND, OR, NOR).

## Design

Kiln follows the characterisation flow of Library Characterization (Divya Akella and Abhishek Roy), slides 8 to 10: set parameters, load templates, load netlists and models, characterise, write library. It is one Rust binary, and every number it writes comes from a `.measure` in an ngspice batch run.

**Set parameters.** A configuration such as `configs/hdll.toml` is TOML whose tables come in the order of the slides. Operating conditions (process, voltage, temperature) come first, then the named supplies and the association of pins with supplies, then templates, cells and user arcs. Thresholds, slew derate, units and index grids are not written in the configuration. They are read from the header of the kit's shipped Liberty, so hdll keeps its `slew_derate_from_library` of 0.75 and hd its 1.0.

**Load templates.** A template names its index_1 (input transition) and index_2 (load). At a corner that the kit ships, every table starts on the kit's own grid of that cell at that corner. Each output edge of each arc is a table pair (`cell_rise` with `rise_transition`, `cell_fall` with `fall_transition`) that is refined on its own grid. Kiln simulates the centre of every grid cell of a pair and compares it with bilinear interpolation of the pair's tables, as OpenSTA looks them up. Where a centre misses by more than 1.5% and 0.7 ps, the midpoint is added to that pair's index that bends most there (judged from the second differences of the neighbouring entries), or to both where they bend alike, and only that pair's instances are simulated at the new points. After two passes the new centres are held to 5% or 2 ps, and an arc with a centre outside that is a miss. The check runs at every direct corner on that corner's own grid. The header corner (tt_025C_1v80) anchors the fit, so its grid is the kit's tt grid extended in slew by the ss_n40C_1v44 kit slews above 1.5 ns and by 2.5 and 3.5 ns (up to 5 ns), and it is refined at the slowest fit node (1.20 V, -40 C) as well, so that both anchors of the fit keep the same margin on one grid. Its refinement stops at the longest range that a fitted corner of the cell reaches (below): grid cells past it get no centre. The refined grids are what each pair needed: on its extended grid hdll a21oi_2 at tt_025C_1v80 ends with pairs from 14 by 10 to 25 by 17, and inv_1 at 23 by 20 for its falling output (the refinement lines that `kiln run` printed in `make liberty` on 2026-12-21), before the tables are cut at the written range.

**Load netlists and models.** hd cells are simulated from the kit's SPICE as it is. The hdll CDL is converted to `X` instances of the full sky130_fd_pr model names, keeping `m`, `w`, `l`, `mult`, `sa`, `sb` and `sd` and dropping the CDL-only `topography`, `area` and `perim`. The device models are those of `libs.tech/combined/sky130.lib.spice`. ngspice reads the files of every section of a library that a `.lib` line names, and that library has nineteen, so each run folder gets a file of each section alone (`models_tt.spice` and so on) with its include paths made absolute, and decks name that file. A deck of hdll a21oi_2 loaded its models in 0.25 to 0.31 s from the tt file and in 6.0 to 8.4 s from the whole library, and printed the same measures to the last digit. The three-state gate still loads the whole library, so that it does not share the section files with the decks that it checks. Every run folder gets the kit's start-up file (`libs.tech/combined/spinit`) as `.spiceinit`, which sets `ngbehavior=hsa`, with `set num_threads=1` added. Without the start-up file the same decks gave hdll rising arcs at ss_n40C_1v44 about 9% faster than signoff's ngspice runs. ngspice ignores `OMP_NUM_THREADS`, and without `num_threads` two runs sharing two cores each took eight times as long as one alone.

**Characterise.** Arcs are found from each output's Liberty function, with a `when` condition for every side state in which the input changes the output. Where the kit ships a timing group with no `when` for a pin pair that has several side states (hd a21oi_2 B1 to Y, hd mux2_1 and xor2_1 for every input), Kiln writes the unconditioned arc of that pair beside the conditioned ones, so that the kit comparison has a like table. Its entries are those of the slowest side state, with that state's transition. A cell marked `unconditioned` gets only those. A user `[[arc]]` (stimulus vector, `when` and `related_pin`) replaces the arcs found for its pin pair and no other, as mux2_1 S to X in `configs/full`. A cell that the kit lacks is replaced by the kit cell of the same family and the nearest drive strength, judged by the ratio (hd has no nand2_6, so nand2_8 stands in), and the written library and the report say so.

Every arc edge is its own cell instance with its own driver and load, one whose input rises from 0 V and one whose input falls from the supply, so that each edge starts from its own DC state. The circuit of a group of instances is rendered from `templates/cell.sp`, and its transient slots from `templates/slots.sp`. A slot is one transient in which each instance runs at most one job, at its own grid point. The instance with the most jobs sets the slots, and each other instance takes, in order of window, the first slot whose window already holds its own, so that a slot's window and largest step follow its longest job. An instance without a job in a slot holds its input at its starting rail. ngspice's own truncation-error control sets the time step (gear integration, `trtol=0.15`, `chgtol=1e-17`), with the largest step a twentieth of the window. The plan's fixed step (a tenth of the input ramp, at most 10 ps) put hdll buf_8 `rise_transition` 19% off signoff's ngspice run at 0.1225 ns and 1.1 fF, and 126 of 850 transitions of hdll a21oi_2 at ss_n40C_1v44 more than 0.5% off a run with a tenth of that step. A point added by refinement takes its settle window from the four simulated corners of its grid cell: the latest output crossing plus five of the slowest 20 to 80% times and 50 ps. A point whose output has not settled to within 1% of its rail by the end of the window is run again with a window twice as long, at most twice. A run or a measure that still fails stops the cell with an error naming the deck, and no value is ever filled in.

An ngspice process (a session, in `src/spice.rs`) loads one circuit and then runs batch after batch of slots on it, so that the models and the circuit are read once for all of its passes. The sessions of a cell's header corner run every refinement pass of both its conditions, the retries, the held-out runs and the fit nodes, and those of its ss corner every pass there. Every instance in a transient steps at the time points of all the others, so the work of a circuit grows with the square of its instances where their edges fall at different times: the ten instances of hdll a21oi_2 at five fit nodes took 115 s of transient analysis in one circuit and 47 s in ten circuits of one instance each. An instance whose own work (its jobs times its device lines) reaches a model load (120 device-slots, 0.3 s at 2.5 ms a device and slot, or a third of that in the first pass of a corner, which runs about a fifth of the corner's jobs) therefore gets a circuit of its own, and the smaller ones share one. For the same reason cells never share a circuit: the five hdll cells of the CI sample at five fit nodes took 479 s of transient analysis in one circuit and 241 s in one a cell. A later pass runs in the live sessions that hold its instances where idling the rest costs no more than a model load, and starts a session only for an instance that none holds. Each batch is cached in `build/cache/` as the batch deck that its circuit and commands make, under the SHA-256 of that deck, the ngspice version and the model folder, so a pass that is in the cache starts no process, and the deck written beside each batch in `build/runs/` runs alone with `ngspice -b`. An entry is written only after its batch has finished and every measure has been read. ngspice buffers what it prints to a pipe until it ends, so a session prints to a pseudo-terminal, and it reads each batch as a command file (`source` of a file whose name holds `.spiceinit`), because commands typed at its input pass through readline, which made a batch take half as long again. Such a file does not set the circuit's temperature, so each `option temp` line of a batch is typed instead. The grouping moves figures by solver noise, because an instance's time points depend on the others in its circuit: between a circuit of six ebufn_2 instances and five smaller ones, transitions differed by up to 0.40% and delays by up to 1.1% (0.12 ps), and a refined grid can gain or lose a point. A run interrupted by SIGINT or SIGTERM kills the ngspice processes in progress (each has a process group of its own), starts no new one and exits with a one-line message, keeping the finished batches in the cache and writing no Liberty, miss list or times file, so the next run takes those batches from the cache. A signal that comes once the files are being written lets them finish. `kiln run` prints the batches, ngspice processes, jobs and ngspice seconds of each cell and corner, with the shares of transient analysis and of model loading, and keeps them in `build/times/` for the report.

The figures are measured as follows.

| figure | measured |
|---|---|
| `cell_rise`, `cell_fall` | input at `input_threshold_pct` to output at `output_threshold_pct` |
| `rise_transition`, `fall_transition` | output time between the slew thresholds, divided by `slew_derate_from_library` |
| input ramp | a straight ramp whose time between the slew thresholds is the index times `slew_derate_from_library` |
| `rise_capacitance`, `fall_capacitance` | charge delivered by the input's source while it ramps, over the supply, at the middle slew and load of the kit grid, averaged over the side states |
| time step | ngspice's truncation-error control (gear, `trtol=0.15`, `chgtol=1e-17`), at most a twentieth of the window and at most 50 ps |
| load of a three-state output | the index less the written capacitance of the pin, because OpenSTA adds that capacitance to the net it drives |
| `three_state_enable` | enable pin at its threshold to the output at its threshold, the output held at the other rail by a switch that opens before the edge |
| `three_state_disable_rise`, `_fall` | the output held at half the supply by an ideal source, from the enable pin's threshold to the last time the driver's current into it falls through 10% of its enabled value; the table is flat across load and its transition a scalar zero |
| `capacitance` of a three-state output | charge over swing of a ramp of the output with the driver off, over the ramp and 2 ns after it, averaged over rise and fall and over the off states |

The three-state ebufn_2 takes its arcs from the kit's `function` and `three_state` of Z: A to Z when the driver is on (`!TE_B`), and from TE_B one `three_state_enable` group (cell_rise from A high, cell_fall from A low), a `three_state_disable_rise` group (0 to off, when `!A`) and a `three_state_disable_fall` group (1 to off, when `A`). The disabled capacitance of Z is measured first at each condition, written as the pin's `capacitance` and taken off every load index of Z, so the first index of the kit grid (0.5 fF plus the kit's pin capacitance) leaves 0.43 fF (hd) and 0.47 fF (hdll) outside the cell at tt_025C_1v80. The disable delay from 1 to off steps with slew wherever the driver's current hovers near 10% as the TE_B ramp ends, so that group misses its between-point check and is left out of every library (design review E1).

**Slew ranges.** Each cell's tables at a corner end at its range, the `max_transition` written on its input pins, so that OpenSTA reports a slew past the table instead of extrapolating it. At a direct corner the range ends where the kit's grid of that cell ends (1.5 ns for most tt cells, 5 ns for hd buf_8 at tt and for every cell at ss_n40C_1v44), and the header's `default_max_transition` is the kit's (5 ns at ss_n40C_1v44). The header corner writes only its range, although its extended grid runs further for the fit, and a centre that misses past that range leaves the arc in the header's file. At a fitted corner the range is the header range times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns, and `default_max_transition` is the largest cell range in the file. The slowdown is the largest ratio, over the configuration's arcs (disable arcs aside), of the fitted transition at the middle of the node grid to the header corner's transition there. It needs the fit nodes, so they run first, with one job a unit at the header corner at that middle point, and the header corners run once every cell's nodes are done. `kiln run` prints each fitted corner's slowdown, the arc that sets it and every cell's range:

| fitted corner | hdll CI sample | hd CI sample |
|---|---|---|
| tt_100C_1v80 | 1.124 (ebufn_2 A to Z fall), 1.77 ns | 1.101 (buf_1 fall), 1.77 ns |
| tt_085C_1v60 | 1.273 (ebufn_2 enable fall), 2.5 ns | 1.226 (buf_1 fall), 2.5 ns |
| tt_n20C_1v30 | 2.854 (ebufn_2 A to Z rise), 5 ns | 2.959 (buf_1 rise), 5 ns |
| tt_150C_1v80 | 1.187 (ebufn_2 A to Z fall), 2.5 ns | 1.163 (buf_1 fall), 1.77 ns |

These come from `make liberty` on 2026-12-21 (commit 77b5bf7 for hd, c23f2ce for hdll). The slowdown is taken over the cells of the configuration, so the release set can give a cell another range than the CI sample does at the same corner. At tt_150C_1v80, 1.5 ns times 1.187 lands just past the 1.775 ns slew of the hdll grid, so that corner ends at 2.5 ns there and at 1.77 ns for hd.

**Fit.** Supply and temperature corners that the kit does not ship are fitted from twenty direct runs of tt, the fit nodes at 1.20, 1.35, 1.50, 1.70 and 1.95 V and -40, 25, 75 and 125 C. Each node is simulated on the node grid, the header corner's extended grid before refinement (11 slews by 7 loads for a21oi_2), with no refinement, in sessions of its own ahead of the header corner. For each table entry, a natural cubic spline in ln y across the four temperature nodes is evaluated at the target temperature at every supply node, carried on straight past 125 C, and a cubic spline in ln y through the five supply nodes gives the target supply. The supply spline is not-a-knot at 1.20 V and natural at 1.95 V, because the entries bend most near the lowest supply, where a natural end flattens the first interval. An entry that is not positive at every node (a delay at a long ramp and a light load) is fitted in y the same way, and so is a positive one where a supply spline in y predicts each inner supply node from the others better than one in ln y. The 75 C node is there because a long-ramp delay at a light load is not quadratic in temperature: hdll inv_1 `cell_fall` at 2.5 ns, 0.5 fF and 1.70 V is 44.5, 14.7, 16.9 and 29.3 ps at -40, 25, 75 and 125 C and 18.8 ps at 85 C, where a quadratic through -40, 25 and 125 C gives 14.7 ps and the spline through all four 19.0 ps (ngspice runs of the kit netlist, `temperature_spline_against_direct_runs` in `src/fit.rs`). The alpha-power form (ln y = a + ln V - alpha ln(V - Vt)) is fitted beside the spline for every entry, and the fit report gives its largest residual and its own held-out error, which the CI sample's table below sets beside the spline's, so the spline is written. Pin capacitance is fitted in y, from charge over swing measured at the header corner's kit-grid middle slew and load at every node, so that a fitted capacitance and a direct one are the same quantity.

A fitted corner's tables lie on the refined grid of the header corner. The fitted node-grid table is carried to each refined point by a natural cubic spline along load and then along slew for a delay table or along ln(slew) for a transition table, and the spline's own error there, known exactly at both anchors (the header corner and the slowest node, both simulated on the whole refined grid), is added as a blend of the two. The weight goes from 0 at the header corner to 1 at the slowest node, and is clamped to 0 to 1. It is ln(target/header) / ln(node/header) of the arc's transition at the middle of the node grid. Where that span is under 0.1, a 1% error of the fitted transition would move the weight by more than a tenth, so the weight is fitted instead by least squares to ln(target/header) = w ln(node/header) over every node-grid point inside the range. hdll inv_1 `fall_transition` at 0.65 ns and 7.9 fF is such a case (158.5 ps at the header corner and 162.8 ps at the slowest node), and so are the falling outputs of hdll a21oi_2 and the rising disable edge of hdll ebufn_2. Least squares for every arc would raise the weight of the rising outputs at tt_n20C_1v30 from about 0.4 to 0.6 and put two written arcs of hdll nand3_4 there outside, which the middle point does not. No entry is ever divided by another, because entries pass through zero at long ramps. At a long ramp the delay grows in step with the slew, while a light-load transition turns up where the input ramp overtakes the output's own edge, at a slew that moves with supply and temperature and that the kit's geometric slews follow in ln(slew). Carried in slew, hdll a21oi_2 A1 `fall_transition` at 0.2 ns and 0.5 fF was 1.5 ps low at tt_n20C_1v30, and carried in ln(slew), the disable delay of hd ebufn_2 at 0.2 ns was 4.5 ps high at tt_100C_1v80. Bilinear lookup of the node grid in place of the spline left 765 held-out figures of the hdll CI sample outside 5% or 2 ps, and the spline 335. A fitted corner is an operating condition with `method = "fit"` rather than a command of its own: `kiln write` (or `kiln run`) fits it from the cache with no simulation, and prints the time taken (1.01 s for the four corners of the five hdll CI cells on a shared machine). A target outside -40 to 125 C or outside 1.20 to 1.95 V is model extrapolation, which Kiln writes in the Liberty header comment and the fit report and prints when it writes the file. tt_150C_1v80 is such a corner. A fitted corner whose supply lies more than one node step (the gap between the two lowest supply nodes, 0.15 V) below the lowest supply node, or above 1.95 V, the core devices' rating, is refused when the configuration is read, with an error that names the nearest node and asks for a node nearer the corner.

A corner with `held_out = true` is simulated directly, with every state of each arc, at the refinement centres of the header corner's grid that lie inside the cell's range there, every pass of them, which lie off the node grid, at the edge points of the written tables, and at the capacitance point. The edge points are every load at the last slew inside the range and every slew at the loads up to the kit grid's second (0.5 and 1.18 fF for hdll a21oi_2). There the fit errs most, no centre lies beyond the last slew, and the written entry on the node grid is the fit itself with its whole supply and temperature error. The first slew row and the heaviest load are not held out. A probe build of commit 14d8887 that held out every written grid point of both CI samples at all four fitted corners (2026-12-21) found no arc outside at an interior grid point that was not also outside at an edge point or a centre. Every delay and transition there is held to 5% or 2 ps, whichever is larger, and every pin capacitance to 0.2 fF. An arc with a figure outside is left out of that fitted corner and listed with its worst figure, a capacitance outside leaves the cell out, and an arc that misses at either anchor is left out of the fitted corners whose range holds the slew where it missed. The corner is also simulated at the node grid's slews past the range, and the fit report gives those figures apart, as information, never judged. At a held-out corner that is not model extrapolation, each arc's worst miss is split by two more direct runs at its point: at the nearest supply node and the corner's temperature, where only the temperature fit can err, and at the corner's supply and the nearest temperature node, where only the supply fit can. `kiln fit-check` writes `reports/fit_<configuration>.md` (per corner the slowdown and each cell's range, the worst figure, a histogram of the error, the alpha-power residual and the alpha-power form's own held-out error, the figures past the range, the split of each miss, and the ngspice seconds of the nodes, held-out runs and splits) and fails on any held-out figure outside its bound whose arc is not listed by name in `signoff/pending`. A `[[watch]]` entry of the configuration (cell, arc, figure and a held-out corner) gets a row of its own in the report, whatever the cell's worst figure is: its held-out figures at the edge points of the written tables, how many are outside, the worst of them with its error and share of the bound, and whether the corner's file holds the arc. An entry with no held-out figure at an edge point fails the report. `configs/hdll.toml` names hdll inv_1 `cell_fall` at tt_100C_1v80. An arc that only signoff finds outside its bound at a corner is named in a `[[miss]]` entry of the configuration with signoff's figure, and is left out of that corner's file and listed in the same way.

Every `kiln:miss:CELL/CORNER/ARC` row of `signoff/pending`, which each configuration names as `pending`, leaves that arc out of every library that Kiln writes at that corner, whichever configuration found the miss, so that a miss of the release run at tt_100C_1v80 also keeps the arc out of the CI sample's file there, where the CI sample's own runs may not reach the release set's range. The miss list gives such an arc as listed. Where the run measured the corner (a direct corner, or a held-out one) and nothing failed under the row, it says so, and the row is then taken out of the list.

**Temperature inversion.** `kiln inversion CONFIG` finds, for every arc and output edge of every cell, the supply at which the sign of the delay's temperature slope flips, at the middle entry of the header corner's kit grid (index 3 of 7 in slew and load for the tt grids, 0.1225 ns and 0.0079 pF for hdll inv_1). The slope is delay(125 C) less delay(-40 C) over 165 C, in ps per C. The supply is swept from 0.90 to 1.90 V in steps of 0.10 V and then 1.95 V, both temperatures at each, and the first step where the sign changes is bisected until the bracket is 10 mV wide or less (6.25 mV from a step of 0.10 V). The inversion voltage is the zero of the slope interpolated linearly between the bracket's two runs. A slope of exactly zero at a sweep point is the flip itself where the signs on either side of it differ, and a touch otherwise. A second flip is reported with its sweep bracket and is not bisected. Two runs 20 mV below and above the inversion voltage must then give slopes of the bracket's signs on their own sides. An edge whose confirmation fails is reported as a miss with both slopes, and `kiln inversion` fails unless it stands in `signoff/pending` as `kiln:inversion:CELL/ARC/EDGE` (it also fails on such a row with nothing failing under it, or one that names a cell the kit lacks). Where the inversion voltage lies inside the fit's supply nodes (1.20 to 1.95 V), the report gives beside it the supply at which the fitted slope first changes sign, scanned in 1 mV steps, and the difference. The fitted slope is that of the spline across supply of the node delays at -40 and 125 C, looked up on the node grid at the study's point. For a three-state output that point is the study's external load plus each node's own capacitance of the pin, which moves by 0.38 fF from -40 to 125 C in hdll ebufn_2. Looked up at the fixed load index, the fit put its A to Z rise 65 mV above the direct runs, and at the matched load 0 mV.

Every arc edge of a cell is its own instance with its own supply source (`vvpwr` of the instance, feeding VPWR, VPB, the side inputs held high and the enable arc's hold switch), so one transient runs each edge at its own supply. The sweep and every bisection step of a cell therefore share one ngspice session, with `option temp` typed between analyses: 12 cold and 12 hot transients for the sweep, and 2 a bisection step for every edge at once. A disable arc is timed by the disable measure, its output held at half of its own supply. The window is the characterisation's (the settle time times the cube of 1.8 V over the supply), doubled up to six times where an output has not settled, because near threshold the delay grows much faster than that (hd inv_1 rising into 10 fF took 29 ns at 0.90 V and -40 C and 0.63 ns at 125 C, and hd inv_1 and nand2_1 took five doublings there). A measure still missing then stops the study with the deck's name. An edge whose arc has several side states and is written with no `when` takes the slowest state at each run, as its table does. The load of a three-state output is the index less the pin's capacitance fitted at 1.80 V and 25 C from the nodes. The confirmation runs of a cell share one deck of their own, loaded in a process of its own, whose largest time step is a quarter of the least mean step that the bracket's runs took while their outputs crossed between the slew thresholds (ngspice counts the time points there). A quarter of the sweep's largest step alone would change nothing, because ngspice's truncation-error control sets the step across an edge: hdll a21oi_2 had 38 to 47 time points across each output edge in both decks. The delay of hdll inv_1 at 1.00 V and 125 C from the session equals that of a fresh deck with the supply and `.temp` in its netlist to the printed digit, and the confirmation deck, at 1.41 ps a step across the edge against 5.7 and 11.4 ps in the sweep, gives the sweep's delays within 0.1% (`the_sweep_session_against_a_fresh_deck_and_the_confirmation_deck` in `src/inversion.rs`). The study takes the fit nodes from the cache where `kiln run` put them, and simulates them otherwise. It prints a line a cell as each finishes, then a line an edge, and writes `reports/inversion_<kit library>.md`, a table a cell, with `reports/inversion_<kit library>.png`, the slope against supply of every arc edge.

**Write library.** Each corner gets one file per library, named `kiln_<kit library>__<corner>.lib` (for example `build/liberty/kiln_sky130_fd_sc_hdll__tt_025C_1v80.lib`). Cell names stay the kit's. An arc that misses its bound is left out of the file and printed by `kiln misses` with its measured error. A cell with no arc left at a corner is left out of that corner's file as well, because OpenSTA finds no path through a cell with no timing group and says nothing about it, while abc would still map onto it. `kiln run` prints such a cell, the file's header names it, and it stands in `signoff/pending` under the key that signoff's liberty check gives it (`hd:liberty:sky130_fd_sc_hd__inv_1/tt_100C_1v80/present`). A corner with no cell left is not written, and a file that an earlier run wrote for it is removed. signoff then stops on the missing file until that corner's `lib` is taken out of its configuration and the corner stands in `signoff/pending` as `NAME:liberty:CORNER/present`. No corner of either set is empty now. `kiln untimed` fails on any written cell with no timing group. A library left with no inverter or no two-input NAND cannot be mapped by abc, and its mapping stands in `signoff/pending` as `kiln:mapping:FILE`.

At present Kiln characterises a21oi_2, mux2_1, nand3_4, xor2_1, buf_8, ebufn_2, inv_1 and nand2_1 in both libraries (and buf_1 in hd) at the two corners that both kits ship, tt_025C_1v80 and ss_n40C_1v44, and writes the four fitted corners tt_100C_1v80, tt_085C_1v60, tt_n20C_1v30 and tt_150C_1v80 from the fit. CI builds a21oi_2, inv_1, nand2_1, buf_8 and ebufn_2 of hdll and inv_1, nand2_1 and buf_1 of hd, and `make full` builds the release set, each with held-out runs at all four fitted corners. hd a21oi_2, buf_8 and ebufn_2 were cut from the CI sample, because with the fit the sample of both libraries came to about 12,700 s of ngspice as each run recorded it while sharing the cores, past the 45-minute budget on two cores. CI runs the temperature inversion study on the CI sample of both libraries, and `make full` on the release set. The twin report and the Magic-extracted cells are not built yet. `signoff/pending` lists each part that is not built, with its reason.

## Results

Median error of every delay and slew entry against the kit's own tables, as signoff's reference check computes it (bar: 25% for plain netlists), with the figure without ebufn_2 in brackets. The CI sample figures come from `make signoff` and `make reports` of commit 6c840fa on 2026-12-22 (`reports/kit_hdll.md`, `reports/kit_hd.md`), and the release set figures from `make full` of commit 512b6da on the same day, with `signoff run -D set=full` (`reports/full/`). Each table is compared inside the written range, so tt_025C_1v80 ends at the kit's 1.5 ns for most cells. The kit ships hd tt_100C_1v80, so that fitted corner is compared as well, in the hd CI sample on all three cells. Each report gives every table kind of every cell, each timing type of ebufn_2 apart, the arcs that were compared, Kiln's disable tables against the kit's, histograms and the ngspice seconds of each cell and corner.

| library | cells | tt_025C_1v80 | ss_n40C_1v44 | tt_100C_1v80 (fitted) |
|---|---|---|---|---|
| sky130_fd_sc_hdll | CI sample: a21oi_2, inv_1, nand2_1, buf_8, ebufn_2 | 10.8% (9.9%) | 15.1% (14.3%) | not shipped |
| sky130_fd_sc_hd | CI sample: inv_1, nand2_1, buf_1 | 7.3% | 18.5% | 7.8% |
| sky130_fd_sc_hdll | release set: the CI sample, mux2_1, nand3_4, xor2_1 | 13.8% (13.4%) | 19.5% (18.9%) | not shipped |
| sky130_fd_sc_hd | release set: the same cells and buf_1 | 10.9% (10.7%) | 19.1% (19.0%) | 10.9% (10.5%) |

Against signoff's own ngspice runs every delay and slew item that it simulates passes at 5% or 2 ps, except the items of ebufn_2 whose load differs by Z's own capacitance (the 'tool:' rows above): one grid point and one point between points for every table. ebufn_2 is slower in the kit at light loads than in Kiln (hd A to Z `cell_rise` 87.8 ps in the kit against Kiln's 57.8 ps at the first index, tt_025C_1v80), because only 0.43 fF lies outside the cell there and the plain netlist has no wiring. Kiln's 0 to off disable delays lie a median of 31% (tt) and 26% (ss) below the kit's in hdll, as `reports/kit_hdll.md` gives them; the 1 to off edge is not written (design review E1). Kiln's entries are mostly faster than the kit's, rising outputs most (hdll a21oi_2 `cell_rise` by a median of 21% at tt_025C_1v80 and 26% at ss_n40C_1v44), because the plain netlists carry no wiring capacitance and their devices no junction area (no `ad`, `as`, `pd` or `ps`). The release library of hd leaves out the two arcs with no `when` of mux2_1 from A0 and A1 at tt_025C_1v80, and so at every fitted corner. Their rise transition misses between grid points after two passes at 1.29 ns of slew (5.4% and 5.5%), inside the written range. They stand in `signoff/pending`, and the conditioned arcs of the same pins are written.

The fitted corners of the CI sample, written by `kiln run` and held out by `kiln fit-check` at all four corners (`reports/fit_hdll.md` and `reports/fit_hd.md`, written by `kiln fit-check` at commit 512b6da on 2026-12-22 from the cache of `make liberty`), compare with direct runs inside their ranges as follows. Figures on the written grid points, most of them edge points, are also counted apart.

| library | | tt_100C_1v80 | tt_085C_1v60 | tt_n20C_1v30 | tt_150C_1v80 (extrapolation) |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll | range | 1.77 ns | 2.5 ns | 5 ns | 2.5 ns |
| | outside 5% or 2 ps | 0 of 11,899 | 0 of 13,187 | 5 of 15,978 | 2 of 13,187 |
| | of them on grid points | 0 of 2,908 | 0 of 3,151 | 3 of 3,720 | 0 of 3,151 |
| | alpha-power form, outside | 282 | 1,062 | 763 | 351 |
| sky130_fd_sc_hd | range | 1.77 ns | 2.5 ns | 5 ns | 1.77 ns |
| | outside 5% or 2 ps | 0 of 6,594 | 0 of 7,428 | 23 of 8,860 | 0 of 6,594 |
| | of them on grid points | 0 of 1,598 | 0 of 1,764 | 6 of 2,072 | 0 of 1,598 |
| | alpha-power form, outside | 88 | 547 | 661 | 57 |

Every figure outside belongs to an arc that is left out of that corner and listed. In hdll these are inv_1 at tt_n20C_1v30 (`rise_transition` at 0.20 ns and 0.5 fF, +5.6% and 2.37 ps), buf_8 at tt_n20C_1v30, and ebufn_2's enable at tt_150C_1v80. In hd they are inv_1 and both arcs of nand2_1 at tt_n20C_1v30, on light-load rise transitions. hd inv_1 holds at tt_150C_1v80 in the CI sample (-5.3% and 1.76 ps), but is left out there because the release set, whose range there is 2.5 ns, misses it and its row applies to both sets. hdll inv_1 `cell_fall` at tt_100C_1v80, which the configuration names in a `[[watch]]` entry, is +5.51% and 1.27 ps at its worst edge point (1.77 ns and 0.88 fF), 64% of the bound. Direct runs of hdll inv_1 at tt_100C_1v80 at every written grid point and every centre between grid points of its four tables (1,189 points, a deck of the kit netlist run apart from Kiln on 2026-12-22) found none outside, the worst that same point. Pin capacitance lies within 0.008 fF of the direct runs at every corner.In run P the fit nodes cost 840 s (hdll) and 219 s (hd) of ngspice, the held-out runs at the four corners 322 s and 223 s, and the split runs 2 s and 4 s, most of it loading the models, as the runs recorded them while sharing two cores.

The release run held out all four fitted corners for the whole release set (`make full` at commit 512b6da on 2026-12-22, from the cache of the release set's runs at the fit nodes, the header corners and the held-out corners, writing `reports/full/fit_hdll.md` and `reports/full/fit_hd.md`). Figures outside 5% or 2 ps inside each range, against those of the release run at commit 7211efb, whose held-out runs took the centres alone and whose fit had three temperature nodes:

| library | tt_100C_1v80 | tt_085C_1v60 | tt_n20C_1v30 | tt_150C_1v80 (extrapolation) |
|---|---|---|---|---|
| sky130_fd_sc_hdll, range | 1.77 ns | 2.5 ns | 5 ns | 2.5 ns |
| sky130_fd_sc_hdll, now | 0 of 21,263 | 0 of 23,563 | 5 of 28,614 | 2 of 23,563 |
| sky130_fd_sc_hdll, at 7211efb | 3 of 17,801 | 3 of 19,834 | 15 of 24,294 | 167 of 19,834 |
| sky130_fd_sc_hd, range | 1.77 ns (buf_8 5 ns) | 2.5 ns (buf_8 5 ns) | 5 ns | 2.5 ns (buf_8 5 ns) |
| sky130_fd_sc_hd, now | 15 of 35,873 | 0 of 40,236 | 123 of 50,963 | 63 of 40,236 |
| sky130_fd_sc_hd, at 7211efb | 200 of 30,617 | 108 of 34,544 | 626 of 44,192 | 1,068 of 34,544 |

Of the figures now outside, 0, 0, 3 and 0 (hdll) and 9, 0, 33 and 14 (hd) lie on written grid points. The release set's slowdowns are 1.139, 1.292, 2.859 and 1.230 (hdll, set by mux2_1 and xor2_1) and 1.116, 1.250, 3.519 and 1.183 (hd), and every range is the same as at 7211efb. Past the ranges, the runs at the node grid's slews put 21 of 2,028 hdll and 118 of 2,784 hd figures outside at tt_100C_1v80, and 0 of 1,352 and 15 of 1,856 at tt_150C_1v80, against 55, 253, 153 and 377 at 7211efb. Arcs written against arcs characterised, counted from the Liberty that each run wrote, at 7211efb and now:

| library | arcs characterised | tt_025C_1v80 | ss_n40C_1v44 | tt_100C_1v80 | tt_085C_1v60 | tt_n20C_1v30 | tt_150C_1v80 |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll, at 7211efb | 26 | 25 | 25 | 24 | 23 | 17 | 14 |
| sky130_fd_sc_hdll, now | 26 | 25 | 25 | 25 | 25 | 23 | 24 |
| sky130_fd_sc_hd, at 7211efb | 36 | 33 | 35 | 21 | 26 | 6 | 7 |
| sky130_fd_sc_hd, now | 36 | 33 | 35 | 32 | 33 | 17 | 30 |

Every arc written at 7211efb is written now. In hdll the arcs left out at the fitted corners are those of the CI sample above, and mux2_1, nand3_4 and xor2_1 are written at every corner. The `[[miss]]` entry that signoff's runs had put on hdll mux2_1 A0 to X when A1&!S at tt_n20C_1v30 was taken out, and `signoff run -D set=full` passes the arc. In hd the output transitions at tt_n20C_1v30 still miss by 5.5% to 8.6%, most of them at light loads (a21oi_2 B1, nand3_4, xor2_1, buf_8, nand2_1, inv_1 and ebufn_2 A to Z). Their splits put 1.3% to 5.6% in the supply fit and 1.6% to 5.1% in the refined grid at the node itself (1.35 V, -40 C), so neither part alone explains them. hd inv_1 at tt_150C_1v80 misses on `cell_fall` at 2.5 ns and 2.45 fF (+16.9% and 2.30 ps), a long-ramp delay of 14 ps. Every arc left out stands in `signoff/pending` with its figure, 47 `kiln:miss` rows for both sets. In the release run of 47d8219, which simulated every point, the fit nodes cost 3,206 s (hdll) and 5,063 s (hd) of ngspice, its held-out runs 1,660 s and 2,286 s and its splits 5 s and 6 s, as the runs recorded them. `kiln run` took 21 min 5 s for hdll and 32 min 22 s for hd side by side on cores 2 to 7, while a CI run used cores 0 and 1.

A cell with no arc left at a corner is left out of that corner's file. These are the cells left out in the Liberty that `make liberty` (CI sample) and `make full` (release set) wrote at commit 512b6da on 2026-12-22, where the release set ended SIGNOFF OPEN with exactly these `present` items open. No cell is left out at a direct corner, and no corner is left empty.

| library | set | tt_100C_1v80 | tt_085C_1v60 | tt_n20C_1v30 | tt_150C_1v80 |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll | CI sample and release set | | | inv_1, buf_8 | |
| sky130_fd_sc_hd | CI sample | | | inv_1, nand2_1 | inv_1 |
| sky130_fd_sc_hd | release set | buf_8 | | inv_1, nand2_1, buf_8, nand3_4 | inv_1 |

A netlist that uses a left-out cell cannot be timed with that corner's file. OpenSTA 3.1.0 warns that the module is not found and makes a black box of the instance, so that `report_checks` finds no path (one hd inv_1 between two ports, linked against the tt_100C_1v80 file that commit 8ad5d19 wrote without it). abc cannot map a design onto the three libraries that hold no inverter: hd at tt_n20C_1v30 and tt_150C_1v80, and hdll at tt_n20C_1v30. They stand in `signoff/pending` under `kiln:mapping` rows. Two written cells of the release set keep some arcs but none from one input, so OpenSTA times nothing from that input (`kiln:input-arcs`).

The temperature inversion study, run by `kiln inversion` at commit 99ddfc2 on 2026-12-21, found these flips between 0.90 and 1.95 V. Every one was confirmed by its runs 20 mV on either side, so no `kiln:inversion` row stands in the list. The seconds are ngspice's as the runs recorded them, on six cores shared with the other library's study. The study of the release set at commit 47d8219 (`reports/full/inversion_*.md`) and of the CI sample in run P of commit 6b6fbcc (`reports/inversion_*.md`), each with its plot, found the same flips, brackets and confirmations, and only the fit's estimates moved with the fit.

| library | set | cells | arc edges | flip (rising, falling) | inversion voltages | ngspice seconds |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll | CI sample | 5 | 24 | 13 (3, 10) | 1.044 to 1.863 V | 60 s in 10 processes, 52 s of it transient analysis |
| sky130_fd_sc_hd | CI sample | 3 | 8 | 3 (0, 3) | 1.105 to 1.160 V | 8 s in 5 processes |
| sky130_fd_sc_hdll | release set | 8 | 50 | 34 (11, 23) | 1.044 to 1.863 V | 317 s in 16 processes |
| sky130_fd_sc_hd | release set | 9 | 70 | 20 (1, 19) | 1.017 to 1.916 V | 410 s in 16 processes |

Falling outputs flip between 1.02 and 1.35 V, faster hot below and slower hot above. The rising outputs of the single-stage cells, which pull up through hvt pfets, and every rising output of hd but the disable edge of ebufn_2 are still faster hot at 1.95 V (-0.003 to -0.22 ps/C there) and do not flip, which agrees with the kit's tt_100C_1v80 rise transitions at 0.97 to 1.00 times those of tt_025C_1v80. In hdll the rising outputs of the two-stage cells (buf_8, mux2_1, xor2_1 and ebufn_2 A to Z) flip at 1.53 to 1.80 V, and the rising disable edge of ebufn_2 flips at 1.155 V in hdll and 1.218 V in hd. Where the fit's nodes hold the flip (31 edges of the release set), the fit's estimate at commit 47d8219 lies within 3 mV for 25 of them and within 15 mV for all but one: hdll ebufn_2 `three_state_disable_fall` at 1.329 V against the fit's 1.250 V. That edge is the 1 to off disable that steps with slew and is left out of every library (design review E1), and its slope jumps at 1.33 V in the plot rather than crossing zero smoothly.

Before the fit, the release set took 18 min 27 s on six cores for both libraries, 84 core-minutes of user time, with the fit node checked at tt_025C_1v80. Refinement by table pair ran hdll a21oi_2 at tt_025C_1v80 with its fit node in 7,440 arc-edge points, where one grid for the cell had needed 14,920. Timed as whole processes in one sitting on two cores, with a fresh cache for each of two runs, hdll a21oi_2 at ss_n40C_1v44 alone took a median of 95 s of CPU against 193 s for commit 1fd3d45, a ratio of 0.50 (0.43 to 0.57), and 83 s of wall time against 192 s.

## Getting started

```
make run     # build Kiln and characterise the hdll sample (configs/hdll.toml)
make test    # unit tests, both libraries, then signoff on each
make full    # the release set of both libraries, judged by signoff with -D set=full (outside CI)
```

Everything generated goes under `build/`, which git ignores. Kiln runs one ngspice a core, counting the cores as `nproc` does, so a run under `taskset -c 0,1` uses two. A `workers` entry under `[simulation]` in the configuration fixes the number instead.

Kiln is built in release for its runs and its tests alike, so `make test` compiles every dependency once. liberty-db's Liberty parser is generic, and a release build compiles generic code again in every crate that calls it, so Kiln calls the parser from one small crate of its own (`crates/liberty-reader`). The binary, its unit tests and every fault copy then share one compiled parser, and the Kiln crate alone compiles in about 40 s on two cores. Kiln's own code is built at opt-level 1 and the parser at 2. Neither level changed the Liberty that `kiln write` wrote or the time that it and `kiln plan` took, and each cut the compile time.

## Tools

| tool | used for |
|---|---|
| Rust and cargo | building Kiln |
| ngspice 45 | every simulation |
| OpenSTA, Yosys | reading the written Liberty (run by signoff); Yosys and abc also map a small design onto every written library (`make mapping`) |
| Magic | extracting cells from the kit layout (for hdll_rc, not built yet) |
| signoff | the project's sign-off tool |
| sky130A PDK | models, netlists and shipped Liberty, found under `$PDK_ROOT` |

`signoff` judges what Kiln has just written. It reads every Liberty file with OpenSTA and Yosys, simulates delays and slews again in ngspice on and between grid points, and compares the tables with the kit's own. It is configured in `signoff/hdll.toml` and `signoff/hd.toml`, and `make test` runs each of them whole. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and lets CI pass, but it only says that everything that failed stands in `signoff/pending`.

Each signoff configuration includes the specification's locked limits (`signoff/hdll.limits.toml`) and a cell list chosen by the variable `set`. CI uses `signoff/hdll.ci.toml` (a21oi_2, inv_1, nand2_1, buf_8 and ebufn_2, run under the name `hdll-ci`; hd's is inv_1, nand2_1 and buf_1), which also holds the committed-sample comparison and the deliberate bugs, and `signoff run signoff/hdll.toml -D set=full` takes the release set from `signoff/hdll.full.toml` (the six cells, inv_1 and nand2_1) under the name `hdll-full`, so that a pending row can name either. The locked files are never edited here, and signoff's lock check compares them with the specification's copies. A corner is judged only where the configuration gives it a `lib`, and all six corners have one. Every cell of the list is judged at every corner, so a cell that Kiln leaves out of a corner's file fails its item `CELL/CORNER/present`, which stands in `signoff/pending`. The committed samples in `liberty/` (the CI sample at tt_025C_1v80, both libraries) must match the fresh build within 1% or 0.5 ps.

signoff loads an output with the full load index. For the three-state Z of ebufn_2, whose index counts the pin's own capacitance as OpenSTA does (design review R2), its delay and slew items therefore run on a load 2.4 to 3.0 fF heavier than Kiln's, and many fail, with Kiln's entries 5% to 55% below. They stand in `signoff/pending` under a row whose reason starts with 'tool:'. For each failing item, Kiln's table looked up at signoff's load plus Z's capacitance lies within 3.5% (hd) and 5.5% (hdll) of signoff's figure. The same items fail alike at the fitted corners. In their place, `kiln three-state` (`make three-state`, run by `make test` before signoff) holds, at the direct corners of hdll, every delay and transition table of ebufn_2 to 5% or 2 ps against direct runs from its own template (`templates/gate.sp`) at every grid point and every grid-cell centre, with the external load equal to the index less Z's written capacitance. It also times each written disable edge again with Z pulled to the other rail through 1 kohm, at the last slew and first load of its table, within 25%, and compares Z's capacitance with the small-signal admittance of Z with TE_B high, averaged over 37 biases and both levels of A, within 25%. Both bounds catch a factor of 2. A group that Kiln did not write passes the gate only where Kiln's own miss list names it. Its report goes to `build/three_state/`.

The deliberate bugs are patches in `tests/faults/`, each applied by signoff to a copy of the project.

| fault | planted in | fails |
|---|---|---|
| `previous_corner_supply` | Liberty writer | `liberty:ss_n40C_1v44/conditions` (1.8 V written for 1.44 V) |
| `kelvin_temperature` | Liberty writer | `liberty:tt_025C_1v80/conditions` (298.15 written for 25) |
| `hd_netlist_for_hdll` | netlist loading: hd a21oi_2 simulated for hdll a21oi_2, rebuilt at tt_025C_1v80 alone (`tests/cases/faults/hdll_tt.toml`, where a21oi_2 is refined at its own condition only, with `fit_anchor = false`, and every other cell comes from the cache) | `arcs`, on the tables of hdll a21oi_2 against signoff's runs of the hdll netlist |
| `ebufn2_table_off` | Liberty writer: the four entries around one interior grid cell of the A to Z `cell_rise` of ebufn_2 written 8% high | `kiln three-state configs/hdll.toml`, which must print `A->Z cell_rise misses` |
| `tempco_sign_flipped_held_out` | fit: the written tables take the fit at the temperature mirrored about 25 C, which enters the temperature coefficient with its sign flipped; the slowdown, and with it the ranges and the header corner's refinement, is taken from the fit apart from the tables, so the copy is fitted again from the cache | `kiln fit-check configs/hdll.toml`, which must print `on arcs that are not listed` |
| `correction_sign_flipped` | fit: the header corner's interpolation error enters the correction with its sign flipped, which changes no entry on the node grid | `kiln fit-check configs/hdll.toml`, which must print `on arcs that are not listed` |
| `arcless_cell_written` | Liberty writer: a cell with no arc left at a corner is written all the same, with no timing group | `make untimed`, which must print `no timing group in sky130_fd_sc_hdll__buf_8, sky130_fd_sc_hdll__inv_1` (both have no arc left at tt_n20C_1v30) |

signoff copies the project, `build/` included, to a folder under `/var/tmp` for each fault. A fault's `make build` there takes every dependency from the copied target folder and compiles only the patched Kiln crate. Incremental compilation would not shorten that, because rustc drops its incremental cache when the working folder differs from the one that wrote it, so the release profile stays non-incremental. signoff's arcs check no longer sees the flipped temperature coefficient, because every fitted corner of the CI sample is held out and the copy leaves every arc that misses out of its files.

## Commands

| command | does |
|---|---|
| `make` | builds `build/target/release/kiln` |
| `make run` | builds Kiln and runs `kiln run configs/hdll.toml` |
| `make liberty` | runs Kiln on `configs/hdll.toml` and `configs/hd.toml` |
| `make test` | `cargo test --release`, `make liberty`, `make inversion`, `make misses`, `make untimed`, `make mapping`, `make three-state`, `make fit-check`, `make signoff`, `make reports`, then prints `signoff/pending` |
| `make inversion` | `kiln inversion` on both libraries side by side, which takes the fit nodes from the cache that `make liberty` filled |
| `make three-state` | `kiln three-state` on hdll, whose CI sample holds ebufn_2 |
| `make fit-check` | `kiln fit-check` on both libraries |
| `make misses` | `kiln misses` on both libraries, which fails when a miss has no row in `signoff/pending` |
| `make untimed` | `kiln untimed` on every written library, which fails on any cell with no timing group |
| `make mapping` | maps `tests/cases/mapping/compare4.v` onto every written library with Yosys and abc (`yosys/map.sh`); a library that holds a cell with no timing group fails, one that abc cannot map is OPEN only where `signoff/pending` lists it as `kiln:mapping:FILE`, and a `kiln:mapping` row that names no written library fails |
| `make reports` | `kiln compare` on both libraries |
| `make signoff` | `signoff run` on hdll and hd, each of which must end SIGNOFF PASS or SIGNOFF OPEN |
| `make full` | runs Kiln on `configs/full/hdll.toml` and `configs/full/hd.toml`, runs `make untimed` and `make mapping`, runs signoff with `-D set=full` and writes the kit, fit and inversion reports to `reports/full/` |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/` |
| `kiln run CONFIG` | every step in order, for every corner of the configuration |
| `kiln plan CONFIG` | prints every cell as set up, with its notes, its arcs and the pin pairs that the kit leaves unconditioned, and runs no simulation |
| `kiln char CONFIG [--cell CELL] [--corner CORNER]` | characterisation only, filling the cache; where the configuration has fitted corners, the fit nodes of every cell run whatever cell is named, because each corner's slowdown is taken over all of them |
| `kiln write CONFIG` | writes Liberty from the cache with no simulation |
| `kiln misses CONFIG [--pending FILE]` | prints the cells, arcs and corners that miss, with their measured error, and checks that each stands in FILE as `kiln:miss:CELL/CORNER/ARC` |
| `kiln compare CONFIG --signoff DIR [--reports DIR]` | the report against the kit's tables, `reports/kit_<configuration>.md`, from signoff's reference tables, by table kind and by cell (each timing type of a three-state cell apart, and the median with and without it), with the arcs compared, Kiln's disable tables against the kit's, and the ngspice seconds of each cell and corner |
| `kiln fit-check CONFIG --pending FILE [--reports DIR]` | the held-out check of every fitted corner with `held_out = true`, from the cache, and the fit report `reports/fit_<configuration>.md`; fails on a figure outside its bound whose arc is not listed in FILE, and where no corner is held out |
| `kiln untimed LIBERTY...` | fails on any cell of the files that holds no timing group, and on a file that cannot be read or holds no cell |
| `kiln three-state CONFIG...` | the gating check of ebufn_2 in the written libraries of each configuration, its disable check and its capacitance check, against direct runs; fails on any miss and on anything that cannot run |
| `kiln inversion CONFIG [--reports DIR]` | the temperature inversion study of every cell, `reports/inversion_<kit library>.md` and its PNG; fails where a confirmation fails on an edge with no `kiln:inversion` row in the configuration's `pending` list, and on a row with nothing failing under it |

## Layout

| path | contents |
|---|---|
| `src/` | the Kiln crate |
| `crates/liberty-reader/` | the call of liberty-db's Liberty parser, in a crate of its own so that it is compiled once |
| `templates/` | SPICE deck templates |
| `configs/` | Kiln configurations, one a library: the CI sample, and the release set in `configs/full/` |
| `signoff/` | signoff configurations, locked limits, cell lists and `pending` |
| `liberty/` | committed Liberty samples, rebuilt and compared by signoff |
| `tests/` | Rust tests, with `cases/` (inputs we wrote), `fixtures/` (files taken from elsewhere) and `faults/` (deliberate bug patches) |
| `doc/` | design notes and `design_review.rst` |
| `reports/` | short reports with histograms |
| `.ci/run` | the CI script, which installs missing tools and runs `make test` |
| `build/` | the Rust target, cache, run folders, Liberty output and signoff logs |

## CI time

`.ci/run` was timed on clean clones of main beside the shared folder, with an empty HOME, under `taskset -c 0,1` and with the machine's other cores idle, on 2026-12-21 and 2026-12-22. The stages are timed between the lines that each printed, in seconds.

| stage | 26472d3, run A | 26472d3, run B | 605a15a, run C | 088b486, run D | f271664, run E | ec89fec, run G | 03c22a6, run M | 6b6fbcc, run P | 070c88f, run T |
|---|---|---|---|---|---|---|---|---|---|
| `cargo build --release` | 278 | 272 | 261 | 240 | 353 | 280 | 214 | 189 | 233 |
| `cargo test --release` | 97 | 94 | 73 | 73 | 92 | 71 | 74 | 65 | 83 |
| `make liberty`, both libraries side by side | 1,126 | 1,025 | 681 | 840 | 864 | 908 | 611 | 784 | 909 |
| `make inversion`, both libraries side by side | | | | | | | 29 | 27 | 32 |
| misses, untimed cells and mapping | 7 | 9 | 6 | 12 | 10 | 9 | 7 | 5 | 8 |
| three-state gate | 68 | 76 | 59 | 99 | 72 | 64 | 42 | 44 | 53 |
| fit-check | 16 | 20 | 16 | 23 | 18 | 38 | 26 | 25 | 29 |
| signoff of hdll with its faults (seven, six in run P) | 548 | 519 | 469 | 600 | 617 | 726 | 488 | 402 | 512 |
| signoff of hd | 16 | 17 | 12 | 16 | 22 | 18 | 11 | 11 | 10 |
| reports and pending | 10 | 10 | 7 | 12 | 12 | 10 | 6 | 6 | 7 |
| total, set-up included | 36 min 7 s | 34 min 3 s | 26 min 27 s | 31 min 57 s | 34 min 22 s | 35 min 31 s | 25 min 9 s | 25 min 58 s | 31 min 17 s |

Clean runs of 3c20910 had taken 38 min 21 s to 46 min 43 s. Runs A and B have the sessions and the parser in a crate of its own, and their median of 35 min 5 s missed the 35-minute target by 5 s. Runs C and D add the section files of the models, which cut a model load from 6 to 8 s to 0.3 s, and their median is 29 min 12 s. Run D was slower than run C in every stage that simulates, by about a fifth, with the same code and cores 0 and 1 busy for all but 0.2% of its Kiln stage, so the host was slower during it. Run E is of f271664, which after run D changed only the README, the reports, texts of the pending list and the configuration of the timing below. It was slower than run C in every stage, its Rust build, which no commit since 26472d3 changed in its dependencies, by a third, and the median of runs C, D and E is 31 min 57 s. Every run passed, the lock check included, and runs C, D and E wrote the same Liberty and reports but for the commit and the seconds. signoff's faults took 569 s in run D by its own count. Between runs C and D only the unit tests of the section-file parser changed. Run C shared core 7 with a 30 s test build of the next commit during its own Rust stage. Run G, on 2026-12-21, is of ec89fec, which adds the slew ranges: the two node slews at 2.5 and 3.5 ns, the fit nodes run ahead of the header corners, the held-out runs inside each range with the runs past it, and the split runs. Its Kiln stage recorded 1,733 s of ngspice for hdll in 80 processes and 905 s for hd in 26 (91% and 90% of it transient analysis, 2% model loading), against 1,330 s and 580 s in run C, and its fit-check now reads the cache for the split runs as well. signoff's faults took 696 s by its own count. Run M, also on 2026-12-21, is of 03c22a6, which adds the temperature inversion study. Its `make inversion` stage took 29 s, in which the study recorded 37 s of ngspice for the five hdll cells in 10 processes and 10 s for the three hd cells in 5, and it wrote the same reports as the committed ones but for the commit and the seconds. Its Kiln stage recorded 1,159 s of ngspice for hdll in 80 processes and 604 s for hd in 26, against 1,733 s and 905 s in run G with the same decks, so the host was faster during run M in every stage that simulates, and its Rust build too. signoff's faults took 468 s by its own count. Run P, also on 2026-12-21, is of 6b6fbcc, which holds out all four fitted corners, at the edge points of the written tables as well as the centres, with twenty fit nodes. Its Kiln stage recorded 1,501 s of ngspice for hdll in 83 processes and 703 s for hd in 28 (92% and 89% of it transient analysis), and signoff's six faults took 384 s by its own count. Run T, on 2026-12-22, is of 070c88f, which leaves a cell with no arc left out of its corner's file, lists the mapping of each library left without the cells that abc needs, and adds `make untimed` and a seventh fault (`arcless_cell_written`). Its Kiln stage recorded 1,748 s of ngspice for hdll in 83 processes and 896 s for hd in 28 (92% and 90% of it transient analysis), against 1,501 s and 703 s in run P with the same decks, so the host was slower during it. signoff's seven faults took 488 s by its own count.

Kiln's ngspice seconds as each run recorded them, while the two libraries shared the two cores:

| run | hdll | hd |
|---|---|---|
| 3c20910 (the issue's run, other runs on the other cores) | 3,872 s, 70% transient analysis | 1,883 s, 43% transient analysis |
| A | 2,200 s in 27 processes, 76% transient analysis, 19% model loading | 995 s in 6 processes, 85% and 10% |
| C | 1,330 s in 52 processes, 92% transient analysis, 2% model loading | 580 s in 16 processes, 91% and 2% |

With a load of 0.3 s, nearly every instance of the CI sample has a circuit of its own, which is why the number of processes rose. signoff's seven fault copies took 448 s in run C by its own count, against 28 min 45 s in the issue's run of 3c20910 and 985 s in the last clean run of 3c20910.

Timed as whole processes on 2026-12-21, in one sitting on cores 4 and 5 with the others idle, two runs of each in turn and a fresh build folder for every run, `kiln run tests/cases/bench/hdll_ebufn_2_tt.toml` (hdll ebufn_2 at tt_025C_1v80 alone, refined at the slowest fit node as in CI) took a median of 100 s of CPU and 67 s of wall time with the binary of 088b486, against 427 s and 315 s with that of 3c20910, a CPU ratio of 0.235 (0.226 to 0.244). Before the section files, at 70b739e, the same comparison gave a ratio of 0.41 (152 s against 371 s), and hdll a21oi_2 at tt_025C_1v80 0.55 (302 s against 553 s, one run each).

hdll ebufn_2 at tt_025C_1v80 recorded 813 s for 2,884 jobs at 3c20910 (0.28 s a job, against 0.09 s for a21oi_2). Its six instances (A to Z and the enable edge, each way, and the two disable edges) then shared one circuit, and the disable instances have jobs at only two of the seven loads, so about two thirds of the instance-slots idled while still being stepped. Every instance of a transient steps at the time points of all the others, and each slot's window was set by its slowest job. Packing one job per instance per slot, a session of its own for an instance whose work pays for a load, and the section files brought the same corner to 171 s for 2,892 jobs in run C (0.06 s a job), 95% of it transient analysis.

Kiln is built and tested in the release profile only, so the dependencies are compiled once. Its crate is still compiled twice, as the binary and as the harness of its unit tests, which live in the binary crate. Each fault copy compiles only the patched Kiln crate, in 55 to 82 s in run C and 65 to 96 s in run D (the build.log of each fault, with two copies building side by side), where a copy of 3c20910 took 3 min 8 s to 5 min 24 s in the issue's run. Timed alone from an empty target folder under `taskset -c 2,3` on 2026-12-20, `cargo build --release` followed by `cargo test --release --no-run` took 325 s of wall time and 616 s of CPU, against 610 s and 915 s at 3c20910.
