// ngspice runner and the result cache

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::os::unix::process::CommandExt;
use std::process::{Child, Command, Output, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Mutex, MutexGuard, OnceLock, PoisonError};

pub const MEASURES: [&str; 8] = ["d", "t", "s", "q", "e", "r", "f", "w"];

/// Measures of one instance in one transient slot, by name; a measure that ngspice could not make is absent.
pub type Measures = BTreeMap<String, f64>;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct DeckResult {
    pub deck: String,
    /// transient slot, then instance
    pub points: Vec<Vec<Measures>>,
    /// seconds of transient analysis, as ngspice reports them
    pub analysis_seconds: f64,
    /// the whole run's seconds, model loading included
    pub elapsed_seconds: f64,
    /// seconds of loading the netlist and models, where this deck started its ngspice process
    pub load_seconds: f64,
}

/// What ends the control commands of every batch: the run's figures, then the line that marks its end.
pub const BATCH_END: &str = "rusage all\necho kiln done\n";

/// The version of the cache entries, part of every key, so that an entry of another form is never read.
const CACHE_FORM: &str = "kiln cache 3";

pub struct Runner {
    pub cache: PathBuf,
    pub runs: PathBuf,
    pub models: PathBuf,
    models_hash: OnceLock<String>,
    sections: OnceLock<Vec<(String, String)>>,
}

fn ngspice_version() -> Result<String> {
    static VERSION: OnceLock<String> = OnceLock::new();
    if let Some(version) = VERSION.get() {
        return Ok(version.clone());
    }
    let output = Command::new("ngspice").arg("-v").output().context("ngspice cannot be started")?;
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let line = text.lines().find(|line| line.contains("ngspice-")).context("ngspice -v printed no version")?;
    Ok(VERSION.get_or_init(|| line.trim().to_string()).clone())
}

fn hash_tree(hasher: &mut Sha256, path: &Path) -> Result<()> {
    let mut entries: Vec<_> = std::fs::read_dir(path)
        .with_context(|| format!("cannot list {}", path.display()))?
        .collect::<std::io::Result<Vec<_>>>()?;
    entries.sort_by_key(|entry| entry.file_name());
    for entry in entries {
        let path = entry.path();
        if path.is_dir() {
            hash_tree(hasher, &path)?;
        } else {
            hasher.update(path.to_string_lossy().as_bytes());
            hasher.update(std::fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?);
        }
    }
    Ok(())
}

fn models_hash(models: &Path) -> Result<String> {
    let mut hasher = Sha256::new();
    let folder = models.parent().context("model file has no folder")?;
    hash_tree(&mut hasher, folder)?;
    Ok(hex::encode(hasher.finalize()))
}

/// The models file that a deck names for a section of the models library: that section alone, which
/// the runner writes into each run folder. ngspice reads the files of every section of a library
/// that a `.lib` line names, and the kit's library has nineteen: a deck of hd inv_1 loaded in 7.5 s
/// from it and in 0.3 s from its tt section alone, with the same delay to seven digits.
pub fn section_file(section: &str) -> String {
    format!("models_{}.spice", section.to_lowercase())
}

/// Each section of a models library as a library of that section alone, with the relative paths of
/// its `.include` and `.lib` lines made absolute against the library's folder. A section left open,
/// an `.endl` outside a section or a library with no section is an error.
pub fn library_sections(library: &Path) -> Result<Vec<(String, String)>> {
    let text = std::fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
    let folder = library.parent().context("model file has no folder")?;
    let mut sections = Vec::new();
    let mut open: Option<(String, Vec<String>)> = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|word| word.to_lowercase()).unwrap_or_default();
        let at = || format!("{} line {}", library.display(), number + 1);
        match (keyword.as_str(), words.len(), &mut open) {
            (".lib", 2, None) if sections.iter().any(|(name, _): &(String, String)| name.eq_ignore_ascii_case(words[1])) => {
                bail!("{}: section {} is there twice", at(), words[1])
            }
            (".lib", 2, None) => open = Some((words[1].to_string(), vec![format!(".lib {}", words[1])])),
            (".lib", 2, Some(_)) => bail!("{}: section {} starts inside another", at(), words[1]),
            (".endl", _, None) => bail!("{}: .endl outside a section", at()),
            (".endl", _, Some(_)) => {
                let (name, mut lines) = open.take().expect("matched as open");
                lines.push(format!(".endl {name}"));
                let head = format!(
                    "* the {name} section of {}, written by kiln with its paths made absolute, so that ngspice\n* reads the files of this section only\n",
                    library.display()
                );
                sections.push((name, format!("{head}{}\n", lines.join("\n"))));
            }
            (".include" | ".inc" | ".lib", 2.., Some((_, lines))) => {
                let after = line.trim_start()[words[0].len()..].trim_start();
                let (path, rest) = match after.chars().next() {
                    Some(quote @ ('"' | '\'')) => after[1..].split_once(quote).with_context(|| format!("{}: the path has no closing quote", at()))?,
                    _ => after.split_once(char::is_whitespace).unwrap_or((after, "")),
                };
                let absolute = if Path::new(path).is_absolute() { PathBuf::from(path) } else { folder.join(path) };
                lines.push(format!("{} \"{}\" {}", words[0], absolute.display(), rest.trim()).trim_end().to_string());
            }
            (_, _, Some((_, lines))) => lines.push(line.to_string()),
            (_, _, None) => {}
        }
    }
    if let Some((name, _)) = open {
        bail!("{}: section {name} has no .endl", library.display());
    }
    if sections.is_empty() {
        bail!("{} holds no .lib section", library.display());
    }
    Ok(sections)
}

pub fn cache_key(deck: &str, version: &str, models: &str) -> String {
    let mut hasher = Sha256::new();
    hasher.update(deck.as_bytes());
    hasher.update(b"\0");
    hasher.update(version.as_bytes());
    hasher.update(b"\0");
    hasher.update(models.as_bytes());
    hasher.update(b"\0");
    hasher.update(CACHE_FORM.as_bytes());
    hex::encode(hasher.finalize())
}

/// Reads `kiln SLOT INSTANCE NAME VALUE` lines; a line with no value is a measure that failed.
pub fn parse_output(text: &str, slots: usize, instances: usize) -> Result<Vec<Vec<Measures>>> {
    let mut found = vec![vec![Measures::new(); instances]; slots];
    let mut done = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"kiln") {
            continue;
        }
        if words.get(1) == Some(&"done") {
            done = true;
            continue;
        }
        if words.len() < 4 || words.len() > 5 {
            bail!("ngspice printed the unreadable line \"{line}\"");
        }
        let slot: usize = words[1].parse().with_context(|| format!("bad slot in \"{line}\""))?;
        let instance: usize = words[2].parse().with_context(|| format!("bad instance in \"{line}\""))?;
        if slot >= slots || instance >= instances || !MEASURES.contains(&words[3]) {
            bail!("ngspice printed \"{line}\", which names no measure of this deck");
        }
        if let Some(value) = words.get(4) {
            let value: f64 = value.parse().with_context(|| format!("measure value in \"{line}\" is not a number"))?;
            if !value.is_finite() {
                bail!("measure in \"{line}\" is not finite");
            }
            found[slot][instance].insert(words[3].to_string(), value);
        }
    }
    if !done {
        bail!("ngspice stopped before the end of the deck");
    }
    Ok(found)
}

// interrupts

static INTERRUPTED: AtomicBool = AtomicBool::new(false);

/// Process groups of the ngspice runs in progress, one a run, each named by its leader's id.
static RUNNING: Mutex<Vec<u32>> = Mutex::new(Vec::new());

#[derive(Debug, thiserror::Error)]
#[error("interrupted: ngspice was stopped and the decks that finished are in the cache; nothing else was written")]
pub struct Interrupted;

/// Stops every ngspice run on SIGINT, SIGTERM or SIGHUP, and lets no new one start.
pub fn stop_on_interrupt() -> Result<()> {
    ctrlc::set_handler(interrupt).context("cannot install the interrupt handler")
}

pub fn interrupted() -> bool {
    INTERRUPTED.load(Ordering::SeqCst)
}

/// Fails once an interrupt has come, as every step that writes files must before it writes.
pub fn check_interrupt() -> Result<()> {
    if interrupted() {
        bail!(Interrupted);
    }
    Ok(())
}

fn running() -> MutexGuard<'static, Vec<u32>> {
    RUNNING.lock().unwrap_or_else(PoisonError::into_inner)
}

/// Runs on ctrlc's own thread. The flag is set before the list is locked, so a run that starts
/// after the list is released sees the flag and does not start.
fn interrupt() {
    INTERRUPTED.store(true, Ordering::SeqCst);
    for group in running().iter() {
        unsafe {
            libc::kill(-(*group as libc::pid_t), libc::SIGKILL);
        }
    }
}

/// Starts ngspice in a process group of its own and registers it, unless an interrupt has come.
fn start(command: &mut Command, deck: &Path) -> Result<Child> {
    let mut running = running();
    check_interrupt()?;
    let child = command
        .process_group(0)
        .spawn()
        .with_context(|| format!("ngspice cannot be started for deck {}", deck.display()))?;
    running.push(child.id());
    Ok(child)
}

/// Waits for a run and deregisters it. A run that ends unsuccessfully after an interrupt was
/// stopped by it, and gives the interrupt as its error rather than an ngspice failure.
fn finish(child: Child) -> Result<Output> {
    let group = child.id();
    let output = child.wait_with_output();
    running().retain(|&running| running != group);
    let output = output.context("cannot wait for ngspice")?;
    if !output.status.success() {
        check_interrupt()?;
    }
    Ok(output)
}

fn seconds(text: &str, label: &str) -> f64 {
    text.lines()
        .filter(|line| line.contains(label))
        .filter_map(|line| line.rsplit('=').next()?.trim().parse::<f64>().ok())
        .sum()
}

impl Runner {
    /// `name` keeps the run folders of two Kiln processes apart, as for two configurations run side by side.
    pub fn new(build: &Path, name: &str, models: PathBuf) -> Runner {
        Runner { cache: build.join("cache"), runs: build.join("runs").join(name), models, models_hash: OnceLock::new(), sections: OnceLock::new() }
    }

    pub fn key(&self, deck: &str) -> Result<String> {
        if self.models_hash.get().is_none() {
            let hash = models_hash(&self.models)?;
            let _ = self.models_hash.set(hash);
        }
        Ok(cache_key(deck, &ngspice_version()?, &self.models_hash.get().expect("set above")))
    }

    /// Reads a cache entry; a missing entry is None, a damaged one is an error.
    pub fn cached(&self, key: &str) -> Result<Option<DeckResult>> {
        let path = self.cache.join(format!("{key}.json"));
        if !path.exists() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read cache entry {}", path.display()))?;
        let result: DeckResult = serde_json::from_str(&text)
            .with_context(|| format!("cache entry {} is damaged; remove it to run the deck again", path.display()))?;
        Ok(Some(result))
    }

    /// A cached result with the deck's slots and instances; a missing entry is None.
    fn lookup(&self, key: &str, name: &str, slots: usize, instances: usize) -> Result<Option<DeckResult>> {
        let Some(result) = self.cached(key)? else { return Ok(None) };
        if result.points.len() == slots && result.points.iter().all(|p| p.len() == instances) {
            return Ok(Some(result));
        }
        bail!("cache entry {key} for deck {name} holds a different number of points; remove it to run again");
    }

    fn store(&self, key: &str, result: &DeckResult, worker: usize) -> Result<()> {
        std::fs::create_dir_all(&self.cache)?;
        let temporary = self.cache.join(format!("{key}.tmp{worker}"));
        std::fs::write(&temporary, serde_json::to_string(result)?)?;
        std::fs::rename(&temporary, self.cache.join(format!("{key}.json")))?;
        Ok(())
    }

    /// The run folder of a worker, with the kit's start-up file.
    fn folder(&self, worker: usize) -> Result<PathBuf> {
        let folder = self.runs.join(format!("worker{worker}"));
        std::fs::create_dir_all(&folder)?;

        // The kit's start-up file sets ngbehavior=hsa. Without it the sky130 models read the CDL
        // devices otherwise, and hdll rising arcs at ss_n40C_1v44 came out 9% fast. ngspice ignores
        // OMP_NUM_THREADS and starts a thread a core unless num_threads is set, and two such runs
        // sharing two cores took eight times as long as one.
        let spinit = self.models.parent().context("model file has no folder")?.join("spinit");
        let text = std::fs::read_to_string(&spinit).with_context(|| format!("cannot read {}", spinit.display()))?;
        std::fs::write(folder.join(".spiceinit"), format!("{text}\nset num_threads=1\n"))?;
        if self.sections.get().is_none() {
            let _ = self.sections.set(library_sections(&self.models)?);
        }
        // two Kiln processes of one configuration share run folders, so a file is replaced whole
        // and only where it differs, never truncated under a starting ngspice
        for (section, text) in self.sections.get().expect("set above") {
            let path = folder.join(section_file(section));
            if std::fs::read_to_string(&path).ok().as_deref() != Some(text.as_str()) {
                let temporary = folder.join(format!("{}.tmp{}", section_file(section), std::process::id()));
                std::fs::write(&temporary, text)?;
                std::fs::rename(&temporary, &path)?;
            }
        }
        Ok(folder)
    }

    /// Runs a deck in a process of its own, or takes its result from the cache; true where it came from the cache.
    pub fn run(&self, name: &str, deck: &str, slots: usize, instances: usize, worker: usize) -> Result<(DeckResult, bool)> {
        let key = self.key(deck)?;
        if let Some(result) = self.lookup(&key, name, slots, instances)? {
            return Ok((result, true));
        }
        let folder = self.folder(worker)?;
        let deck_path = folder.join(format!("{name}.sp"));
        std::fs::write(&deck_path, deck)?;
        let mut command = Command::new("ngspice");
        command.arg("-b").arg(format!("{name}.sp")).current_dir(&folder).env("OMP_NUM_THREADS", "1");
        command.stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped());
        let child = start(&mut command, &deck_path)?;
        let output = finish(child)?;
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        std::fs::write(folder.join(format!("{name}.log")), format!("{stdout}\n{stderr}"))?;
        if !output.status.success() {
            let reason = stdout.lines().chain(stderr.lines()).find(|line| line.to_lowercase().contains("error")).unwrap_or("no error line");
            bail!("ngspice failed on deck {} ({}): \"{}\"; see {}.log beside it", deck_path.display(), output.status, reason.trim(), name);
        }
        if let Some(line) = failure(stdout.lines().chain(stderr.lines())) {
            bail!("ngspice reported \"{}\" on deck {}", line.trim(), deck_path.display());
        }
        let points = parse_output(&stdout, slots, instances).with_context(|| format!("deck {}", deck_path.display()))?;
        let result = DeckResult {
            deck: name.to_string(),
            points,
            analysis_seconds: seconds(&stdout, "Total analysis time"),
            elapsed_seconds: seconds(&stdout, "Total elapsed time"),
            load_seconds: seconds(&stdout, "Netlist loading time"),
        };
        self.store(&key, &result, worker)?;
        Ok((result, false))
    }

    /// Runs the control commands of one batch on a session's circuit, or takes the batch from the
    /// cache, which keys it as the batch deck of that circuit and those commands; true where it came
    /// from the cache. The session's ngspice process starts at the first batch that is not cached.
    pub fn run_batch(&self, session: &mut Session, name: &str, control: &str, slots: usize, instances: usize, worker: usize) -> Result<(DeckResult, bool)> {
        let deck = crate::deck::standalone(&session.circuit, control);
        let key = self.key(&deck)?;
        if let Some(result) = self.lookup(&key, name, slots, instances)? {
            return Ok((result, true));
        }
        if session.process.is_none() {
            session.process = Some(Process::start(self.folder(worker)?, &session.name, &session.circuit)?);
        }
        let process = session.process.as_mut().expect("started above");
        let deck_path = process.folder.join(format!("{name}.sp"));
        std::fs::write(&deck_path, &deck)?;
        let outcome = process.batch(control, &deck_path).and_then(|(text, analysis, elapsed)| {
            let points = parse_output(&text, slots, instances).with_context(|| format!("deck {}", deck_path.display()))?;
            Ok((points, analysis, elapsed))
        });
        let (points, analysis, elapsed) = match outcome {
            Ok(found) => found,
            Err(error) => {
                // a process that failed a batch is not trusted with the next one
                session.process = None;
                return Err(error);
            }
        };
        let load = process.load.take().unwrap_or(0.0);
        let result = DeckResult { deck: name.to_string(), points, analysis_seconds: analysis, elapsed_seconds: elapsed + load, load_seconds: load };
        self.store(&key, &result, worker)?;
        Ok((result, false))
    }

    /// A batch taken from the cache only, for a run that may not simulate.
    pub fn cached_batch(&self, session: &Session, name: &str, control: &str, slots: usize, instances: usize) -> Result<DeckResult> {
        let key = self.key(&crate::deck::standalone(&session.circuit, control))?;
        self.lookup(&key, name, slots, instances)?.with_context(|| format!("deck {name} is not in the cache; run kiln char first"))
    }
}

/// The first line of ngspice's output that says a run went wrong; a measure that could not be made
/// is not one, because its missing value fails that job alone.
fn failure<'a>(lines: impl IntoIterator<Item = &'a str>) -> Option<&'a str> {
    lines.into_iter().find(|line| {
        let lower = line.to_lowercase();
        (lower.contains("error") && !lower.contains("measure") && !lower.contains("no such variable"))
            || lower.contains("fatal")
            || lower.contains("singular matrix")
            || lower.contains("timestep too small")
    })
}

/// One circuit loaded once by an ngspice process, which runs batch after batch of control commands
/// on it. The process starts at the first batch that the cache does not hold.
pub struct Session {
    pub name: String,
    /// the supply at which the circuit is loaded; every batch sets its own
    pub voltage: f64,
    circuit: String,
    process: Option<Process>,
}

impl Session {
    pub fn new(name: &str, circuit: String, voltage: f64) -> Session {
        Session { name: name.to_string(), voltage, circuit, process: None }
    }

    pub fn circuit(&self) -> &str {
        &self.circuit
    }

    /// Ends the process, if one was started.
    pub fn close(mut self) -> Result<()> {
        match self.process.take() {
            Some(process) => process.quit(),
            None => Ok(()),
        }
    }
}

/// The ngspice process of a session. It reads its commands from a pipe and writes to a
/// pseudo-terminal, because ngspice buffers its output to a pipe until it ends, and a batch must be
/// read as soon as it is done.
struct Process {
    child: Child,
    input: std::process::ChildStdin,
    lines: std::sync::mpsc::Receiver<String>,
    folder: PathBuf,
    log: std::fs::File,
    /// ngspice's seconds of analysis after the last batch
    analysis: f64,
    /// loading seconds not yet charged to a batch
    load: Option<f64>,
}

/// A pseudo-terminal whose output is passed as it is, and whose ends are closed in child processes.
fn terminal() -> Result<(std::fs::File, std::fs::File)> {
    use std::os::fd::FromRawFd;
    let (mut master, mut slave) = (0, 0);
    // SAFETY: openpty writes the two descriptors, which are then owned by the files below.
    unsafe {
        if libc::openpty(&mut master, &mut slave, std::ptr::null_mut(), std::ptr::null(), std::ptr::null()) != 0 {
            bail!("cannot open a pseudo-terminal for ngspice: {}", std::io::Error::last_os_error());
        }
        for fd in [master, slave] {
            libc::fcntl(fd, libc::F_SETFD, libc::FD_CLOEXEC);
        }
        let mut attributes: libc::termios = std::mem::zeroed();
        if libc::tcgetattr(slave, &mut attributes) == 0 {
            libc::cfmakeraw(&mut attributes);
            libc::tcsetattr(slave, libc::TCSANOW, &attributes);
        }
        Ok((std::fs::File::from_raw_fd(master), std::fs::File::from_raw_fd(slave)))
    }
}

impl Process {
    fn start(folder: PathBuf, name: &str, circuit: &str) -> Result<Process> {
        use std::io::BufRead;
        let circuit_path = folder.join(format!("{name}.cir"));
        std::fs::write(&circuit_path, format!("{circuit}.end\n"))?;
        let (master, slave) = terminal()?;
        let mut command = Command::new("ngspice");
        command.arg("-p").arg(format!("{name}.cir")).current_dir(&folder).env("OMP_NUM_THREADS", "1");
        command.stdin(Stdio::piped()).stdout(slave.try_clone()?).stderr(slave);
        let mut child = start(&mut command, &circuit_path)?;
        drop(command);
        let input = child.stdin.take().context("ngspice has no input pipe")?;
        let (sender, lines) = std::sync::mpsc::channel();
        std::thread::spawn(move || {
            for line in std::io::BufReader::new(master).split(b'\n') {
                let Ok(line) = line else { break };
                let text = String::from_utf8_lossy(&line).trim_end_matches('\r').to_string();
                if sender.send(text).is_err() {
                    break;
                }
            }
        });
        let log = std::fs::File::create(folder.join(format!("{name}.log")))?;
        let mut process = Process { child, input, lines, folder, log, analysis: 0.0, load: None };
        let ready = process.exchange("set prompt=\"\"\nset noaskquit\nset nomoremode\nrusage all\necho kiln ready\n", "kiln ready", &circuit_path)?;
        if let Some(line) = failure(ready.lines()) {
            bail!("ngspice reported \"{}\" on loading {}", line.trim(), circuit_path.display());
        }
        process.analysis = seconds(&ready, "Total analysis time");
        process.load = Some(seconds(&ready, "Total elapsed time"));
        Ok(process)
    }

    /// Sends commands and returns what ngspice printed up to the line `end`.
    fn exchange(&mut self, commands: &str, end: &str, deck: &Path) -> Result<String> {
        use std::io::Write;
        let sent = self.input.write_all(commands.as_bytes()).and_then(|()| self.input.flush());
        let mut text = String::new();
        let mut done = false;
        while let Ok(line) = self.lines.recv() {
            text.push_str(&line);
            text.push('\n');
            if line == end {
                done = true;
                break;
            }
        }
        let _ = self.log.write_all(text.as_bytes());
        if !done {
            check_interrupt()?;
            let reason = text.lines().rev().find(|line| line.to_lowercase().contains("error")).unwrap_or("no error line");
            bail!("ngspice failed on deck {} and stopped: \"{}\"; see the session's log beside it", deck.display(), reason.trim());
        }
        sent.with_context(|| format!("cannot send deck {} to ngspice", deck.display()))?;
        Ok(text)
    }

    /// One batch: what ngspice printed, and its seconds of analysis and in all. ngspice reads a
    /// command typed at its input through readline, which keeps a history and reads a character a
    /// call, so that a batch of thousands of commands took half as long again as the same deck run
    /// alone. The commands go to files instead, which ngspice runs as commands rather than loading
    /// them as a circuit because their names hold .spiceinit. Such a file does not set the circuit's
    /// temperature with `option temp`, so that line is typed before each file.
    fn batch(&mut self, control: &str, deck: &Path) -> Result<(String, f64, f64)> {
        let mut typed = String::new();
        let mut part: Vec<&str> = Vec::new();
        let mut parts = 0;
        let stem = deck.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
        let mut flush = |part: &mut Vec<&str>, typed: &mut String| -> Result<()> {
            if part.is_empty() {
                return Ok(());
            }
            let file = format!("{stem}_{parts}.spiceinit");
            parts += 1;
            std::fs::write(self.folder.join(&file), format!("* kiln commands\n{}\n", part.join("\n")))?;
            typed.push_str(&format!("source {file}\n"));
            part.clear();
            Ok(())
        };
        for line in control.lines() {
            if line.starts_with("option temp=") {
                flush(&mut part, &mut typed)?;
                typed.push_str(line);
                typed.push('\n');
            } else {
                part.push(line);
            }
        }
        flush(&mut part, &mut typed)?;

        // the batch's own time, not the time the process waited for it
        let started = std::time::Instant::now();
        let text = self.exchange(&format!("{typed}{BATCH_END}"), "kiln done", deck)?;
        let elapsed = started.elapsed().as_secs_f64();
        if let Some(line) = failure(text.lines()) {
            bail!("ngspice reported \"{}\" on deck {}", line.trim(), deck.display());
        }
        let analysis = seconds(&text, "Total analysis time");
        let spent = analysis - self.analysis;
        self.analysis = analysis;
        Ok((text, spent, elapsed))
    }

    fn quit(mut self) -> Result<()> {
        use std::io::Write;
        let _ = self.input.write_all(b"quit\n").and_then(|()| self.input.flush());
        let status = self.child.wait().context("cannot wait for ngspice");
        running().retain(|&running| running != self.child.id());
        status?;
        Ok(())
    }
}

impl Drop for Process {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            // SAFETY: the group is this session's own ngspice, started in a group of its own.
            unsafe {
                libc::kill(-(self.child.id() as libc::pid_t), libc::SIGKILL);
            }
            let _ = self.child.wait();
        }
        running().retain(|&running| running != self.child.id());
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("kiln-sections-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("made_up.lib.spice");
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn each_section_alone_with_absolute_paths() {
        let path = library("two", "* a made-up library\n.param outside=1\n.lib tt\n.param corner_factor=1\n.include continuous/fet_tt.spice\n.endl tt\n\n.LIB ss\n.inc '/abs/fet_ss.spice'\n.lib \"other.lib\" mc\n.include \"my models/a b.spice\"\n.ENDL ss\n");
        let folder = path.parent().unwrap().display().to_string();
        let sections = library_sections(&path).unwrap();
        assert_eq!(sections.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["tt", "ss"]);
        let (_, tt) = &sections[0];
        assert!(tt.starts_with("* the tt section of "), "{tt}");
        assert!(tt.ends_with(&format!(".lib tt\n.param corner_factor=1\n.include \"{folder}/continuous/fet_tt.spice\"\n.endl tt\n")), "{tt}");
        assert!(!tt.contains("outside") && !tt.contains("fet_ss"), "{tt}");
        let (_, ss) = &sections[1];
        assert!(ss.ends_with(&format!(".lib ss\n.inc \"/abs/fet_ss.spice\"\n.lib \"{folder}/other.lib\" mc\n.include \"{folder}/my models/a b.spice\"\n.endl ss\n")), "{ss}");
        assert_eq!(section_file("ss"), "models_ss.spice");
        assert_eq!(section_file("SS"), "models_ss.spice");
        let _ = std::fs::remove_dir_all(path.parent().unwrap());
    }

    #[test]
    fn a_garbled_library_fails() {
        for (name, text) in [
            ("open", ".lib tt\n.include a.spice\n"),
            ("stray", ".endl tt\n"),
            ("nested", ".lib tt\n.lib ss\n.endl ss\n.endl tt\n"),
            ("none", "* no section\n.include a.spice\n"),
            ("twice", ".lib tt\n.endl tt\n.lib TT\n.endl TT\n"),
            ("quote", ".lib tt\n.include \"a.spice\n.endl tt\n"),
        ] {
            let path = library(name, text);
            assert!(library_sections(&path).is_err(), "{name}");
            let _ = std::fs::remove_dir_all(path.parent().unwrap());
        }
        assert!(library_sections(Path::new("/nonexistent/kiln/models.lib")).is_err());
    }

    #[test]
    fn key_changes_with_one_character() {
        let a = cache_key("* deck\nc1 y 0 1f\n", "ngspice-45", "models");
        let b = cache_key("* deck\nc1 y 0 2f\n", "ngspice-45", "models");
        let c = cache_key("* deck\nc1 y 0 1f\n", "ngspice-44", "models");
        assert_ne!(a, b);
        assert_ne!(a, c);
        assert_eq!(a, cache_key("* deck\nc1 y 0 1f\n", "ngspice-45", "models"));
    }

    #[test]
    fn truncated_cache_entry_is_an_error() {
        let folder = std::env::temp_dir().join(format!("kiln-cache-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let runner = Runner::new(&folder, "test", PathBuf::from("models.spice"));
        std::fs::create_dir_all(&runner.cache).unwrap();
        let result = DeckResult { deck: "d".into(), points: vec![vec![Measures::new()]], analysis_seconds: 1.0, elapsed_seconds: 2.0, load_seconds: 0.5 };
        let text = serde_json::to_string(&result).unwrap();
        std::fs::write(runner.cache.join("whole.json"), &text).unwrap();
        assert_eq!(runner.cached("whole").unwrap(), Some(result));
        std::fs::write(runner.cache.join("cut.json"), &text[..text.len() / 2]).unwrap();
        assert!(runner.cached("cut").is_err());
        assert_eq!(runner.cached("absent").unwrap(), None);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn output_lines() {
        let text = "kiln 0 1 d 2.5E-11\nkiln 0 1 t\nnoise\nkiln done\n";
        let found = parse_output(text, 1, 2).unwrap();
        assert_eq!(found[0][1].get("d"), Some(&2.5e-11));
        assert!(found[0][1].get("t").is_none());
        assert!(found[0][0].is_empty());
        assert!(parse_output("kiln 0 0 d 2.5E-11\n", 1, 1).is_err());
        assert!(parse_output("kiln 0 0 d x2\nkiln done\n", 1, 1).is_err());
        assert!(parse_output("kiln 3 0 d 1\nkiln done\n", 1, 1).is_err());
        assert!(parse_output("kiln 0 2 d 1\nkiln done\n", 1, 2).is_err());
        assert!(parse_output("kiln 0 0 d1 1\nkiln done\n", 1, 1).is_err());
    }
}
