// ============================================================================
// ngspice.rs  The pipe runner and the two-device model file in ngspice
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use madlatch::spice::models::{corner_header, write_models, Corner};
use madlatch::spice::ngspice::{error_lines, printed_value, FailureKind, Job, Ngspice, Outcome};

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

const RESISTANCE:  f64 = 1e3;
const CAPACITANCE: f64 = 1e-12;
const DELAY:       f64 = 1e-9;

/// An empty folder of the test under the target folder.
fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("test-ngspice").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A step of 1 V through `resistance` into 1 pF.
fn rc_deck(folder: &Path, name: &str, resistance: f64) -> PathBuf {
    let path = folder.join(name);
    let text = format!(
        "* rc step\n\
         V1 in 0 PULSE(0 1 {DELAY} 1p 1p 10n 20n)\n\
         R1 in out {resistance}\n\
         C1 out 0 {CAPACITANCE}\n\
         .end\n"
    );
    std::fs::write(&path, text).unwrap();
    path
}

fn rc_job(deck: PathBuf) -> Job {
    Job {
        deck,
        setup:      vec!["set num_threads=1".to_string()],
        analysis:   "tran 1p 5n 0 1p".to_string(),
        measures:   vec![
            "meas tran t50 WHEN v(out)=0.5 RISE=1".to_string(),
            "meas tran vend FIND v(out) AT=5n".to_string(),
            "let delay = t50 - 1n".to_string(),
        ],
        figures:    vec!["delay".to_string(), "vend".to_string()],
        max_points: 100_000,
    }
}

fn figures(outcome: Outcome) -> BTreeMap<String, f64> {
    match outcome {
        Outcome::Figures(figures) => figures,
        failed => panic!("expected figures, got {failed:?}"),
    }
}

fn failure(outcome: Outcome) -> (FailureKind, String) {
    match outcome {
        Outcome::Failed { kind, reason } => (kind, reason),
        figures => panic!("expected a failure, got {figures:?}"),
    }
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn points(runner: &mut Ngspice) -> usize {
    let output = runner.command(&["print length(time)".to_string()]).unwrap();
    printed_value(&output, "length(time)").expect("count of time points") as usize
}

// ----------------------------------------------------------------------------
// Runner
// ----------------------------------------------------------------------------

#[test]
fn rc_step_gives_the_hand_worked_figures() {
    let folder = folder("rc_step");
    let mut runner = Ngspice::start(&folder).unwrap();
    let figures = figures(runner.run(&rc_job(rc_deck(&folder, "rc.sp", RESISTANCE))).unwrap());

    // Half swing after ln 2 time constants, 1 - e^-4 of it at 4 time constants
    let tau = RESISTANCE * CAPACITANCE;
    assert!(close(figures["delay"], tau * 2f64.ln(), 0.01), "{figures:?}");
    assert!(close(figures["vend"], 1.0 - (-4.0f64).exp(), 0.001), "{figures:?}");
    assert!(folder.join(".spiceinit").is_file());
}

#[test]
fn command_returns_output_without_echo() {
    let mut runner = Ngspice::start(&folder("command")).unwrap();
    let output = runner.command(&["print 1+1".to_string(), "echo two".to_string()]).unwrap();
    assert_eq!(output, ["1+1 = 2.0000000000e+00", "two"]);
    assert!(runner.command(&[]).unwrap().is_empty());
}

#[test]
fn unknown_subcircuit_fails_in_the_simulator() {
    let folder = folder("unknown_subcircuit");
    let deck = folder.join("unknown.sp");
    std::fs::write(&deck, "* unknown subcircuit\nV1 in 0 1\nX1 in 0 no_such_cell\nR1 in 0 1k\n.end\n").unwrap();
    let mut runner = Ngspice::start(&folder).unwrap();
    let (kind, reason) = failure(runner.run(&rc_job(deck)).unwrap());
    assert_eq!(kind, FailureKind::Simulator);
    assert!(reason.contains("unknown subckt"), "{reason}");
}

#[test]
fn runaway_node_fails_in_the_simulator() {
    let folder = folder("runaway");
    let deck = folder.join("runaway.sp");
    std::fs::write(&deck, "* runaway\nC1 n 0 1p\nB1 0 n I=1e-3*exp(min(v(n),1e3)*10)\nR1 n 0 1k\n.ic v(n)=0\n.end\n").unwrap();
    let mut runner = Ngspice::start(&folder).unwrap();
    let mut job = rc_job(deck);
    job.analysis = "tran 1p 5n uic".to_string();
    let (kind, reason) = failure(runner.run(&job).unwrap());
    assert_eq!(kind, FailureKind::Simulator);
    assert!(reason.contains("Timestep too small"), "{reason}");
}

#[test]
fn missing_crossing_fails_as_a_measure() {
    let folder = folder("missing_crossing");
    let mut runner = Ngspice::start(&folder).unwrap();
    let mut job = rc_job(rc_deck(&folder, "rc.sp", RESISTANCE));
    job.measures[0] = "meas tran t50 WHEN v(out)=5 RISE=1".to_string();
    let (kind, reason) = failure(runner.run(&job).unwrap());
    assert_eq!(kind, FailureKind::Measure);
    assert!(reason.contains("t50") && reason.contains("out of interval"), "{reason}");
}

#[test]
fn point_limit_is_inclusive() {
    let folder = folder("point_limit");
    let mut runner = Ngspice::start(&folder).unwrap();
    let mut job = rc_job(rc_deck(&folder, "rc.sp", RESISTANCE));
    figures(runner.run(&job).unwrap());
    let count = points(&mut runner);

    job.max_points = count - 1;
    let (kind, reason) = failure(runner.run(&job).unwrap());
    assert_eq!(kind, FailureKind::Simulator);
    assert_eq!(reason, format!("{count} time points, over the limit of {}", count - 1));

    job.max_points = count;
    figures(runner.run(&job).unwrap());
}

#[test]
fn jobs_in_a_row_match_fresh_processes() {
    let folder = folder("in_a_row");
    let fast = rc_job(rc_deck(&folder, "fast.sp", RESISTANCE));
    let slow = rc_job(rc_deck(&folder, "slow.sp", 2.0 * RESISTANCE));

    let mut runner = Ngspice::start(&folder.join("shared")).unwrap();
    let first = figures(runner.run(&fast).unwrap());
    let second = figures(runner.run(&slow).unwrap());
    let third = figures(runner.run(&fast).unwrap());

    let fresh_fast = figures(Ngspice::start(&folder.join("fast")).unwrap().run(&fast).unwrap());
    let fresh_slow = figures(Ngspice::start(&folder.join("slow")).unwrap().run(&slow).unwrap());
    assert_eq!(first, fresh_fast);
    assert_eq!(third, fresh_fast);
    assert_eq!(second, fresh_slow);
    assert_ne!(first, second);
}

#[test]
fn lost_process_is_started_again() {
    let folder = folder("lost_process");
    let mut runner = Ngspice::start(&folder).unwrap();
    let mut job = rc_job(rc_deck(&folder, "rc.sp", RESISTANCE));
    figures(runner.run(&job).unwrap());
    let before = runner.cpu_seconds().unwrap();

    job.measures.insert(0, "quit".to_string());
    let (kind, reason) = failure(runner.run(&job).unwrap());
    assert_eq!(kind, FailureKind::Simulator);
    assert!(reason.starts_with("ngspice exited: "), "{reason}");

    job.measures.remove(0);
    figures(runner.run(&job).unwrap());
    assert!(runner.cpu_seconds().unwrap() >= before);
}

#[test]
fn pager_never_waits_for_a_key() {
    let folder = folder("pager");
    let mut runner = Ngspice::start(&folder).unwrap();
    let job = rc_job(rc_deck(&folder, "rc.sp", RESISTANCE));
    figures(runner.run(&job).unwrap());

    // setscale feeds the pager, which used to stop after 22 of them
    for _ in 0..40 {
        let output = runner.command(&["setscale".to_string()]).unwrap();
        assert!(output.iter().all(|line| !line.contains("hit return")), "{output:?}");
    }
    figures(runner.run(&job).unwrap());
}

#[test]
fn missing_program_is_named() {
    let error = Ngspice::start_with("madlatch-no-such-ngspice", &folder("missing_program")).err().expect("no process");
    let message = format!("{error:#}");
    assert!(message.contains("ngspice not found"), "{message}");
    assert!(message.contains("madlatch-no-such-ngspice -p"), "{message}");
}

// ----------------------------------------------------------------------------
// Model file
// ----------------------------------------------------------------------------

/// Drain current of one nfet_01v8 with gate and drain at 1.8 V.
fn nfet_deck(models: &str, header: &str, control: &str) -> String {
    format!(
        "* nfet_01v8 drain current\n\
         {models}\n\
         {header}\
         Vd d 0 1.8\n\
         Xm d d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
         {control}\
         .end\n"
    )
}

#[test]
fn model_file_matches_the_kit_library() {
    let folder = folder("model_file");
    let corner = Corner {
        name:    "tt".to_string(),
        process: "tt".to_string(),
        vdd:     1.8,
        temp:    27.0,
        res:     "nom".to_string(),
        cap:     "nom".to_string(),
    };
    let models = folder.join("tt.models.spice");
    write_models(&corner, &models).unwrap();
    let header = corner_header(&corner);

    // Small file through the pipe runner
    let deck = folder.join("small.sp");
    std::fs::write(&deck, nfet_deck(&format!(".include {}", models.display()), &header, "")).unwrap();
    let mut runner = Ngspice::start(&folder).unwrap();
    let job = Job {
        deck,
        setup:      Vec::new(),
        analysis:   "op".to_string(),
        measures:   vec!["let id = -i(vd)".to_string()],
        figures:    vec!["id".to_string()],
        max_points: 1,
    };
    let small = figures(runner.run(&job).unwrap())["id"];

    // Whole kit library in batch mode, beside the same .spiceinit
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let deck = folder.join("full.sp");
    let control = ".control\nop\nprint -i(vd)\n.endc\n";
    std::fs::write(&deck, nfet_deck(&format!(".lib {} tt", library.display()), &header, control)).unwrap();
    let output = Command::new("ngspice").arg("-b").arg("full.sp").current_dir(&folder).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    assert!(error_lines(&lines).is_empty(), "{text}");
    let full = printed_value(&lines, "-i(vd)").unwrap_or_else(|| panic!("no drain current in\n{text}"));

    assert!(small > 1e-4, "{small}");
    assert!(close(small, full, 1e-6), "{small} against {full}");
}
