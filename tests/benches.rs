// ============================================================================
// benches.rs  Bench decks against an ideal stand-in worked by hand
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

const VDD: f64 = 1.8;
const LOAD: f64 = 10e-15;
const RON: f64 = 1e3;

/// Parameters of the stand-in, with its defaults.
fn params(changes: &[(&str, &str)]) -> Vec<(String, String)> {
    let mut list: Vec<(String, String)> = [
        ("vdd", "1.8"),
        ("tdn", "0.3n"),
        ("tdp", "0.3n"),
        ("tres", "0.2n"),
        ("offset", "0"),
        ("enable", "1"),
        ("cclk", "5f"),
        ("rdown", "1k"),
        ("low_phase", "0.7761n"),
    ]
    .iter()
    .map(|(k, v)| (k.to_string(), v.to_string()))
    .collect();
    for (key, value) in changes {
        let entry = list.iter_mut().find(|(k, _)| k == key).expect("unknown stand-in parameter");
        entry.1 = value.to_string();
    }
    list
}

/// Run a bench deck on the stand-in (or on `cell`) in ngspice, the way
/// signoff does: parameters and cell after the title line. Returns every
/// `name = number` that the run prints, or the run's output when ngspice fails.
fn run(bench: &str, cell: Option<&str>, changes: &[(&str, &str)]) -> Result<BTreeMap<String, f64>, String> {
    run_deck(&Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(bench), cell, changes)
}

/// As `run`, for the deck at `deck`.
fn run_deck(deck: &Path, cell: Option<&str>, changes: &[(&str, &str)]) -> Result<BTreeMap<String, f64>, String> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let deck = std::fs::read_to_string(deck).expect("bench deck");
    let cell = cell.map(PathBuf::from).unwrap_or_else(|| root.join("tests/cases/sa_latch_standin.spice"));
    let (title, body) = deck.split_once('\n').expect("deck with a title line");
    let mut text = format!("{title}\n");
    for (key, value) in params(changes) {
        text.push_str(&format!(".param {key}={value}\n"));
    }
    text.push_str(&format!(".include {}\n{body}", cell.display()));

    let folder = run_folder("bench");
    let path = folder.join("run.sp");
    std::fs::write(&path, text).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&folder).output();
    let output = output.map_err(|e| format!("ngspice cannot run: {e}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let _ = std::fs::remove_dir_all(&folder);
    if !output.status.success() || stdout.contains("Error") {
        return Err(stdout);
    }
    Ok(figures(&stdout))
}

/// A new empty folder of this process under the temporary directory.
fn run_folder(kind: &str) -> PathBuf {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let run = RUNS.fetch_add(1, Ordering::SeqCst);
    let folder = std::env::temp_dir().join(format!("madlatch_{kind}_{}_{run}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn figures(text: &str) -> BTreeMap<String, f64> {
    let mut map = BTreeMap::new();
    for line in text.lines() {
        if let Some((name, rest)) = line.split_once('=') {
            let name = name.trim();
            let value = rest.split_whitespace().next().and_then(|v| v.parse::<f64>().ok());
            if let (false, Some(v)) = (name.contains(' ') || name.is_empty(), value) {
                map.insert(name.to_string(), v);
            }
        }
    }
    map
}

fn figure(map: &BTreeMap<String, f64>, name: &str) -> f64 {
    *map.get(name).unwrap_or_else(|| panic!("{name} not printed; got {map:?}"))
}

fn assert_near(value: f64, expected: f64, tolerance: f64, what: &str) {
    assert!((value - expected).abs() <= tolerance, "{what} = {value}, expected {expected} within {tolerance}");
}

// ----------------------------------------------------------------------------
// Transient bench
// ----------------------------------------------------------------------------

#[test]
fn transient_figures_match_hand_calculation() {
    let map = run("transient.sp", None, &[]).unwrap();

    // OUTN falls through VDD/2 after the 0.3 ns delay plus RC ln 2
    let tau = RON * LOAD;
    assert_near(figure(&map, "decision_ns"), 0.3 + tau * 2f64.ln() * 1e9, 0.003, "decision_ns");

    // OUTN rises to 90% of VDD after the 0.2 ns delay plus RC ln 10
    assert_near(figure(&map, "reset_ns"), 0.2 + tau * 10f64.ln() * 1e9, 0.003, "reset_ns");

    // the supply recharges one 10 fF output; CLK charges 5 fF
    let clock = 5e-15 * VDD * VDD * 1e15;
    let supply = LOAD * VDD * VDD * 1e15;
    assert_near(figure(&map, "clock_fj"), clock, 0.01 * clock, "clock_fj");
    assert_near(figure(&map, "energy_fj"), supply + clock, 0.01 * (supply + clock), "energy_fj");
}

#[test]
fn transient_decision_just_past_the_limit_reads_past_it() {
    let map = run("transient.sp", None, &[("tdn", "0.995n")]).unwrap();
    let decision = figure(&map, "decision_ns");
    assert!(decision > 1.0 && decision < 1.01, "decision_ns = {decision}");
    let map = run("transient.sp", None, &[("tres", "0.985n")]).unwrap();
    let reset = figure(&map, "reset_ns");
    assert!(reset > 1.0 && reset < 1.02, "reset_ns = {reset}");
}

#[test]
fn transient_wrong_decision_leaves_no_figures() {
    // an offset above the 20 mV split makes OUTP fall instead of OUTN
    let outcome = run("transient.sp", None, &[("offset", "0.03")]);
    match outcome {
        Err(_) => {}
        Ok(map) => {
            for name in ["decision_ns", "reset_ns", "energy_fj"] {
                assert!(!map.contains_key(name), "{name} printed after a wrong decision: {map:?}");
            }
        }
    }
}

#[test]
fn transient_missing_cell_fails() {
    let missing = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/no_such_cell.spice");
    assert!(run("transient.sp", Some(missing.to_str().unwrap()), &[]).is_err());
}

// ----------------------------------------------------------------------------
// Alternating bench
// ----------------------------------------------------------------------------

// pull-downs 0.35 ns after the clock, through 100k into 10 fF: RC = 1 ns
const SHORT_SPLIT: [(&str, &str); 3] = [("tdn", "0.35n"), ("tdp", "0.35n"), ("rdown", "100k")];

// pull-downs 0.9 ns after the clock, past the 0.85 ns sample
const LATE_DECISION: [(&str, &str); 2] = [("tdn", "0.9n"), ("tdp", "0.9n")];

#[test]
fn alternating_counts_no_wrong_cycle_on_a_good_latch() {
    let map = run("alternating.sp", None, &[]).unwrap();
    assert_eq!(figure(&map, "wrong"), 0.0);
    let tau = RON * LOAD;
    assert_near(figure(&map, "slowest_ns"), 0.3 + tau * 2f64.ln() * 1e9, 0.003, "slowest_ns");
}

#[test]
fn alternating_counts_the_cycles_decided_wrong() {
    // an offset above the split turns every negative cycle into OUTN falling
    let map = run("alternating.sp", None, &[("offset", "-0.03")]).unwrap();
    assert_eq!(figure(&map, "wrong"), 4.0);
    let map = run("alternating.sp", None, &[("offset", "0.03")]).unwrap();
    assert_eq!(figure(&map, "wrong"), 4.0);
}

#[test]
fn alternating_picks_the_slowest_in_either_order() {
    let tau_ns = RON * LOAD * 2f64.ln() * 1e9;
    let map = run("alternating.sp", None, &[("tdn", "0.2n"), ("tdp", "0.6n")]).unwrap();
    assert_near(figure(&map, "slowest_ns"), 0.6 + tau_ns, 0.003, "slowest_ns, OUTP slower");
    let map = run("alternating.sp", None, &[("tdn", "0.6n"), ("tdp", "0.2n")]).unwrap();
    assert_near(figure(&map, "slowest_ns"), 0.6 + tau_ns, 0.003, "slowest_ns, OUTN slower");
}

#[test]
fn alternating_undecided_cycles_read_past_the_limit() {
    let map = run("alternating.sp", None, &[("enable", "0")]).unwrap();
    assert_eq!(figure(&map, "wrong"), 8.0);
    let slowest = figure(&map, "slowest_ns");
    assert!(slowest > 1.0, "slowest_ns = {slowest}");
}

#[test]
fn alternating_counts_a_split_short_of_half_as_wrong() {
    // pull-down from 1.4 ns, sample at 1.9 ns: VDD (1 - exp(-0.5 ns / 1 ns)) = 0.71 V
    let tau = 100e3 * LOAD;
    let split = VDD * (1.0 - (-0.5e-9 / tau).exp());
    let map = run("alternating.sp", None, &SHORT_SPLIT).unwrap();
    assert_eq!(figure(&map, "wrong"), 8.0, "split {split:.3} V at the sample, below VDD/2");

    // the same ramp through VDD/2 on the transient bench
    let map = run("transient.sp", None, &SHORT_SPLIT).unwrap();
    assert_near(figure(&map, "decision_ns"), 0.35 + tau * 2f64.ln() * 1e9, 0.003, "decision_ns");
}

#[test]
fn alternating_counts_a_decision_after_the_sample_as_wrong() {
    // pull-downs from 1.95 ns, so both outputs are at VDD at the 1.9 ns sample
    let map = run("alternating.sp", None, &LATE_DECISION).unwrap();
    assert_eq!(figure(&map, "wrong"), 8.0);
    let decision_ns = 0.9 + RON * LOAD * 2f64.ln() * 1e9;
    assert_near(figure(&map, "slowest_ns"), decision_ns, 0.003, "slowest_ns, past the 0.85 ns sample");
}

// ----------------------------------------------------------------------------
// Sizing loop bench
// ----------------------------------------------------------------------------

#[test]
fn loop_gives_the_figures_of_the_transient_bench() {
    let reference = run("transient.sp", None, &[]).unwrap();
    let map = run("sizing_loop.sp", None, &[]).unwrap();
    for name in ["decision_ns", "reset_ns"] {
        assert_near(figure(&map, name), figure(&reference, name), 0.003, name);
    }
    // The stand-in's pull-ups switch with a 10 ps time constant, which the
    // loop's 4 ps step integrates 3% high; the latch's own edges are slower.
    assert_near(figure(&map, "clock_fj"), figure(&reference, "clock_fj"), 0.01 * figure(&reference, "clock_fj"), "clock_fj");
    assert_near(figure(&map, "energy_fj"), figure(&reference, "energy_fj"), 0.05 * figure(&reference, "energy_fj"), "energy_fj");
    assert_eq!(figure(&map, "wrong"), 0.0);
    let tau = RON * LOAD;
    assert_near(figure(&map, "alternating_ns"), 0.3 + tau * 2f64.ln() * 1e9, 0.003, "alternating_ns");
    assert!(figure(&map, "residue_mv").abs() < 0.01, "the reset ends 0.58 ns before the last rise");
}

#[test]
fn loop_residue_matches_hand_calculation() {
    // OUTN, discharged in the second cycle, is pulled up from 0.6961 ns
    // after the clock fall crossing, 30 ps before the last rise starts
    // (0.7761 ns less half the 100 ps edge): VDD exp(-3) of it is left, and
    // OUTP - OUTN points towards the second decision
    let tau = RON * LOAD;
    let residue_mv = VDD * (-30e-12 / tau).exp() * 1e3;
    let map = run("sizing_loop.sp", None, &[("tres", "0.6961n")]).unwrap();
    assert_near(figure(&map, "residue_mv"), residue_mv, 0.25 * residue_mv, "residue_mv");
    assert_eq!(figure(&map, "wrong"), 0.0);

    // a longer low phase leaves less
    let map = run("sizing_loop.sp", None, &[("tres", "0.6961n"), ("low_phase", "0.7861n")]).unwrap();
    assert_near(figure(&map, "residue_mv"), residue_mv * (-1.0f64).exp(), 0.25 * residue_mv * (-1.0f64).exp(), "residue_mv, 10 ps later");
}

#[test]
fn loop_counts_a_last_decision_taken_the_wrong_way() {
    // a -30 mV offset decides the last cycle's -20 mV split as OUTN falling
    let map = run("sizing_loop.sp", None, &[("offset", "-0.03")]).unwrap();
    assert_eq!(figure(&map, "wrong"), 1.0);
}

#[test]
fn loop_wrong_first_decision_leaves_no_figures() {
    let outcome = run("sizing_loop.sp", None, &[("offset", "0.03")]);
    if let Ok(map) = outcome {
        for name in ["decision_ns", "reset_ns", "energy_fj"] {
            assert!(!map.contains_key(name), "{name} printed after a wrong first decision: {map:?}");
        }
    }
}

#[test]
fn loop_picks_the_first_output_falling_in_either_order() {
    let tau_ns = RON * LOAD * 2f64.ln() * 1e9;
    let map = run("sizing_loop.sp", None, &[("tdn", "0.2n"), ("tdp", "0.6n")]).unwrap();
    assert_near(figure(&map, "alternating_ns"), 0.6 + tau_ns, 0.003, "alternating_ns, OUTP falls last");
    let map = run("sizing_loop.sp", None, &[("tdn", "0.6n"), ("tdp", "0.2n")]).unwrap();
    assert_near(figure(&map, "alternating_ns"), 0.2 + tau_ns, 0.003, "alternating_ns, OUTP falls first");
}

#[test]
fn loop_undecided_cycles_read_past_the_limit() {
    // pull-downs through 100k from 0.35 ns: the 2 ns first cycle decides
    // at 1.04 ns, the two 1 ns cycles leave OUTN at VDD exp(-0.65) = 0.94 V
    let map = run("sizing_loop.sp", None, &SHORT_SPLIT).unwrap();
    assert_eq!(figure(&map, "wrong"), 3.0, "the 0.85 ns samples read 0.71 V of split");
    let alternating = figure(&map, "alternating_ns");
    assert!(alternating > 1.0, "alternating_ns = {alternating}");
    assert_near(figure(&map, "decision_ns"), 0.35 + 100e3 * LOAD * 2f64.ln() * 1e9, 0.003, "decision_ns");
}

#[test]
fn loop_without_its_low_phase_fails() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let folder = run_folder("nolow");
    let deck = folder.join("sizing_loop.sp");
    let text = std::fs::read_to_string(root.join("benches/sizing_loop.sp")).unwrap();
    std::fs::write(&deck, text.replace("low_phase", "nokit_phase")).unwrap();
    assert!(run_deck(&deck, None, &[]).is_err());
    let _ = std::fs::remove_dir_all(&folder);
}

// ----------------------------------------------------------------------------
// Weakened alternating benches
// ----------------------------------------------------------------------------

/// Copy the alternating bench into a folder of its own and apply a patch of
/// tests/faults to it there. Returns the folder and the patched deck.
fn weakened(fault: &str) -> (PathBuf, PathBuf) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let folder = run_folder("fault");
    let deck = folder.join("benches/alternating.sp");
    std::fs::create_dir_all(deck.parent().unwrap()).unwrap();
    std::fs::copy(root.join("benches/alternating.sp"), &deck).unwrap();

    let output = Command::new("patch")
        .args(["-p1", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i"])
        .arg(root.join("tests/faults").join(fault))
        .current_dir(&folder)
        .output();
    let changed = std::fs::read(&deck).ok() != std::fs::read(root.join("benches/alternating.sp")).ok();
    match output {
        Ok(output) if output.status.success() && changed => (folder, deck),
        outcome => {
            let _ = std::fs::remove_dir_all(&folder);
            panic!("{fault} does not apply: {outcome:?}");
        }
    }
}

#[test]
fn alternating_weakened_decks_pass_the_wrong_cycles() {
    // low threshold: the 0.71 V split clears 0.1 V
    // late sample: at 2.04 ns the split is VDD (1 - exp(-90 ps / 10 ps)) = 1.8 V
    let faults = [
        ("alternating_low_threshold.patch", &SHORT_SPLIT[..]),
        ("alternating_late_sample.patch", &LATE_DECISION[..]),
    ];
    for (fault, case) in faults {
        let (folder, deck) = weakened(fault);
        let outcome = run_deck(&deck, None, case);
        let _ = std::fs::remove_dir_all(&folder);
        let weak = outcome.unwrap();
        let real = run("alternating.sp", None, case).unwrap();
        assert_eq!(figure(&real, "wrong"), 8.0, "{fault}, real deck");
        assert_eq!(figure(&weak, "wrong"), 0.0, "{fault}, weakened deck");
    }
}
