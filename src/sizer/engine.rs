// ============================================================================
// engine.rs  Worker pool that simulates sizes at the corners
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{bail, Context, Result};

use crate::cells::sa_latch::{self, Sizes};
use crate::spice::models::{self, Corner};
use crate::spice::ngspice::{self, Job, Ngspice};
use crate::wiring::Wiring;

use super::spec::Bench;

/// Figures by corner, then by name.
pub type Figures = BTreeMap<String, BTreeMap<String, f64>>;

/// Why an individual has no figures.
#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum FailureKind {
    /// ngspice failed: an error, no convergence, too many time points
    Simulator,
    /// the simulation ran but a measure found no value
    Measure,
    /// the sizes cannot be drawn
    Layout,
}

impl FailureKind {
    pub fn label(self) -> &'static str {
        match self {
            FailureKind::Simulator => "simulator",
            FailureKind::Measure => "measure",
            FailureKind::Layout => "layout",
        }
    }
}

/// What the engine found for one individual.
#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Figures(Figures),
    Failed { kind: FailureKind, reason: String },
}

/// Most time points that one transient may take. The transient bench's 5 ns
/// at a 1 ps largest step takes about 5,000; four times that marks a run
/// that has lost its way.
pub const MAX_POINTS: usize = 20_000;

/// Name of the netlist file that every deck of a worker includes.
const NETLIST_FILE: &str = "sa_latch.spice";

// ----------------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------------

/// The deck of one corner: the two-device models, the corner, the netlist
/// of the latch and the circuit of the bench, in the order that sign-off
/// writes them, with any parameters that the bench takes from the sizer
/// after the corner. The control block is sent through the pipe.
pub fn deck(bench: &Bench, corner: &Corner, models_path: &Path, netlist: &str, params: &[(String, String)]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* sa_latch bench at {} for the sizer", corner.name);
    let _ = writeln!(text, ".include {}", models_path.display());
    text.push_str(&models::corner_header(corner));
    if !text.ends_with('\n') {
        text.push('\n');
    }
    for (name, value) in params {
        let _ = writeln!(text, ".param {name}={value}");
    }
    let _ = writeln!(text, ".include {netlist}");
    for line in &bench.circuit {
        let _ = writeln!(text, "{line}");
    }
    text.push_str(".end\n");
    text
}

fn job(bench: &Bench, deck: PathBuf) -> Job {
    Job {
        deck,
        setup: bench.setup.clone(),
        analysis: bench.analysis.clone(),
        measures: bench.measures.clone(),
        figures: bench.figures.clone(),
        max_points: MAX_POINTS,
    }
}

// ----------------------------------------------------------------------------
// Workers
// ----------------------------------------------------------------------------

/// One worker: its own folder, and one long-lived ngspice per corner.
struct Worker {
    folder:     PathBuf,
    simulators: Vec<(String, Ngspice, Job)>,
}

impl Worker {
    fn start(program: &str, folder: PathBuf, corners: &[Corner], models: &BTreeMap<String, PathBuf>, bench: &Bench, params: &[(String, String)]) -> Result<Worker> {
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let mut simulators = vec![];
        for corner in corners {
            let sub = folder.join(&corner.name);
            let process = Ngspice::start_with(program, &sub)?;
            let models_path = std::fs::canonicalize(&models[&corner.name])?;
            let netlist = std::fs::canonicalize(&folder)?.join(NETLIST_FILE);
            let path = sub.join("bench.sp");
            std::fs::write(&path, deck(bench, corner, &models_path, &netlist.display().to_string(), params))
                .with_context(|| format!("cannot write {}", path.display()))?;
            simulators.push((corner.name.clone(), process, job(bench, path)));
        }
        Ok(Worker { folder, simulators })
    }

    /// Simulate one netlist at every corner.
    fn simulate(&mut self, netlist: &str) -> Result<Outcome> {
        let path = self.folder.join(NETLIST_FILE);
        std::fs::write(&path, netlist).with_context(|| format!("cannot write {}", path.display()))?;
        let mut figures = Figures::new();
        for (corner, process, job) in &mut self.simulators {
            match process.run(job)? {
                ngspice::Outcome::Figures(found) => {
                    figures.insert(corner.clone(), found);
                }
                ngspice::Outcome::Failed { kind, reason } => {
                    let kind = match kind {
                        ngspice::FailureKind::Simulator => FailureKind::Simulator,
                        ngspice::FailureKind::Measure => FailureKind::Measure,
                    };
                    return Ok(Outcome::Failed { kind, reason: format!("{corner}: {reason}") });
                }
            }
        }
        Ok(Outcome::Figures(figures))
    }

    fn cpu_seconds(&self) -> Result<f64> {
        self.simulators.iter().map(|(_, p, _)| p.cpu_seconds()).sum()
    }
}

// ----------------------------------------------------------------------------
// Engine
// ----------------------------------------------------------------------------

/// What the sizing netlist of an individual is built from: the reference
/// wiring, the path it was read from and a label for the design.
pub struct SizingView {
    pub wiring:      Wiring,
    pub wiring_path: String,
    pub design:      String,
}

/// A pool of workers that simulate the sizing netlist of each individual
/// at the corners.
pub struct Engine {
    workers: Vec<Worker>,
    view:    SizingView,
    lock:    PathBuf,
}

/// Take the folder of a pool for this process. A lock left by a process
/// that no longer runs is taken over; one held by a running process is
/// refused, because two pools in one folder would simulate each other's
/// netlists without any error.
fn take_folder(folder: &Path) -> Result<PathBuf> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let lock = folder.join("lock");
    let own = std::process::id();
    if let Ok(text) = std::fs::read_to_string(&lock) {
        let holder: u32 = text.trim().parse().with_context(|| format!("{} does not hold a process number", lock.display()))?;
        if holder != own && Path::new(&format!("/proc/{holder}")).exists() {
            bail!("{} is in use by process {holder}; give this run another folder or name, or remove {} if that process is not madlatch", folder.display(), lock.display());
        }
    }
    std::fs::write(&lock, format!("{own}\n")).with_context(|| format!("cannot write {}", lock.display()))?;
    Ok(lock)
}

impl Drop for Engine {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.lock);
    }
}

impl Engine {
    /// Start `count` workers under `folder`, each with its own folder and
    /// one ngspice per corner, after writing the two-device model file of
    /// each corner into `folder/models`. The parameters go into every deck.
    pub fn start(program: &str, folder: &Path, count: usize, corners: &[Corner], bench: &Bench, params: &[(String, String)], view: SizingView) -> Result<Engine> {
        if count == 0 {
            bail!("the engine needs at least one worker");
        }
        let lock = take_folder(folder)?;
        let mut models = BTreeMap::new();
        for corner in corners {
            let path = folder.join("models").join(format!("{}.lib", corner.name));
            if let Some(parent) = path.parent() {
                std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
            }
            models::write_models(corner, &path).with_context(|| format!("model file of corner {}", corner.name))?;
            models.insert(corner.name.clone(), path);
        }
        let workers = (0..count)
            .map(|k| Worker::start(program, folder.join(format!("worker_{k}")), corners, &models, bench, params))
            .collect::<Result<Vec<_>>>()?;
        Ok(Engine { workers, view, lock })
    }

    pub fn workers(&self) -> usize {
        self.workers.len()
    }

    /// The sizing netlist of some sizes, or the reason it cannot be drawn.
    pub fn sizing_netlist(&self, sizes: &Sizes) -> std::result::Result<String, String> {
        let drawing = sa_latch::draw(sizes).map_err(|e| format!("{e:#}"))?;
        sa_latch::sizing_netlist(sizes, &drawing, &self.view.wiring, &self.view.design, &self.view.wiring_path).map_err(|e| format!("{e:#}"))
    }

    /// Simulate a batch of sizes, spread over the workers. The outcomes are
    /// in the order of the batch whatever the order of the work.
    pub fn evaluate(&mut self, batch: &[Sizes]) -> Result<Vec<Outcome>> {
        let next = AtomicUsize::new(0);
        let slots: Vec<Mutex<Option<Outcome>>> = batch.iter().map(|_| Mutex::new(None)).collect();
        let this = &*self;
        let netlists: Vec<std::result::Result<String, String>> = batch.iter().map(|s| this.sizing_netlist(s)).collect();
        let errors: Vec<anyhow::Error> = std::thread::scope(|scope| {
            let handles: Vec<_> = self
                .workers
                .iter_mut()
                .map(|worker| {
                    let (next, slots, netlists) = (&next, &slots, &netlists);
                    scope.spawn(move || -> Result<()> {
                        loop {
                            let k = next.fetch_add(1, Ordering::SeqCst);
                            if k >= netlists.len() {
                                return Ok(());
                            }
                            let outcome = match &netlists[k] {
                                Ok(text) => worker.simulate(text)?,
                                Err(reason) => Outcome::Failed { kind: FailureKind::Layout, reason: reason.clone() },
                            };
                            *slots[k].lock().unwrap() = Some(outcome);
                        }
                    })
                })
                .collect();
            handles.into_iter().filter_map(|h| h.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a worker panicked"))).err()).collect()
        });
        if let Some(e) = errors.into_iter().next() {
            return Err(e.context("the simulation engine stopped"));
        }
        slots.into_iter().map(|s| s.into_inner().unwrap().context("an individual was left unsimulated")).collect()
    }

    /// Simulate one netlist text as it is, on the first worker.
    pub fn evaluate_netlist(&mut self, netlist: &str) -> Result<Outcome> {
        self.workers[0].simulate(netlist)
    }

    /// CPU time of every ngspice that the pool has started so far.
    pub fn cpu_seconds(&self) -> Result<f64> {
        self.workers.iter().map(|w| w.cpu_seconds()).sum()
    }
}
