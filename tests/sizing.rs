// ============================================================================
// sizing.rs  Sizing runs refuse bad input and resume only their own run
// ============================================================================

use std::path::{Path, PathBuf};

use madlatch::sizer::run::{self, RunPlan, RunSettings};

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn runs(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizing").join(name);
    let _ = std::fs::remove_dir_all(&path);
    path
}

fn plan(runs: &Path, settings: RunSettings) -> RunPlan {
    RunPlan {
        name: "run".to_string(),
        runs: runs.to_path_buf(),
        design: PathBuf::from("designs/sense_amp.toml"),
        wiring: PathBuf::from("netlist/sa_latch.wiring.toml"),
        workers: 2,
        program: "ngspice".to_string(),
        settings,
    }
}

fn tiny() -> RunSettings {
    RunSettings { population: 4, generations: 0, seed: 3, mutation_probability: 0.1 }
}

fn error(plan: &RunPlan) -> String {
    format!("{:#}", run::size(plan).expect_err("the run must fail"))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[test]
fn garbled_design_fails_before_anything_is_written() {
    let folder = runs("garbled_design");
    let mut p = plan(&folder, tiny());
    p.design = PathBuf::from("tests/cases/sizing/garbled_design.toml");
    assert!(error(&p).contains("garbled_design.toml"));
    assert!(!folder.exists());
}

#[test]
fn bad_settings_fail() {
    let folder = runs("bad_settings");
    assert!(error(&plan(&folder, RunSettings { population: 5, ..tiny() })).contains("population"));
    assert!(error(&plan(&folder, RunSettings { population: 2, ..tiny() })).contains("population"));
    assert!(error(&plan(&folder, RunSettings { mutation_probability: 1.5, ..tiny() })).contains("mutation"));
    assert!(!folder.exists());
}

#[test]
fn missing_ngspice_is_named() {
    let folder = runs("missing_ngspice");
    let mut p = plan(&folder, tiny());
    p.program = "nokit-ngspice".to_string();
    assert!(error(&p).contains("nokit-ngspice"));
}

#[test]
fn garbled_checkpoint_is_refused_and_kept() {
    let folder = runs("garbled_checkpoint");
    let checkpoint = folder.join("run").join("checkpoint.toml");
    std::fs::create_dir_all(checkpoint.parent().unwrap()).unwrap();
    std::fs::write(&checkpoint, "generation = \"one\"\n").unwrap();
    assert!(error(&plan(&folder, tiny())).contains("not a readable checkpoint"));
    assert_eq!(std::fs::read_to_string(&checkpoint).unwrap(), "generation = \"one\"\n");
}

#[test]
fn a_run_resumes_only_with_its_own_settings() {
    let folder = runs("own_settings");
    run::size(&plan(&folder, tiny())).unwrap();
    let front = folder.join("run").join("front.csv");
    let written = std::fs::read_to_string(&front).unwrap();
    assert!(written.lines().any(|l| l.starts_with("tail_width_um,")), "the front has its header");
    let report = std::fs::read_to_string(folder.join("run").join("report.rst")).unwrap();
    assert!(report.contains("noise is not measured in the loop yet"));
    assert!(report.contains("alternating_wrong_residue"));

    assert!(error(&plan(&folder, RunSettings { seed: 4, ..tiny() })).contains("other settings"));
    assert!(error(&plan(&folder, RunSettings { population: 6, ..tiny() })).contains("other settings"));
    let mut other = plan(&folder, tiny());
    other.design = PathBuf::from("tests/cases/agreement/wide_input_latch.toml");
    assert!(error(&other).contains("other starting sizes"));
    assert_eq!(std::fs::read_to_string(&front).unwrap(), written);

    // a refreshed wiring file makes another circuit
    let wiring = folder.join("changed.wiring.toml");
    let text = std::fs::read_to_string("netlist/sa_latch.wiring.toml").unwrap();
    std::fs::write(&wiring, text.replacen(" = 0.", " = 1.", 1)).unwrap();
    let mut changed = plan(&folder, tiny());
    changed.wiring = wiring;
    assert!(error(&changed).contains("another wiring"));
    assert_eq!(std::fs::read_to_string(&front).unwrap(), written);

    // the same run again only writes its results again
    run::size(&plan(&folder, tiny())).unwrap();
    assert_eq!(std::fs::read_to_string(&front).unwrap(), written);
}

#[test]
fn a_work_folder_in_use_is_refused_and_a_stale_lock_taken_over() {
    let folder = runs("lock");
    let work = folder.join("work");
    std::fs::create_dir_all(&work).unwrap();
    let batch = Path::new("tests/cases/batch/committed.csv");
    let out = folder.join("out.csv");
    let wiring = Path::new("netlist/sa_latch.wiring.toml");

    // process 1 always runs
    std::fs::write(work.join("lock"), "1\n").unwrap();
    let error = format!("{:#}", run::evaluate_batch(batch, &out, &work, 1, "nokit-ngspice", wiring).unwrap_err());
    assert!(error.contains("in use by process 1"), "{error}");

    // no process can have a number above the kernel's limit of 2^22
    std::fs::write(work.join("lock"), "4194305\n").unwrap();
    let error = format!("{:#}", run::evaluate_batch(batch, &out, &work, 1, "nokit-ngspice", wiring).unwrap_err());
    assert!(error.contains("nokit-ngspice"), "{error}");
    assert!(!out.exists());
}

#[test]
fn committed_sizes_outside_the_ranges_are_named_and_left_out() {
    let folder = runs("outside");
    let mut p = plan(&folder, tiny());
    p.design = PathBuf::from("tests/cases/sizing/five_reset_fingers.toml");
    run::size(&p).unwrap();
    let report = std::fs::read_to_string(folder.join("run").join("report.rst")).unwrap();
    assert!(report.contains("lie outside the sizer's ranges"), "{report}");
    let checkpoint = std::fs::read_to_string(folder.join("run").join("checkpoint.toml")).unwrap();
    assert!(checkpoint.contains("start = []"));
}
