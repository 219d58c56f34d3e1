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

/// The objectives and constraints of the delay and energy sizing, each a
/// figure of the transient bench at one corner, with the limits of the
/// specification.
pub struct Goals {
    pub objectives:  Vec<(Objective, Measure)>,
    pub constraints: Vec<(Constraint, Measure)>,
    pub corners:     Vec<String>,
}

impl Goals {
    pub fn delay_energy(spec: &Specification) -> Result<Goals> {
        let objectives = vec![
            (Objective { name: "energy_fj_tt".into(), sense: Sense::Minimise }, Measure::new("energy_fj", "tt")),
            (Objective { name: "decision_ns_ss_hot".into(), sense: Sense::Minimise }, Measure::new("decision_ns", "ss_hot")),
        ];
        let constraints = vec![
            (Constraint { name: "decision_delay".into(), limit: Limit::Below(spec.max("decision_delay")?) }, Measure::new("decision_ns", "ss_hot")),
            (Constraint { name: "reset_delay".into(), limit: Limit::Below(spec.max("reset_delay")?) }, Measure::new("reset_ns", "ss_hot")),
            (Constraint { name: "energy".into(), limit: Limit::Below(spec.max("energy")?) }, Measure::new("energy_fj", "ff_cold")),
        ];
        let mut corners: Vec<String> = vec![];
        for m in objectives.iter().map(|o| &o.1).chain(constraints.iter().map(|c| &c.1)) {
            spec.corner(&m.corner)?;
            if !corners.contains(&m.corner) {
                corners.push(m.corner.clone());
            }
        }
        Ok(Goals { objectives, constraints, corners })
    }

    /// The bound of a one-sided constraint.
    pub fn limit(&self, k: usize) -> Result<f64> {
        match self.constraints.get(k).map(|c| &c.0.limit) {
            Some(Limit::Below(x)) | Some(Limit::Above(x)) => Ok(*x),
            _ => bail!("constraint {k} has no single bound"),
        }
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

    fn figures(decision: f64, reset: f64, energy_tt: f64, energy_ff: f64) -> Outcome {
        let mut f = Figures::new();
        for (corner, energy) in [("tt", energy_tt), ("ss_hot", 100.0), ("ff_cold", energy_ff)] {
            let mut c = BTreeMap::new();
            c.insert("decision_ns".to_string(), decision);
            c.insert("reset_ns".to_string(), reset);
            c.insert("energy_fj".to_string(), energy);
            c.insert("clock_fj".to_string(), 10.0);
            f.insert(corner.to_string(), c);
        }
        Outcome::Figures(f)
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
    fn goals_read_the_figures_at_their_corners() {
        let goals = Goals::delay_energy(&Specification::builtin().unwrap()).unwrap();
        assert_eq!(goals.corners, vec!["tt", "ss_hot", "ff_cold"]);
        let e = goals.evaluation(&figures(0.4, 0.3, 80.0, 120.0));
        assert_eq!(e.objectives, vec![80.0, 0.4]);
        assert_eq!(e.constraints, vec![0.4, 0.3, 120.0]);
        assert!(e.failure.is_none());
    }

    #[test]
    fn a_figure_just_past_each_limit_is_infeasible() {
        let goals = Goals::delay_energy(&Specification::builtin().unwrap()).unwrap();
        let violation = |o: &Outcome| -> f64 {
            let e = goals.evaluation(o);
            goals.constraints.iter().zip(&e.constraints).map(|((c, _), v)| c.limit.violation(*v)).sum()
        };
        assert_eq!(violation(&figures(0.999, 0.999, 80.0, 249.9)), 0.0);
        assert!(violation(&figures(1.001, 0.5, 80.0, 120.0)) > 0.0);
        assert!(violation(&figures(0.5, 1.001, 80.0, 120.0)) > 0.0);
        assert!(violation(&figures(0.5, 0.5, 80.0, 250.1)) > 0.0);
    }

    #[test]
    fn archive_keeps_every_non_dominated_feasible_point_once() {
        let goals = Goals::delay_energy(&Specification::builtin().unwrap()).unwrap();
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
        let goals = Goals::delay_energy(&Specification::builtin().unwrap()).unwrap();
        let failed = goals.evaluation(&Outcome::Failed { kind: FailureKind::Simulator, reason: "timestep too small".into() });
        assert!(failed.failure.unwrap().starts_with("simulator: timestep"));
        let Outcome::Figures(mut f) = figures(0.4, 0.3, 80.0, 120.0) else { unreachable!() };
        f.get_mut("ff_cold").unwrap().remove("energy_fj");
        let missing = goals.evaluation(&Outcome::Figures(f));
        assert!(missing.failure.unwrap().contains("no energy_fj at ff_cold"));
    }
}
