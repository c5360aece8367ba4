# Kiln

Kiln re-characterises sky130 standard cells with ngspice 45 and writes Liberty that OpenSTA and Yosys read. We need it for supply and temperature points that the shipped sky130_fd_sc_hd and sky130_fd_sc_hdll corners do not cover. The cells are taken in twin pairs, each hdll cell beside the hd cell of the same name: a21oi_2, mux2_1, nand3_4, xor2_1, buf_8 and the three-state ebufn_2.

## Design

Kiln follows the characterisation flow of Library Characterization (Divya Akella and Abhishek Roy), slides 8 to 10: set parameters, load templates, load netlists and models, characterise, write library. It is one Rust binary, and every number it writes comes from a `.measure` in an ngspice batch run.

**Set parameters.** A configuration such as `configs/hdll.toml` is TOML whose tables come in the order of the slides. Operating conditions (process, voltage, temperature) come first, then the named supplies and the association of pins with supplies, then templates, cells and user arcs. Thresholds, slew derate, units and index grids are not written in the configuration. They are read from the header of the kit's shipped Liberty, so hdll keeps its `slew_derate_from_library` of 0.75 and hd its 1.0.

**Load templates.** A template names its index_1 (input transition) and index_2 (load). At a corner that the kit ships, the grid is the kit's own grid of that cell at that corner. Kiln then simulates the centre of every grid cell and compares it with bilinear interpolation of the table, as OpenSTA looks it up. Where a centre misses by more than 1.5% and 0.7 ps, the midpoint is added to the index that bends most there (judged from the second differences of the neighbouring entries), or to both where they bend alike. This runs at every direct corner on that corner's own grid, and the tt grid is also checked at the slowest fit node (1.20 V, -40 C) so that fitted corners keep their margin. After two passes the new centres are held to 5% or 2 ps, and an arc with a centre outside that is a miss. For hdll a21oi_2 the kit's 7 by 7 grid grows to 19 by 19 at tt_025C_1v80 and to 18 by 17 at ss_n40C_1v44 (`kiln run configs/hdll.toml`, the run recorded in `reports/kit_hdll.md`).

**Load netlists and models.** hd cells are simulated from the kit's SPICE as it is. The hdll CDL is converted to `X` instances of the full sky130_fd_pr model names, keeping `m`, `w`, `l`, `mult`, `sa`, `sb` and `sd` and dropping the CDL-only `topography`, `area` and `perim`. The device models are loaded once per ngspice process through `libs.tech/combined/sky130.lib.spice`, because loading them costs several seconds. Every run folder gets the kit's start-up file (`libs.tech/combined/spinit`) as `.spiceinit`, which sets `ngbehavior=hsa`, with `set num_threads=1` added. Without the start-up file the same decks gave hdll rising arcs at ss_n40C_1v44 about 9% faster than signoff's ngspice runs. ngspice ignores `OMP_NUM_THREADS`, and without `num_threads` two runs sharing two cores each took eight times as long as one alone.

**Characterise.** Arcs are found from each output's Liberty function, with a `when` condition for every side state in which the input changes the output. A cell marked `unconditioned` gets one arc a related pin instead, whose entries are those of the slowest side state. A user `[[arc]]` (stimulus vector, `when` and `related_pin`) replaces the arcs found for its pin pair. Decks are rendered from `templates/cell.sp` with one deck per cell, corner, refinement pass and condition. The tt corner and its fit node run as two decks side by side, so the fit node does not lengthen the chain of passes. Every arc has two instances with their own drivers and loads, one whose input rises from 0 V and one whose input falls from the supply, so that each edge starts from its own DC state, and one transient measures both edges of every arc at one grid point. Results are cached in `build/cache/` under the SHA-256 of the deck, the ngspice version and the model folder. A point whose output has not settled to within 1% of its rail by the end of the window is run again with a window twice as long, at most twice. A run or a measure that still fails stops the cell with an error naming the deck, and no value is ever filled in.

The figures are measured as follows.

| figure | measured |
|---|---|
| `cell_rise`, `cell_fall` | input at `input_threshold_pct` to output at `output_threshold_pct` |
| `rise_transition`, `fall_transition` | output time between the slew thresholds, divided by `slew_derate_from_library` |
| input ramp | a straight ramp whose time between the slew thresholds is the index times `slew_derate_from_library` |
| `rise_capacitance`, `fall_capacitance` | charge delivered by the input's source while it ramps, over the supply, at the middle slew and load of the kit grid, averaged over the side states |
| time step | a tenth of the input ramp or a thousandth of the settle window, whichever is larger, and at most 10 ps |

**Write library.** Each corner gets one file per library, named `kiln_<kit library>__<corner>.lib` (for example `build/liberty/kiln_sky130_fd_sc_hdll__tt_025C_1v80.lib`). Cell names stay the kit's. A cell, arc or corner that misses its bound is left out of the file and printed by `kiln misses` with its measured error.

At present Kiln characterises a21oi_2 in both libraries at the two corners that both kits ship, tt_025C_1v80 and ss_n40C_1v44. The voltage and temperature fit and its four corners (tt_100C_1v80, tt_085C_1v60, tt_n20C_1v30, tt_150C_1v80) are not built yet, and neither are the temperature inversion study, the twin report, the Magic-extracted cells or the other five cells. `signoff/pending` lists each part that is not built, with its reason.

## Results

Median error of every delay and slew entry against the kit's own tables, as signoff's reference check computes it (bar: 25% for plain netlists). The figures come from the runs named in `reports/kit_hdll.md` and `reports/kit_hd.md`, which also give each table kind, the worst entries and histograms.

| library | tt_025C_1v80 | ss_n40C_1v44 |
|---|---|---|
| sky130_fd_sc_hdll a21oi_2 | 15.7% | 19.1% |
| sky130_fd_sc_hd a21oi_2 | 8.6% | 17.7% |

Kiln's entries are mostly faster than the kit's, rising outputs most (the hdll `cell_rise` median is -22% at tt_025C_1v80 and -32% at ss_n40C_1v44), because the plain netlists carry no wiring capacitance and their devices no junction area (no `ad`, `as`, `pd` or `ps`). Against signoff's own ngspice runs every delay and slew item that it simulates (86 in each library, one grid point and one point between points for every table) passes at 5% or 2 ps.

## Getting started

```
make run     # build Kiln and characterise the hdll sample (configs/hdll.toml)
make test    # unit tests, both libraries, then signoff on each
```

Everything generated goes under `build/`, which git ignores. Kiln runs one ngspice a core, counting the cores as `nproc` does, so a run under `taskset -c 0,1` uses two. A `workers` entry under `[simulation]` in the configuration fixes the number instead.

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

Each signoff configuration includes the specification's locked limits (`signoff/hdll.limits.toml`) and a cell list chosen by the variable `set`. CI uses `signoff/hdll.ci.toml` (a21oi_2), and `signoff run signoff/hdll.toml -D set=full` takes all six cells from `signoff/hdll.full.toml`. The locked files are never edited here, and signoff's lock check compares them with the specification's copies. A corner is judged only where the configuration gives it a `lib`, so the fitted corners are left out and listed in `signoff/pending`. The committed samples in `liberty/` (a21oi_2 at tt_025C_1v80, both libraries) must match the fresh build within 1% or 0.5 ps.

## Commands

| command | does |
|---|---|
| `make` | builds `build/target/release/kiln` |
| `make run` | builds Kiln and runs `kiln run configs/hdll.toml` |
| `make liberty` | runs Kiln on `configs/hdll.toml` and `configs/hd.toml` |
| `make test` | `cargo test --release`, `make liberty`, `make misses`, `make mapping`, `make signoff`, `make reports`, then prints `signoff/pending` |
| `make misses` | `kiln misses` on both libraries, which fails when a miss has no row in `signoff/pending` |
| `make mapping` | maps `tests/cases/mapping/compare4.v` onto every written library with Yosys and abc (`yosys/map.sh`) |
| `make reports` | `kiln compare` on both libraries |
| `make signoff` | `signoff run` on hdll and hd, each of which must end SIGNOFF PASS or SIGNOFF OPEN |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/` |
| `kiln run CONFIG` | every step in order, for every corner of the configuration |
| `kiln plan CONFIG` | prints every cell as set up, with its notes, its arcs and the pin pairs that the kit leaves unconditioned, and runs no simulation |
| `kiln char CONFIG` | characterisation only, filling the cache |
| `kiln write CONFIG` | writes Liberty from the cache with no simulation |
| `kiln misses CONFIG [--pending FILE]` | prints the cells, arcs and corners that miss, with their measured error, and checks that each stands in FILE as `kiln:miss:CELL/CORNER/ARC` |
| `kiln compare CONFIG --signoff DIR` | the report against the kit's tables, `reports/kit_<configuration>.md`, from signoff's reference tables |
| `kiln inversion CONFIG` | the temperature inversion study (not built yet) |

## Layout

| path | contents |
|---|---|
| `src/` | the Kiln crate |
| `templates/` | SPICE deck templates |
| `configs/` | Kiln configurations, one a library |
| `signoff/` | signoff configurations, locked limits, cell lists and `pending` |
| `liberty/` | committed Liberty samples, rebuilt and compared by signoff |
| `tests/` | Rust tests, with `cases/` (inputs we wrote), `fixtures/` (files taken from elsewhere) and `faults/` (deliberate bug patches) |
| `doc/` | design notes and `design_review.rst` |
| `reports/` | short reports with histograms |
| `.ci/run` | the CI script, which installs missing tools and runs `make test` |
| `build/` | the Rust target, cache, run folders, Liberty output and signoff logs |

## CI time

On 2026-12-19, `.ci/run` on a clean clone of commit 644fa0a, with an empty HOME and under `taskset -c 0,1`, took 28 min 31 s and passed. Within it, the two Kiln runs printed 1,519 s (hdll) and 2,254 s (hd) of ngspice time while sharing the two cores, and signoff's two fault copies took 180 s. The budget is 45 minutes on two cores, and CI must end within 60.
