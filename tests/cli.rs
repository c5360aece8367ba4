// Command-line errors: each must stop kiln with a message that names the problem, and no Liberty

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cli").join(name)
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the PDK that holds sky130A and sky130_fd_sc_hdll"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kiln-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn kiln_run(folder: &Path, config: &Path, pdk_root: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_kiln"))
        .arg("--build")
        .arg(folder.join("build"))
        .arg("run")
        .arg(config)
        .env("PDK_ROOT", pdk_root)
        .output()
        .expect("kiln cannot be started")
}

fn liberty_files(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in std::fs::read_dir(folder).into_iter().flatten().flatten() {
        let path = entry.path();
        if entry.file_type().is_ok_and(|kind| kind.is_dir()) {
            liberty_files(&path, found);
        } else if path.extension().is_some_and(|ext| ext == "lib") {
            found.push(path);
        }
    }
}

/// Checks a failed run and returns its error message.
fn failure(output: &Output, folder: &Path) -> String {
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    println!("exit {:?}\nstdout: {}\nstderr: {stderr}", output.status.code(), String::from_utf8_lossy(&output.stdout));
    assert!(!output.status.success(), "kiln exited with success");
    let mut written = Vec::new();
    liberty_files(&folder.join("build"), &mut written);
    assert!(written.is_empty(), "kiln wrote Liberty: {written:?}");
    stderr
}

fn link(target: &Path, link: &Path) {
    std::fs::create_dir_all(link.parent().unwrap()).unwrap();
    std::os::unix::fs::symlink(target, link).unwrap();
}

#[test]
fn unknown_kit() {
    let folder = scratch("nokit");
    let message = failure(&kiln_run(&folder, &case("nokit.toml"), &pdk_root()), &folder);
    assert!(message.contains("nokit.toml"), "{message}");
    assert!(message.contains("kit library \"nokit\" is not known"), "{message}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn unknown_key() {
    let folder = scratch("key");
    let message = failure(&kiln_run(&folder, &case("unknown_key.toml"), &pdk_root()), &folder);
    assert!(message.contains("unknown_key.toml"), "{message}");
    assert!(message.contains("line 11"), "{message}");
    assert!(message.contains("voltge"), "{message}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn garbled_cdl_line() {
    let folder = scratch("cdl");
    let real = pdk_root();

    // fake PDK_ROOT: the real models, Liberty and LEF, and a CDL with one device line garbled
    let fake = folder.join("pdk");
    link(&real.join("sky130A"), &fake.join("sky130A"));
    for part in ["nldm", "lef"] {
        link(&real.join("sky130_fd_sc_hdll").join(part), &fake.join("sky130_fd_sc_hdll").join(part));
    }
    let cdl = std::fs::read_to_string(real.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")).unwrap();
    let mut lines: Vec<String> = cdl.lines().map(String::from).collect();
    let start = lines.iter().position(|line| line.starts_with(".SUBCKT sky130_fd_sc_hdll__a21oi_2 ")).expect("a21oi_2 is not in the CDL");
    let device = start + lines[start..].iter().position(|line| line.starts_with('M')).unwrap();

    // drop the drain node, so the device has four nodes and a model
    let mut words: Vec<&str> = lines[device].split_whitespace().collect();
    let name = words[0].to_string();
    words.remove(1);
    lines[device] = words.join(" ");
    let cdl_path = fake.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl");
    std::fs::create_dir_all(cdl_path.parent().unwrap()).unwrap();
    std::fs::write(&cdl_path, lines.join("\n") + "\n").unwrap();

    let message = failure(&kiln_run(&folder, &case("a21oi_2.toml"), &fake), &folder);
    assert!(message.contains(&format!("sky130_fd_sc_hdll.cdl:{}", device + 1)), "{message}");
    assert!(message.contains(&name), "{message}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn ngspice_run_fails() {
    let folder = scratch("ngspice");
    let real = pdk_root();

    // fake PDK_ROOT: the real hdll kit and start-up file, and a model library whose tt section
    // includes a file that is not there, so that ngspice fails on the first deck
    let fake = folder.join("pdk");
    link(&real.join("sky130_fd_sc_hdll"), &fake.join("sky130_fd_sc_hdll"));
    let combined = Path::new("sky130A/libs.tech/combined");
    link(&real.join(combined).join("spinit"), &fake.join(combined).join("spinit"));
    let library = fake.join(combined).join("sky130.lib.spice");
    std::fs::write(&library, ".lib tt\n.include no_such_models.spice\n.endl tt\n").unwrap();

    let message = failure(&kiln_run(&folder, &case("a21oi_2.toml"), &fake), &folder);
    assert!(message.contains("ngspice failed on deck"), "{message}");
    assert!(message.contains("sky130_fd_sc_hdll__a21oi_2__tt_025C_1v80"), "{message}");

    // a file that is no model library at all fails before any deck, naming the file
    std::fs::write(&library, "this is not a SPICE model library\n").unwrap();
    let message = failure(&kiln_run(&folder, &case("a21oi_2.toml"), &fake), &folder);
    assert!(message.contains("sky130.lib.spice holds no .lib section"), "{message}");
    let _ = std::fs::remove_dir_all(&folder);
}
