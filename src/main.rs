// kiln: re-characterise sky130 standard cells with ngspice and write Liberty

mod characterise;
mod config;
mod deck;
mod gate;
mod kit;
mod liberty;
mod logic;
mod measure;
mod netlist;
mod refine;
mod report;
#[cfg(test)] mod ngspice_tests;
mod spice;
mod table;

use anyhow::{Context, Result, bail};
use characterise::{CellCorner, CellPlan, RunContext, Miss};
use clap::{Parser, Subcommand};
use config::{Config, Method};
use rayon::prelude::*;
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

fn characterise_all(flow: &Flow, cell: Option<&str>, corner: Option<&str>, cache_only: bool) -> Result<Vec<CellCorner>> {
    let runner = spice::Runner::new(&flow.build, &flow.stem(), flow.kit.models_path());
    let context = RunContext { config: &flow.config, kit: &flow.kit, thresholds: &flow.thresholds, runner: &runner, cache_only };
    let mut jobs = Vec::new();
    for plan in &flow.plans {
        if cell.is_some_and(|c| c != plan.config.name) {
            continue;
        }
        for condition in &flow.config.operating_conditions {
            if corner.is_some_and(|c| c != condition.name) {
                continue;
            }
            if condition.method == Method::Fit {
                bail!("corner {} is fitted, and the fit is not built yet; list it as pending and leave it out of the configuration", condition.name);
            }
            jobs.push((plan, condition));
        }
    }
    if jobs.is_empty() {
        bail!("nothing to characterise: no cell and corner match");
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(flow.config.workers()).build()?;
    let progress = indicatif::ProgressBar::new(jobs.len() as u64);
    progress.set_style(indicatif::ProgressStyle::with_template("{bar:30} {pos}/{len} cell corners {msg}")?);
    let results: Vec<Result<CellCorner>> = pool.install(|| {
        jobs.par_iter()
            .map(|(plan, condition)| {
                let result = characterise::direct(&context, plan, condition)
                    .with_context(|| format!("{} at {}", plan.config.name, condition.name));
                progress.inc(1);
                result
            })
            .collect()
    });
    progress.finish_and_clear();
    results.into_iter().collect()
}

fn write_all(flow: &Flow, results: &[CellCorner]) -> Result<Vec<Miss>> {
    let output = &flow.config.library.output.clone().unwrap_or_else(|| flow.build.join("liberty"));
    std::fs::create_dir_all(output).with_context(|| format!("cannot make {}", output.display()))?;
    let mut misses = Vec::new();
    for corner in &flow.config.operating_conditions {
        let cells: Vec<(&CellPlan, &CellCorner)> = flow
            .plans
            .iter()
            .filter_map(|plan| results.iter().find(|r| r.cell == plan.config.name && r.corner.name == corner.name).map(|r| (plan, r)))
            .collect();
        if cells.is_empty() {
            continue;
        }
        for (_, result) in &cells {
            misses.extend(result.misses.iter().cloned());
        }
        let mut header_comment = vec![format!("configuration {}, kit {}, corner {}", flow.config.path.display(), flow.config.library.kit, corner.name)];
        for (plan, _) in &cells {
            header_comment.extend(plan.notes.iter().cloned());
        }
        if corner.temperature < -40.0 || corner.temperature > 125.0 {
            let line = format!("corner {} at {} C lies outside -40 to 125 C: model extrapolation", corner.name, corner.temperature);
            eprintln!("{line}");
            header_comment.push(line);
        }
        let library = liberty::Library { config: &flow.config, corner, thresholds: &flow.thresholds, cells, header_comment };
        let text = liberty::write(&library);
        let path = output.join(liberty::file_name(&flow.config.library.kit, &corner.name));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    write_misses(flow, &misses)?;
    Ok(misses)
}

fn misses_path(flow: &Flow) -> PathBuf {
    flow.build.join("misses").join(format!("{}.txt", flow.stem()))
}

fn write_misses(flow: &Flow, misses: &[Miss]) -> Result<()> {
    let path = misses_path(flow);
    std::fs::create_dir_all(path.parent().unwrap())?;
    let mut text = String::new();
    for miss in misses {
        text.push_str(&miss.line());
        text.push('\n');
    }
    std::fs::write(&path, text)?;
    Ok(())
}

fn report_time(flow: &Flow, results: &[CellCorner]) -> Result<()> {
    let mut table = format!("{}\n", report::TIMES_HEADER);
    for result in results {
        for line in &result.refinement {
            println!("{} {}: {line}", result.cell, result.corner.name);
        }
        let share = if result.elapsed_seconds > 0.0 { 100.0 * result.analysis_seconds / result.elapsed_seconds } else { 0.0 };
        println!(
            "{} {}: {} decks ({} from the cache), {} jobs, {:.0} s of ngspice, {share:.0}% of it in transient analysis",
            result.cell,
            result.corner.name,
            result.decks.len() + result.cached_decks,
            result.cached_decks,
            result.simulated_points,
            result.elapsed_seconds
        );
        table.push_str(&format!(
            "{}\t{}\t{}\t{}\t{:.1}\t{:.1}\n",
            result.cell,
            result.corner.name,
            result.decks.len() + result.cached_decks,
            result.simulated_points,
            result.elapsed_seconds,
            result.analysis_seconds
        ));
    }
    let analysis: f64 = results.iter().map(|r| r.analysis_seconds).sum();
    let elapsed: f64 = results.iter().map(|r| r.elapsed_seconds).sum();
    let decks: usize = results.iter().map(|r| r.decks.len()).sum();
    let cached: usize = results.iter().map(|r| r.cached_decks).sum();
    println!(
        "{decks} decks run and {cached} from the cache; {elapsed:.0} s of ngspice in all, {:.0}% of it in transient analysis, as recorded when each deck ran",
        if elapsed > 0.0 { 100.0 * analysis / elapsed } else { 0.0 }
    );
    let path = times_path(flow);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, table).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

fn times_path(flow: &Flow) -> PathBuf {
    flow.build.join("times").join(format!("{}.tsv", flow.stem()))
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(cli) {
        eprintln!("kiln: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match &cli.command {
        Command::Run { config } => {
            let flow = set_up(config, &cli.build)?;
            let results = characterise_all(&flow, None, None, false)?;
            report_time(&flow, &results)?;
            let misses = write_all(&flow, &results)?;
            print_misses(&misses);
        }
        Command::Plan { config } => {
            let flow = set_up(config, &cli.build)?;
            print!("{}", plan_text(&flow));
        }
        Command::Char { config, cell, corner } => {
            let flow = set_up(config, &cli.build)?;
            let results = characterise_all(&flow, cell.as_deref(), corner.as_deref(), false)?;
            report_time(&flow, &results)?;
        }
        Command::Write { config } => {
            let flow = set_up(config, &cli.build)?;
            let results = characterise_all(&flow, None, None, true)?;
            let misses = write_all(&flow, &results)?;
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
                let unlisted: Vec<&Miss> = misses.iter().filter(|miss| !listed.contains(&miss_key(miss))).collect();
                if !unlisted.is_empty() {
                    bail!("{} misses have no row in {}; the first wants the key {}", unlisted.len(), pending.display(), miss_key(unlisted[0]));
                }
            }
        }
        Command::Compare { config, signoff, reports } => {
            let flow = set_up(config, &cli.build)?;
            let corners: Vec<String> = flow
                .config
                .operating_conditions
                .iter()
                .filter(|c| c.method == Method::Direct && flow.kit.ships(&c.name))
                .map(|c| c.name.clone())
                .collect();
            let run = run_name(config);
            let notes: Vec<String> = flow.plans.iter().flat_map(|plan| plan.notes.iter().cloned()).collect();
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
        Command::ThreeState { configs, reports } => {
            let reports = reports.clone().unwrap_or_else(|| cli.build.join("three_state"));
            gate::run(configs, &cli.build, &reports)?;
        }
    }
    Ok(())
}

/// The key of a miss in the list of unmet figures: kiln:miss:CELL/CORNER/ARC.
fn miss_key(miss: &Miss) -> String {
    format!("kiln:miss:{}/{}/{}", miss.cell, miss.corner, miss.arc.split(" when ").collect::<Vec<_>>().join("@"))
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
    }
}
