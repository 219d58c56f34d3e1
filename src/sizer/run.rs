// ============================================================================
// run.rs  Sizing runs and evaluation batches of sa_latch
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::sa_latch::Sizes;
use crate::nsga::{self, zdt, Nsga};
use crate::wiring::Wiring;

use super::engine::{Engine, Outcome, SizingView};
use super::report::{self, Entry, Verdict};
use super::spec::{self, Bench, Specification};
use super::{archive, key, sizes_of, sizes_of_key, values_of, Goals, LatchProblem, Tally};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Settings of a sizing run. The defaults make the short run of `make size`.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct RunSettings {
    pub population:           usize,
    pub generations:          usize,
    pub seed:                 u64,
    pub mutation_probability: f64,
}

impl Default for RunSettings {
    fn default() -> RunSettings {
        RunSettings { population: 20, generations: 10, seed: 1, mutation_probability: 0.1 }
    }
}

/// Where a run reads its inputs and how many workers it uses.
pub struct RunPlan {
    pub name:     String,
    pub runs:     PathBuf,
    pub design:   PathBuf,
    pub wiring:   PathBuf,
    pub workers:  usize,
    pub program:  String,
    pub settings: RunSettings,
}

/// What a run keeps after every generation, so that it can resume. The
/// outcome of every individual simulated so far is kept beside it in
/// `evaluations.csv`.
#[derive(Serialize, Deserialize)]
pub struct Checkpoint {
    pub settings:     RunSettings,
    pub design:       String,
    pub start:        Vec<f64>,
    pub inputs:       BTreeMap<String, String>,
    pub code_version: String,
    pub versions:     Vec<String>,
    pub tally:        Tally,
    pub cpu_seconds:  f64,
    pub wall_seconds: f64,
    pub state:        nsga::State,
}

const CHECKPOINT:  &str = "checkpoint.toml";
const EVALUATIONS: &str = "evaluations.csv";

/// The code version of this binary, as git described its work tree when it
/// was built.
pub fn code_version() -> String {
    format!("madlatch {}", env!("MADLATCH_CODE_VERSION"))
}

/// CPU seconds of this process so far, from /proc/self/stat.
pub fn own_cpu_seconds() -> Result<f64> {
    let text = std::fs::read_to_string("/proc/self/stat").context("cannot read /proc/self/stat")?;
    let after = text.rsplit_once(')').context("garbled /proc/self/stat")?.1;
    let fields: Vec<&str> = after.split_whitespace().collect();
    let ticks = |k: usize| -> Result<f64> { fields.get(k).context("short /proc/self/stat")?.parse::<f64>().context("garbled /proc/self/stat") };
    // utime and stime are fields 14 and 15, the 12th and 13th after the name
    Ok((ticks(11)? + ticks(12)?) / 100.0)
}

/// The versions that ran the generations, and the one that wrote the
/// report if it ran none of them.
fn versions_line(versions: &[String]) -> String {
    let mut line = versions.join(", then ");
    let own = code_version();
    if !versions.contains(&own) {
        let _ = write!(line, "; report written by {own}");
    }
    line
}

/// Processors that the machine has online, whatever this process may use.
fn machine_cores() -> String {
    match std::fs::read_to_string("/proc/cpuinfo") {
        Ok(text) => text.lines().filter(|l| l.starts_with("processor")).count().to_string(),
        Err(_) => "unknown".to_string(),
    }
}

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let temporary = path.with_extension("partial");
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot replace {}", path.display()))
}

/// FNV-1a hash of a text, to tell whether an input changed under a run.
pub fn fingerprint(text: &str) -> String {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.bytes() {
        hash ^= byte as u64;
        hash = hash.wrapping_mul(0x0000_0100_0000_01b3);
    }
    format!("{hash:016x}")
}

// ----------------------------------------------------------------------------
// Sizing run
// ----------------------------------------------------------------------------

/// The columns of every figure of the bench at every corner of the goals.
fn columns(goals: &Goals) -> Result<Vec<(String, String)>> {
    Ok(report::figure_columns(&goals.corners, &Bench::sizing_loop()?.figures))
}

/// How the goals judge an outcome.
pub fn verdict(goals: &Goals, outcome: &Outcome) -> Verdict {
    let constraints: Vec<nsga::Constraint> = goals.constraints.iter().map(|c| c.0.clone()).collect();
    let evaluation = goals.evaluation(outcome);
    Verdict { feasible: evaluation.feasible_under(&constraints), violates: goals.violated(&evaluation) }
}

/// Write the outcome of every individual simulated so far.
fn save_evaluations(path: &Path, goals: &Goals, outcomes: &BTreeMap<Vec<i64>, Outcome>) -> Result<()> {
    let mut entries = vec![];
    let mut verdicts = vec![];
    for (k, outcome) in outcomes {
        entries.push(Entry { values: values_of(&sizes_of_key(k)?), outcome: outcome.clone() });
        verdicts.push(verdict(goals, outcome));
    }
    write_atomic(path, &report::csv(&entries, &columns(goals)?, &verdicts))
}

/// Read back the outcomes of an earlier part of the run.
fn load_evaluations(path: &Path, goals: &Goals) -> Result<BTreeMap<Vec<i64>, Outcome>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut outcomes = BTreeMap::new();
    if text.lines().filter(|l| !l.trim().is_empty()).count() <= 1 {
        return Ok(outcomes);
    }
    for (values, outcome) in report::read_outcomes(&text, &columns(goals)?).with_context(|| format!("{} is garbled", path.display()))? {
        outcomes.insert(key(&sizes_of(&values)?), outcome);
    }
    Ok(outcomes)
}

/// Run, or resume, a sizing of the latch on delay and energy.
pub fn size(plan: &RunPlan) -> Result<PathBuf> {
    let spec = Specification::builtin()?;
    let bench = Bench::sizing_loop()?;
    let goals = Goals::delay_energy(&spec, &spec::builtin_bands()?)?;
    let committed = Sizes::load(&plan.design)?;
    let wiring_text = std::fs::read_to_string(&plan.wiring).with_context(|| format!("cannot read wiring file {}", plan.wiring.display()))?;
    let wiring = Wiring::parse(&wiring_text).with_context(|| format!("wiring file {}", plan.wiring.display()))?;
    let folder = plan.runs.join(&plan.name);
    let checkpoint_path = folder.join(CHECKPOINT);
    let evaluations_path = folder.join(EVALUATIONS);
    let version = code_version();
    if plan.settings.population < 4 || !plan.settings.population.is_multiple_of(2) {
        bail!("population = {} must be even and at least 4", plan.settings.population);
    }
    if !(0.0..=1.0).contains(&plan.settings.mutation_probability) {
        bail!("mutation probability {} lies outside 0 to 1", plan.settings.mutation_probability);
    }

    // the committed sizes join the first generation if the sizer can reach them
    let (start, start_note) = match sizes_of(&values_of(&committed)) {
        Ok(_) => (values_of(&committed), format!("The sizes of {} joined the first generation.", plan.design.display())),
        Err(e) => {
            let note = format!("The sizes of {} lie outside the sizer's ranges ({e:#}) and did not join the first generation.", plan.design.display());
            println!("{note}");
            (vec![], note)
        }
    };

    // inputs that must not change under a run
    let mut inputs = BTreeMap::new();
    inputs.insert("wiring".to_string(), fingerprint(&wiring_text));
    inputs.insert("bench".to_string(), fingerprint(spec::LOOP_BENCH));
    inputs.insert("limits".to_string(), fingerprint(spec::LIMITS));
    inputs.insert("rows".to_string(), fingerprint(&format!("{:?}", spec.rows)));
    inputs.insert("agreement table".to_string(), fingerprint(spec::AGREEMENT));
    for name in &goals.corners {
        let text = crate::spice::models::models_text(&crate::spice::models::kit_root(std::env::var_os("PDK_ROOT"))?, spec.corner(name)?)?;
        inputs.insert(format!("models {name}"), fingerprint(&text));
    }

    // resume only the same run
    let mut checkpoint = if checkpoint_path.exists() {
        let text = std::fs::read_to_string(&checkpoint_path).with_context(|| format!("cannot read {}", checkpoint_path.display()))?;
        let saved: Checkpoint = toml::from_str(&text).with_context(|| format!("{} is not a readable checkpoint", checkpoint_path.display()))?;
        let same = RunSettings { generations: saved.settings.generations, ..plan.settings.clone() } == saved.settings;
        if !same {
            bail!("{} holds a run with other settings ({:?}); choose another --name or remove the folder", folder.display(), saved.settings);
        }
        if saved.start != start {
            bail!("{} holds a run with other starting sizes than {}; choose another --name or remove the folder", folder.display(), plan.design.display());
        }
        for (name, value) in &inputs {
            if saved.inputs.get(name) != Some(value) {
                bail!("{} holds a run made with another {name} than now; choose another --name or remove the folder", folder.display());
            }
        }
        if plan.settings.generations < saved.state.generation {
            bail!("{} has already run {} generations, more than the {} asked", folder.display(), saved.state.generation, plan.settings.generations);
        }
        println!("resuming {} at generation {}", folder.display(), saved.state.generation);
        Some(saved)
    } else {
        None
    };
    let outcomes = match &checkpoint {
        Some(_) => load_evaluations(&evaluations_path, &goals)?,
        None => BTreeMap::new(),
    };

    // kernel benchmark
    let clock = Instant::now();
    let cpu = own_cpu_seconds()?;
    let (igd, hypervolume, zdt_evaluations) = zdt::zdt1_benchmark(1);
    let zdt_line = format!(
        "ZDT1, 30 variables, 100 individuals, 250 generations, seed 1: IGD {igd:.5}, hypervolume {hypervolume:.4}, {zdt_evaluations} evaluations in {:.2} s wall and {:.2} s CPU",
        clock.elapsed().as_secs_f64(),
        own_cpu_seconds()? - cpu
    );

    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut engine = Engine::start(
        &plan.program,
        &folder.join("work"),
        plan.workers,
        &goals.corners.iter().map(|c| spec.corner(c).cloned()).collect::<Result<Vec<_>>>()?,
        &bench,
        &goals.bench_params(),
        SizingView { wiring, wiring_path: plan.wiring.display().to_string(), design: plan.design.display().to_string() },
    )?;

    let settings = nsga::Settings::new(plan.settings.population, plan.settings.generations, plan.settings.seed, plan.settings.mutation_probability);
    let (mut kernel, tally, cpu_before, wall_before, mut versions) = match checkpoint.take() {
        Some(saved) => {
            let mut versions = saved.versions.clone();
            if !versions.contains(&version) {
                versions.push(version.clone());
            }
            (Nsga::resume(settings, saved.state)?, saved.tally, saved.cpu_seconds, saved.wall_seconds, versions)
        }
        None => {
            let first = if start.is_empty() { vec![] } else { vec![start.clone()] };
            (Nsga::new(settings, first), Tally::default(), 0.0, 0.0, vec![version.clone()])
        }
    };
    versions.dedup();

    let mut problem = LatchProblem::new(goals, &mut engine, tally);
    problem.outcomes = outcomes;
    let clock = Instant::now();
    let own_start = own_cpu_seconds()?;
    let engine_start = problem.engine.cpu_seconds()?;
    let generations = plan.settings.generations;
    let state = {
        let mut on_generation = |state: &nsga::State, problem: &LatchProblem| -> Result<()> {
            let cpu = cpu_before + own_cpu_seconds()? - own_start + problem.engine.cpu_seconds()? - engine_start;
            let wall = wall_before + clock.elapsed().as_secs_f64();
            let saved = Checkpoint {
                settings: plan.settings.clone(),
                design: plan.design.display().to_string(),
                start: start.clone(),
                inputs: inputs.clone(),
                code_version: version.clone(),
                versions: versions.clone(),
                tally: problem.tally.clone(),
                cpu_seconds: cpu,
                wall_seconds: wall,
                state: state.clone(),
            };
            // the evaluations go first, so a checkpoint never names more
            // than they hold
            save_evaluations(&evaluations_path, &problem.goals, &problem.outcomes)?;
            write_atomic(&checkpoint_path, &toml::to_string(&saved).context("cannot write the checkpoint")?)?;
            println!("{}", progress(state, &problem.tally, generations, cpu));
            Ok(())
        };
        kernel.run(&mut problem, &mut on_generation)?
    };

    finish(plan, &folder, &state, &mut problem, &zdt_line, &start_note)?;
    Ok(folder)
}

/// One line per generation.
fn progress(state: &nsga::State, tally: &Tally, generations: usize, cpu: f64) -> String {
    let front = nsga::front(state);
    let span = |k: usize| -> String {
        let values: Vec<f64> = front.iter().map(|i| i.evaluation.objectives[k]).collect();
        let low = values.iter().cloned().fold(f64::INFINITY, f64::min);
        let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        format!("{low:.3} to {high:.3}")
    };
    let feasible = state.population.iter().filter(|i| i.is_feasible()).count();
    let mut line = format!(
        "generation {}/{generations}: {} simulated, {} repeated, {} feasible in the population",
        state.generation, tally.simulated, tally.repeated, feasible
    );
    if !front.is_empty() {
        let _ = write!(line, "; population front {} points, energy {} fJ at tt, decision {} ns at ss_hot", front.len(), span(0), span(1));
    }
    let _ = write!(
        line,
        "; lost {} to ngspice, {} to measures, {} to layout; {:.2} core-s per evaluation",
        tally.simulator,
        tally.measure,
        tally.layout,
        cpu / tally.simulated.max(1) as f64
    );
    line
}

/// The constraints of the goals as a table with their bands, and the rows
/// that the loop does not hold.
pub fn constraints_table(goals: &Goals) -> String {
    let header = ["constraint", "corners", "loop figure", "row limit", "guard band", "band from", "loop limit"];
    let mut rows: Vec<[String; 7]> = vec![];
    for ((constraint, measure), bound) in goals.constraints.iter().zip(&goals.bounds) {
        let (band, from) = match (&bound.band, measure.figure.as_str()) {
            (Some(b), "residue_mv") => (format!("low phase {:.4} ns", goals.low_phase), format!("reset_ns {:.2}%, {} {}", b.percent, b.sizing, b.corner)),
            (Some(b), _) => (format!("{:.2}%", b.percent), format!("{} {} {}", b.figure, b.sizing, b.corner)),
            (None, _) => ("none".to_string(), "a count".to_string()),
        };
        let name = constraint.name.strip_suffix(&format!("_{}", bound.corner)).unwrap_or(&constraint.name).to_string();
        let limit = if measure.figure == "residue_mv" { format!("{} wrong", bound.limit) } else { format!("{}", bound.limit) };
        let row = [name, bound.corner.clone(), measure.figure.clone(), limit, band, from, format!("{:.4}", bound.banded)];
        match rows.iter_mut().find(|r| r[0] == row[0] && r[2..] == row[2..]) {
            Some(held) => held[1] = format!("{} {}", held[1], row[1]),
            None => rows.push(row),
        }
    }
    let widths: Vec<usize> = (0..header.len()).map(|k| rows.iter().map(|r| r[k].chars().count()).chain([header[k].len()]).max().unwrap_or(0)).collect();
    let rule: String = widths.iter().map(|w| "=".repeat(*w)).collect::<Vec<_>>().join("  ");
    let line = |cells: Vec<&str>| -> String {
        cells.iter().zip(&widths).map(|(c, w)| format!("{c:w$}")).collect::<Vec<_>>().join("  ").trim_end().to_string()
    };
    let mut text = String::new();
    let _ = writeln!(text, "The constraints are given in the following table. A band is the largest difference of either sign between the sizing netlist and the extraction for that figure in the agreement table (netlist/sa_latch.agreement.csv, the table of the datasheet's section on the sizing netlist), with the sizing and corner where it was found, and a delay or energy limit is tightened by it. The alternating row counts wrong decisions, which cannot carry a band, so the loop holds the residue of the second decision on the outputs at the last clock rise below {} mV, after a low phase shortened from {} ns by the reset delay band, and counts the wrong decisions of the bench's three cycles as well.\n", super::RESIDUE_LIMIT_MV, super::ALTERNATING_LOW_NS);
    let _ = writeln!(text, "{rule}\n{}\n{rule}", line(header.to_vec()));
    for row in &rows {
        let _ = writeln!(text, "{}", line(row.iter().map(String::as_str).collect()));
    }
    let _ = writeln!(text, "{rule}\n");
    if !goals.unheld.is_empty() {
        let _ = writeln!(text, "The loop does not hold the following rows.\n");
        for unheld in &goals.unheld {
            let _ = writeln!(text, "- {}: {}.", unheld.row, unheld.reason);
        }
        text.push('\n');
    }
    text
}

/// Write the front of every outcome of the run, its plot and the report.
fn finish(plan: &RunPlan, folder: &Path, state: &nsga::State, problem: &mut LatchProblem, zdt_line: &str, start_note: &str) -> Result<()> {
    let text = std::fs::read_to_string(folder.join(CHECKPOINT))?;
    let saved: Checkpoint = toml::from_str(&text)?;
    // front of the archive, before the committed sizes are looked up, which
    // may lie outside the sizer's ranges
    let front: Vec<(Vec<i64>, Outcome)> = archive(&problem.goals, &problem.outcomes).into_iter().map(|(k, o)| (k.clone(), o.clone())).collect();
    let entries: Vec<Entry> = front.iter().map(|(k, o)| Ok(Entry { values: values_of(&sizes_of_key(k)?), outcome: o.clone() })).collect::<Result<_>>()?;
    let committed = Sizes::load(&plan.design)?;
    let committed_outcome = problem.outcomes(&[committed])?.remove(0);
    let goals = &problem.goals;
    let csv_path = folder.join("front.csv");
    let header = format!("# Pareto front of sizing run {}, written by madlatch size; do not edit it\n", plan.name);
    let verdicts: Vec<Verdict> = entries.iter().map(|e| verdict(goals, &e.outcome)).collect();
    write_atomic(&csv_path, &(header + &report::csv(&entries, &columns(goals)?, &verdicts)))?;

    // plot
    let constraints: Vec<nsga::Constraint> = goals.constraints.iter().map(|c| c.0.clone()).collect();
    let point = |o: &Outcome| -> Option<report::Point> {
        let e = goals.evaluation(o);
        e.feasible_under(&constraints).then(|| (e.objectives[0], e.objectives[1]))
    };
    let feasible: Vec<report::Point> = problem.outcomes.values().filter_map(point).collect();
    let front_points: Vec<report::Point> = entries.iter().filter_map(|e| point(&e.outcome)).collect();
    let title = format!("sa_latch, seed {}, population {}, {} generations", plan.settings.seed, plan.settings.population, state.generation);
    let delay_limit = goals.banded("decision_delay", "ss_hot")?;
    let plot_path = folder.join("front.png");
    let plot_note = match report::plot(&plot_path, &title, &feasible, &front_points, point(&committed_outcome), delay_limit) {
        Ok(()) => format!("The plot is {}.", plot_path.display()),
        Err(e) => format!("No plot was drawn: {e:#}."),
    };

    // counts of the finger count values on the front
    let mut counts: BTreeMap<&str, BTreeMap<i64, usize>> = BTreeMap::new();
    for (k, _) in &front {
        for (g, group) in crate::cells::sa_latch::GROUPS.iter().enumerate() {
            *counts.entry(group).or_default().entry(k[3 * g + 1]).or_default() += 1;
        }
    }
    let count_line: Vec<String> = crate::cells::sa_latch::GROUPS
        .iter()
        .map(|g| {
            let seen: Vec<String> = counts.get(g).map(|m| m.iter().map(|(c, n)| format!("{c} ({n})")).collect()).unwrap_or_default();
            format!("{g} {}", seen.join(", "))
        })
        .collect();

    // report
    let tally = &saved.tally;
    let per_evaluation = saved.cpu_seconds / tally.simulated.max(1) as f64;
    let mut r = String::new();
    let _ = writeln!(r, "Sizing run {}", plan.name);
    let _ = writeln!(r, "{}\n", "=".repeat(11 + plan.name.len()));
    let _ = writeln!(r, "This report is written by madlatch size from the run's checkpoint; do not edit it.\n");
    let _ = writeln!(r, "This run sized sa_latch (StrongARM) on energy per decision at tt and decision delay at ss_hot by NSGA-II. Its constraints are the rows that sign-off judges on the transient and alternating benches, at every corner where it judges them, read from {} and the project's rows of {}. Each is measured by the bench of the sizing loop (benches/sizing_loop.sp) on the sizing netlist and tightened by its guard band. {start_note}\n", "signoff/sense_amp.limits.toml", "signoff/sense_amp.toml");
    r.push_str(&constraints_table(goals));
    let _ = writeln!(r, "Settings and cost of the run are given in the following table.\n");
    let rows: Vec<(String, String)> = vec![
        ("seed".into(), plan.settings.seed.to_string()),
        ("population".into(), plan.settings.population.to_string()),
        ("generations".into(), state.generation.to_string()),
        ("mutation probability per variable".into(), plan.settings.mutation_probability.to_string()),
        ("crossover".into(), "SBX, probability 0.9, eta 20".into()),
        ("mutation".into(), "polynomial, eta 20".into()),
        ("design file".into(), plan.design.display().to_string()),
        ("wiring file".into(), format!("{} ({})", plan.wiring.display(), saved.inputs.get("wiring").cloned().unwrap_or_default())),
        ("code version".into(), versions_line(&saved.versions)),
        ("workers".into(), problem.engine.workers().to_string()),
        ("cores of the machine".into(), machine_cores()),
        ("individuals asked".into(), tally.requested.to_string()),
        ("individuals simulated".into(), tally.simulated.to_string()),
        ("repeats not simulated again".into(), tally.repeated.to_string()),
        ("lost to ngspice".into(), tally.simulator.to_string()),
        ("failed a measure".into(), tally.measure.to_string()),
        ("not drawable".into(), tally.layout.to_string()),
        ("wall time".into(), format!("{:.0} s", saved.wall_seconds)),
        ("CPU time, ngspice and madlatch".into(), format!("{:.0} s", saved.cpu_seconds)),
        ("core-seconds per evaluation".into(), format!("{per_evaluation:.2}")),
    ];
    let width = rows.iter().map(|(a, _)| a.len()).max().unwrap_or(0);
    let value_width = rows.iter().map(|(_, b)| b.len()).max().unwrap_or(0);
    let rule = format!("{} {}", "=".repeat(width), "=".repeat(value_width));
    let _ = writeln!(r, "{rule}\n{:width$} value\n{rule}", "item");
    for (a, b) in &rows {
        let _ = writeln!(r, "{a:width$} {b}");
    }
    let _ = writeln!(r, "{rule}\n");
    let _ = writeln!(r, "An evaluation simulates one transient of the sizing loop bench at each of {}. The kernel benchmark, run by the process that wrote this report: {zdt_line}.\n", goals.corners.join(", "));
    let _ = writeln!(
        r,
        "The Pareto front holds the {} feasible individuals of the run that no other feasible individual dominates, each once, and is written to {} with every figure at every corner. {plot_note}\n",
        entries.len(),
        csv_path.display()
    );
    let _ = writeln!(r, "Finger counts on the front, with the number of points that use each: {}.\n", count_line.join("; "));
    match point(&committed_outcome) {
        Some((e, d)) => {
            let _ = writeln!(r, "The committed sizes give {e:.1} fJ at tt and {d:.3} ns at ss_hot on the sizing netlist.");
        }
        None => {
            let _ = writeln!(r, "The committed sizes are not feasible on the sizing netlist.");
        }
    }
    write_atomic(&folder.join("report.rst"), &r)?;
    println!("{}: {} points on the front -> {}", plan.name, entries.len(), folder.display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Evaluation batch
// ----------------------------------------------------------------------------

/// Simulate a file of individuals and write their figures after the rows as
/// they came. Every line is read and checked before anything is simulated,
/// and the output is written only when every individual has an outcome.
pub fn evaluate_batch(batch_path: &Path, out: &Path, work: &Path, workers: usize, program: &str, wiring_path: &Path) -> Result<()> {
    let text = std::fs::read_to_string(batch_path).with_context(|| format!("cannot read batch file {}", batch_path.display()))?;
    let batch = report::read_batch(&text).with_context(|| format!("batch file {}", batch_path.display()))?;
    let sizes: Vec<Sizes> = batch
        .values
        .iter()
        .enumerate()
        .map(|(k, v)| sizes_of(v).with_context(|| format!("batch file {}, individual {}", batch_path.display(), k + 1)))
        .collect::<Result<_>>()?;
    let spec = Specification::builtin()?;
    let bench = Bench::sizing_loop()?;
    let goals = Goals::delay_energy(&spec, &spec::builtin_bands()?)?;
    let wiring = Wiring::load(wiring_path)?;
    let corners = goals.corners.iter().map(|c| spec.corner(c).cloned()).collect::<Result<Vec<_>>>()?;
    let view = SizingView { wiring, wiring_path: wiring_path.display().to_string(), design: batch_path.display().to_string() };
    let mut engine = Engine::start(program, work, workers.min(sizes.len()), &corners, &bench, &goals.bench_params(), view)?;
    let outcomes = engine.evaluate(&sizes)?;
    let verdicts: Vec<Verdict> = outcomes.iter().map(|o| verdict(&goals, o)).collect();
    if let Some(folder) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    write_atomic(out, &report::batch_csv(&batch, &outcomes, &columns(&goals)?, &verdicts))?;
    println!("{} individuals, {} feasible -> {}", outcomes.len(), verdicts.iter().filter(|v| v.feasible).count(), out.display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingerprints_differ_for_one_changed_byte() {
        assert_eq!(fingerprint(""), "cbf29ce484222325");
        assert_eq!(fingerprint("a"), "af63dc4c8601ec8c");
        assert_ne!(fingerprint("C1 a b 1f"), fingerprint("C1 a b 2f"));
    }
}
