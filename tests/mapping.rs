// Yosys mapping check (yosys/map.sh)

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

struct Run {
    passed: bool,
    messages: String,
    out: PathBuf,
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/mapping").join(name)
}

fn scratch(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mapping").join(test);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn map(test: &str, liberty: &Path, design: Option<&Path>) -> Run {
    let out = scratch(test);
    let mut command = Command::new(root().join("yosys/map.sh"));
    command.arg(liberty).env("MAPPING_OUT", &out);
    if let Some(design) = design {
        command.arg(design);
    }
    let output = command.output().expect("yosys/map.sh did not start");
    let mut messages = String::from_utf8_lossy(&output.stdout).into_owned();
    messages.push_str(&String::from_utf8_lossy(&output.stderr));
    Run { passed: output.status.success(), messages, out }
}

/// `kiln untimed` on one Liberty file: whether it passed, and what it printed.
fn untimed(liberty: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_kiln")).arg("untimed").arg(liberty).output().expect("kiln did not start");
    let mut messages = String::from_utf8_lossy(&output.stdout).into_owned();
    messages.push_str(&String::from_utf8_lossy(&output.stderr));
    (output.status.success(), messages)
}

#[test]
fn untimed_cell_is_named() {
    let (passed, messages) = untimed(&case("test_cells.lib"));
    assert!(passed, "{messages}");
    let (passed, messages) = untimed(&case("untimed_inv.lib"));
    assert!(!passed);
    assert!(messages.contains("no timing group in test__inv_1"), "{messages}");
    assert!(!messages.contains("test__nand2_1"), "{messages}");
}

#[test]
fn untimed_check_of_a_missing_library_fails() {
    let (passed, messages) = untimed(&case("no_such_library.lib"));
    assert!(!passed);
    assert!(messages.contains("cannot open"), "{messages}");
}

#[test]
fn test_library_maps() {
    let run = map("test_library_maps", &case("test_cells.lib"), None);
    assert!(run.passed, "{}", run.messages);

    let netlist = fs::read_to_string(run.out.join("test_cells.compare4.v")).unwrap();
    assert!(netlist.contains("test__"), "no library cell in the netlist");
    assert!(!netlist.contains("\\$_"), "internal cell left in the netlist");
}

#[test]
fn missing_library_fails() {
    let run = map("missing_library_fails", &case("no_such_library.lib"), None);
    assert!(!run.passed);
    assert!(run.messages.contains("no such file"), "{}", run.messages);
}

#[test]
fn garbled_library_fails() {
    let out = scratch("garbled_library_fails_input");
    let text = fs::read_to_string(case("test_cells.lib")).unwrap();
    let garbled = out.join("garbled.lib");
    fs::write(&garbled, &text[..text.len() / 2]).unwrap();

    let run = map("garbled_library_fails", &garbled, None);
    assert!(!run.passed);
    assert!(run.messages.contains("Syntax error in liberty file"), "{}", run.messages);
}

#[test]
fn buffer_library_fails() {
    let run = map("buffer_library_fails", &case("buffer_only.lib"), None);
    assert!(!run.passed);
    assert!(run.messages.contains("cell classes cannot be used"), "{}", run.messages);
}

#[test]
fn leftover_latch_fails() {
    let run = map("leftover_latch_fails", &case("test_cells.lib"), Some(&case("latch.v")));
    assert!(!run.passed);
    assert!(run.messages.contains("Assertion failed"), "{}", run.messages);
}

// abc maps onto no library without an inverter and a two-input NAND, AND, OR or NOR, so a
// library of a21oi_2 alone cannot be mapped. Every library that Kiln writes now holds inv_1
// and nand2_1; the case stays in as a listed miss (kiln:mapping-one-cell).
#[test]
#[ignore = "listed miss: abc refuses a one-cell library"]
fn one_cell_library_maps() {
    let run = map("one_cell_library_maps", &case("a21oi_only.lib"), None);
    assert!(run.passed, "{}", run.messages);
}
