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

pub(crate) fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kiln-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A models file with an empty tt section, for test cells that have no transistors, so that the
/// deck's .lib line does not load the sky130 models, which would take seconds. The runner also
/// wants a start-up file beside the models.
pub(crate) fn empty_models(folder: &Path) -> PathBuf {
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
    crate::write_all(&flow, &results.corners, Vec::new()).unwrap();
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

/// A made-up cell of one input and one output, with no transistors.
fn made_up_plan(name: &str, body: &str) -> crate::characterise::CellPlan {
    let arc = Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: true, when: None, user: false, kind: crate::logic::Kind::Combinational };
    crate::characterise::CellPlan {
        config: crate::config::CellConfig { name: name.into(), inputs: vec!["A".into()], outputs: vec!["Y".into()], delay: "delay".into(), netlist: crate::config::Netlist::Schematic, unconditioned: false, fit_anchor: true },
        netlist: CellNetlist { name: name.into(), ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(), text: format!(".subckt {name} A VGND VNB VPB VPWR Y\n{body}\n.ends {name}\n") },
        function: std::collections::BTreeMap::new(),
        three_state: std::collections::BTreeMap::new(),
        arcs: vec![arc],
        area: 1.0,
        notes: Vec::new(),
        kit_unconditioned: Vec::new(),
    }
}

#[test]
fn a_failing_instance_runs_again_alone_and_stops_its_cell_only() {
    let folder = scratch("alone");
    let models = empty_models(&folder);
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = crate::config::Config::load(&root.join("tests/cases/sessions/made_up.toml")).unwrap();
    let kit = crate::kit::Kit::new(&config.library.kit).unwrap();
    let thresholds = Thresholds::common(1.0);
    let runner = Runner::new(&folder.join("build"), "alone", models);
    let context = crate::characterise::RunContext { config: &config, kit: &kit, thresholds: &thresholds, runner: &runner, cache_only: false };
    let corner = config.operating_conditions[0].clone();

    // a buffer behind 1 kohm, and a cell whose second arc (B to Y) never moves its output, so that its
    // jobs fail; the two cells run side by side, each in its own sessions, as two tasks do
    let good = made_up_plan("good_buffer", "E1 YI 0 A 0 1\nR1 YI Y 1k");
    let mut stuck = made_up_plan("stuck_buffer", "E1 YI 0 A 0 1\nR1 YI Y 1k\nR2 B 0 1meg");
    stuck.config.inputs.push("B".into());
    stuck.netlist.ports.insert(1, "B".into());
    stuck.netlist.text = stuck.netlist.text.replacen(" A VGND", " A B VGND", 1);
    let mut stuck_arc = stuck.arcs[0].clone();
    stuck_arc.related_pin = "B".into();
    stuck.arcs.push(stuck_arc);
    let condition = Condition { voltage: 1.8, temperature: 25.0 };
    let jobs_of = |arcs: usize| -> Vec<Job> {
        (0..arcs)
            .flat_map(|arc| {
                [0.1, 0.3].into_iter().flat_map(move |slew| [true, false].map(|input_rises| Job { instance: Instance { cell: 0, arc, input_rises }, point: Point { condition, slew, load: 1.0, stretch: 1.0 }, end: None }))
            })
            .collect()
    };
    let run = |plan: &crate::characterise::CellPlan, jobs: Vec<Job>| {
        let input = crate::characterise::cell_input(&context, plan, &corner, 1.0, &[]);
        let mut record = crate::characterise::CellCorner::empty(plan, &corner, (vec![0.1, 0.3], vec![1.0]));
        let mut sessions = crate::characterise::Sessions::new(plan, &corner);
        let known = crate::characterise::run_pass(&context, &input, &mut sessions, &format!("{}_pass0", plan.config.name), &jobs, 1_000_000, &mut record);
        sessions.close().unwrap();
        (known, record)
    };
    let ((good_known, good_record), (stuck_known, _)) = rayon::join(|| run(&good, jobs_of(1)), || run(&stuck, jobs_of(2)));

    // every job of the good cell has its figures, its delay the RC's 0.69 ns at 1 kohm and 1 pF
    let known = good_known.expect("the good cell's table stands");
    assert_eq!(known.len(), 4);
    for value in known.values() {
        assert!(close(value.delay, 0.693, 0.03), "delay {} ns", value.delay);
    }
    assert_eq!(good_record.decks, ["good_buffer_pass0_0"]);

    // the stuck arc's jobs ran again in batches of their own, the A to Y instances idle there, and
    // its cell's table stopped after the last retry
    let error = format!("{:#}", stuck_known.expect_err("the stuck cell's table stops"));
    assert!(error.contains("stuck_buffer_pass0_0_retry2") && error.contains("B->Y"), "{error}");
    // the worker's number is the rayon thread that ran the cell, any of the pool's
    let retry = std::fs::read_dir(folder.join("build/runs/alone"))
        .expect("the run folders are there")
        .filter_map(|entry| std::fs::read_to_string(entry.ok()?.path().join("stuck_buffer_pass0_0_retry1.sp")).ok())
        .next()
        .expect("the retry deck is in a run folder");
    assert!(retry.contains("meas tran d_0_1r") && !retry.contains("meas tran d_0_0r"), "{retry}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_session_gives_what_a_deck_of_its_own_gives() {
    let folder = scratch("session");
    let models = empty_models(&folder);

    // a buffer behind a resistor that doubles between 25 and 125 C, so that the temperature of each
    // batch shows in its delay
    let plan = made_up_plan("warm_buffer", "E1 YI 0 A 0 1\nR1 YI Y 1k tc1=0.01");
    let thresholds = Thresholds::common(1.0);
    let input = DeckInput {
        title: "warm_session".into(),
        models: models.display().to_string(),
        section: "tt".into(),
        thresholds: &thresholds,
        max_step_ps: 10.0,
        corner: "tt_025C_1v80".into(),
        cells: vec![DeckCell { name: "warm_buffer".into(), netlist: &plan.netlist, arcs: &plan.arcs, load_scale: 1.0, output_capacitance: &[] }],
    };
    let instances = [Instance { cell: 0, arc: 0, input_rises: false }, Instance { cell: 0, arc: 0, input_rises: true }];
    let batch = |temperature: f64, slews: &[f64]| -> Vec<Job> {
        slews
            .iter()
            .flat_map(|&slew| instances.map(|instance| Job { instance, point: Point { condition: Condition { voltage: 1.8, temperature }, slew, load: 1.0, stretch: 1.0 }, end: None }))
            .collect()
    };
    let batches = [batch(125.0, &[0.1, 0.3]), batch(25.0, &[0.2])];
    let circuit = deck::circuit(&input, &instances, 1.8).unwrap();
    let mut session = crate::spice::Session::new("warm_session", circuit.clone(), 1.8);

    let runner = Runner::new(&folder.join("build"), "session", models.clone());
    let alone = Runner::new(&folder.join("alone"), "alone", models.clone());
    let mut delays = Vec::new();
    for (number, jobs) in batches.iter().enumerate() {
        let deck = deck::render(&input, &instances, 1.8, jobs).unwrap();
        assert_eq!(deck.circuit, circuit);
        let (ran, cached) = runner.run_batch(&mut session, &format!("warm_{number}"), &deck.control, deck.slots.len(), 2, 0).unwrap();
        assert!(!cached);
        let (own, _) = alone.run(&format!("warm_alone_{number}"), &deck.text(), deck.slots.len(), 2, 0).unwrap();
        for (slot, (a, b)) in ran.points.iter().zip(&own.points).enumerate() {
            for (instance, (a, b)) in a.iter().zip(b).enumerate() {
                for name in ["d", "t"] {
                    assert!(close(a[name], b[name], 0.001), "batch {number} slot {slot} instance {instance} {name}: {} in the session, {} alone", a[name], b[name]);
                }
                if instance == 1 {
                    delays.push(a["d"]);
                }
            }
        }
    }
    session.close().unwrap();

    // RC delays: 0.693 ns at 25 C and twice that at 125 C, so the session set each batch's temperature
    assert!(close(delays[0], 2.0 * 0.693e-9, 0.03) && close(delays[2], 0.693e-9, 0.03), "{delays:?}");

    // the same batch again comes from the cache, with no process
    let deck = deck::render(&input, &instances, 1.8, &batches[1]).unwrap();
    let mut again = crate::spice::Session::new("warm_session", circuit, 1.8);
    let (_, cached) = runner.run_batch(&mut again, "warm_1", &deck.control, deck.slots.len(), 2, 0).unwrap();
    assert!(cached);
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_section_alone_gives_what_the_whole_library_gives() {
    // hd inv_1 at ss driving 5 fF, once through the kit's whole library and once through the file of
    // its ss section that the runner writes into a run folder; the two runs must agree to the last
    // printed digit, in the delay and in the output's transition
    let kit = crate::kit::Kit::new("sky130_fd_sc_hd").unwrap();
    let folder = scratch("section");
    let runner = Runner::new(&folder.join("build"), "section", kit.models_path());
    let run = |models: &str| -> (f64, f64) {
        let cdl_path = kit.netlist_path();
        let cdl = std::fs::read_to_string(&cdl_path).unwrap();
        let cell = netlist::extract(&cdl, "sky130_fd_sc_hd__inv_1", false, &cdl_path.display().to_string()).unwrap();
        let deck = format!(
            "* inv_1 at ss\n.lib \"{models}\" ss\n{}\nX1 A 0 0 VPWR VPWR Y sky130_fd_sc_hd__inv_1\nVP VPWR 0 1.6\nVA A 0 pwl(0 0 100p 0 300p 1.6)\nC1 Y 0 5f\n.tran 1p 1.5n\n.control\nrun\nmeas tran delay trig v(A) val=0.8 rise=1 targ v(Y) val=0.8 fall=1\nmeas tran slew trig v(Y) val=1.28 fall=1 targ v(Y) val=0.32 fall=1\necho kiln 0 0 d $&delay\necho kiln 0 0 t $&slew\necho kiln done\n.endc\n.end\n",
            cell.text.trim_end()
        );
        let key = format!("inv_1_{}", models.len());
        let (result, cached) = runner.run(&key, &deck, 1, 1, 0).unwrap();
        assert!(!cached);
        let measures = &result.points[0][0];
        (measures["d"], measures["t"])
    };
    let whole = run(&kit.models_path().display().to_string());
    let alone = run(&crate::spice::section_file("ss"));
    assert!(whole.0 > 10e-12 && whole.1 > 10e-12, "{whole:?}");
    assert_eq!(whole, alone);
    let _ = std::fs::remove_dir_all(&folder);
}
