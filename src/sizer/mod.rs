// ============================================================================
// sizer/mod.rs  The latch sizing problem of the StrongARM sa_latch
// ============================================================================

pub mod engine;
pub mod report;
pub mod run;
pub mod spec;

use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::cells::sa_latch::{DeviceSize, Sizes, GRID_NM, GROUPS, LENGTH_RANGE_NM, WIDTH_RANGE_NM};
use crate::nsga::{self, Constraint, Evaluation, Limit, Objective, Sense, Variable};
use engine::{Engine, FailureKind, Figures, Outcome};
use spec::Specification;

// ----------------------------------------------------------------------------
// Variables
// ----------------------------------------------------------------------------

/// Finger counts that the sizer explores, per group as (low, high, step).
/// The tail and the input pair take even counts so that the halves mirror
/// and the pair interdigitates. The committed first cut already spends
/// 238 fJ of the 250 fJ at ff_cold on its 10 fF loads, wiring and clock, so
/// the counts stop well below the 32 fingers that the layout can draw, and
/// 5 µm fingers still give every group several times the first cut's width.
pub const FINGER_RANGES: [(usize, usize, usize); 5] = [
    (2, 8, 2), // tail
    (4, 8, 2), // input, per side
    (1, 4, 1), // latch_n, per side
    (1, 4, 1), // latch_p, per side
    (1, 4, 1), // reset, per switch
];

/// Names of the variables, three per group.
pub fn variable_names() -> Vec<String> {
    GROUPS
        .iter()
        .flat_map(|g| [format!("{g}_width_um"), format!("{g}_fingers"), format!("{g}_length_um")])
        .collect()
}

/// The lattice of every variable: widths and lengths in µm on the sizing
/// grid, finger counts as integers.
pub fn variables() -> Vec<Variable> {
    let grid_um = GRID_NM as f64 / 1000.0;
    let mut list = vec![];
    for (low, high, step) in FINGER_RANGES {
        list.push(Variable { low: WIDTH_RANGE_NM.0 as f64 / 1000.0, high: WIDTH_RANGE_NM.1 as f64 / 1000.0, step: grid_um });
        list.push(Variable { low: low as f64, high: high as f64, step: step as f64 });
        list.push(Variable { low: LENGTH_RANGE_NM.0 as f64 / 1000.0, high: LENGTH_RANGE_NM.1 as f64 / 1000.0, step: grid_um });
    }
    list
}

/// Sizes of one individual, held to the rules of the design file and to the
/// sizer's finger ranges.
pub fn sizes_of(values: &[f64]) -> Result<Sizes> {
    if values.len() != 3 * GROUPS.len() {
        bail!("{} values given where the latch has {} variables", values.len(), 3 * GROUPS.len());
    }
    let mut groups = [DeviceSize { width_nm: 0, fingers: 0, length_nm: 0 }; 5];
    for (k, group) in GROUPS.iter().enumerate() {
        let [width, fingers, length] = [values[3 * k], values[3 * k + 1], values[3 * k + 2]];
        for (what, value) in [("finger width", width), ("finger count", fingers), ("length", length)] {
            if !value.is_finite() {
                bail!("[{group}] {what} is not a number");
            }
        }
        let nm = |um: f64, what: &str| -> Result<i64> {
            let nm = um * 1000.0;
            if (nm - nm.round()).abs() > 1e-6 {
                bail!("[{group}] {what} = {um} um is not a whole number of nm");
            }
            Ok(nm.round() as i64)
        };
        if fingers.fract() != 0.0 || fingers < 1.0 {
            bail!("[{group}] finger count {fingers} is not a positive whole number");
        }
        let (low, high, step) = FINGER_RANGES[k];
        let count = fingers as usize;
        if count < low || count > high || !(count - low).is_multiple_of(step) {
            bail!("[{group}] {count} fingers lie outside the sizer's range {low} to {high} in steps of {step}");
        }
        groups[k] = DeviceSize { width_nm: nm(width, "finger width")?, fingers: count, length_nm: nm(length, "length")? };
    }
    let sizes = Sizes::from_groups(groups);
    sizes.check()?;
    Ok(sizes)
}

/// Values of the variables for given sizes.
pub fn values_of(sizes: &Sizes) -> Vec<f64> {
    sizes
        .groups()
        .iter()
        .flat_map(|(_, s)| [s.width_nm as f64 / 1000.0, s.fingers as f64, s.length_nm as f64 / 1000.0])
        .collect()
}

// ----------------------------------------------------------------------------
// Objectives and constraints
// ----------------------------------------------------------------------------

/// A figure of the transient bench at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Measure {
    pub figure: String,
    pub corner: String,
}

impl Measure {
    fn new(figure: &str, corner: &str) -> Measure {
        Measure { figure: figure.to_string(), corner: corner.to_string() }
    }

    pub fn label(&self) -> String {
        format!("{}_{}", self.figure, self.corner)
    }

    fn read(&self, figures: &Figures) -> Result<f64> {
        figures
            .get(&self.corner)
            .and_then(|f| f.get(&self.figure))
            .copied()
            .with_context(|| format!("no {} at {}", self.figure, self.corner))
    }
}

/// Largest residue of the last decision on the outputs at the next clock
/// rise, in mV. A count of wrong decisions cannot carry a guard band, so the
/// loop holds the residue instead. The reset width table of the datasheet
/// shows the least split that decides without error rising about 1.1 mV per
/// mV of residue, from 10.8 mV at 2.8 mV, so the 20 mV split of the
/// alternating bench is used up near 11 mV; the loop allows half the split.
pub const RESIDUE_LIMIT_MV: f64 = 10.0;

/// Low phase of the alternating bench, from clock fall to clock rise, in ns.
pub const ALTERNATING_LOW_NS: f64 = 1.0;

/// How the loop holds a figure of a row: banded by the agreement of one
/// figure, as the residue whose band shortens the low phase, or as a count
/// that carries no band.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Guard {
    Band(&'static str),
    Residue,
    Count,
}

/// The figures of the sizing loop bench that stand for a figure of sign-off,
/// or none for a row that the loop does not hold, with the reason.
fn loop_figures(figure: &str) -> Result<std::result::Result<Vec<(&'static str, &'static str, Guard)>, &'static str>> {
    Ok(match figure {
        "transient.decision_ns" => Ok(vec![("decision_ns", "", Guard::Band("decision_ns"))]),
        "transient.reset_ns" => Ok(vec![("reset_ns", "", Guard::Band("reset_ns"))]),
        "transient.energy_fj" => Ok(vec![("energy_fj", "", Guard::Band("energy_fj"))]),
        "alternating.slowest_ns" => Ok(vec![("alternating_ns", "", Guard::Band("decision_ns"))]),
        "alternating.wrong" => Ok(vec![("residue_mv", "_residue", Guard::Residue), ("wrong", "_count", Guard::Count)]),
        "noise.sigma_uv" => Err("an objective, not a constraint, applied when a point is chosen; noise is not measured in the loop yet"),
        "noise_check.disagreement_pct" => Err("the agreement of the two noise methods, judged by sign-off at the chosen point"),
        "offset.offset_mv" => Err("a 40-sample Monte Carlo run by sign-off; the loop's offset estimate is not built yet"),
        other => bail!("the sizer does not know how to hold figure {other}"),
    })
}

/// What a constraint of the loop stands for: the row and corner of sign-off,
/// the row's limit and the band that tightens it.
#[derive(Clone, Debug)]
pub struct Bound {
    pub row:    String,
    pub corner: String,
    pub limit:  f64,
    pub banded: f64,
    pub band:   Option<spec::Band>,
}

/// A row that the loop does not hold as a constraint, with the reason.
#[derive(Clone, Debug)]
pub struct Unheld {
    pub row:    String,
    pub reason: String,
}

/// The objectives and constraints of the sizing, each a figure of the
/// sizing loop bench at one corner. The constraints are the rows that sign-off
/// judges on the latch's transient benches, at each corner where it judges
/// them, with their limits tightened by the guard bands of the agreement
/// table.
pub struct Goals {
    pub objectives:  Vec<(Objective, Measure)>,
    pub constraints: Vec<(Constraint, Measure)>,
    pub bounds:      Vec<Bound>,
    pub unheld:      Vec<Unheld>,
    pub corners:     Vec<String>,
    pub low_phase:   f64,
}

impl Goals {
    pub fn delay_energy(spec: &Specification, bands: &[spec::Band]) -> Result<Goals> {
        let objectives = vec![
            (Objective { name: "energy_fj_tt".into(), sense: Sense::Minimise }, Measure::new("energy_fj", "tt")),
            (Objective { name: "decision_ns_ss_hot".into(), sense: Sense::Minimise }, Measure::new("decision_ns", "ss_hot")),
        ];
        let reset_band = spec::band(bands, "reset_ns")?.clone();
        if !(0.0..100.0).contains(&reset_band.percent) {
            bail!("a reset delay band of {}% leaves no low phase", reset_band.percent);
        }
        let (mut constraints, mut bounds, mut unheld) = (vec![], vec![], vec![]);
        for row in &spec.rows {
            let held = match loop_figures(&row.figure).with_context(|| format!("row {}", row.name))? {
                Ok(_) if row.stretch => {
                    unheld.push(Unheld { row: row.name.clone(), reason: "a stretch row, which gates nothing in sign-off".to_string() });
                    continue;
                }
                Ok(list) => list,
                Err(reason) => {
                    unheld.push(Unheld { row: row.name.clone(), reason: reason.to_string() });
                    continue;
                }
            };
            if row.at.is_some() || row.samples.is_some() || row.statistic.is_some() {
                bail!("row {} is judged at other conditions or over mismatch samples, which the sizing loop bench does not run", row.name);
            }
            let limit = match (row.max, row.min) {
                (Some(max), None) => max,
                _ => bail!("row {} must have an upper limit and no lower one to be held by the sizer", row.name),
            };
            for corner in spec.row_corners(row)? {
                for (figure, suffix, guard) in &held {
                    let (band, banded) = match guard {
                        Guard::Band(of) => {
                            let band = spec::band(bands, of)?.clone();
                            let banded = limit * (1.0 - band.fraction());
                            (Some(band), banded)
                        }
                        Guard::Residue => (Some(reset_band.clone()), RESIDUE_LIMIT_MV),
                        Guard::Count => (None, limit),
                    };
                    let name = format!("{}{suffix}_{corner}", row.name);
                    constraints.push((Constraint { name, limit: Limit::Below(banded) }, Measure::new(figure, &corner)));
                    bounds.push(Bound { row: row.name.clone(), corner: corner.clone(), limit, banded, band });
                }
            }
        }
        if constraints.is_empty() {
            bail!("the specification has no row that the sizer holds");
        }
        let mut corners: Vec<String> = vec![];
        for m in objectives.iter().map(|o| &o.1).chain(constraints.iter().map(|c| &c.1)) {
            spec.corner(&m.corner)?;
            if !corners.contains(&m.corner) {
                corners.push(m.corner.clone());
            }
        }
        let low_phase = ALTERNATING_LOW_NS * (1.0 - reset_band.fraction());
        Ok(Goals { objectives, constraints, bounds, unheld, corners, low_phase })
    }

    /// The parameters that the bench takes from the goals.
    pub fn bench_params(&self) -> Vec<(String, String)> {
        vec![("low_phase".to_string(), format!("{:.4}n", self.low_phase))]
    }

    /// The tightened bound of a row at a corner.
    pub fn banded(&self, row: &str, corner: &str) -> Result<f64> {
        self.bounds
            .iter()
            .find(|b| b.row == row && b.corner == corner)
            .map(|b| b.banded)
            .with_context(|| format!("the sizer holds no row {row} at {corner}"))
    }

    /// Names of the constraints that an evaluation violates.
    pub fn violated(&self, evaluation: &Evaluation) -> Vec<String> {
        if evaluation.failure.is_some() {
            return vec![];
        }
        self.constraints
            .iter()
            .zip(&evaluation.constraints)
            .filter(|((c, _), v)| c.limit.violation(**v) > 0.0)
            .map(|((c, _), _)| c.name.clone())
            .collect()
    }

    /// The evaluation of one outcome: a failed simulation or drawing is
    /// infeasible with the largest violation, never a zero or a pass.
    pub fn evaluation(&self, outcome: &Outcome) -> Evaluation {
        let (nobj, ncon) = (self.objectives.len(), self.constraints.len());
        let figures = match outcome {
            Outcome::Figures(f) => f,
            Outcome::Failed { kind, reason } => return Evaluation::failed(format!("{}: {reason}", kind.label()), nobj, ncon),
        };
        let read = |m: &Measure| m.read(figures);
        let objectives: Result<Vec<f64>> = self.objectives.iter().map(|(_, m)| read(m)).collect();
        let constraints: Result<Vec<f64>> = self.constraints.iter().map(|(_, m)| read(m)).collect();
        match (objectives, constraints) {
            (Ok(objectives), Ok(constraints)) => Evaluation { objectives, constraints, failure: None },
            (Err(e), _) | (_, Err(e)) => Evaluation::failed(format!("{}: {e}", FailureKind::Measure.label()), nobj, ncon),
        }
    }
}

// ----------------------------------------------------------------------------
// Problem
// ----------------------------------------------------------------------------

/// Counts of what the engine was asked and what it lost. Individuals that
/// cannot be drawn never reach ngspice and are not counted as simulated.
#[derive(Clone, Debug, Default, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Tally {
    pub requested:  usize,
    pub simulated:  usize,
    pub repeated:   usize,
    pub simulator:  usize,
    pub measure:    usize,
    pub layout:     usize,
}

impl Tally {
    /// Count one new individual by its outcome.
    pub fn record(&mut self, outcome: &Outcome) {
        match outcome {
            Outcome::Failed { kind: FailureKind::Layout, .. } => self.layout += 1,
            Outcome::Failed { kind: FailureKind::Simulator, .. } => {
                self.simulated += 1;
                self.simulator += 1;
            }
            Outcome::Failed { kind: FailureKind::Measure, .. } => {
                self.simulated += 1;
                self.measure += 1;
            }
            Outcome::Figures(_) => self.simulated += 1,
        }
    }

    /// Fraction of simulated individuals lost to the simulator.
    pub fn lost_fraction(&self) -> f64 {
        if self.simulated == 0 {
            0.0
        } else {
            self.simulator as f64 / self.simulated as f64
        }
    }

    /// Refuse a run that has lost more than its share to the simulator.
    pub fn check(&self) -> Result<()> {
        if self.lost_fraction() > MAX_LOST_FRACTION {
            bail!(
                "the simulator lost {} of {} individuals, more than {:.0}%",
                self.simulator,
                self.simulated,
                MAX_LOST_FRACTION * 100.0
            );
        }
        Ok(())
    }
}

/// Largest fraction of individuals that a run may lose to the simulator.
pub const MAX_LOST_FRACTION: f64 = 0.05;

/// The latch problem: NSGA-II variables, the goals, and the engine that
/// simulates each individual at the corners. Individuals already simulated
/// in this run are not simulated again.
pub struct LatchProblem<'a> {
    pub goals:    Goals,
    pub engine:   &'a mut Engine,
    pub tally:    Tally,
    pub outcomes: BTreeMap<Vec<i64>, Outcome>,
    variables:    Vec<Variable>,
    objectives:   Vec<Objective>,
    constraints:  Vec<Constraint>,
}

/// Key of an individual: its sizes in nm and finger counts.
pub fn key(sizes: &Sizes) -> Vec<i64> {
    sizes.groups().iter().flat_map(|(_, s)| [s.width_nm, s.fingers as i64, s.length_nm]).collect()
}

impl<'a> LatchProblem<'a> {
    pub fn new(goals: Goals, engine: &'a mut Engine, tally: Tally) -> LatchProblem<'a> {
        let objectives = goals.objectives.iter().map(|o| o.0.clone()).collect();
        let constraints = goals.constraints.iter().map(|c| c.0.clone()).collect();
        LatchProblem { goals, engine, tally, outcomes: BTreeMap::new(), variables: variables(), objectives, constraints }
    }

    /// Outcomes of a batch of sizes, simulating only those not seen before.
    pub fn outcomes(&mut self, batch: &[Sizes]) -> Result<Vec<Outcome>> {
        let mut fresh: Vec<Sizes> = vec![];
        for sizes in batch {
            if !self.outcomes.contains_key(&key(sizes)) && !fresh.contains(sizes) {
                fresh.push(*sizes);
            }
        }
        self.tally.requested += batch.len();
        self.tally.repeated += batch.len() - fresh.len();
        let results = self.engine.evaluate(&fresh)?;
        for (sizes, outcome) in fresh.iter().zip(results) {
            self.tally.record(&outcome);
            self.outcomes.insert(key(sizes), outcome);
        }
        if let Err(error) = self.tally.check() {
            let reasons: Vec<String> = self
                .outcomes
                .values()
                .filter_map(|o| match o {
                    Outcome::Failed { kind: FailureKind::Simulator, reason } => Some(reason.clone()),
                    _ => None,
                })
                .take(3)
                .collect();
            bail!("{error}; first reasons: {}", reasons.join("; "));
        }
        Ok(batch.iter().map(|s| self.outcomes[&key(s)].clone()).collect())
    }
}

impl nsga::Problem for LatchProblem<'_> {
    fn variables(&self) -> &[Variable] {
        &self.variables
    }

    fn objectives(&self) -> &[Objective] {
        &self.objectives
    }

    fn constraints(&self) -> &[Constraint] {
        &self.constraints
    }

    fn evaluate(&mut self, batch: &[Vec<f64>]) -> Result<Vec<Evaluation>> {
        let sizes: Vec<Sizes> = batch.iter().map(|v| sizes_of(v)).collect::<Result<_>>().context("an individual off the sizing lattice")?;
        let outcomes = self.outcomes(&sizes)?;
        Ok(outcomes.iter().map(|o| self.goals.evaluation(o)).collect())
    }
}

// ----------------------------------------------------------------------------
// Archive
// ----------------------------------------------------------------------------

/// The feasible individuals that no other feasible individual of the run
/// dominates, each once, sorted by their first objective. NSGA-II may drop
/// such a point from its population when crowding truncates a front, so the
/// front of a run is taken from every outcome it simulated.
pub fn archive<'o>(goals: &Goals, outcomes: &'o BTreeMap<Vec<i64>, Outcome>) -> Vec<(&'o Vec<i64>, &'o Outcome)> {
    let constraints: Vec<Constraint> = goals.constraints.iter().map(|c| c.0.clone()).collect();
    let objectives: Vec<Objective> = goals.objectives.iter().map(|o| o.0.clone()).collect();
    let feasible: Vec<(&Vec<i64>, &Outcome, Vec<f64>)> = outcomes
        .iter()
        .filter_map(|(k, o)| {
            let e = goals.evaluation(o);
            e.feasible_under(&constraints).then(|| (k, o, objectives.iter().zip(&e.objectives).map(|(ob, v)| ob.cost(*v)).collect()))
        })
        .collect();
    let dominates = |a: &[f64], b: &[f64]| a.iter().zip(b).all(|(x, y)| x <= y) && a.iter().zip(b).any(|(x, y)| x < y);
    let mut front: Vec<(&Vec<i64>, &Outcome, &Vec<f64>)> = feasible
        .iter()
        .filter(|(_, _, c)| !feasible.iter().any(|(_, _, other)| dominates(other, c)))
        .map(|(k, o, c)| (*k, *o, c))
        .collect();
    front.sort_by(|a, b| a.2[0].total_cmp(&b.2[0]).then(a.0.cmp(b.0)));
    front.into_iter().map(|(k, o, _)| (k, o)).collect()
}

/// Sizes from the key of an individual.
pub fn sizes_of_key(key: &[i64]) -> Result<Sizes> {
    if key.len() != 3 * GROUPS.len() {
        bail!("a key of {} numbers where the latch has {} variables", key.len(), 3 * GROUPS.len());
    }
    let values: Vec<f64> = key.chunks(3).flat_map(|c| [c[0] as f64 / 1000.0, c[1] as f64, c[2] as f64 / 1000.0]).collect();
    sizes_of(&values)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> Sizes {
        Sizes::parse(include_str!("../../designs/sense_amp.toml")).unwrap()
    }

    fn goals() -> Goals {
        Goals::delay_energy(&Specification::builtin().unwrap(), &spec::builtin_bands().unwrap()).unwrap()
    }

    /// Figures of the sizing loop bench at every corner, with the given
    /// residue and no wrong decision.
    fn figures_with(decision: f64, reset: f64, energy_tt: f64, energy_ff: f64, residue: f64) -> Outcome {
        let mut f = Figures::new();
        for (corner, energy) in [("tt", energy_tt), ("ss_hot", 100.0), ("ff_cold", energy_ff)] {
            let mut c = BTreeMap::new();
            c.insert("decision_ns".to_string(), decision);
            c.insert("reset_ns".to_string(), reset);
            c.insert("energy_fj".to_string(), energy);
            c.insert("clock_fj".to_string(), 10.0);
            c.insert("alternating_ns".to_string(), decision);
            c.insert("residue_mv".to_string(), residue);
            c.insert("wrong".to_string(), 0.0);
            f.insert(corner.to_string(), c);
        }
        Outcome::Figures(f)
    }

    fn figures(decision: f64, reset: f64, energy_tt: f64, energy_ff: f64) -> Outcome {
        figures_with(decision, reset, energy_tt, energy_ff, 1.0)
    }

    fn set(outcome: &mut Outcome, corner: &str, figure: &str, value: f64) {
        let Outcome::Figures(f) = outcome else { panic!("no figures") };
        f.get_mut(corner).unwrap().insert(figure.to_string(), value);
    }

    #[test]
    fn committed_sizes_round_trip_through_the_variables() {
        let sizes = committed();
        let values = values_of(&sizes);
        assert_eq!(values.len(), variables().len());
        assert_eq!(variable_names().len(), values.len());
        assert_eq!(sizes_of(&values).unwrap(), sizes);
        for (v, x) in variables().iter().zip(&values) {
            assert!(*x >= v.low && *x <= v.high);
        }
    }

    #[test]
    fn lattice_ends_are_legal_sizes() {
        let vars = variables();
        let low: Vec<f64> = vars.iter().map(|v| v.low).collect();
        let high: Vec<f64> = vars.iter().map(|v| v.high).collect();
        assert!(sizes_of(&low).is_ok());
        assert!(sizes_of(&high).is_ok());
    }

    #[test]
    fn off_lattice_values_fail() {
        let good = values_of(&committed());
        let mut odd = good.clone();
        odd[4] = 5.0; // input fingers
        assert!(sizes_of(&odd).unwrap_err().to_string().contains("range"));
        let mut off = good.clone();
        off[0] = 0.505; // tail width off the 10 nm grid
        assert!(sizes_of(&off).is_err());
        let mut many = good.clone();
        many[7] = 5.0; // latch_n fingers
        assert!(sizes_of(&many).is_err());
        let mut nan = good.clone();
        nan[2] = f64::NAN;
        assert!(sizes_of(&nan).is_err());
        assert!(sizes_of(&good[..14]).is_err());
    }

    #[test]
    fn sizing_netlist_of_an_individual_has_one_instance_per_drawn_finger() {
        let wiring = crate::wiring::Wiring::load(std::path::Path::new("netlist/sa_latch.wiring.toml")).unwrap();
        let vars = variables();
        let low: Vec<f64> = vars.iter().map(|v| v.low).collect();
        let high: Vec<f64> = vars.iter().map(|v| v.high).collect();
        let mixed: Vec<f64> = low.iter().zip(&high).enumerate().map(|(k, (a, b))| if k % 2 == 0 { *a } else { *b }).collect();
        for values in [low, high, mixed, values_of(&committed())] {
            let sizes = sizes_of(&values).unwrap();
            let drawing = crate::cells::sa_latch::draw(&sizes).unwrap();
            let text = crate::cells::sa_latch::sizing_netlist(&sizes, &drawing, &wiring, "test", "test").unwrap();
            let instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().next().unwrap()).collect();
            let drawn: Vec<String> = drawing.fingers.iter().map(|f| format!("X{}", f.name)).collect();
            assert_eq!(instances.len(), drawn.len());
            for name in &drawn {
                assert!(instances.contains(&name.as_str()), "{name} drawn but not simulated");
            }
        }
    }

    #[test]
    fn goals_hold_every_transient_row_at_every_corner() {
        let goals = goals();
        assert_eq!(goals.corners, vec!["tt", "ss_hot", "ff_cold"]);
        let names: Vec<&str> = goals.constraints.iter().map(|c| c.0.name.as_str()).collect();
        for row in ["decision_delay", "reset_delay", "energy", "alternating_decision", "alternating_wrong_residue", "alternating_wrong_count"] {
            for corner in ["tt", "ss_hot", "ff_cold"] {
                assert!(names.contains(&format!("{row}_{corner}").as_str()), "{row} at {corner}");
            }
        }
        assert_eq!(names.len(), 18);
        let e = goals.evaluation(&figures(0.4, 0.3, 80.0, 120.0));
        assert_eq!(e.objectives, vec![80.0, 0.4]);
        assert!(e.failure.is_none());
        assert!(goals.violated(&e).is_empty());
    }

    #[test]
    fn noise_is_not_a_constraint_of_the_run() {
        let goals = goals();
        assert!(goals.constraints.iter().all(|c| !c.0.name.starts_with("noise")));
        let unheld: Vec<&str> = goals.unheld.iter().map(|u| u.row.as_str()).collect();
        assert_eq!(unheld, vec!["noise_sigma", "noise_agreement", "offset_sigma"]);
        assert!(goals.unheld[0].reason.contains("objective"));
    }

    #[test]
    fn bands_tighten_the_limits_as_a_hand_calculation() {
        // decision 20.10% (many_narrow ss_hot), reset 22.39% (wide_short
        // ff_cold) and energy 6.01% (many_narrow ff_cold) in the table
        let goals = goals();
        assert!((goals.banded("decision_delay", "tt").unwrap() - 0.7990).abs() < 1e-12);
        assert!((goals.banded("alternating_decision", "ss_hot").unwrap() - 0.7990).abs() < 1e-12);
        assert!((goals.banded("reset_delay", "ff_cold").unwrap() - 0.7761).abs() < 1e-12);
        assert!((goals.banded("energy", "ff_cold").unwrap() - 234.975).abs() < 1e-9);
        assert!((goals.low_phase - 0.7761).abs() < 1e-12);
        assert_eq!(goals.bench_params(), vec![("low_phase".to_string(), "0.7761n".to_string())]);
        assert!(goals.banded("noise_sigma", "tt").is_err());
    }

    #[test]
    fn a_figure_just_past_each_banded_limit_is_infeasible() {
        let goals = goals();
        let decision = goals.banded("decision_delay", "ss_hot").unwrap();
        let reset = goals.banded("reset_delay", "ss_hot").unwrap();
        let energy = goals.banded("energy", "ff_cold").unwrap();
        let feasible = |o: &Outcome| goals.violated(&goals.evaluation(o));
        assert!(feasible(&figures(decision * 0.999, reset * 0.999, 80.0, energy * 0.999)).is_empty());
        let late = feasible(&figures(decision * 1.001, 0.5, 80.0, 120.0));
        assert!(late.contains(&"decision_delay_ss_hot".to_string()) && late.contains(&"alternating_decision_ss_hot".to_string()));
        assert!(feasible(&figures(0.5, reset * 1.001, 80.0, 120.0)).contains(&"reset_delay_ss_hot".to_string()));
        assert_eq!(feasible(&figures(0.5, 0.5, 80.0, energy * 1.001)), vec!["energy_ff_cold"]);
        assert!(feasible(&figures_with(0.5, 0.5, 80.0, 120.0, RESIDUE_LIMIT_MV * 0.999)).is_empty());
        let residue = feasible(&figures_with(0.5, 0.5, 80.0, 120.0, RESIDUE_LIMIT_MV * 1.001));
        assert_eq!(residue, vec!["alternating_wrong_residue_tt", "alternating_wrong_residue_ss_hot", "alternating_wrong_residue_ff_cold"]);
    }

    #[test]
    fn a_wrong_decision_is_infeasible_whatever_the_residue() {
        let goals = goals();
        let mut outcome = figures(0.5, 0.5, 80.0, 120.0);
        set(&mut outcome, "ss_hot", "wrong", 1.0);
        assert_eq!(goals.violated(&goals.evaluation(&outcome)), vec!["alternating_wrong_count_ss_hot"]);
    }

    #[test]
    fn a_missing_alternating_figure_is_infeasible_with_its_reason() {
        let goals = goals();
        for figure in ["residue_mv", "alternating_ns", "wrong"] {
            let mut outcome = figures(0.5, 0.5, 80.0, 120.0);
            let Outcome::Figures(f) = &mut outcome else { unreachable!() };
            f.get_mut("ss_hot").unwrap().remove(figure);
            let e = goals.evaluation(&outcome);
            assert!(!e.feasible_under(&goals.constraints.iter().map(|c| c.0.clone()).collect::<Vec<_>>()));
            assert!(e.failure.unwrap().contains(&format!("no {figure} at ss_hot")));
        }
    }

    #[test]
    fn rows_are_held_only_at_their_corners() {
        let text = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n\
                    [[corner]]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 1.62\ntemp = 125\n\
                    [[spec]]\nname = \"energy\"\nfigure = \"transient.energy_fj\"\nmax = 250\ncorners = [\"ss_hot\"]\n";
        let spec = Specification::parse(text).unwrap();
        let bands = spec::builtin_bands().unwrap();
        let goals = Goals::delay_energy(&spec, &bands).unwrap();
        let names: Vec<&str> = goals.constraints.iter().map(|c| c.0.name.as_str()).collect();
        assert_eq!(names, vec!["energy_ss_hot"]);

        let unknown = text.replace("transient.energy_fj", "transient.nokit_fj");
        let error = Goals::delay_energy(&Specification::parse(&unknown).unwrap(), &bands).err().unwrap();
        assert!(format!("{error:#}").contains("nokit_fj"));
        let lower = text.replace("max = 250", "min = 250");
        assert!(Goals::delay_energy(&Specification::parse(&lower).unwrap(), &bands).is_err());
        for setting in ["at = { vdd = [1.5, 2.1] }", "samples = 10", "statistic = \"sigma\""] {
            let odd = format!("{text}{setting}\n");
            let error = Goals::delay_energy(&Specification::parse(&odd).unwrap(), &bands).err().unwrap();
            assert!(format!("{error:#}").contains("other conditions"), "{setting}");
        }
        let stretch = Goals::delay_energy(&Specification::parse(&format!("{text}stretch = true\n")).unwrap(), &bands);
        assert!(stretch.is_err(), "a stretch row alone leaves nothing to hold");
        let nowhere = text.replace("[\"ss_hot\"]", "[\"nokit\"]");
        assert!(Goals::delay_energy(&Specification::parse(&nowhere).unwrap(), &bands).is_err());
        let twice = Specification::parse(text).unwrap().with_project_rows("[[spec]]\nname = \"energy\"\nfigure = \"transient.energy_fj\"\nmax = 1\n");
        assert!(twice.is_err());
    }

    #[test]
    fn archive_keeps_every_non_dominated_feasible_point_once() {
        let goals = goals();
        let mut outcomes = BTreeMap::new();
        let points = [
            (80.0, 0.50, 120.0),  // front
            (90.0, 0.40, 130.0),  // front
            (85.0, 0.55, 120.0),  // dominated by the first
            (70.0, 0.30, 260.0),  // infeasible energy at ff_cold
            (95.0, 0.40, 130.0),  // dominated by the second, equal delay
            (100.0, 0.35, 130.0), // front
        ];
        for (k, (energy, decision, energy_ff)) in points.iter().enumerate() {
            outcomes.insert(vec![k as i64], figures(*decision, 0.3, *energy, *energy_ff));
        }
        outcomes.insert(vec![9], Outcome::Failed { kind: FailureKind::Simulator, reason: "lost".into() });
        let front: Vec<i64> = archive(&goals, &outcomes).iter().map(|(k, _)| k[0]).collect();
        assert_eq!(front, vec![0, 1, 5]);

        // the same points in the other order give the same front
        let reversed: BTreeMap<Vec<i64>, Outcome> = outcomes.into_iter().map(|(k, o)| (vec![20 - k[0]], o)).collect();
        let front: Vec<i64> = archive(&goals, &reversed).iter().map(|(k, _)| 20 - k[0]).collect();
        assert_eq!(front, vec![0, 1, 5]);
    }

    #[test]
    fn keys_give_back_their_sizes() {
        let sizes = committed();
        assert_eq!(sizes_of_key(&key(&sizes)).unwrap(), sizes);
        assert!(sizes_of_key(&key(&sizes)[..14]).is_err());
    }

    #[test]
    fn losses_just_past_five_percent_stop_the_run() {
        let lost = Outcome::Failed { kind: FailureKind::Simulator, reason: "timestep too small".into() };
        let mut tally = Tally::default();
        tally.record(&lost);
        for _ in 0..19 {
            tally.record(&figures(0.4, 0.3, 80.0, 120.0));
        }
        assert!(tally.check().is_ok(), "1 of 20 is exactly 5%");
        tally.record(&lost);
        for _ in 0..19 {
            tally.record(&figures(0.4, 0.3, 80.0, 120.0));
        }
        assert!(tally.check().is_ok(), "2 of 40 is exactly 5%");
        tally.record(&lost);
        assert!(tally.check().is_err(), "3 of 41 is past 5%");
    }

    #[test]
    fn measure_and_layout_failures_are_not_losses() {
        let mut tally = Tally::default();
        for kind in [FailureKind::Measure, FailureKind::Layout, FailureKind::Measure] {
            tally.record(&Outcome::Failed { kind, reason: "no crossing".into() });
        }
        assert_eq!((tally.simulated, tally.simulator, tally.measure, tally.layout), (2, 0, 2, 1));
        assert!(tally.check().is_ok());
    }

    #[test]
    fn failures_and_missing_figures_are_infeasible() {
        let goals = goals();
        let failed = goals.evaluation(&Outcome::Failed { kind: FailureKind::Simulator, reason: "timestep too small".into() });
        assert!(failed.failure.unwrap().starts_with("simulator: timestep"));
        let Outcome::Figures(mut f) = figures(0.4, 0.3, 80.0, 120.0) else { unreachable!() };
        f.get_mut("ff_cold").unwrap().remove("energy_fj");
        let missing = goals.evaluation(&Outcome::Figures(f));
        assert!(missing.failure.unwrap().contains("no energy_fj at ff_cold"));
    }
}
