// ============================================================================
// nsga/mod.rs  Constrained NSGA-II kernel
// ============================================================================

use anyhow::{bail, ensure, Context, Result};
use rand::SeedableRng;
use rand_chacha::ChaCha8Rng;
use serde::{Deserialize, Serialize};

pub mod metrics;
mod operators;
mod ranking;
pub mod zdt;

// ----------------------------------------------------------------------------
// Variables
// ----------------------------------------------------------------------------

/// A decision variable on the lattice `low + k * step` within `[low, high]`;
/// a step of zero makes it continuous.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Variable {
    pub low:  f64,
    pub high: f64,
    pub step: f64,
}

impl Variable {
    pub fn continuous(low: f64, high: f64) -> Self {
        Variable { low, high, step: 0.0 }
    }

    pub fn lattice(low: f64, high: f64, step: f64) -> Self {
        Variable { low, high, step }
    }

    pub fn is_continuous(&self) -> bool {
        self.step == 0.0
    }

    /// Index of the last lattice point not above `high`.
    pub fn last_index(&self) -> u64 {
        if self.is_continuous() {
            return 0;
        }
        // Tolerance keeps `high` itself when the quotient rounds just below
        // a whole number, as 0.6 / 0.1 does.
        ((self.high - self.low) / self.step + 1e-9).floor().max(0.0) as u64
    }

    /// Lattice point of an index, never above `high`.
    pub fn point(&self, index: u64) -> f64 {
        (self.low + index as f64 * self.step).min(self.high)
    }

    /// Nearest lattice point, or the clamped value of a continuous
    /// variable. NaN goes to `low`.
    pub fn snap(&self, x: f64) -> f64 {
        if x.is_nan() {
            return self.low;
        }
        if self.is_continuous() {
            return x.clamp(self.low, self.high);
        }
        let last = self.last_index() as f64;
        let index = ((x - self.low) / self.step).round().clamp(0.0, last);
        self.point(index as u64)
    }

    fn check(&self) -> Result<()> {
        ensure!(
            self.low.is_finite() && self.high.is_finite() && self.step.is_finite(),
            "variable bounds and step must be finite: {self:?}"
        );
        ensure!(self.low <= self.high, "variable low above high: {self:?}");
        ensure!(self.step >= 0.0, "variable step is negative: {self:?}");
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Objectives and constraints
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Sense {
    Minimise,
    Maximise,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Objective {
    pub name:  String,
    pub sense: Sense,
}

impl Objective {
    pub fn new(name: impl Into<String>, sense: Sense) -> Self {
        Objective { name: name.into(), sense }
    }

    /// The value in minimisation form. A value that is not finite counts
    /// as the worst, whatever its sign, so that an infinite gain or a
    /// figure lost to a division by zero never leads the front.
    pub fn cost(&self, value: f64) -> f64 {
        if !value.is_finite() {
            return f64::INFINITY;
        }
        match self.sense {
            Sense::Minimise => value,
            Sense::Maximise => -value,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Limit {
    Below(f64),
    Above(f64),
    Between(f64, f64),
}

impl Limit {
    /// Zero when `value` meets the limit, otherwise the distance beyond it
    /// relative to the limit (to the span for `Between`). A zero or
    /// infinite scale leaves the raw distance. A non-finite value gives
    /// infinity.
    pub fn violation(&self, value: f64) -> f64 {
        if !value.is_finite() {
            return f64::INFINITY;
        }
        match *self {
            Limit::Below(limit) if value > limit => excess(value - limit, limit.abs()),
            Limit::Above(limit) if value < limit => excess(limit - value, limit.abs()),
            Limit::Between(low, high) if value < low => excess(low - value, high - low),
            Limit::Between(low, high) if value > high => excess(value - high, high - low),
            _ => 0.0,
        }
    }

    fn check(&self) -> Result<()> {
        let valid = match *self {
            Limit::Below(limit) | Limit::Above(limit) => !limit.is_nan(),
            Limit::Between(low, high) => low <= high,
        };
        ensure!(valid, "limit {self:?} can never be judged");
        Ok(())
    }
}

fn excess(distance: f64, scale: f64) -> f64 {
    let relative = if scale.is_finite() && scale > 0.0 { distance / scale } else { distance };
    // A missed limit stays infeasible even when the quotient underflows
    relative.max(f64::MIN_POSITIVE)
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Constraint {
    pub name:  String,
    pub limit: Limit,
}

impl Constraint {
    pub fn new(name: impl Into<String>, limit: Limit) -> Self {
        Constraint { name: name.into(), limit }
    }
}

// ----------------------------------------------------------------------------
// Evaluations
// ----------------------------------------------------------------------------

/// Raw objective and constraint values of one individual. An evaluation
/// with a failure is infeasible whatever its numbers.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Evaluation {
    pub objectives:  Vec<f64>,
    pub constraints: Vec<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub failure:     Option<String>,
}

impl Evaluation {
    pub fn new(objectives: Vec<f64>, constraints: Vec<f64>) -> Self {
        Evaluation { objectives, constraints, failure: None }
    }

    /// A failed evaluation with NaN for every value.
    pub fn failed(reason: impl Into<String>, objective_count: usize, constraint_count: usize) -> Self {
        Evaluation {
            objectives:  vec![f64::NAN; objective_count],
            constraints: vec![f64::NAN; constraint_count],
            failure:     Some(reason.into()),
        }
    }

    pub fn is_failed(&self) -> bool {
        self.failure.is_some()
    }

    /// Sum of the violations of every constraint; infinite for a failure
    /// or a count of values that does not match `constraints`.
    pub fn violation(&self, constraints: &[Constraint]) -> f64 {
        if self.is_failed() || self.constraints.len() != constraints.len() {
            return f64::INFINITY;
        }
        constraints
            .iter()
            .zip(&self.constraints)
            .map(|(constraint, &value)| constraint.limit.violation(value))
            .sum()
    }

    pub fn feasible_under(&self, constraints: &[Constraint]) -> bool {
        self.violation(constraints) == 0.0
    }
}

// ----------------------------------------------------------------------------
// Problem
// ----------------------------------------------------------------------------

/// An optimisation problem. `evaluate` receives a whole generation so that
/// it can spread the work over workers, and returns one evaluation per
/// member in the same order. An error aborts the run.
pub trait Problem {
    fn variables(&self) -> &[Variable];
    fn objectives(&self) -> &[Objective];
    fn constraints(&self) -> &[Constraint];
    fn evaluate(&mut self, batch: &[Vec<f64>]) -> Result<Vec<Evaluation>>;
}

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Settings {
    pub population:            usize,
    pub generations:           usize,
    pub seed:                  u64,
    pub crossover_probability: f64,
    pub crossover_eta:         f64,
    pub mutation_probability:  f64,
    pub mutation_eta:          f64,
}

impl Settings {
    /// Deb's defaults for crossover and the mutation index; the mutation
    /// probability applies to each variable.
    pub fn new(population: usize, generations: usize, seed: u64, mutation_probability: f64) -> Self {
        Settings {
            population,
            generations,
            seed,
            crossover_probability: 0.9,
            crossover_eta:         20.0,
            mutation_probability,
            mutation_eta:          20.0,
        }
    }

    fn check(&self) -> Result<()> {
        ensure!(self.population >= 2, "population must hold at least two individuals");
        for (name, p) in [("crossover", self.crossover_probability), ("mutation", self.mutation_probability)] {
            ensure!((0.0..=1.0).contains(&p), "{name} probability {p} is outside [0, 1]");
        }
        for (name, eta) in [("crossover", self.crossover_eta), ("mutation", self.mutation_eta)] {
            ensure!(eta.is_finite() && eta >= 0.0, "{name} index {eta} must be finite and not negative");
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// State
// ----------------------------------------------------------------------------

/// A member of the population. Violation, rank and crowding are filled in
/// by the kernel; rank counts fronts from zero.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Individual {
    pub variables:  Vec<f64>,
    pub violation:  f64,
    pub rank:       usize,
    pub crowding:   f64,
    pub evaluation: Evaluation,
}

impl Individual {
    pub fn is_feasible(&self) -> bool {
        self.violation == 0.0
    }
}

/// Everything needed to continue a run. The seed and the generator's word
/// position are decimal strings because TOML integers are signed 64-bit.
/// NaN values are stored as the canonical quiet NaN, so a state written
/// as TOML reads back bit for bit.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct State {
    pub generation:        usize,
    pub seed:              String,
    pub rng_word_position: String,
    pub evaluations:       usize,
    pub failed:            usize,
    pub population:        Vec<Individual>,
}

/// Members of the first front when it is feasible, in population order;
/// empty when no member is feasible.
pub fn front(state: &State) -> Vec<&Individual> {
    state.population.iter().filter(|individual| individual.rank == 0 && individual.is_feasible()).collect()
}

// ----------------------------------------------------------------------------
// Kernel
// ----------------------------------------------------------------------------

/// One NSGA-II run, either fresh or continued from a saved state.
pub struct Nsga {
    settings: Settings,
    start:    Vec<Vec<f64>>,
    state:    Option<State>,
}

impl Nsga {
    /// A fresh run. The `start` individuals, snapped to each lattice, take
    /// the first places of the initial population.
    pub fn new(settings: Settings, start: Vec<Vec<f64>>) -> Self {
        Nsga { settings, start, state: None }
    }

    /// A run continued from `state`, which must come from the same seed and
    /// population size.
    pub fn resume(settings: Settings, state: State) -> Result<Self> {
        ensure!(
            state.seed == settings.seed.to_string(),
            "saved state has seed {} but the settings give {}",
            state.seed,
            settings.seed
        );
        parse_word_position(&state)?;
        ensure!(
            state.population.len() == settings.population,
            "saved state holds {} individuals but the population is {}",
            state.population.len(),
            settings.population
        );
        Ok(Nsga { settings, start: Vec::new(), state: Some(state) })
    }

    /// The last completed generation, if any.
    pub fn state(&self) -> Option<&State> {
        self.state.as_ref()
    }

    /// Runs to `settings.generations`. `on_generation` receives the state
    /// and the problem after the initial population and after every
    /// generation. An error from it or from the problem stops the run and
    /// leaves the last completed generation in `state()`.
    pub fn run<P: Problem>(
        &mut self,
        problem: &mut P,
        mut on_generation: impl FnMut(&State, &P) -> Result<()>,
    ) -> Result<State> {
        self.settings.check()?;
        let variables = problem.variables().to_vec();
        let objectives = problem.objectives().to_vec();
        let constraints = problem.constraints().to_vec();
        ensure!(!variables.is_empty(), "problem has no variables");
        ensure!(!objectives.is_empty(), "problem has no objectives");
        for variable in &variables {
            variable.check()?;
        }
        for constraint in &constraints {
            constraint.limit.check().with_context(|| format!("constraint {}", constraint.name))?;
        }

        let mut rng = ChaCha8Rng::seed_from_u64(self.settings.seed);

        // Initial population
        match &self.state {
            Some(state) => {
                for individual in &state.population {
                    ensure!(
                        individual.variables.len() == variables.len(),
                        "saved individual has {} variables but the problem has {}",
                        individual.variables.len(),
                        variables.len()
                    );
                }
                rng.set_word_pos(parse_word_position(state)?);
            }
            None => {
                let batch = self.initial(&variables, &mut rng)?;
                let mut population = evaluate(problem, batch, &objectives, &constraints)?;
                assign_ranks(&mut population, &objectives);
                let state = State {
                    generation: 0,
                    seed: self.settings.seed.to_string(),
                    rng_word_position: rng.get_word_pos().to_string(),
                    evaluations: population.len(),
                    failed: count_failed(&population),
                    population,
                };
                on_generation(self.state.insert(state), problem)?;
            }
        }

        // Generations
        loop {
            let state = self.state.as_ref().context("run has no state")?;
            if state.generation >= self.settings.generations {
                return Ok(state.clone());
            }

            let parents: Vec<Vec<f64>> = state.population.iter().map(|individual| individual.variables.clone()).collect();
            let ranks: Vec<usize> = state.population.iter().map(|individual| individual.rank).collect();
            let crowding: Vec<f64> = state.population.iter().map(|individual| individual.crowding).collect();
            let batch = operators::offspring(&parents, &ranks, &crowding, &variables, &self.settings, &mut rng);
            let offspring = evaluate(problem, batch, &objectives, &constraints)?;

            let evaluations = state.evaluations + offspring.len();
            let failed = state.failed + count_failed(&offspring);
            let mut combined = state.population.clone();
            combined.extend(offspring);
            let survivors = ranking::survive(&scores(&combined, &objectives), self.settings.population);
            let mut slots: Vec<Option<Individual>> = combined.into_iter().map(Some).collect();
            let mut population: Vec<Individual> = survivors.iter().filter_map(|&i| slots[i].take()).collect();
            assign_ranks(&mut population, &objectives);

            let next = State {
                generation: state.generation + 1,
                seed: state.seed.clone(),
                rng_word_position: rng.get_word_pos().to_string(),
                evaluations,
                failed,
                population,
            };
            on_generation(self.state.insert(next), problem)?;
        }
    }

    fn initial(&self, variables: &[Variable], rng: &mut ChaCha8Rng) -> Result<Vec<Vec<f64>>> {
        ensure!(
            self.start.len() <= self.settings.population,
            "{} starting individuals exceed the population of {}",
            self.start.len(),
            self.settings.population
        );
        let mut batch = Vec::with_capacity(self.settings.population);
        for (index, start) in self.start.iter().enumerate() {
            ensure!(
                start.len() == variables.len(),
                "starting individual {index} has {} variables but the problem has {}",
                start.len(),
                variables.len()
            );
            ensure!(start.iter().all(|x| x.is_finite()), "starting individual {index} has a non-finite value");
            batch.push(variables.iter().zip(start).map(|(variable, &x)| variable.snap(x)).collect());
        }
        while batch.len() < self.settings.population {
            batch.push(variables.iter().map(|variable| operators::sample(variable, rng)).collect());
        }
        Ok(batch)
    }
}

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn parse_word_position(state: &State) -> Result<u128> {
    state
        .rng_word_position
        .parse()
        .with_context(|| format!("bad generator word position '{}' in saved state", state.rng_word_position))
}

fn count_failed(individuals: &[Individual]) -> usize {
    individuals.iter().filter(|individual| individual.evaluation.is_failed()).count()
}

fn scores(individuals: &[Individual], objectives: &[Objective]) -> Vec<ranking::Score> {
    individuals.iter().map(|individual| ranking::Score::of(individual, objectives)).collect()
}

/// Rank and crowding distance within the population itself.
fn assign_ranks(population: &mut [Individual], objectives: &[Objective]) {
    let (ranks, crowding) = ranking::rank_and_crowd(&scores(population, objectives));
    for ((individual, rank), distance) in population.iter_mut().zip(ranks).zip(crowding) {
        individual.rank = rank;
        individual.crowding = distance;
    }
}

/// Evaluates a batch and checks the shape of the answer. A failed
/// evaluation is padded or cut to the expected counts with NaN.
fn evaluate<P: Problem>(
    problem: &mut P,
    batch: Vec<Vec<f64>>,
    objectives: &[Objective],
    constraints: &[Constraint],
) -> Result<Vec<Individual>> {
    let evaluations = problem.evaluate(&batch)?;
    if evaluations.len() != batch.len() {
        bail!("problem returned {} evaluations for a batch of {}", evaluations.len(), batch.len());
    }

    let mut individuals = Vec::with_capacity(batch.len());
    for (index, (variables, mut evaluation)) in batch.into_iter().zip(evaluations).enumerate() {
        if evaluation.is_failed() {
            evaluation.objectives.resize(objectives.len(), f64::NAN);
            evaluation.constraints.resize(constraints.len(), f64::NAN);
        }
        ensure!(
            evaluation.objectives.len() == objectives.len() && evaluation.constraints.len() == constraints.len(),
            "evaluation {index} has {} objectives and {} constraints, expected {} and {}",
            evaluation.objectives.len(),
            evaluation.constraints.len(),
            objectives.len(),
            constraints.len()
        );

        // Canonical NaN keeps saved states exact
        for value in evaluation.objectives.iter_mut().chain(evaluation.constraints.iter_mut()) {
            if value.is_nan() {
                *value = f64::NAN;
            }
        }
        let violation = evaluation.violation(constraints);
        individuals.push(Individual { variables, violation, rank: 0, crowding: 0.0, evaluation });
    }
    Ok(individuals)
}

#[cfg(test)]
mod tests;
