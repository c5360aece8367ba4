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
    map_listed(test, &[liberty], design, None)
}

/// The same for several libraries, with a list of unmet figures given as text.
fn map_listed(test: &str, libraries: &[&Path], design: Option<&Path>, pending: Option<&str>) -> Run {
    let out = scratch(test);
    let mut command = Command::new(root().join("yosys/map.sh"));
    if let Some(text) = pending {
        let list = out.join("pending");
        fs::write(&list, text).unwrap();
        command.arg("--pending").arg(list);
    }
    if let Some(design) = design {
        command.arg("--design").arg(design);
    }
    command.args(libraries).env("MAPPING_OUT", &out).env("KILN", env!("CARGO_BIN_EXE_kiln"));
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
    assert!(run.messages.contains("Liberty does not parse"), "{}", run.messages);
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

#[test]
fn mapping_onto_an_untimed_cell_fails() {
    let run = map("mapping_onto_an_untimed_cell_fails", &case("untimed_inv.lib"), None);
    assert!(!run.passed);
    assert!(run.messages.contains("no timing group in test__inv_1"), "{}", run.messages);

    // a row of the library does not excuse it
    let run = map_listed("mapping_onto_an_untimed_cell_fails_listed", &[&case("untimed_inv.lib")], None, Some("kiln:mapping:untimed_inv  unmet: no inverter\n"));
    assert!(!run.passed);
    assert!(run.messages.contains("no timing group"), "{}", run.messages);
}

#[test]
fn listed_library_that_does_not_map_is_open() {
    let list = "kiln:paths  not built yet\nkiln:mapping:buffer_only  unmet: the library holds a buffer alone\n";
    let run = map_listed("listed_library_that_does_not_map_is_open", &[&case("buffer_only.lib"), &case("test_cells.lib")], None, Some(list));
    assert!(run.passed, "{}", run.messages);
    assert!(run.messages.contains("map: OPEN") && run.messages.contains("unmet: the library holds a buffer alone"), "{}", run.messages);
    assert!(run.messages.contains("map: PASS"), "{}", run.messages);

    // the row of another library does not stand for it, and names no library mapped here
    let list = "kiln:mapping:buffer_only_1  unmet: the library holds a buffer alone\n";
    let run = map_listed("unlisted_library_that_does_not_map_fails", &[&case("buffer_only.lib")], None, Some(list));
    assert!(!run.passed);
    assert!(run.messages.contains("map: FAIL") && run.messages.contains("names no library mapped here"), "{}", run.messages);
}

#[test]
fn row_excuses_only_the_failure_of_abc() {
    // the leftover latch fails an assertion after abc has mapped
    let list = "kiln:mapping:test_cells  unmet: the library holds no inverter\n";
    let run = map_listed("row_excuses_only_the_failure_of_abc", &[&case("test_cells.lib")], Some(&case("latch.v")), Some(list));
    assert!(!run.passed);
    assert!(run.messages.contains("map: FAIL") && !run.messages.contains("map: OPEN"), "{}", run.messages);
}

#[test]
fn stale_row_fails() {
    let list = "kiln:mapping:test_cells_gone  unmet: the library holds no inverter\n";
    let run = map_listed("stale_row_fails", &[&case("test_cells.lib")], None, Some(list));
    assert!(!run.passed);
    assert!(run.messages.contains("map: PASS") && run.messages.contains("kiln:mapping:test_cells_gone, which names no library"), "{}", run.messages);
}

#[test]
fn listed_library_that_maps_fails() {
    let run = map_listed("listed_library_that_maps_fails", &[&case("test_cells.lib")], None, Some("kiln:mapping:test_cells  unmet: no inverter\n"));
    assert!(!run.passed);
    assert!(run.messages.contains("remove the row of kiln:mapping:test_cells"), "{}", run.messages);
}

#[test]
fn mapping_row_without_reason_or_list_fails() {
    let run = map_listed("mapping_row_without_reason_fails", &[&case("buffer_only.lib")], None, Some("kiln:mapping:buffer_only   \n"));
    assert!(!run.passed);
    assert!(run.messages.contains("gives no reason"), "{}", run.messages);

    // two words are one short, and three are enough
    let run = map_listed("mapping_row_of_two_words_fails", &[&case("buffer_only.lib")], None, Some("kiln:mapping:buffer_only  no inverter\n"));
    assert!(!run.passed);
    assert!(run.messages.contains("three words"), "{}", run.messages);
    let run = map_listed("mapping_row_of_three_words_is_open", &[&case("buffer_only.lib")], None, Some("kiln:mapping:buffer_only  no inverter here\n"));
    assert!(run.passed, "{}", run.messages);

    // a library listed twice
    let list = "kiln:mapping:buffer_only  unmet: a buffer alone\nkiln:mapping:buffer_only  unmet: a buffer alone\n";
    let run = map_listed("mapping_row_twice_fails", &[&case("buffer_only.lib")], None, Some(list));
    assert!(!run.passed);
    assert!(run.messages.contains("more than once"), "{}", run.messages);

    let out = scratch("mapping_without_list_fails");
    let output = Command::new(root().join("yosys/map.sh"))
        .arg("--pending")
        .arg(out.join("no_such_list"))
        .arg(case("buffer_only.lib"))
        .env("MAPPING_OUT", &out)
        .env("KILN", env!("CARGO_BIN_EXE_kiln"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no such file"));
}

// abc maps onto no library without an inverter and a two-input NAND, AND, OR or NOR, so a
// library of a21oi_2 alone cannot be mapped. The case stays in as a listed miss
// (kiln:mapping-one-cell).
#[test]
#[ignore = "listed miss: abc refuses a one-cell library"]
fn one_cell_library_maps() {
    let run = map("one_cell_library_maps", &case("a21oi_only.lib"), None);
    assert!(run.passed, "{}", run.messages);
}
