// ============================================================================
// engine.rs  Sizing engine against sign-off's own transient bench
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use madlatch::cells::sa_latch::{self, Sizes};
use madlatch::sizer::engine::{Engine, Figures, Outcome, SizingView};
use madlatch::sizer::run::verdict;
use madlatch::sizer::spec::{builtin_bands, Bench, Specification};
use madlatch::sizer::Goals;
use madlatch::spice::ngspice::printed_value;
use madlatch::wiring::Wiring;

const WIRING: &str = "netlist/sa_latch.wiring.toml";
const CORNERS: [&str; 3] = ["tt", "ss_hot", "ff_cold"];

/// Both sides print ten digits of one simulation of the same deck text, so
/// they must agree to the last of them.
const SAME: f64 = 1e-9;

/// The sizing loop bench steps at 4 ps where sign-off steps at 1 ps, and
/// its transient figures must stay within 0.1% of sign-off's.
const LOOP: f64 = 1e-3;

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

/// Run one bench of `signoff sim` on a netlist at every corner and give
/// the lines of each corner's log, where ngspice prints the figures.
fn signoff_logs(netlist: &str, work: &Path, bench: &str) -> Vec<(String, Vec<String>)> {
    let netlists = work.join("netlist");
    std::fs::create_dir_all(&netlists).unwrap();
    std::fs::write(netlists.join("sa_latch.spice"), netlist).unwrap();
    // signoff sim exits 1 where a row is missed, which a large sizing may
    // do; the figures are taken from the logs whatever the verdict
    let out = work.join("signoff");
    Command::new("signoff")
        .args(["sim", "signoff/sense_amp.toml", bench, "--schematic", "-j", "2", "--corner", &CORNERS.join(",")])
        .arg("-D")
        .arg(format!("netlist={}", netlists.display()))
        .arg("--out")
        .arg(&out)
        .status()
        .expect("signoff is not on the PATH");
    CORNERS
        .iter()
        .map(|corner| {
            let log = std::fs::read_to_string(out.join("spec").join(bench).join(corner).join("run.log")).unwrap();
            (corner.to_string(), log.lines().map(str::to_string).collect())
        })
        .collect()
}

/// The figures of the transient bench that `signoff sim` gives for a
/// netlist.
fn signoff_figures(netlist: &str, work: &Path) -> Figures {
    let mut figures = Figures::new();
    for (corner, lines) in signoff_logs(netlist, work, "transient") {
        for name in Bench::transient().unwrap().figures {
            let value = printed_value(&lines, &name).unwrap_or_else(|| panic!("signoff's log at {corner} has no {name}"));
            figures.entry(corner.clone()).or_default().insert(name, value);
        }
    }
    figures
}

/// An engine of one worker on the sizing loop bench, with the goals that
/// set its low phase.
fn loop_engine(work: &Path) -> (Engine, Goals) {
    let spec = Specification::builtin().unwrap();
    let goals = Goals::delay_energy(&spec, &builtin_bands().unwrap()).unwrap();
    let corners: Vec<_> = CORNERS.iter().map(|c| spec.corner(c).unwrap().clone()).collect();
    let view = SizingView { wiring: Wiring::load(Path::new(WIRING)).unwrap(), wiring_path: WIRING.to_string(), design: "test".to_string() };
    let engine = Engine::start("ngspice", work, 1, &corners, &Bench::sizing_loop().unwrap(), &goals.bench_params(), view).unwrap();
    (engine, goals)
}

/// Largest relative difference of the engine's figures from sign-off's,
/// on the transient bench or on the sizing loop bench.
fn compare(netlist: &str, case: &str) -> f64 {
    compare_with(netlist, case, false)
}

fn compare_with(netlist: &str, case: &str, in_loop: bool) -> f64 {
    let work = folder(case);
    let reference = signoff_figures(netlist, &work);
    let mut engine = if in_loop { loop_engine(&work.join("engine")).0 } else { engine(&work.join("engine"), "ngspice").unwrap() };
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
fn loop_bench_gives_the_transient_figures_of_signoff_at_three_sizings() {
    for (design, case) in [
        ("designs/sense_amp.toml", "loop_committed"),
        ("tests/cases/agreement/wide_input_latch.toml", "loop_wide_input_latch"),
        ("tests/cases/size_corners/smallest.toml", "loop_smallest"),
    ] {
        let worst = compare_with(&sizing_netlist(design), case, true);
        assert!(worst < LOOP, "{case}: {worst:.2e}");
    }
}

/// A listed miss: 32 fingers in every group, beyond the sizer's finger
/// ranges, differ by about 0.2% in decision delay and energy at every step
/// above 1 ps, where the local truncation error rather than the largest
/// step sets the time points. The case fails when the miss no longer
/// occurs, so that it is taken off the list.
#[test]
fn loop_bench_misses_by_a_fifth_of_a_percent_at_many_narrow_fingers() {
    let worst = compare_with(&sizing_netlist("tests/cases/size_corners/many_narrow.toml"), "loop_many_narrow", true);
    println!("listed miss: many_narrow differs by {:.2}% on the sizing loop bench", worst * 100.0);
    assert!(worst > LOOP && worst < 3.0 * LOOP, "{worst:.2e}");
}

#[test]
fn loop_rejects_the_old_front_points_for_their_alternating_decisions() {
    let work = folder("old_front");
    let (mut engine, goals) = loop_engine(&work);
    for point in ["least_energy", "middle", "fastest"] {
        let outcome = engine.evaluate_netlist(&sizing_netlist(&format!("tests/cases/sizing/alternating_{point}.toml"))).unwrap();
        let judged = verdict(&goals, &outcome);
        println!("{point}: {:?}", judged.violates);
        assert!(!judged.feasible, "{point}");
        for corner in ["tt", "ss_hot"] {
            assert!(judged.violates.contains(&format!("alternating_wrong_residue_{corner}")), "{point} at {corner}");
        }
    }
}

/// The slowest decision and the count of wrong ones of sign-off's
/// 8-decision alternating bench on a netlist, per corner.
fn signoff_alternating(netlist: &str, work: &Path) -> Vec<(String, f64, f64)> {
    signoff_logs(netlist, work, "alternating")
        .into_iter()
        .map(|(corner, lines)| {
            let read = |name: &str| printed_value(&lines, name).unwrap_or_else(|| panic!("signoff's log at {corner} has no {name}"));
            let (slowest, wrong) = (read("slowest_ns"), read("wrong"));
            (corner, slowest, wrong)
        })
        .collect()
}

#[test]
fn loop_and_the_eight_decision_bench_pass_two_front_points_alike() {
    let work = folder("new_front");
    let (mut engine, goals) = loop_engine(&work.join("engine"));
    for point in ["least_energy", "fastest"] {
        let netlist = sizing_netlist(&format!("tests/cases/sizing/front_{point}.toml"));
        let judged = verdict(&goals, &engine.evaluate_netlist(&netlist).unwrap());
        println!("{point}: loop violates {:?}", judged.violates);
        assert!(judged.violates.iter().all(|v| !v.starts_with("alternating")), "{point}");
        for (corner, slowest, wrong) in signoff_alternating(&netlist, &work.join(point)) {
            println!("{point} {corner}: slowest {slowest:.4} ns, {wrong} wrong");
            assert_eq!(wrong, 0.0, "{point} at {corner}");
            assert!(slowest < 1.0, "{point} at {corner}");
        }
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
