// ============================================================================
// nsga/zdt.rs  ZDT test problems and the ZDT1 benchmark
// ============================================================================

use std::f64::consts::PI;

use anyhow::Result;

use super::metrics::{hypervolume, igd};
use super::{front, Constraint, Evaluation, Nsga, Objective, Problem, Sense, Settings, Variable};

// ----------------------------------------------------------------------------
// Benchmark settings
// ----------------------------------------------------------------------------

pub const BENCHMARK_VARIABLES:   usize    = 30;
pub const BENCHMARK_POPULATION:  usize    = 100;
pub const BENCHMARK_GENERATIONS: usize    = 250;
pub const BENCHMARK_FRONT:       usize    = 1000;
pub const BENCHMARK_REFERENCE:   [f64; 2] = [1.0, 1.0];

// ----------------------------------------------------------------------------
// Functions
// ----------------------------------------------------------------------------

/// The ZDT problems of Zitzler, Deb and Thiele (2000) on `[0, 1]^n`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Zdt {
    Zdt1,
    Zdt2,
    Zdt3,
}

impl Zdt {
    /// Both minimised objectives of a point.
    pub fn objectives(self, x: &[f64]) -> [f64; 2] {
        let f1 = x[0];
        let tail = &x[1..];
        let g = if tail.is_empty() { 1.0 } else { 1.0 + 9.0 * tail.iter().sum::<f64>() / tail.len() as f64 };
        let ratio = f1 / g;
        let h = match self {
            Zdt::Zdt1 => 1.0 - ratio.sqrt(),
            Zdt::Zdt2 => 1.0 - ratio * ratio,
            Zdt::Zdt3 => 1.0 - ratio.sqrt() - ratio * (10.0 * PI * f1).sin(),
        };
        [f1, g * h]
    }

    /// `count` points of the true front, spaced evenly in the first
    /// objective. The ZDT3 front is disconnected, so only the
    /// non-dominated samples are kept and fewer than `count` come back.
    pub fn true_front(self, count: usize) -> Vec<[f64; 2]> {
        let last = count.saturating_sub(1).max(1) as f64;
        let samples = (0..count).map(|i| {
            let f1 = i as f64 / last;
            let f2 = match self {
                Zdt::Zdt1 => 1.0 - f1.sqrt(),
                Zdt::Zdt2 => 1.0 - f1 * f1,
                Zdt::Zdt3 => 1.0 - f1.sqrt() - f1 * (10.0 * PI * f1).sin(),
            };
            [f1, f2]
        });

        // Ascending first objective, so a point survives when it lowers the second
        let mut kept: Vec<[f64; 2]> = Vec::with_capacity(count);
        let mut floor = f64::INFINITY;
        for point in samples {
            if point[1] < floor {
                floor = point[1];
                kept.push(point);
            }
        }
        kept
    }
}

// ----------------------------------------------------------------------------
// Problem
// ----------------------------------------------------------------------------

pub struct ZdtProblem {
    zdt:        Zdt,
    variables:  Vec<Variable>,
    objectives: Vec<Objective>,
}

impl ZdtProblem {
    pub fn new(zdt: Zdt, dimension: usize) -> Self {
        ZdtProblem {
            zdt,
            variables:  vec![Variable::continuous(0.0, 1.0); dimension],
            objectives: vec![Objective::new("f1", Sense::Minimise), Objective::new("f2", Sense::Minimise)],
        }
    }
}

impl Problem for ZdtProblem {
    fn variables(&self) -> &[Variable] {
        &self.variables
    }

    fn objectives(&self) -> &[Objective] {
        &self.objectives
    }

    fn constraints(&self) -> &[Constraint] {
        &[]
    }

    fn evaluate(&mut self, batch: &[Vec<f64>]) -> Result<Vec<Evaluation>> {
        Ok(batch.iter().map(|x| Evaluation::new(self.zdt.objectives(x).to_vec(), Vec::new())).collect())
    }
}

// ----------------------------------------------------------------------------
// Benchmark
// ----------------------------------------------------------------------------

/// IGD against the sampled true front, hypervolume from the reference
/// and the evaluation count of one run at the benchmark settings.
pub fn zdt_benchmark(zdt: Zdt, seed: u64) -> (f64, f64, usize) {
    let settings =
        Settings::new(BENCHMARK_POPULATION, BENCHMARK_GENERATIONS, seed, 1.0 / BENCHMARK_VARIABLES as f64);
    let mut problem = ZdtProblem::new(zdt, BENCHMARK_VARIABLES);
    let state = Nsga::new(settings, Vec::new())
        .run(&mut problem, |_, _| Ok(()))
        .expect("valid settings and an infallible problem cannot fail");

    let found: Vec<[f64; 2]> = front(&state)
        .iter()
        .map(|individual| [individual.evaluation.objectives[0], individual.evaluation.objectives[1]])
        .collect();
    let truth = zdt.true_front(BENCHMARK_FRONT);
    (igd(&truth, &found), hypervolume(&found, BENCHMARK_REFERENCE), state.evaluations)
}

/// The ZDT1 benchmark: IGD, hypervolume and evaluation count.
pub fn zdt1_benchmark(seed: u64) -> (f64, f64, usize) {
    zdt_benchmark(Zdt::Zdt1, seed)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn optimum_lies_on_true_front() {
        // Tail at zero gives g = 1
        let mut x = vec![0.0; 30];
        for zdt in [Zdt::Zdt1, Zdt::Zdt2, Zdt::Zdt3] {
            x[0] = 0.25;
            let f = zdt.objectives(&x);
            let expected = match zdt {
                Zdt::Zdt1 => 0.5,
                Zdt::Zdt2 => 0.9375,
                Zdt::Zdt3 => 0.5 - 0.25 * (2.5 * PI).sin(),
            };
            assert!((f[1] - expected).abs() < 1e-12, "{zdt:?} {f:?}");
        }
    }

    #[test]
    fn zdt3_front_keeps_only_non_dominated() {
        let points = Zdt::Zdt3.true_front(1000);
        assert!(points.len() < 1000);
        for pair in points.windows(2) {
            assert!(pair[0][0] < pair[1][0] && pair[0][1] > pair[1][1]);
        }
    }

    #[test]
    fn zdt1_front_has_every_sample() {
        let points = Zdt::Zdt1.true_front(1000);
        assert_eq!(points.len(), 1000);
        assert_eq!(points[0], [0.0, 1.0]);
        assert_eq!(points[999], [1.0, 0.0]);
    }
}
