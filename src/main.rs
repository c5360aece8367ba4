// kiln: re-characterise sky130 standard cells with ngspice and write Liberty

mod characterise;
mod config;
mod deck;
mod fit;
mod fit_report;
mod gate;
mod inversion;
mod inversion_report;
mod kit;
mod liberty;
mod logic;
mod measure;
mod netlist;
mod pending;
mod range;
mod refine;
mod slope;
mod report;
#[cfg(test)] mod ngspice_tests;
mod spice;
mod table;

use anyhow::{Context, Result, bail};
use characterise::{CellCorner, CellPlan, RunContext, Miss};
use clap::{Parser, Subcommand};
use config::{Config, Method};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "kiln", about = "Re-characterise sky130 standard cells with ngspice and write Liberty")]
struct Cli {
    /// folder for the cache, run folders and written files
    #[arg(long, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// every step in order, for every corner of the configuration
    Run { config: PathBuf },
    /// print every cell's notes and arcs as planned, with no simulation
    Plan { config: PathBuf },
    /// characterise only, filling the cache
    Char {
        config: PathBuf,
        #[arg(long)]
        cell: Option<String>,
        #[arg(long)]
        corner: Option<String>,
    },
    /// write Liberty from the cache, with no simulation
    Write { config: PathBuf },
    /// print the cells, arcs and corners that miss, with their measured error
    Misses {
        config: PathBuf,
        /// fail unless every miss stands in this list of unmet figures
        #[arg(long)]
        pending: Option<PathBuf>,
    },
    /// write the report against the kit's tables from signoff's reference tables
    Compare {
        config: PathBuf,
        /// signoff's output folder of this library
        #[arg(long)]
        signoff: PathBuf,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
    },
    /// the held-out check: every fitted corner that the configuration holds out against its direct runs
    FitCheck {
        config: PathBuf,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// the list of unmet figures, where an arc left out of a fitted corner must stand by name
        #[arg(long)]
        pending: PathBuf,
    },
    /// the temperature inversion study: the supply at which each arc edge's delay-temperature slope flips
    Inversion {
        config: PathBuf,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
    },
    /// fail on any cell of these Liberty files that holds no timing group
    Untimed {
        #[arg(required = true)]
        libraries: Vec<PathBuf>,
    },
    /// check ebufn_2 in the written Liberty against direct runs: its tables, its disable arcs and the capacitance of Z
    ThreeState {
        #[arg(required = true)]
        configs: Vec<PathBuf>,
        /// folder for the reports, one a library and corner
        #[arg(long)]
        reports: Option<PathBuf>,
    },
}

struct Flow {
    config: Config,
    kit: kit::Kit,
    thresholds: kit::Thresholds,
    plans: Vec<CellPlan>,
    build: PathBuf,
}

impl Flow {
    /// the configuration's file name without its extension, which names its run folders and miss list
    fn stem(&self) -> String {
        self.config.path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default()
    }
}

fn set_up(path: &Path, build: &Path) -> Result<Flow> {
    // set parameters
    let mut config = Config::load(path)?;
    let kit = kit::Kit::new(&config.library.kit).with_context(|| format!("{}: library.kit", path.display()))?;
    let stand_ins = stand_in_cells(&mut config, &kit).with_context(|| format!("{}: cell", path.display()))?;
    let names: Vec<String> = config.cell.iter().map(|c| c.name.clone()).collect();
    let header = kit.corner(&config.library.header_corner, &names).with_context(|| format!("{}: library.header_corner", path.display()))?;

    // load netlists
    let mut plans = Vec::new();
    for cell in &config.cell {
        let plan = characterise::plan_cell(&config, &kit, cell, &header.cells[&cell.name]);
        let plan = match stand_ins.get(&cell.name) {
            Some(note) => {
                let mut plan = plan.context(note.clone())?;
                plan.notes.insert(0, note.clone());
                plan
            }
            None => plan?,
        };
        plans.push(plan);
    }
    Ok(Flow { thresholds: header.thresholds.clone(), config, kit, plans, build: build.to_path_buf() })
}

/// Puts the nearest sibling in place of every cell that the kit lacks, and returns the notes by the sibling's name.
fn stand_in_cells(config: &mut Config, kit: &kit::Kit) -> Result<BTreeMap<String, String>> {
    let corner = config.library.header_corner.clone();
    let listed = kit.cell_names(&corner)?;
    let mut notes = BTreeMap::new();
    for index in 0..config.cell.len() {
        let requested = config.cell[index].name.clone();
        if listed.contains(&requested) {
            continue;
        }
        let (sibling, note) = kit.stand_in(&corner, &requested, &listed)?;

        // user arcs and supply rules of the requested cell follow it to the sibling
        config.cell[index].name = sibling.clone();
        for arc in config.arc.iter_mut().filter(|arc| arc.cell == requested) {
            arc.cell = sibling.clone();
        }
        for rule in config.pin_supply.iter_mut().filter(|rule| rule.cell == requested) {
            rule.cell = sibling.clone();
        }
        notes.insert(sibling, note);
    }

    let mut seen = BTreeSet::new();
    for cell in &config.cell {
        if !seen.insert(&cell.name) {
            match notes.get(&cell.name) {
                Some(note) => bail!("cell {} is configured twice: {note}, and it is named as well", cell.name),
                None => bail!("cell {} is configured twice", cell.name),
            }
        }
    }
    Ok(notes)
}

/// Every cell's notes, arcs and kit unconditioned pairs, one item a line and fields two spaces apart.
fn plan_text(flow: &Flow) -> String {
    let mut out = String::new();
    for plan in &flow.plans {
        let _ = writeln!(out, "cell  {}", plan.config.name);
        for note in &plan.notes {
            let _ = writeln!(out, "  note  {note}");
        }
        for arc in &plan.arcs {
            let origin = if arc.user { "user" } else { "discovered" };
            let when = arc.when.as_deref().unwrap_or("always");
            let kind = match arc.kind {
                logic::Kind::Combinational => String::new(),
                logic::Kind::Enable { output_rises } => format!("  enable to {}", if output_rises { 1 } else { 0 }),
                logic::Kind::Disable { output_rises } => format!("  disable from {}", if output_rises { 0 } else { 1 }),
            };
            let _ = writeln!(out, "  arc  {}  {}  {when}  {}  {origin}{kind}", arc.related_pin, arc.pin, arc.sense().liberty());
        }
        for (related, pin) in &plan.kit_unconditioned {
            let _ = writeln!(out, "  kit unconditioned  {related}  {pin}");
        }
        for (related, pin) in logic::pin_pairs(&plan.arcs) {
            let states: Vec<&logic::Arc> = plan.arcs.iter().filter(|a| a.related_pin == related && a.pin == pin && a.kind == logic::Kind::Combinational).collect();
            if states.is_empty() {
                continue;
            }
            let _ = writeln!(out, "  pin sense  {related}  {pin}  {}", logic::combined_sense(&states).liberty());
        }
        for written in characterise::written_arcs(plan) {
            let when = written.arc.when.as_deref().unwrap_or("always");
            let timing = match written.timing {
                characterise::Timing::Combinational => String::new(),
                timing => format!("  {}", timing.liberty()),
            };
            let _ = writeln!(out, "  written  {}  {}  {when}  {}  {} states{timing}", written.arc.related_pin, written.arc.pin, written.sense.liberty(), written.states.len());
        }
    }
    out
}

/// What characterisation gave: the tables of every direct and fitted corner, the cost of the fit
/// nodes and held-out runs, and the fit of each cell and fitted corner.
struct Characterised {
    corners: Vec<CellCorner>,
    costs: Vec<CellCorner>,
    fits: Vec<FitOutcome>,
}

struct FitOutcome {
    cell: String,
    corner: String,
    summary: characterise::FitSummary,
    /// the slowdown of the corner and the cell's range there, ns
    slowdown: f64,
    range: f64,
    held_out: Option<Vec<characterise::HeldOutPoint>>,
    /// the figures at the runs past the range, reported and never judged
    beyond: Option<Vec<characterise::HeldOutPoint>>,
    /// the same figures from the alpha-power form across supply, which is not written
    alpha_power: Option<Vec<characterise::HeldOutPoint>>,
    /// each miss inside the range split into its temperature and supply parts
    splits: Vec<characterise::Split>,
    /// why the split did not run, where it was read from a cache that does not hold it
    split_error: Option<String>,
}

enum Task<'a> {
    Direct(&'a CellPlan, &'a config::OperatingCondition),
    Nodes(&'a CellPlan),
    /// the header corner refined up to a slew, with the held-out runs in its sessions
    Anchor(&'a CellPlan, &'a config::OperatingCondition, &'a [(&'a config::OperatingCondition, f64)], f64),
}

enum Done {
    Direct(CellCorner),
    Nodes(Box<characterise::NodeSet>),
    Anchor(Box<characterise::Anchor>),
}

/// Runs tasks on the configuration's workers, started in the order given, so that the longest go
/// first. Every task runs to its end, whatever another gave.
fn run_tasks(flow: &Flow, context: &RunContext, tasks: Vec<Task>, what: &str) -> Vec<Result<Done>> {
    let progress = indicatif::ProgressBar::new(tasks.len() as u64);
    if let Ok(style) = indicatif::ProgressStyle::with_template(&format!("{{bar:30}} {{pos}}/{{len}} {what} {{msg}}")) {
        progress.set_style(style);
    }
    let results: Vec<std::sync::Mutex<Option<Result<Done>>>> = tasks.iter().map(|_| std::sync::Mutex::new(None)).collect();
    let pool = match rayon::ThreadPoolBuilder::new().num_threads(flow.config.workers()).build() {
        Ok(pool) => pool,
        Err(error) => return vec![Err(error.into())],
    };
    pool.install(|| {
        rayon::scope_fifo(|scope| {
            for (task, slot) in tasks.iter().zip(&results) {
                let progress = &progress;
                scope.spawn_fifo(move |_| {
                    let result = match task {
                        Task::Direct(plan, corner) => characterise::direct(context, plan, corner).map(Done::Direct).with_context(|| format!("{} at {}", plan.config.name, corner.name)),
                        Task::Nodes(plan) => characterise::nodes(context, plan).map(|nodes| Done::Nodes(Box::new(nodes))).with_context(|| format!("{} at the fit nodes", plan.config.name)),
                        Task::Anchor(plan, corner, targets, refine_to) => characterise::anchor(context, plan, corner, targets, *refine_to)
                            .map(|anchor| Done::Anchor(Box::new(anchor)))
                            .with_context(|| format!("{} at {}", plan.config.name, corner.name)),
                    };
                    *slot.lock().unwrap_or_else(std::sync::PoisonError::into_inner) = Some(result);
                    progress.inc(1);
                });
            }
        })
    });
    progress.finish_and_clear();
    results
        .into_iter()
        .map(|slot| slot.into_inner().unwrap_or_else(std::sync::PoisonError::into_inner).unwrap_or_else(|| Err(anyhow::anyhow!("a task gave no result"))))
        .collect()
}

/// Fails with every error given, each printed, the interrupt first where there was one.
fn all_or_fail<T>(results: Vec<Result<T>>) -> Result<Vec<T>> {
    spice::check_interrupt()?;
    let (done, failed): (Vec<_>, Vec<_>) = results.into_iter().partition(Result::is_ok);
    let mut failed: Vec<anyhow::Error> = failed.into_iter().filter_map(Result::err).collect();
    match failed.len() {
        0 => Ok(done.into_iter().filter_map(Result::ok).collect()),
        1 => Err(failed.remove(0)),
        count => {
            for error in &failed {
                eprintln!("kiln: {error:#}");
            }
            bail!("{count} tables stopped, each named above")
        }
    }
}

/// The transient work of a cell a slot: its instances times its devices, to start the largest first.
fn size_of(plan: &CellPlan) -> usize {
    let instances: usize = plan.arcs.iter().map(|arc| [true, false].iter().filter(|&&rises| arc.output_rises(rises).is_some()).count()).sum();
    instances * characterise::devices(&plan.netlist)
}

fn characterise_all(flow: &Flow, cell: Option<&str>, corner: Option<&str>, cache_only: bool) -> Result<Characterised> {
    let runner = spice::Runner::new(&flow.build, &flow.stem(), flow.kit.models_path());
    let context = RunContext { config: &flow.config, kit: &flow.kit, thresholds: &flow.thresholds, runner: &runner, cache_only };
    let fitted: Vec<&config::OperatingCondition> = flow.config.operating_conditions.iter().filter(|c| c.method == Method::Fit).collect();
    let plans: Vec<&CellPlan> = flow.plans.iter().filter(|plan| cell.is_none_or(|c| c == plan.config.name)).collect();
    let header = &flow.config.library.header_corner;
    if let Some(name) = corner
        && fitted.iter().any(|c| c.name == name)
    {
        bail!("corner {name} is fitted: run its cells with no corner named, which simulates the fit nodes");
    }

    // fitted corners need the header corner and the nodes, so they come only with no corner named;
    // the header corner needs the nodes wherever there are fitted corners, to know how far to refine
    let fitting = !fitted.is_empty() && corner.is_none();
    let direct: Vec<&config::OperatingCondition> = flow.config.operating_conditions.iter().filter(|c| c.method == Method::Direct && corner.is_none_or(|name| name == c.name)).collect();
    let with_header = direct.iter().any(|c| &c.name == header);
    let needs_nodes = !fitted.is_empty() && with_header;
    let mut order: Vec<&CellPlan> = plans.clone();
    order.sort_by_key(|plan| std::cmp::Reverse(size_of(plan)));

    // the fit nodes of every cell, because the slowdown is taken over all of them whatever cell is
    // named, and every direct corner but the header, largest cells first
    let mut every: Vec<&CellPlan> = flow.plans.iter().collect();
    every.sort_by_key(|plan| std::cmp::Reverse(size_of(plan)));
    let mut tasks = Vec::new();
    if needs_nodes {
        tasks.extend(every.iter().map(|plan| Task::Nodes(plan)));
    }
    for plan in &order {
        tasks.extend(direct.iter().filter(|c| &c.name != header).map(|c| Task::Direct(plan, c)));
    }
    if tasks.is_empty() && !with_header {
        bail!("nothing to characterise: no cell and corner match");
    }
    let mut corners = Vec::new();
    let mut node_sets: BTreeMap<String, characterise::NodeSet> = BTreeMap::new();
    let mut outcomes = Vec::new();
    for done in run_tasks(flow, &context, tasks, "fit nodes and corners") {
        match done {
            Ok(Done::Direct(record)) => outcomes.push(Ok(record)),
            Ok(Done::Nodes(nodes)) => {
                node_sets.insert(nodes.cost.cell.clone(), *nodes);
            }
            Ok(Done::Anchor(_)) => outcomes.push(Err(anyhow::anyhow!("a header corner ran before its fit nodes"))),
            Err(error) => outcomes.push(Err(error)),
        }
    }
    corners.extend(all_or_fail(outcomes)?);
    let node_set = |name: &str| node_sets.get(name).context("the fit nodes of a cell were not characterised");

    // each fitted corner's slowdown over the library's arcs, and each cell's range there
    let mut ranges: BTreeMap<(String, String), f64> = BTreeMap::new();
    let mut slowdowns: BTreeMap<String, f64> = BTreeMap::new();
    let mut refine_to: BTreeMap<String, f64> = BTreeMap::new();
    let mut grids: BTreeMap<String, (f64, Vec<f64>)> = BTreeMap::new();
    let with_fit = characterise::fit_header(&flow.config).is_some();
    for plan in &every {
        let end = header_range(flow, plan)?;
        let extended = if with_fit { characterise::node_grid(&flow.config, &flow.kit, &plan.config)?.0 } else { Vec::new() };
        // with a fit but no fitted corner to set it, the header is refined on its whole extended grid
        let limit = if fitted.is_empty() { extended.last().copied().unwrap_or(end) } else { end };
        refine_to.insert(plan.config.name.clone(), limit);
        grids.insert(plan.config.name.clone(), (end, extended));
    }
    if needs_nodes {
        for target in &fitted {
            let mut ratios = Vec::new();
            for plan in &every {
                ratios.extend(characterise::middle_ratios(node_set(&plan.config.name)?, target)?);
            }
            let slowdown = range::slowdown(&ratios).with_context(|| format!("the slowdown of {}", target.name))?;
            let largest = ratios.iter().max_by(|a, b| (a.1 / a.2).total_cmp(&(b.1 / b.2))).map(|r| r.0.as_str()).unwrap_or_default();
            let mut line = format!("{}: slowdown {slowdown:.3} ({largest}), range", target.name);
            for plan in &every {
                let (header_end, extended) = &grids[&plan.config.name];
                let end = range::fitted_range(*header_end, slowdown, extended).with_context(|| format!("the range of {} at {}", plan.config.name, target.name))?;
                let _ = write!(line, " {} {end} ns,", short_name(&plan.config.name));
                ranges.insert((plan.config.name.clone(), target.name.clone()), end);
                let longest = refine_to.entry(plan.config.name.clone()).or_insert(end);
                *longest = longest.max(end);
            }
            println!("{}", line.trim_end_matches(','));
            slowdowns.insert(target.name.clone(), slowdown);
        }
    }
    let range_of = |plan: &str, target: &str| ranges.get(&(plan.to_string(), target.to_string())).copied().context("a fitted corner has no range");

    // the header corner of the largest cells first, refined up to the longest range of its fitted
    // corners, with its held-out runs
    let mut targets: BTreeMap<String, Vec<(&config::OperatingCondition, f64)>> = BTreeMap::new();
    for plan in &plans {
        let mut list = Vec::new();
        if fitting {
            for target in fitted.iter().filter(|c| c.held_out) {
                list.push((*target, range_of(&plan.config.name, &target.name)?));
            }
        }
        targets.insert(plan.config.name.clone(), list);
    }
    let mut tasks = Vec::new();
    for plan in &order {
        for corner in direct.iter().filter(|c| &c.name == header) {
            tasks.push(Task::Anchor(plan, corner, &targets[&plan.config.name], refine_to[&plan.config.name]));
        }
    }
    let mut anchors = BTreeMap::new();
    let mut outcomes = Vec::new();
    for done in run_tasks(flow, &context, tasks, "header corners") {
        match done {
            Ok(Done::Anchor(anchor)) => {
                outcomes.push(Ok(anchor.header.clone()));
                anchors.insert(anchor.header.cell.clone(), anchor);
            }
            Ok(_) => outcomes.push(Err(anyhow::anyhow!("a header corner task gave something else"))),
            Err(error) => outcomes.push(Err(error)),
        }
    }
    corners.extend(all_or_fail(outcomes)?);
    if fitting && anchors.len() != plans.len() {
        bail!("the header corner of a cell was not characterised");
    }

    let mut costs: Vec<CellCorner> = Vec::new();
    let mut fits = Vec::new();
    if fitting {
        let started = std::time::Instant::now();
        let mut records = Vec::new();
        for plan in &plans {
            let anchor = &anchors[&plan.config.name].header;
            let nodes = node_set(&plan.config.name)?;
            for target in &fitted {
                let range = range_of(&plan.config.name, &target.name)?;
                let (record, summary) = characterise::fitted(plan, anchor, nodes, target, fit::Supply::Spline, range).with_context(|| format!("{} fitted at {}", plan.config.name, target.name))?;
                records.push(record);
                fits.push(FitOutcome {
                    cell: plan.config.name.clone(),
                    corner: target.name.clone(),
                    summary,
                    slowdown: slowdowns[&target.name],
                    range,
                    held_out: None,
                    beyond: None,
                    alpha_power: None,
                    splits: Vec::new(),
                    split_error: None,
                });
            }
        }
        println!("fitted {} corners of {} cells in {:.2} s, with no simulation", fitted.len(), plans.len(), started.elapsed().as_secs_f64());
        for plan in &every {
            costs.push(node_set(&plan.config.name)?.cost.clone());
        }

        // direct runs at the held-out corners, at points the fit never used
        for plan in &plans {
            let anchor = &anchors[&plan.config.name];
            let Some((results, cost)) = &anchor.held_out else { continue };
            for result in results {
                let record = records.iter_mut().find(|r| r.cell == plan.config.name && r.corner.name == result.corner).context("a held-out corner was not fitted")?;
                let points = characterise::compare_held_out(record, result)?;
                let beyond = characterise::compare_beyond(record, result)?;
                characterise::apply_held_out(record, &points);
                let target = fitted.iter().find(|t| t.name == result.corner).context("a held-out corner is not a target")?;
                let (alternative, _) = characterise::fitted(plan, &anchor.header, node_set(&plan.config.name)?, target, fit::Supply::AlphaPower, result.range)?;
                let outcome = fits.iter_mut().find(|f| f.cell == plan.config.name && f.corner == result.corner).context("a held-out corner has no fit")?;
                outcome.alpha_power = Some(characterise::compare_held_out(&alternative, result)?);
                outcome.held_out = Some(points);
                outcome.beyond = Some(beyond);
            }
            costs.push(cost.clone());
        }

        // each miss inside the range at an interior corner, split into its temperature and supply parts
        let mut wanted = Vec::new();
        for outcome in fits.iter().filter(|f| f.held_out.is_some()) {
            let target = fitted.iter().find(|t| t.name == outcome.corner).context("a held-out corner is not a target")?;
            if extrapolation(&flow.config, target).is_some() {
                continue;
            }
            let points = outcome.held_out.as_deref().unwrap_or_default();
            let mut labels: Vec<&str> = points.iter().filter(|p| p.outside && !p.figure.ends_with("capacitance")).map(|p| p.label.as_str()).collect();
            labels.sort();
            labels.dedup();
            let worst: Vec<characterise::HeldOutPoint> = labels
                .iter()
                .filter_map(|label| characterise::worst_point(points.iter().filter(|p| p.outside && p.label == *label)).cloned())
                .collect();
            if !worst.is_empty() {
                let plan = plans.iter().find(|p| p.config.name == outcome.cell).context("a fitted cell has no plan")?;
                wanted.push((*plan, *target, outcome.range, worst));
            }
        }
        let pool = rayon::ThreadPoolBuilder::new().num_threads(flow.config.workers()).build()?;
        let split: Vec<Result<(Vec<characterise::Split>, CellCorner)>> = pool.install(|| {
            use rayon::prelude::*;
            wanted
                .par_iter()
                .map(|(plan, target, range, worst)| {
                    characterise::split_misses(&context, plan, &anchors[&plan.config.name].header, node_set(&plan.config.name)?, target, *range, worst)
                        .with_context(|| format!("{} split at {}", plan.config.name, target.name))
                })
                .collect()
        });
        // a run stops on a split that fails; a command that reads the cache keeps the error for
        // its report, because a fit changed by a fault misses at points that were never split
        let split = if cache_only { split } else { all_or_fail(split)?.into_iter().map(Ok).collect() };
        for ((plan, target, _, _), found) in wanted.iter().zip(split) {
            let outcome = fits.iter_mut().find(|f| f.cell == plan.config.name && f.corner == target.name).context("a split has no fit")?;
            match found {
                Ok((splits, cost)) => {
                    outcome.splits = splits;
                    costs.push(cost);
                }
                Err(error) => outcome.split_error = Some(format!("{error:#}")),
            }
        }
        corners.extend(records);
    } else if needs_nodes {
        for plan in &every {
            costs.push(node_set(&plan.config.name)?.cost.clone());
        }
    }
    for listed in &flow.config.miss {
        if let Some(record) = corners.iter_mut().find(|r| r.cell == listed.cell && r.corner.name == listed.corner) {
            characterise::apply_listed(record, listed).with_context(|| format!("{}: miss", flow.config.path.display()))?;
        }
    }
    if let Some(path) = &flow.config.library.pending {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the list of unmet figures {}", path.display()))?;
        let listed = pending::listed_misses(&text, &path.display().to_string())?;
        let held: Vec<&str> = if fitting { fitted.iter().filter(|c| c.held_out).map(|c| c.name.as_str()).collect() } else { Vec::new() };
        for record in corners.iter_mut() {
            let measured = record.corner.method == Method::Direct || held.contains(&record.corner.name.as_str());
            characterise::apply_pending(record, &listed, &path.display().to_string(), measured);
        }
    }
    Ok(Characterised { corners, costs, fits })
}

/// The last slew of a cell's kit grid at the header corner, where its written range ends there.
fn header_range(flow: &Flow, plan: &CellPlan) -> Result<f64> {
    let header = flow.config.operating_conditions.iter().find(|c| c.name == flow.config.library.header_corner).context("the header corner is not a corner of the configuration")?;
    let (slews, _) = characterise::direct_grid(&flow.config, &flow.kit, &plan.config, header)?;
    slews.last().copied().context("empty slew index")
}

/// A cell's name without its library's prefix.
fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

/// Writes the Liberty files and the miss list, with any other files of the command, and removes
/// the files of corners that are not written.
fn write_all(flow: &Flow, results: &[CellCorner], others: Vec<(PathBuf, String)>) -> Result<Vec<Miss>> {
    let (mut files, unwritten, misses) = library_files(flow, results)?;
    files.extend(others);
    write_files(&files)?;
    remove_unwritten(&unwritten)?;
    Ok(misses)
}

/// The Liberty file of every corner and the miss list, as written text, the files of the corners
/// left with no cell, and the misses. A cell with no arc left is left out of its corner's file.
fn library_files(flow: &Flow, results: &[CellCorner]) -> Result<(Vec<(PathBuf, String)>, Vec<PathBuf>, Vec<Miss>)> {
    let output = &flow.config.library.output.clone().unwrap_or_else(|| flow.build.join("liberty"));
    let mut files = Vec::new();
    let mut unwritten = Vec::new();
    let mut misses = Vec::new();
    for corner in &flow.config.operating_conditions {
        let found: Vec<(&CellPlan, &CellCorner)> = flow
            .plans
            .iter()
            .filter_map(|plan| results.iter().find(|r| r.cell == plan.config.name && r.corner.name == corner.name).map(|r| (plan, r)))
            .collect();
        for (_, result) in &found {
            misses.extend(result.misses.iter().cloned());
        }
        let (cells, arcless) = characterise::corner_cells(found);
        let arcless: Vec<&str> = arcless.into_iter().map(short_name).collect();
        if !arcless.is_empty() {
            println!("left out of {}, with no arc left: {}", corner.name, arcless.join(", "));
        }
        let path = output.join(liberty::file_name(&flow.config.library.kit, &corner.name));
        if cells.is_empty() {
            println!("{} is not written: no cell is left in it", path.display());
            unwritten.push(path);
            continue;
        }
        let mut header_comment = vec![format!(
            "configuration {}, kit {}, corner {}{}",
            flow.config.path.display(),
            flow.config.library.kit,
            corner.name,
            if corner.method == Method::Fit { ", fitted from the fit nodes and the header corner with no simulation" } else { "" }
        )];
        if !arcless.is_empty() {
            header_comment.push(format!("cells left out, with no arc left after their misses (see the miss list): {}", arcless.join(", ")));
        }
        for (plan, _) in &cells {
            header_comment.extend(plan.notes.iter().cloned());
        }
        if let Some(line) = extrapolation(&flow.config, corner) {
            eprintln!("{line}");
            header_comment.push(line);
        }
        let default_max_transition = if corner.method == Method::Direct && flow.kit.ships(&corner.name) {
            flow.kit.corner(&corner.name, &[])?.default_max_transition
        } else {
            cells.iter().map(|(_, result)| result.range).fold(f64::NEG_INFINITY, f64::max)
        };
        let library = liberty::Library { config: &flow.config, corner, thresholds: &flow.thresholds, cells, header_comment, default_max_transition };
        files.push((path, liberty::write(&library)));
    }
    files.push(misses_file(flow, &misses));
    Ok((files, unwritten, misses))
}

/// Removes the file that an earlier run wrote for a corner that is not written now, so that no
/// check reads it.
fn remove_unwritten(paths: &[PathBuf]) -> Result<()> {
    for path in paths.iter().filter(|path| path.exists()) {
        std::fs::remove_file(path).with_context(|| format!("cannot remove {}", path.display()))?;
        println!("removed {}, written by an earlier run", path.display());
    }
    Ok(())
}

/// Writes the files of a command unless an interrupt has come, so that an interrupted run leaves
/// the files of the last run that finished. Liberty files are announced.
fn write_files(files: &[(PathBuf, String)]) -> Result<()> {
    spice::check_interrupt()?;
    for (path, text) in files {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        }
        std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
        if path.extension().is_some_and(|extension| extension == "lib") {
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

/// The line that marks a corner as model extrapolation: outside -40 to 125 C, or for a fitted
/// corner outside the supplies of its fit.
fn extrapolation(config: &Config, corner: &config::OperatingCondition) -> Option<String> {
    let reason = match (corner.method, config.fit.get(&corner.process)) {
        (Method::Fit, Some(grid)) => fit::extrapolation(&fit::Nodes { voltages: grid.voltage.clone(), temperatures: grid.temperature.clone() }, corner.voltage, corner.temperature),
        _ if corner.temperature < -40.0 || corner.temperature > 125.0 => Some(format!("model extrapolation: temperature {} C is outside -40 to 125 C", corner.temperature)),
        _ => None,
    }?;
    Some(format!("corner {} ({} V, {} C): {reason}", corner.name, corner.voltage, corner.temperature))
}

fn misses_path(flow: &Flow) -> PathBuf {
    flow.build.join("misses").join(format!("{}.txt", flow.stem()))
}

fn misses_file(flow: &Flow, misses: &[Miss]) -> (PathBuf, String) {
    let mut text = String::new();
    for miss in misses {
        text.push_str(&miss.line());
        text.push('\n');
    }
    (misses_path(flow), text)
}

/// Prints the decks, jobs and ngspice seconds of each cell and corner, and returns the times file.
fn report_time(flow: &Flow, characterised: &Characterised) -> (PathBuf, String) {
    let results: Vec<&CellCorner> = characterised.corners.iter().filter(|r| r.corner.method == Method::Direct).chain(&characterised.costs).collect();
    let share = |part: f64, whole: f64| if whole > 0.0 { 100.0 * part / whole } else { 0.0 };
    let mut table = format!("{}\n", report::TIMES_HEADER);
    for result in &results {
        for line in &result.refinement {
            println!("{} {}: {line}", result.cell, result.corner.name);
        }
        println!(
            "{} {}: {} decks ({} from the cache), {} ngspice processes, {} jobs, {:.0} s of ngspice, {:.0}% of it in transient analysis and {:.0}% in model loading",
            result.cell,
            result.corner.name,
            result.decks.len() + result.cached_decks,
            result.cached_decks,
            result.processes,
            result.simulated_points,
            result.elapsed_seconds,
            share(result.analysis_seconds, result.elapsed_seconds),
            share(result.load_seconds, result.elapsed_seconds)
        );
        table.push_str(&format!(
            "{}\t{}\t{}\t{}\t{:.1}\t{:.1}\t{:.1}\n",
            result.cell,
            result.corner.name,
            result.decks.len() + result.cached_decks,
            result.simulated_points,
            result.elapsed_seconds,
            result.analysis_seconds,
            result.load_seconds
        ));
    }
    let analysis: f64 = results.iter().map(|r| r.analysis_seconds).sum();
    let elapsed: f64 = results.iter().map(|r| r.elapsed_seconds).sum();
    let load: f64 = results.iter().map(|r| r.load_seconds).sum();
    let decks: usize = results.iter().map(|r| r.decks.len()).sum();
    let cached: usize = results.iter().map(|r| r.cached_decks).sum();
    let processes: usize = results.iter().map(|r| r.processes).sum();
    println!(
        "{decks} decks run and {cached} from the cache, in {processes} ngspice processes; {elapsed:.0} s of ngspice in all, {:.0}% of it in transient analysis and {:.0}% in model loading, as recorded when each deck ran",
        share(analysis, elapsed),
        share(load, elapsed)
    );
    (times_path(flow), table)
}

fn times_path(flow: &Flow) -> PathBuf {
    flow.build.join("times").join(format!("{}.tsv", flow.stem()))
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(cli) {
        // an interrupt also fails the decks it stopped, and only the interrupt is reported
        if spice::interrupted() {
            eprintln!("kiln: {}", spice::Interrupted);
        } else {
            eprintln!("kiln: {error:#}");
        }
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match &cli.command {
        Command::Run { config } => {
            let flow = set_up(config, &cli.build)?;
            spice::stop_on_interrupt()?;
            let results = characterise_all(&flow, None, None, false)?;
            let times = report_time(&flow, &results);
            let misses = write_all(&flow, &results.corners, vec![times])?;
            print_misses(&misses);
        }
        Command::Plan { config } => {
            let flow = set_up(config, &cli.build)?;
            print!("{}", plan_text(&flow));
        }
        Command::Char { config, cell, corner } => {
            let flow = set_up(config, &cli.build)?;
            spice::stop_on_interrupt()?;
            let results = characterise_all(&flow, cell.as_deref(), corner.as_deref(), false)?;
            write_files(&[report_time(&flow, &results)])?;
        }
        Command::Write { config } => {
            let flow = set_up(config, &cli.build)?;
            spice::stop_on_interrupt()?;
            let results = characterise_all(&flow, None, None, true)?;
            let misses = write_all(&flow, &results.corners, Vec::new())?;
            print_misses(&misses);
        }
        Command::Misses { config, pending } => {
            let flow = set_up(config, &cli.build)?;
            let path = misses_path(&flow);
            let text = std::fs::read_to_string(&path).with_context(|| format!("no miss list at {}; run kiln run first", path.display()))?;
            if text.trim().is_empty() {
                println!("no misses");
            } else {
                print!("{text}");
            }
            let misses = Miss::parse_list(&text, &path.display().to_string())?;
            if let Some(pending) = pending {
                let listed = std::fs::read_to_string(pending).with_context(|| format!("cannot read {}", pending.display()))?;
                let unlisted: Vec<&Miss> = misses.iter().filter(|miss| !listed_key(&listed, &miss_key(miss))).collect();
                if !unlisted.is_empty() {
                    bail!("{} misses have no row in {}; the first wants the key {}", unlisted.len(), pending.display(), miss_key(unlisted[0]));
                }
            }
        }
        Command::Compare { config, signoff, reports } => {
            let flow = set_up(config, &cli.build)?;
            // a fitted corner that the kit ships is compared where signoff compared it
            let mut notes: Vec<String> = flow.plans.iter().flat_map(|plan| plan.notes.iter().cloned()).collect();
            let mut corners: Vec<String> = Vec::new();
            for corner in flow.config.operating_conditions.iter().filter(|c| flow.kit.ships(&c.name)) {
                let reference = signoff.join("models").join(format!("reference.{}.csv", corner.name));
                let entries = std::fs::read_to_string(&reference).map(|text| text.lines().skip(1).any(|line| !line.trim().is_empty())).unwrap_or(false);
                if corner.method == Method::Fit && !entries {
                    notes.push(format!("signoff compared no table at the fitted corner {}, so it has no section here; signoff's log gives its reason", corner.name));
                    continue;
                }
                corners.push(corner.name.clone());
            }
            let run = run_name(config);
            let times_file = times_path(&flow);
            let times_text = std::fs::read_to_string(&times_file).with_context(|| format!("no ngspice times at {}; run kiln run first", times_file.display()))?;
            let times = report::read_times(&times_text, &times_file.display().to_string())?;

            // disable tables against the kit, which signoff leaves out
            let three_state: Vec<(&str, &str)> = flow
                .plans
                .iter()
                .flat_map(|plan| plan.three_state.keys().map(|pin| (plan.config.name.as_str(), pin.as_str())))
                .collect();
            let mut disable = Vec::new();
            if !three_state.is_empty() {
                let misses_file = misses_path(&flow);
                let misses = std::fs::read_to_string(&misses_file).with_context(|| format!("no miss list at {}; run kiln run first", misses_file.display()))?;
                let output = flow.config.library.output.clone().unwrap_or_else(|| flow.build.join("liberty"));
                for (cell, pin) in &three_state {
                    for corner in &corners {
                        let own = output.join(liberty::file_name(&flow.config.library.kit, corner));
                        disable.push(report::compare_disable_files(cell, pin, corner, &own, &flow.kit.liberty_path(corner), &misses)?);
                    }
                }
            }
            let mut three_state_cells: Vec<String> = three_state.iter().map(|(cell, _)| cell.to_string()).collect();
            three_state_cells.dedup();

            let text = report::kit_report(config, &flow.config.library.name, signoff, &corners, &run, &notes, &times, &three_state_cells, &disable)?;
            std::fs::create_dir_all(reports)?;
            let path = reports.join(format!("kit_{}.md", flow.stem()));
            std::fs::write(&path, text)?;
            println!("wrote {}", path.display());
        }
        Command::FitCheck { config, reports, pending } => {
            let flow = set_up(config, &cli.build)?;
            let results = characterise_all(&flow, None, None, true)?;
            let listed = std::fs::read_to_string(pending).with_context(|| format!("cannot read {}", pending.display()))?;
            fit_check(&flow, config, &results, reports, &listed)?;
        }
        Command::Inversion { config, reports } => {
            let flow = set_up(config, &cli.build)?;
            spice::stop_on_interrupt()?;
            inversion_all(&flow, config, reports)?;
        }
        Command::Untimed { libraries } => {
            let mut failed = 0;
            for path in libraries {
                let found = kit::read_text(path).and_then(|text| liberty::untimed_cells(&text)).with_context(|| format!("{}", path.display()));
                match found {
                    Ok(cells) if cells.is_empty() => println!("untimed: PASS {}", path.display()),
                    Ok(cells) => {
                        println!("untimed: FAIL {}: no timing group in {}", path.display(), cells.join(", "));
                        failed += 1;
                    }
                    Err(error) => {
                        println!("untimed: FAIL {error:#}");
                        failed += 1;
                    }
                }
            }
            if failed > 0 {
                bail!("{failed} of {} Liberty files hold a cell with no timing group or cannot be read", libraries.len());
            }
        }
        Command::ThreeState { configs, reports } => {
            let reports = reports.clone().unwrap_or_else(|| cli.build.join("three_state"));
            spice::stop_on_interrupt()?;
            gate::run(configs, &cli.build, &reports)?;
        }
    }
    Ok(())
}

/// The inversion study of every cell, a cell a worker, with its report. It fails where a
/// confirmation fails on an arc edge that the list of unmet figures does not name, and where a
/// row of the list names an edge of these cells that does not fail.
fn inversion_all(flow: &Flow, config: &Path, reports: &Path) -> Result<()> {
    let (_, fit) = characterise::fit_header(&flow.config).context("the inversion study needs a fit of the header corner's process")?;
    let pending = flow.config.library.pending.as_ref().context("the configuration names no list of unmet figures ([library] pending)")?;
    let text = std::fs::read_to_string(pending).with_context(|| format!("cannot read {}", pending.display()))?;
    let listed = pending::listed_inversions(&text, &pending.display().to_string())?;

    let runner = spice::Runner::new(&flow.build, &flow.stem(), flow.kit.models_path());
    let context = RunContext { config: &flow.config, kit: &flow.kit, thresholds: &flow.thresholds, runner: &runner, cache_only: false };
    let mut order: Vec<&CellPlan> = flow.plans.iter().collect();
    order.sort_by_key(|plan| std::cmp::Reverse(size_of(plan)));
    let slots: Vec<std::sync::Mutex<Option<Result<inversion::CellStudy>>>> = order.iter().map(|_| std::sync::Mutex::new(None)).collect();
    let done = std::sync::atomic::AtomicUsize::new(0);
    let pool = rayon::ThreadPoolBuilder::new().num_threads(flow.config.workers()).build()?;
    pool.install(|| {
        rayon::scope_fifo(|scope| {
            for (plan, slot) in order.iter().zip(&slots) {
                let (context, listed, done, total) = (&context, &listed, &done, order.len());
                scope.spawn_fifo(move |_| {
                    let result = characterise::nodes(context, plan)
                        .and_then(|nodes| inversion::study_cell(context, plan, &nodes, listed))
                        .with_context(|| format!("{} in the inversion study", plan.config.name));
                    let count = done.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
                    match &result {
                        Ok(study) => {
                            let flips = study.edges.iter().filter(|edge| edge.bracket.is_some()).count();
                            println!(
                                "inversion {count}/{total} {}: {} of {} arc edges flip, {} transients, {:.1} s of ngspice",
                                study.cell,
                                flips,
                                study.edges.len(),
                                study.transients,
                                study.elapsed_seconds
                            );
                        }
                        Err(_) => println!("inversion {count}/{total} {}: failed", plan.config.name),
                    }
                    *slot.lock().unwrap_or_else(std::sync::PoisonError::into_inner) = Some(result);
                });
            }
        })
    });
    let results: Vec<Result<inversion::CellStudy>> =
        slots.into_iter().map(|slot| slot.into_inner().unwrap_or_else(std::sync::PoisonError::into_inner).unwrap_or_else(|| Err(anyhow::anyhow!("a cell gave no study")))).collect();
    let mut cells = all_or_fail(results)?;
    cells.sort_by_key(|cell| flow.plans.iter().position(|plan| plan.config.name == cell.cell));

    let study = inversion::Study { library: flow.config.library.kit.clone(), run: run_name(config), fit_supplies: fit.voltage.clone(), cells };
    for cell in &study.cells {
        for edge in &cell.edges {
            println!("{}", inversion::summary_line(&cell.cell, edge));
        }
    }
    for path in inversion_report::write(&study, reports)? {
        println!("wrote {}", path.display());
    }

    // confirmations against the list
    let kit_cells = flow.kit.cell_names(&flow.config.library.header_corner)?;
    inversion::check_listed(&study, &listed, &kit_cells).with_context(|| format!("against {}", pending.display()))
}

/// Writes the fit report and fails on a held-out figure outside its bound, or where no corner is held out.
fn fit_check(flow: &Flow, config: &Path, results: &Characterised, reports: &Path, listed: &str) -> Result<()> {
    let mut corners = Vec::new();
    for corner in flow.config.operating_conditions.iter().filter(|c| c.method == Method::Fit) {
        let mut cells = Vec::new();
        for outcome in results.fits.iter().filter(|f| f.corner == corner.name) {
            let record = results.corners.iter().find(|r| r.cell == outcome.cell && r.corner.name == corner.name);
            let middle_delay = record.and_then(|r| r.units.first()).map(|unit| {
                let table = &unit.own[0];
                table.at(table.index_1.len() / 2, table.index_2.len() / 2)
            });
            cells.push(fit_report::FitCell {
                cell: &outcome.cell,
                summary: &outcome.summary,
                held_out: outcome.held_out.as_deref(),
                alpha_power: outcome.alpha_power.as_deref(),
                middle_delay,
                range: outcome.range,
                beyond: outcome.beyond.as_deref(),
                splits: &outcome.splits,
                split_error: outcome.split_error.as_deref(),
            });
        }
        let slowdown = results.fits.iter().find(|f| f.corner == corner.name).map(|f| f.slowdown).context("a fitted corner has no fit")?;
        let watched = flow.config.watch.iter().filter(|watch| watch.corner == corner.name).map(|watch| watched(results, watch)).collect::<Result<Vec<_>>>()?;
        corners.push(fit_report::FitCorner { corner: &corner.name, extrapolation: extrapolation(&flow.config, corner), slowdown, cells, watched });
    }
    let costs: Vec<fit_report::Cost> = results
        .costs
        .iter()
        .map(|c| fit_report::Cost { cell: c.cell.clone(), what: c.corner.name.replace('_', " "), jobs: c.simulated_points, seconds: c.elapsed_seconds })
        .collect();
    let text = fit_report::fit_report(&run_name(config), &flow.config.library.name, &corners, &costs)?;
    std::fs::create_dir_all(reports)?;
    let path = reports.join(format!("fit_{}.md", flow.stem()));
    std::fs::write(&path, text)?;
    println!("wrote {}", path.display());

    let held: Vec<&FitOutcome> = results.fits.iter().filter(|f| f.held_out.is_some()).collect();
    if held.is_empty() {
        bail!("no fitted corner is held out in {}, so the held-out check has nothing to judge", config.display());
    }
    let mut outside = Vec::new();
    let mut left_out = 0;
    for outcome in &held {
        let points = outcome.held_out.as_deref().unwrap_or_default();
        if points.is_empty() {
            bail!("{} at {}: the held-out run gave no figure", outcome.cell, outcome.corner);
        }
        let worst = fit_report::worst(&points.iter().collect::<Vec<_>>()).map(characterise::HeldOutPoint::share_of_bound).unwrap_or(0.0);
        println!("{} {}: {} held-out figures, worst at {:.0}% of its bound", outcome.cell, outcome.corner, points.len(), 100.0 * worst);
        for point in points.iter().filter(|p| p.outside) {
            // an arc left out and listed by name is no longer in the written library
            let miss = Miss { cell: outcome.cell.clone(), arc: point.label.clone(), corner: outcome.corner.clone(), what: String::new() };
            let key = miss_key(&miss);
            if listed_key(listed, &key) {
                left_out += 1;
            } else {
                outside.push((outcome, point, key));
            }
        }
    }
    if left_out > 0 {
        println!("{left_out} held-out figures outside their bound belong to arcs left out of the written library and listed by name");
    }
    if !outside.is_empty() {
        for (outcome, point, key) in outside.iter().take(20) {
            eprintln!(
                "  {} {} {} {} at {:.4} ns, {:.5} pF: fitted {:.5}, direct {:.5}, not listed as {key}",
                outcome.cell, outcome.corner, point.label, point.figure, point.slew, point.load, point.written, point.simulated
            );
        }
        bail!("held-out check: {} figures outside 5% or 2 ps (capacitance 0.2 fF) on arcs that are not listed", outside.len());
    }
    println!("held-out check passed");
    let unsplit: Vec<String> = results.fits.iter().filter_map(|f| f.split_error.as_ref().map(|error| format!("{} at {}: {error}", f.cell, f.corner))).collect();
    if !unsplit.is_empty() {
        bail!("the split of a miss did not run: {}", unsplit.join("; "));
    }
    Ok(())
}

/// A figure that the configuration names, with its held-out figures at the edge points of the
/// written tables: every load at the last slew inside the range, and every slew at the loads up to
/// the kit grid's second, as the held-out runs take them.
fn watched<'a>(results: &'a Characterised, watch: &'a config::WatchConfig) -> Result<fit_report::Watched<'a>> {
    let name = || format!("{} {} {} at {}", watch.cell, watch.arc, watch.figure, watch.corner);
    let outcome = results.fits.iter().find(|f| f.cell == watch.cell && f.corner == watch.corner).with_context(|| format!("{}: the cell has no fit there", name()))?;
    let record = results.corners.iter().find(|r| r.cell == watch.cell && r.corner.name == watch.corner).with_context(|| format!("{}: no fitted record", name()))?;
    let held = outcome.held_out.as_deref().with_context(|| format!("{}: the corner is not held out", name()))?;
    let rises = matches!(watch.figure.as_str(), "cell_rise" | "rise_transition");
    let unit = record.units.iter().find(|unit| unit.label == watch.arc && unit.output_rises == rises).with_context(|| format!("{}: the cell has no such arc and edge", name()))?;
    let light = *record.kit_grid.1.get(1).or(record.kit_grid.1.first()).context("empty load index")?;
    let edge = characterise::edge_points(&unit.own[0], outcome.range, light);
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    let points = held
        .iter()
        .filter(|p| p.label == watch.arc && p.figure == watch.figure && edge.iter().any(|&(slew, load)| same(slew, p.slew) && same(load, p.load)))
        .collect();
    Ok(fit_report::Watched { cell: &watch.cell, arc: &watch.arc, figure: &watch.figure, points, in_file: characterise::arc_in_file(record, &watch.arc) })
}

/// The key of a miss in the list of unmet figures: kiln:miss:CELL/CORNER/ARC.
fn miss_key(miss: &Miss) -> String {
    format!("kiln:miss:{}/{}/{}", miss.cell, miss.corner, miss.arc.split(" when ").collect::<Vec<_>>().join("@"))
}

/// Whether a list of unmet figures has a row whose key is exactly this one.
fn listed_key(listed: &str, key: &str) -> bool {
    listed.lines().any(|line| line.split_whitespace().next() == Some(key))
}

/// Configuration, commit and date of this run, for reports.
fn run_name(config: &Path) -> String {
    let output = |program: &str, args: &[&str]| {
        std::process::Command::new(program)
            .args(args)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
            .unwrap_or_else(|| "unknown".to_string())
    };
    format!(
        "configuration {}, commit {}, {}",
        config.display(),
        output("git", &["rev-parse", "--short", "HEAD"]),
        output("date", &["-u", "+%Y-%m-%d"])
    )
}

fn print_misses(misses: &[Miss]) {
    if misses.is_empty() {
        println!("no misses");
        return;
    }
    println!("misses (an arc that misses at its own corner is left out of that file):");
    for miss in misses {
        println!("  {}", miss.line());
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn file_of_an_unwritten_corner_is_removed() {
        let folder = std::env::temp_dir().join(format!("kiln-unwritten-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (stale, absent) = (folder.join("stale.lib"), folder.join("absent.lib"));
        std::fs::write(&stale, "library (stale) { }\n").unwrap();
        remove_unwritten(&[stale.clone(), absent.clone()]).unwrap();
        assert!(!stale.exists() && !absent.exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn miss_keys() {
        let miss = Miss {
            cell: "sky130_fd_sc_hdll__a21oi_2".into(),
            arc: "B1->Y when !A1&A2".into(),
            corner: "ss_n40C_1v44".into(),
            what: "rise_transition between grid points".into(),
        };
        assert_eq!(miss_key(&miss), "kiln:miss:sky130_fd_sc_hdll__a21oi_2/ss_n40C_1v44/B1->Y@!A1&A2");
        let read = |line: &str| Miss::parse_list(line, "list").unwrap().remove(0);
        assert_eq!(miss_key(&read(&miss.line())), "kiln:miss:sky130_fd_sc_hdll__a21oi_2/ss_n40C_1v44/B1->Y@!A1&A2");
        assert_eq!(miss_key(&read("cell  A->Y  tt  what")), "kiln:miss:cell/tt/A->Y");
        assert_eq!(miss_key(&read("cell  A->X:negative_unate  tt  what")), "kiln:miss:cell/tt/A->X:negative_unate");

        // a row matches its whole key only, so the row of an arc does not stand for its pin
        let listed = "kiln:miss:cell/tt/A->Y  reason\nother  row\n";
        assert!(listed_key(listed, "kiln:miss:cell/tt/A->Y"));
        assert!(!listed_key(listed, "kiln:miss:cell/tt/A"));
        assert!(!listed_key(listed, "kiln:miss:cell/tt/A->Y when B"));
    }
}
