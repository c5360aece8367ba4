// Interrupted runs: ngspice stops, finished decks stay in the cache, no Liberty is written

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};

/// Polls of the build folder, 100 ms apart, before a test gives up on the run it waits for.
const POLLS: usize = 3000;

fn config() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/interrupt/hd_inv_1.toml")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kiln-interrupt-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder.canonicalize().unwrap()
}

fn kiln(build: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kiln"));
    command.arg("--build").arg(build).arg("run").arg(config());
    command.env("PDK_ROOT", std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the PDK that holds sky130A and sky130_fd_sc_hd"));
    command
}

/// ngspice processes whose working folder lies under `folder`, with the deck each runs: the deck it
/// was given, or for a session, which loads a circuit and is then sent its batches, the newest batch
/// deck written beside it.
fn ngspice_under(folder: &Path) -> Vec<(i32, String)> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<i32>() else { continue };
        let name = std::fs::read_to_string(entry.path().join("comm")).unwrap_or_default();
        if name.trim() != "ngspice" {
            continue;
        }
        let Ok(cwd) = std::fs::read_link(entry.path().join("cwd")) else { continue };
        if cwd.starts_with(folder) {
            let arguments = std::fs::read(entry.path().join("cmdline")).unwrap_or_default();
            let deck = String::from_utf8_lossy(arguments.split(|&byte| byte == 0).filter(|word| !word.is_empty()).next_back().unwrap_or_default()).to_string();
            let deck = if deck.ends_with(".cir") { newest_deck(&cwd).unwrap_or(deck) } else { deck };
            found.push((pid, deck.trim_end_matches(".sp").to_string()));
        }
    }
    found
}

/// The batch deck last written in a run folder.
fn newest_deck(folder: &Path) -> Option<String> {
    let mut decks: Vec<(std::time::SystemTime, String)> = std::fs::read_dir(folder)
        .ok()?
        .flatten()
        .filter(|entry| entry.path().extension().is_some_and(|extension| extension == "sp"))
        .filter_map(|entry| Some((entry.metadata().ok()?.modified().ok()?, entry.file_name().to_string_lossy().to_string())))
        .collect();
    decks.sort();
    decks.pop().map(|(_, name)| name)
}

/// The deck names of the cache entries.
fn cached_decks(build: &Path) -> Vec<String> {
    let mut decks = Vec::new();
    for entry in std::fs::read_dir(build.join("cache")).into_iter().flatten().flatten() {
        if entry.path().extension().is_some_and(|extension| extension == "json") {
            let text = std::fs::read_to_string(entry.path()).unwrap();
            let value: serde_json::Value = serde_json::from_str(&text).unwrap();
            decks.push(value["deck"].as_str().expect("a cache entry with no deck name").to_string());
        }
    }
    decks.sort();
    decks
}

fn files_with(folder: &Path, extension: &str, found: &mut Vec<PathBuf>) {
    for entry in std::fs::read_dir(folder).into_iter().flatten().flatten() {
        let path = entry.path();
        if entry.file_type().is_ok_and(|kind| kind.is_dir()) {
            files_with(&path, extension, found);
        } else if path.extension().is_some_and(|ext| ext == extension) {
            found.push(path);
        }
    }
}

fn show(output: &Output) -> String {
    format!("exit {:?}\nstdout: {}\nstderr: {}", output.status.code(), String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// A kiln run in progress. Dropped, as when a check fails, it kills kiln and every ngspice under
/// the folder, so that a failing test leaves nothing running.
struct Run {
    child: Option<Child>,
    folder: PathBuf,
}

impl Run {
    fn start(folder: &Path) -> Run {
        let child = kiln(&folder.join("build")).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().expect("kiln cannot be started");
        Run { child: Some(child), folder: folder.to_path_buf() }
    }

    /// Polls until `ready` holds of the build folder, and fails at the limit or where kiln ends first.
    fn wait_for(&mut self, what: &str, ready: impl Fn(&Path) -> bool) {
        let build = self.folder.join("build");
        for _ in 0..POLLS {
            if ready(&build) {
                return;
            }
            if let Some(status) = self.child.as_mut().unwrap().try_wait().unwrap() {
                let output = self.child.take().unwrap().wait_with_output().unwrap();
                panic!("kiln ended ({status}) before {what}\n{}", show(&output));
            }
            std::thread::sleep(std::time::Duration::from_millis(100));
        }
        panic!("no {what} after {POLLS} polls");
    }

    fn signal(&mut self, signal: i32) -> Output {
        let child = self.child.take().unwrap();
        assert_eq!(unsafe { libc::kill(child.id() as i32, signal) }, 0, "cannot signal kiln");
        child.wait_with_output().unwrap()
    }
}

impl Drop for Run {
    fn drop(&mut self) {
        if let Some(mut child) = self.child.take() {
            let _ = child.kill();
            let _ = child.wait();
        }
        for (pid, _) in ngspice_under(&self.folder) {
            unsafe { libc::kill(pid, libc::SIGKILL) };
        }
    }
}

/// What every interrupted run must show: one line that says so, no ngspice left, nothing written.
fn check_interrupted(output: &Output, folder: &Path) {
    println!("{}", show(output));
    let left = ngspice_under(folder);
    assert!(left.is_empty(), "ngspice still runs after kiln ended: {left:?}");

    assert!(!output.status.success(), "kiln exited with success");
    let stderr = String::from_utf8_lossy(&output.stderr);
    let lines: Vec<&str> = stderr.lines().collect();
    assert!(lines.len() == 1 && lines[0].starts_with("kiln: interrupted"), "not one line saying kiln was interrupted: {stderr}");

    let build = folder.join("build");
    let mut written = Vec::new();
    for extension in ["lib", "txt", "tsv"] {
        files_with(&build.join("liberty"), extension, &mut written);
        files_with(&build.join("misses"), extension, &mut written);
        files_with(&build.join("times"), extension, &mut written);
    }
    assert!(written.is_empty(), "an interrupted run wrote {written:?}");
}

#[test]
fn sigterm_keeps_finished_decks() {
    let folder = scratch("term");
    let build = folder.join("build");
    let mut run = Run::start(&folder);

    // one deck in the cache and a later one running
    run.wait_for("cache entry with a later deck running", |build| {
        let cached = cached_decks(build);
        !cached.is_empty() && ngspice_under(build).iter().any(|(_, deck)| !cached.contains(deck))
    });
    let finished = cached_decks(&build);
    let running = ngspice_under(&build);
    println!("at the signal: cached {finished:?}, running {running:?}");
    let output = run.signal(libc::SIGTERM);
    check_interrupted(&output, &folder);

    // the finished decks stay, and a stopped deck never enters the cache
    let kept = cached_decks(&build);
    for deck in &finished {
        assert!(kept.contains(deck), "deck {deck} finished before the interrupt and is not in the cache: {kept:?}");
    }
    for (pid, deck) in &running {
        assert!(!kept.contains(deck), "deck {deck} (ngspice {pid}) was running at the interrupt and is in the cache, so it was not stopped");
    }
    assert_eq!(kept, finished, "the cache holds other decks than those that finished before the interrupt");

    // the next run takes them from the cache and writes both corners
    let output = kiln(&build).output().expect("kiln cannot be started");
    println!("{}", show(&output));
    assert!(output.status.success(), "the second run failed");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let line = stdout.lines().find(|line| line.contains(" decks run and ")).expect("no line of decks run");
    let words: Vec<&str> = line.split_whitespace().collect();
    let from_cache: usize = words[4].parse().unwrap_or_else(|_| panic!("unreadable line \"{line}\""));
    assert!(from_cache >= kept.len(), "{from_cache} decks from the cache where {} were kept: \"{line}\"", kept.len());
    for corner in ["tt_025C_1v80", "ss_n40C_1v44"] {
        let path = build.join("liberty").join(format!("kiln_sky130_fd_sc_hd__{corner}.lib"));
        assert!(path.exists(), "{} was not written", path.display());
    }
    drop(run);
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn sigint_during_first_deck() {
    let folder = scratch("int");
    let build = folder.join("build");
    let mut run = Run::start(&folder);
    run.wait_for("ngspice run", |build| !ngspice_under(build).is_empty());
    let output = run.signal(libc::SIGINT);
    check_interrupted(&output, &folder);
    assert_eq!(cached_decks(&build), Vec::<String>::new(), "a stopped deck entered the cache");
    drop(run);
    let _ = std::fs::remove_dir_all(&folder);
}
