// ============================================================================
// engine.rs  Sizing engine against sign-off's own transient bench
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use madlatch::cells::sa_latch::{self, Sizes};
use madlatch::sizer::engine::{Engine, Figures, Outcome, SizingView};
use madlatch::sizer::spec::{Bench, Specification};
use madlatch::spice::ngspice::printed_value;
use madlatch::wiring::Wiring;

const WIRING: &str = "netlist/sa_latch.wiring.toml";
const CORNERS: [&str; 3] = ["tt", "ss_hot", "ff_cold"];

/// Both sides print ten digits of one simulation of the same deck text, so
/// they must agree to the last of them.
const SAME: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("engine").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn engine(work: &Path, program: &str) -> anyhow::Result<Engine> {
    let spec = Specification::builtin()?;
    let corners: Vec<_> = CORNERS.iter().map(|c| spec.corner(c).unwrap().clone()).collect();
    let view = SizingView { wiring: Wiring::load(Path::new(WIRING))?, wiring_path: WIRING.to_string(), design: "test".to_string() };
    Engine::start(program, work, 1, &corners, &Bench::transient()?, &[], view)
}

fn sizing_netlist(design: &str) -> String {
    let sizes = Sizes::load(Path::new(design)).unwrap();
    let drawing = sa_latch::draw(&sizes).unwrap();
    sa_latch::sizing_netlist(&sizes, &drawing, &Wiring::load(Path::new(WIRING)).unwrap(), design, WIRING).unwrap()
}

/// The figures of the transient bench that `signoff sim` gives for a
/// netlist, read from the log of each corner, where ngspice prints them.
fn signoff_figures(netlist: &str, work: &Path) -> Figures {
    let netlists = work.join("netlist");
    std::fs::create_dir_all(&netlists).unwrap();
    std::fs::write(netlists.join("sa_latch.spice"), netlist).unwrap();
    // signoff sim exits 1 where a row is missed, which a large sizing may
    // do; the figures are taken from the logs whatever the verdict
    let out = work.join("signoff");
    Command::new("signoff")
        .args(["sim", "signoff/sense_amp.toml", "transient", "--schematic", "-j", "2", "--corner", &CORNERS.join(",")])
        .arg("-D")
        .arg(format!("netlist={}", netlists.display()))
        .arg("--out")
        .arg(&out)
        .status()
        .expect("signoff is not on the PATH");
    let mut figures = Figures::new();
    for corner in CORNERS {
        let log = std::fs::read_to_string(out.join("spec/transient").join(corner).join("run.log")).unwrap();
        let lines: Vec<String> = log.lines().map(str::to_string).collect();
        for name in Bench::transient().unwrap().figures {
            let value = printed_value(&lines, &name).unwrap_or_else(|| panic!("signoff's log at {corner} has no {name}"));
            figures.entry(corner.to_string()).or_default().insert(name, value);
        }
    }
    figures
}

/// Largest relative difference of the engine's figures from sign-off's.
fn compare(netlist: &str, case: &str) -> f64 {
    let work = folder(case);
    let reference = signoff_figures(netlist, &work);
    let mut engine = engine(&work.join("engine"), "ngspice").unwrap();
    let Outcome::Figures(found) = engine.evaluate_netlist(netlist).unwrap() else { panic!("the engine found no figures for {case}") };
    let mut worst: f64 = 0.0;
    for (corner, figures) in &reference {
        for (name, value) in figures {
            let got = found[corner][name];
            let difference = (got - value).abs() / value.abs();
            println!("{case} {corner} {name}: engine {got:.6}, signoff {value:.6}");
            worst = worst.max(difference);
        }
    }
    println!("{case}: largest difference {:.2e}", worst);
    worst
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[test]
fn engine_matches_signoff_on_the_schematic_netlist() {
    let netlist = std::fs::read_to_string("netlist/sa_latch.spice").unwrap();
    assert!(compare(&netlist, "schematic") < SAME);
}

#[test]
fn engine_matches_a_fresh_parse_of_three_sizing_netlists() {
    for (design, case) in [
        ("designs/sense_amp.toml", "committed"),
        ("tests/cases/agreement/wide_input_latch.toml", "wide_input_latch"),
        ("tests/cases/size_corners/many_narrow.toml", "many_narrow"),
    ] {
        assert!(compare(&sizing_netlist(design), case) < SAME, "{case}");
    }
}

#[test]
fn engine_figures_repeat_on_one_process() {
    let work = folder("repeat");
    let mut engine = engine(&work, "ngspice").unwrap();
    let first = engine.evaluate_netlist(&sizing_netlist("designs/sense_amp.toml")).unwrap();
    let other = engine.evaluate_netlist(&sizing_netlist("tests/cases/size_corners/many_narrow.toml")).unwrap();
    let again = engine.evaluate_netlist(&sizing_netlist("designs/sense_amp.toml")).unwrap();
    assert_eq!(first, again);
    assert_ne!(first, other);
}

#[test]
fn missing_ngspice_fails_clearly() {
    let work = folder("missing");
    let error = engine(&work, "nokit-ngspice").err().expect("a missing ngspice must fail");
    let text = format!("{error:#}");
    assert!(text.contains("nokit-ngspice"), "{text}");
}
