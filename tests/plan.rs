// kiln plan: stand-ins for cells that the kit lacks, and user arcs in place of discovered ones

use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the PDK that holds sky130A and sky130_fd_sc_hdll"))
}

fn kiln_plan(config: &Path, pdk_root: &Path) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_kiln"))
        .arg("plan")
        .arg(config)
        .env("PDK_ROOT", pdk_root)
        .output()
        .expect("kiln cannot be started");
    println!("exit {:?}\nstdout: {}\nstderr: {}", output.status.code(), String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

/// The plan printed for a configuration that must set up cleanly.
fn plan(config: &Path) -> String {
    let output = kiln_plan(config, &pdk_root());
    assert!(output.status.success(), "kiln plan failed");
    String::from_utf8(output.stdout).unwrap()
}

fn failure(config: &Path, pdk_root: &Path) -> String {
    let output = kiln_plan(config, pdk_root);
    assert!(!output.status.success(), "kiln plan exited with success");
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// Lines of one cell's plan, each split into its fields.
fn cell_lines<'a>(text: &'a str, cell: &str) -> Vec<Vec<&'a str>> {
    let start = text.lines().position(|line| line == format!("cell  {cell}")).unwrap_or_else(|| panic!("no cell {cell} in the plan"));
    text.lines()
        .skip(start + 1)
        .take_while(|line| line.starts_with("  "))
        .map(|line| line.trim().split("  ").collect())
        .collect()
}

/// (related pin, pin, when, sense, origin) of every arc line in a cell's plan.
fn arcs<'a>(lines: &[Vec<&'a str>]) -> Vec<[&'a str; 5]> {
    lines.iter().filter(|fields| fields[0] == "arc").map(|fields| [fields[1], fields[2], fields[3], fields[4], fields[5]]).collect()
}

fn standin_case(name: &str) -> PathBuf {
    root().join("tests/cases/standin").join(name)
}

#[test]
fn hdll_plans_its_own_nand2_6() {
    let text = plan(&standin_case("hdll_nand2_6.toml"));
    let lines = cell_lines(&text, "sky130_fd_sc_hdll__nand2_6");
    assert!(lines.iter().all(|fields| fields[0] != "note"), "{text}");
    assert_eq!(arcs(&lines), [["A", "Y", "B", "negative_unate", "discovered"], ["B", "Y", "A", "negative_unate", "discovered"]]);
    assert!(!text.contains("stands in"), "{text}");
}

#[test]
fn hd_nand2_6_has_a_stand_in() {
    let text = plan(&standin_case("hd_nand2_6.toml"));
    assert!(!text.contains("cell  sky130_fd_sc_hd__nand2_6"), "{text}");
    let lines = cell_lines(&text, "sky130_fd_sc_hd__nand2_8");
    let note = "sky130_fd_sc_hd__nand2_8 stands in for sky130_fd_sc_hd__nand2_6, which the kit lacks (nearest drive strength of nand2)";
    assert_eq!(lines[0], ["note", note]);
    assert_eq!(arcs(&lines), [["A", "Y", "B", "negative_unate", "discovered"], ["B", "Y", "A", "negative_unate", "discovered"]]);
}

#[test]
fn no_sibling_is_an_error() {
    let message = failure(&standin_case("hd_nand7_6.toml"), &pdk_root());
    assert!(message.contains("cell sky130_fd_sc_hd__nand7_6 is not in the kit's Liberty of tt_025C_1v80, and no other drive strength of nand7 is"), "{message}");
}

#[test]
fn sibling_with_another_function_is_an_error() {
    let folder = std::env::temp_dir().join(format!("kiln-plan-function-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let real = pdk_root();

    // fake PDK_ROOT: the real hd kit, and an hdll tt Liberty whose nand2_6 is a nor
    let fake = folder.join("pdk");
    let link = |target: &Path, link: &Path| {
        std::fs::create_dir_all(link.parent().unwrap()).unwrap();
        std::os::unix::fs::symlink(target, link).unwrap();
    };
    link(&real.join("sky130A"), &fake.join("sky130A"));
    for part in ["cdl", "lef"] {
        link(&real.join("sky130_fd_sc_hdll").join(part), &fake.join("sky130_fd_sc_hdll").join(part));
    }
    let name = "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";
    let packed = std::fs::read(real.join("sky130_fd_sc_hdll/nldm").join(name)).unwrap();
    let mut text = String::new();
    std::io::Read::read_to_string(&mut flate2::read::GzDecoder::new(&packed[..]), &mut text).unwrap();
    let start = text.find("cell (\"sky130_fd_sc_hdll__nand2_6\")").expect("nand2_6 is not in the hdll Liberty");
    let function = start + text[start..].find("function : \"(!A) | (!B)\"").unwrap();
    text.replace_range(function..function + "function : \"(!A) | (!B)\"".len(), "function : \"(!A&!B)\"");
    let path = fake.join("sky130_fd_sc_hdll/nldm").join(name);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    let mut encoder = flate2::write::GzEncoder::new(std::fs::File::create(&path).unwrap(), flate2::Compression::fast());
    encoder.write_all(text.as_bytes()).unwrap();
    encoder.finish().unwrap();

    let message = failure(&standin_case("hd_nand2_6.toml"), &fake);
    let _ = std::fs::remove_dir_all(&folder);
    assert!(message.contains("cell sky130_fd_sc_hd__nand2_6: sky130_fd_sc_hd__nand2_8 cannot stand in for it"), "{message}");
}

#[test]
fn user_arcs_replace_only_mux2_s_to_x() {
    let text = plan(&root().join("configs/full/hdll.toml"));
    let mux = arcs(&cell_lines(&text, "sky130_fd_sc_hdll__mux2_1"));
    let pair = |related: &str| mux.iter().filter(|arc| arc[0] == related && arc[1] == "X").map(|arc| [arc[2], arc[3], arc[4]]).collect::<Vec<_>>();
    assert_eq!(pair("S"), [["!A0&A1", "positive_unate", "user"], ["A0&!A1", "negative_unate", "user"]]);
    assert_eq!(pair("A0"), [["!A1&!S", "positive_unate", "discovered"], ["A1&!S", "positive_unate", "discovered"]]);
    assert_eq!(pair("A1"), [["!A0&S", "positive_unate", "discovered"], ["A0&S", "positive_unate", "discovered"]]);
    assert_eq!(mux.len(), 6);

    // no other pin pair of any cell has a user arc
    let user: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with("arc  ") && line.ends_with("  user")).collect();
    assert_eq!(user.len(), 2, "{user:?}");
    assert!(user.iter().all(|line| line.starts_with("  arc  S  X  ")), "{user:?}");
}

#[test]
fn kit_unconditioned_pairs_of_the_release_set() {
    let pairs = |config: &str| -> Vec<String> {
        let text = plan(&root().join(config));
        let mut found = Vec::new();
        let mut cell = "";
        for line in text.lines() {
            if let Some(name) = line.strip_prefix("cell  ") {
                cell = name.rsplit("__").next().unwrap();
            } else if let Some(pair) = line.strip_prefix("  kit unconditioned  ") {
                found.push(format!("{cell} {}", pair.replace("  ", " ")));
            }
        }
        found
    };

    // xor2_1 A is non_unate over its states, and gets one timing group with no when for each sense
    let text = plan(&root().join("configs/full/hd.toml"));
    let xor = &text[text.find("cell  sky130_fd_sc_hd__xor2_1").unwrap()..];
    let xor = &xor[..xor.find("cell  sky130_fd_sc_hd__buf_8").unwrap()];
    assert!(xor.contains("  pin sense  A  X  non_unate\n"), "{xor}");
    assert!(xor.contains("  written  A  X  always  positive_unate  1 states\n"), "{xor}");
    assert!(xor.contains("  written  A  X  always  negative_unate  1 states\n"), "{xor}");

    // hd writes no when at all; the user arcs of mux2_1 S to X get their unconditioned arcs beside them
    assert_eq!(pairs("configs/full/hd.toml"), ["a21oi_2 B1 Y", "mux2_1 A0 X", "mux2_1 A1 X", "mux2_1 S X", "xor2_1 A X", "xor2_1 B X"]);
    assert!(pairs("configs/full/hdll.toml").is_empty());
}

#[test]
fn stand_in_pins_must_match_the_configuration() {
    let message = failure(&standin_case("hd_nand2_6_one_input.toml"), &pdk_root());
    assert!(message.contains("sky130_fd_sc_hd__nand2_8 stands in for sky130_fd_sc_hd__nand2_6"), "{message}");
    assert!(message.contains("the kit's input B is not in the configuration"), "{message}");
}
