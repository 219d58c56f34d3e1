// ============================================================================
// nsga/tests.rs  Kernel tests on a small constrained problem
// ============================================================================

use anyhow::{bail, Result};

use super::*;

// ----------------------------------------------------------------------------
// Problems
// ----------------------------------------------------------------------------

/// Deb's CONSTR with a finger count, a maximised objective and failures.
struct Constr {
    variables:   Vec<Variable>,
    objectives:  Vec<Objective>,
    constraints: Vec<Constraint>,
}

impl Constr {
    fn new() -> Self {
        Constr {
            variables:   vec![
                Variable::lattice(0.1, 1.0, 0.01),
                Variable::continuous(0.0, 5.0),
                Variable::lattice(4.0, 16.0, 2.0),
            ],
            objectives:  vec![
                Objective::new("f1", Sense::Minimise),
                Objective::new("f2", Sense::Minimise),
                Objective::new("fingers", Sense::Maximise),
            ],
            constraints: vec![
                Constraint::new("g1", Limit::Above(6.0)),
                Constraint::new("g2", Limit::Above(1.0)),
                Constraint::new("f1", Limit::Below(1.0)),
            ],
        }
    }

    /// The same with a limit no point can meet.
    fn impossible() -> Self {
        let mut problem = Constr::new();
        problem.constraints[2].limit = Limit::Below(0.0);
        problem
    }
}

impl Problem for Constr {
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
        let evaluation = |x: &Vec<f64>| {
            // Stands in for a simulation that did not converge
            if x[2] == 10.0 && x[0] > 0.6 {
                return Evaluation::failed("no convergence", 3, 3);
            }
            Evaluation::new(vec![x[0], (1.0 + x[1]) / x[0], x[2]], vec![x[1] + 9.0 * x[0], 9.0 * x[0] - x[1], x[0]])
        };
        Ok(batch.iter().map(evaluation).collect())
    }
}

/// Fails on the given call of `evaluate`.
struct Broken {
    inner: Constr,
    calls: usize,
    fail:  usize,
}

impl Problem for Broken {
    fn variables(&self) -> &[Variable] {
        self.inner.variables()
    }

    fn objectives(&self) -> &[Objective] {
        self.inner.objectives()
    }

    fn constraints(&self) -> &[Constraint] {
        self.inner.constraints()
    }

    fn evaluate(&mut self, batch: &[Vec<f64>]) -> Result<Vec<Evaluation>> {
        self.calls += 1;
        if self.calls == self.fail {
            bail!("simulator lost");
        }
        self.inner.evaluate(batch)
    }
}

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn settings(seed: u64) -> Settings {
    Settings::new(20, 12, seed, 1.0 / 3.0)
}

fn run(settings: Settings) -> State {
    Nsga::new(settings, Vec::new()).run(&mut Constr::new(), |_, _| Ok(())).unwrap()
}

/// Every number of a state as bits, NaN included.
fn bits(state: &State) -> Vec<u64> {
    let mut all = vec![state.generation as u64, state.evaluations as u64, state.failed as u64];
    for individual in &state.population {
        let evaluation = &individual.evaluation;
        let values = individual.variables.iter().chain(&evaluation.objectives).chain(&evaluation.constraints);
        all.extend(values.map(|v| v.to_bits()));
        all.extend([individual.violation.to_bits(), individual.rank as u64, individual.crowding.to_bits()]);
        all.push(evaluation.is_failed() as u64);
    }
    all
}

fn round_trip(state: &State) -> State {
    toml::from_str(&toml::to_string(state).unwrap()).unwrap()
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

#[test]
fn limits_split_just_inside_from_just_past() {
    let cases = [
        (Limit::Below(1.0), 1.0 - 1e-9, 1.0 + 1e-9),
        (Limit::Above(-2.0), -2.0 + 1e-9, -2.0 - 1e-9),
        (Limit::Between(0.5, 1.5), 0.5 + 1e-9, 0.5 - 1e-9),
        (Limit::Between(0.5, 1.5), 1.5 - 1e-9, 1.5 + 1e-9),
        (Limit::Below(0.0), -1e-300, 1e-300),
    ];
    for (limit, inside, past) in cases {
        assert_eq!(limit.violation(inside), 0.0, "{limit:?} {inside}");
        assert!(limit.violation(past) > 0.0, "{limit:?} {past}");
    }
}

#[test]
fn limit_violation_is_relative() {
    // 1/2, 1/4, span 2, raw for zero
    assert_eq!(Limit::Below(2.0).violation(3.0), 0.5);
    assert_eq!(Limit::Above(-4.0).violation(-5.0), 0.25);
    assert_eq!(Limit::Between(1.0, 3.0).violation(4.0), 0.5);
    assert_eq!(Limit::Below(0.0).violation(0.75), 0.75);
}

#[test]
fn non_finite_values_violate_infinitely() {
    for limit in [Limit::Below(1.0), Limit::Above(1.0), Limit::Between(0.0, 1.0)] {
        assert_eq!(limit.violation(f64::NAN), f64::INFINITY);
        assert_eq!(limit.violation(f64::NEG_INFINITY), f64::INFINITY);
    }
}

#[test]
fn failed_evaluation_is_infinitely_infeasible() {
    let constraints = [Constraint::new("g", Limit::Below(1.0))];
    let mut evaluation = Evaluation::failed("no run", 2, 1);
    assert!(!evaluation.feasible_under(&[]));
    evaluation.constraints[0] = 0.0;
    assert_eq!(evaluation.violation(&constraints), f64::INFINITY);
    assert_eq!(evaluation.objectives.len(), 2);
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

#[test]
fn same_seed_gives_identical_runs() {
    assert_eq!(bits(&run(settings(7))), bits(&run(settings(7))));
}

#[test]
fn different_seeds_differ() {
    assert_ne!(bits(&run(settings(7))), bits(&run(settings(8))));
}

#[test]
fn resume_equals_uninterrupted_run() {
    let mut saved = None;
    let whole = Nsga::new(settings(11), Vec::new())
        .run(&mut Constr::new(), |state, _| {
            if state.generation == 5 {
                saved = Some(toml::to_string(state)?);
            }
            Ok(())
        })
        .unwrap();

    let state: State = toml::from_str(&saved.unwrap()).unwrap();
    let mut resumed = Nsga::resume(settings(11), state).unwrap();
    let mut generations = Vec::new();
    let last = resumed
        .run(&mut Constr::new(), |state, _| {
            generations.push(state.generation);
            Ok(())
        })
        .unwrap();
    assert_eq!(generations, (6..=12).collect::<Vec<_>>());
    assert_eq!(bits(&last), bits(&whole));
}

#[test]
fn state_with_failures_round_trips_through_toml() {
    // Start point fails, kept at generation zero
    let mut initial = None;
    Nsga::new(settings(3), vec![vec![0.9, 1.0, 10.0]])
        .run(&mut Constr::new(), |state, _| {
            initial.get_or_insert_with(|| state.clone());
            Ok(())
        })
        .unwrap();
    let state = initial.unwrap();
    assert!(state.population[0].evaluation.is_failed());
    assert_eq!(bits(&round_trip(&state)), bits(&state));
}

#[test]
fn infinite_and_nan_values_round_trip_through_toml() {
    let mut state = run(settings(3));
    state.population[0].evaluation.objectives = vec![f64::INFINITY, f64::NEG_INFINITY, f64::NAN];
    state.population[0].evaluation.constraints = vec![-0.0, 5e-324, f64::MAX];
    state.population[0].crowding = f64::INFINITY;
    assert_eq!(bits(&round_trip(&state)), bits(&state));
}

#[test]
fn resume_rejects_another_seed() {
    let state = run(settings(3));
    assert!(Nsga::resume(settings(4), state).is_err());
}

#[test]
fn evaluations_and_failures_are_counted() {
    let mut failed = 0;
    let state = Nsga::new(settings(5), Vec::new())
        .run(&mut Constr::new(), |state, _| {
            failed = state.failed;
            Ok(())
        })
        .unwrap();
    assert_eq!(state.evaluations, 20 * 13);
    assert_eq!(state.failed, failed);
    assert!(state.failed > 0);
}

#[test]
fn start_individuals_take_first_places() {
    let start = vec![vec![0.333, 2.5, 9.1], vec![7.0, -1.0, 30.0]];
    let mut initial = Vec::new();
    Nsga::new(settings(5), start)
        .run(&mut Constr::new(), |state, _| {
            if state.generation == 0 {
                initial = state.population.iter().map(|i| i.variables.clone()).collect();
            }
            Ok(())
        })
        .unwrap();
    assert_eq!(initial[0], vec![0.1 + 23.0 * 0.01, 2.5, 10.0]);
    assert_eq!(initial[1], vec![1.0, 0.0, 16.0]);
    assert_eq!(initial.len(), 20);
}

#[test]
fn reversed_limit_is_refused() {
    let mut problem = Constr::new();
    problem.constraints[0].limit = Limit::Between(2.0, 1.0);
    assert!(Nsga::new(settings(5), Vec::new()).run(&mut problem, |_, _| Ok(())).is_err());
}

#[test]
fn too_many_start_individuals_are_refused() {
    let start = vec![vec![0.5, 2.5, 8.0]; 21];
    assert!(Nsga::new(settings(5), start).run(&mut Constr::new(), |_, _| Ok(())).is_err());
}

#[test]
fn problem_error_aborts_run() {
    let mut problem = Broken { inner: Constr::new(), calls: 0, fail: 3 };
    let mut nsga = Nsga::new(settings(5), Vec::new());
    assert!(nsga.run(&mut problem, |_, _| Ok(())).is_err());
    assert_eq!(nsga.state().map(|state| state.generation), Some(1));
}

#[test]
fn error_on_first_batch_aborts_run() {
    let mut problem = Broken { inner: Constr::new(), calls: 0, fail: 1 };
    let mut nsga = Nsga::new(settings(5), Vec::new());
    assert!(nsga.run(&mut problem, |_, _| Ok(())).is_err());
    assert!(nsga.state().is_none());
}

#[test]
fn callback_error_aborts_run() {
    let result = Nsga::new(settings(5), Vec::new()).run(&mut Constr::new(), |state, _| {
        if state.generation == 2 {
            bail!("disk full");
        }
        Ok(())
    });
    assert!(result.is_err());
}

// ----------------------------------------------------------------------------
// Fronts
// ----------------------------------------------------------------------------

#[test]
fn front_holds_feasible_non_dominated_members() {
    let problem = Constr::new();
    let state = run(settings(9));
    let members = front(&state);
    assert!(!members.is_empty());
    for member in &members {
        assert!(member.evaluation.feasible_under(problem.constraints()));
        let score = ranking::Score::of(member, problem.objectives());
        for other in &state.population {
            assert!(!ranking::dominates(&ranking::Score::of(other, problem.objectives()), &score));
        }
    }
}

#[test]
fn front_is_empty_when_nothing_is_feasible() {
    let state = Nsga::new(settings(9), Vec::new()).run(&mut Constr::impossible(), |_, _| Ok(())).unwrap();
    assert!(state.population.iter().all(|individual| !individual.is_feasible()));
    assert!(front(&state).is_empty());
}

#[test]
fn infinite_objectives_count_as_worst_in_either_sense() {
    for sense in [Sense::Minimise, Sense::Maximise] {
        let objective = Objective::new("gain", sense);
        for value in [f64::INFINITY, f64::NEG_INFINITY, f64::NAN] {
            assert_eq!(objective.cost(value), f64::INFINITY);
            assert!(objective.cost(value) > objective.cost(1e300));
            assert!(objective.cost(value) > objective.cost(-1e300));
        }
    }
}

/// Measures how often the operators move a count on the lattices of the
/// latch sizer, for its description; prints the rates and checks only that
/// every child stays on its lattice.
#[test]
fn count_moves_on_small_lattices() {
    use super::operators::{mutate, sbx};
    let mut rng = ChaCha8Rng::seed_from_u64(1);
    for (low, high, step) in [(2.0, 8.0, 2.0), (4.0, 8.0, 2.0), (1.0, 4.0, 1.0)] {
        let variable = Variable::lattice(low, high, step);
        let draws = 100_000;
        let mut moved = 0;
        for k in 0..draws {
            let start = variable.point(k % (variable.last_index() + 1));
            let mut x = [start];
            mutate(&mut x, &[variable], 1.0, 20.0, &mut rng);
            assert_eq!(variable.snap(x[0]), x[0]);
            moved += usize::from(x[0] != start);
        }
        let (a, b) = (low, high);
        let mut other = 0;
        for _ in 0..draws {
            let (c1, c2) = sbx(&[a], &[b], &[variable], 1.0, 20.0, &mut rng);
            other += usize::from(c1[0] != a && c1[0] != b) + usize::from(c2[0] != a && c2[0] != b);
        }
        println!(
            "counts {low} to {high} in steps of {step}: mutation moved {:.2}%, crossing {low} with {high} gave another count in {other} of {} children",
            moved as f64 / draws as f64 * 100.0,
            2 * draws
        );
    }
}
