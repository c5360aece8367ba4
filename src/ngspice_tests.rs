// Tests that run ngspice

use crate::config::Index;
use crate::deck::{self, Condition, DeckCell, DeckInput, Instance, Job, Point};
use crate::kit::Thresholds;
use crate::logic::Arc;
use crate::measure;
use crate::netlist::{self, CellNetlist};
use crate::spice::Runner;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kiln-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A models file with an empty tt section, for test cells that have no transistors, so that the
/// deck's .lib line does not load the sky130 models, which would take seconds. The runner also
/// wants a start-up file beside the models.
fn empty_models(folder: &Path) -> PathBuf {
    let models = folder.join("models").join("empty.lib");
    std::fs::create_dir_all(models.parent().unwrap()).unwrap();
    std::fs::write(&models, ".lib tt\n.endl tt\n").unwrap();
    std::fs::write(folder.join("models/spinit"), "* empty\n").unwrap();
    models
}

fn close(value: f64, expected: f64, share: f64) -> bool {
    (value - expected).abs() <= share * expected.abs()
}

#[test]
fn transition_on_the_driver_ramp() {
    let folder = scratch("ramp");

    let models = empty_models(&folder);

    let netlist = CellNetlist {
        name: "buffer_test".into(),
        ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
        text: ".subckt buffer_test A VGND VNB VPB VPWR Y\nE1 Y 0 A 0 1\n.ends buffer_test\n".into(),
    };
    let arc = Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: true, when: None, user: false, kind: crate::logic::Kind::Combinational };
    let thresholds = Thresholds::common(0.75);
    let input = DeckInput {
        title: "buffer_test".into(),
        models: models.display().to_string(),
        section: "tt".into(),
        thresholds: &thresholds,
        max_step_ps: 10.0,
        corner: "tt_025C_1v80".into(),
        cells: vec![DeckCell { name: "buffer_test".into(), netlist: &netlist, arcs: std::slice::from_ref(&arc), load_scale: 0.01, output_capacitance: &[] }],
    };
    let point = Point { condition: Condition { voltage: 1.8, temperature: 25.0 }, slew: 0.1, load: 0.005, stretch: 1.0 };
    let jobs = [true, false].map(|input_rises| Job { instance: Instance { cell: 0, arc: 0, input_rises }, point, end: None });
    let instances = [jobs[1].instance, jobs[0].instance];
    let deck = deck::render(&input, &instances, 1.8, &jobs).unwrap();
    assert_eq!(deck.slots, [[Some(1), Some(0)]]);

    let runner = Runner::new(&folder.join("build"), "buffer_test", models.clone());
    let (result, cached) = runner.run("buffer_test", &deck.text(), 1, 2, 0).unwrap();
    assert!(!cached, "a fresh cache folder gave a hit");
    let [falling, rising] = [&result.points[0][0], &result.points[0][1]];
    let rise = measure::edge_point(rising, true, 1.8, &thresholds).unwrap();
    let fall = measure::edge_point(falling, false, 1.8, &thresholds).unwrap();
    println!("measures {rising:?} {falling:?}");
    println!("figures {rise:?} {fall:?}");

    // Hand calculation: index 0.1 ns times the derate 0.75 is 75 ps from 20 to 80% on the
    // input ramp (125 ps rail to rail). The output copies the input, so it also takes 75 ps,
    // and the written transition is 75 ps / 0.75 = 0.1 ns. The derate applied the wrong way
    // gives 0.1333 ns (100 ps / 0.75) or 0.05625 ns (75 ps * 0.75).
    for measures in [rising, falling] {
        assert!(close(measures["t"], 75e-12, 0.01), "t is {:e} s, not 75 ps", measures["t"]);
    }
    assert!(close(rise.transition, 0.1, 0.01), "rise_transition {}", rise.transition);
    assert!(close(fall.transition, 0.1, 0.01), "fall_transition {}", fall.transition);
    assert!(rise.delay.abs() < 1e-4, "cell_rise {} ns", rise.delay);
    assert!(fall.delay.abs() < 1e-4, "cell_fall {} ns", fall.delay);

    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn disable_delay_on_made_up_currents() {
    let folder = scratch("disable");
    let models = empty_models(&folder);

    // Made-up three-state cells whose drivers push a current waveform into Z, whatever TE_B does.
    // TE_B rises from 50 ps over 166.7 ps (index 0.1 ns at derate 1), so it crosses 50% at 133.3 ps.
    // A current of 200 uA that falls linearly to 0 from 150 to 250 ps passes 10% at 240 ps, for
    // a delay of 106.7 ps; the same current negative gives the same delay. The third swings past
    // zero to -50 uA at 250 ps and comes back to 0 at 300 ps, so it passes 20 uA once, at 222 ps
    // (88.7 ps). The fourth falls as the first and comes back to 40 uA at 300 ps, as the charge of
    // a node behind the off transistor can; the delay ends where it falls through 20 uA for the last
    // time, at 325 ps (191.7 ps). The last never falls.
    let waveforms = [
        "0 200u 150p 200u 250p 0",
        "0 -200u 150p -200u 250p 0",
        "0 200u 150p 200u 250p -50u 300p 0",
        "0 200u 150p 200u 250p 0 300p 40u 350p 0",
        "0 200u 1 200u",
    ];
    let thresholds = Thresholds::common(1.0);
    let arc = Arc {
        related_pin: "TE_B".into(),
        pin: "Z".into(),
        side: Vec::new(),
        positive: true,
        when: None,
        user: false,
        kind: crate::logic::Kind::Disable { output_rises: true },
    };
    let mut delays = Vec::new();
    for (number, waveform) in waveforms.iter().enumerate() {
        let name = format!("fake_ebuf{number}");
        let netlist = CellNetlist {
            name: name.clone(),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec(),
            text: format!(".subckt {name} A TE_B VGND VNB VPB VPWR Z\niz VGND Z pwl({waveform})\n.ends {name}\n"),
        };
        let input = DeckInput {
            title: name.clone(),
            models: models.display().to_string(),
            section: "tt".into(),
            thresholds: &thresholds,
            max_step_ps: 10.0,
            corner: "tt_025C_1v80".into(),
            cells: vec![DeckCell { name: name.clone(), netlist: &netlist, arcs: std::slice::from_ref(&arc), load_scale: 0.01, output_capacitance: &[] }],
        };
        let point = Point { condition: Condition { voltage: 1.8, temperature: 25.0 }, slew: 0.1, load: 0.001, stretch: 1.0 };
        let job = Job { instance: Instance { cell: 0, arc: 0, input_rises: true }, point, end: None };
        let deck = deck::render(&input, &[job.instance], 1.8, &[job]).unwrap();
        assert!(deck.circuit.contains("vz0_0r out0_0r 0 0.9"), "{}", deck.circuit);
        let runner = Runner::new(&folder.join("build"), &name, models.clone());
        let (result, _) = runner.run(&name, &deck.text(), 1, 1, 0).unwrap();
        delays.push(measure::disable_point(&result.points[0][0], 1.8).map(|point| point.delay));
    }
    println!("delays {delays:?}");
    for (delay, expected) in delays.iter().zip([0.10667, 0.10667, 0.08867, 0.19167]) {
        let delay = delay.as_ref().expect("a falling current gives a delay");
        assert!(close(*delay, expected, 0.01), "disable delay {delay} ns, expected {expected} ns");
    }
    assert!(delays[4].is_err(), "a current that never falls gave {:?}", delays[4]);
    let _ = std::fs::remove_dir_all(&folder);
}

/// capacitance, rise_capacitance and fall_capacitance of one input pin in written Liberty
fn pin_capacitance(liberty: &str, pin: &str) -> (f64, f64, f64) {
    let start = liberty.find(&format!("pin (\"{pin}\")")).unwrap_or_else(|| panic!("pin {pin} is not in the Liberty"));
    let body = &liberty[start..start + liberty[start..].find('}').unwrap()];
    let value = |key: &str| -> f64 {
        let line = body
            .lines()
            .find(|line| line.trim_start().starts_with(&format!("{key} :")))
            .unwrap_or_else(|| panic!("pin {pin} has no {key}"));
        line.split(':').nth(1).unwrap().trim().trim_end_matches(';').parse().unwrap()
    };
    (value("capacitance"), value("rise_capacitance"), value("fall_capacitance"))
}

#[test]
fn a21oi_2_input_capacitance_against_ac_sweep() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cases = root.join("tests/cases/capacitance");
    let folder = scratch("capacitance");
    let flow = crate::set_up(&cases.join("a21oi_2.toml"), &folder.join("build")).unwrap();
    let corner = flow.config.operating_conditions[0].clone();

    // the cell netlist as Kiln converts it from the kit CDL
    let cdl_path = flow.kit.netlist_path();
    let cdl = std::fs::read_to_string(&cdl_path).unwrap();
    let cell = netlist::extract(&cdl, "sky130_fd_sc_hdll__a21oi_2", true, &cdl_path.display().to_string()).unwrap();
    assert_eq!(cell.ports, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], "the AC deck's instance line is written for this port order");

    // AC deck, with the output loaded by the middle load of the template
    let Index::Values(loads) = &flow.config.template[0].index_2 else { panic!("the test template must list its loads") };
    let load = loads[loads.len() / 2];
    let steps = 180;
    let frequency = 1e6;
    let levels: Vec<String> = (0..=steps).map(|k| format!("{:.6}", corner.voltage * k as f64 / steps as f64)).collect();
    let deck = std::fs::read_to_string(cases.join("a21oi_2_ac.sp"))
        .unwrap()
        .replace("{models}", &flow.kit.models_path().display().to_string())
        .replace("{section}", &corner.process)
        .replace("{temperature}", &corner.temperature.to_string())
        .replace("{netlist}", cell.text.trim_end())
        .replace("{voltage}", &corner.voltage.to_string())
        .replace("{load}", &format!("{:e}", load * 1e-12))
        .replace("{levels}", &levels.join(" "))
        .replace("{frequency}", &format!("{frequency:e}"));
    let ac_folder = folder.join("ac");
    std::fs::create_dir_all(&ac_folder).unwrap();
    // same start-up file as Kiln's runs (ngbehavior=hsa), so the devices are read alike
    let spinit = std::fs::read_to_string(flow.kit.models_path().with_file_name("spinit")).unwrap();
    std::fs::write(ac_folder.join(".spiceinit"), format!("{spinit}\nset num_threads=1\n")).unwrap();
    std::fs::write(ac_folder.join("a21oi_2_ac.sp"), &deck).unwrap();

    // the AC sweep runs while Kiln characterises
    let sweep = Command::new("ngspice")
        .args(["-b", "a21oi_2_ac.sp"])
        .current_dir(&ac_folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("ngspice cannot be started");
    let results = crate::characterise_all(&flow, None, None, false).unwrap();
    crate::write_all(&flow, &results.corners).unwrap();
    let liberty_path = folder.join("build/liberty").join(crate::liberty::file_name(&flow.config.library.kit, &corner.name));
    let (capacitance, rise, fall) = pin_capacitance(&std::fs::read_to_string(&liberty_path).unwrap(), "A1");

    let output = sweep.wait_with_output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success() && stdout.contains("cv done"), "AC sweep failed:\n{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    let curve: Vec<f64> = stdout
        .lines()
        .filter_map(|line| line.strip_prefix("cv "))
        .filter(|rest| *rest != "done")
        .map(|rest| rest.split_whitespace().nth(1).unwrap().parse::<f64>().unwrap() * 1e12)
        .collect();
    assert_eq!(curve.len(), steps + 1);

    // the mean of C(V) over the swing, by the trapezoid rule, is charge over swing
    let swept = curve.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).sum::<f64>() / steps as f64;
    let low = curve.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = curve.iter().cloned().fold(0.0, f64::max);
    println!("AC sweep: C(V) from {low:.5} to {high:.5} pF, mean {swept:.6} pF");
    println!("Kiln wrote: capacitance {capacitance:.6} pF, rise {rise:.6} pF, fall {fall:.6} pF");
    println!("ratios to the sweep: {:.4} {:.4} {:.4}", capacitance / swept, rise / swept, fall / swept);

    // Kiln counts the charge while the input ramps. At a slow ramp and a light load the output follows
    // the input, so that charge holds the whole Miller charge and should equal the quasi-static one.
    for (name, value) in [("capacitance", capacitance), ("rise_capacitance", rise), ("fall_capacitance", fall)] {
        assert!(close(value, swept, 0.03), "{name} {value} pF is not within 3% of the AC sweep's {swept} pF");
    }

    let _ = std::fs::remove_dir_all(&folder);
}
