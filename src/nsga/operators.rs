// ============================================================================
// nsga/operators.rs  Sampling, tournament, SBX and polynomial mutation
// ============================================================================

use std::cmp::Ordering;

use rand::Rng;
use rand_chacha::ChaCha8Rng;

use super::{ranking, Settings, Variable};

/// Parent values closer than this are not crossed.
const SAME: f64 = 1e-14;

// ----------------------------------------------------------------------------
// Sampling
// ----------------------------------------------------------------------------

/// A uniform draw over the range, or over the lattice points.
pub(crate) fn sample(variable: &Variable, rng: &mut ChaCha8Rng) -> f64 {
    if variable.is_continuous() {
        let u: f64 = rng.random();
        variable.snap(variable.low + u * (variable.high - variable.low))
    } else {
        let index = rng.random_range(0..=variable.last_index());
        variable.point(index)
    }
}

// ----------------------------------------------------------------------------
// Selection
// ----------------------------------------------------------------------------

/// Binary tournament between two distinct members; a tie is settled by a
/// fair coin.
pub(crate) fn tournament(ranks: &[usize], crowding: &[f64], rng: &mut ChaCha8Rng) -> usize {
    let n = ranks.len();
    let a = rng.random_range(0..n);
    let mut b = rng.random_range(0..n - 1);
    if b >= a {
        b += 1;
    }
    match ranking::prefer(ranks, crowding, a, b) {
        Ordering::Greater => a,
        Ordering::Less => b,
        Ordering::Equal => {
            if rng.random::<f64>() < 0.5 {
                a
            } else {
                b
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Crossover
// ----------------------------------------------------------------------------

/// Simulated binary crossover in Deb's bounded form. With the crossover
/// probability the pair is crossed, and then each variable with chance
/// one half; children are snapped to the lattice.
pub(crate) fn sbx(
    first: &[f64],
    second: &[f64],
    variables: &[Variable],
    probability: f64,
    eta: f64,
    rng: &mut ChaCha8Rng,
) -> (Vec<f64>, Vec<f64>) {
    let mut child_one = first.to_vec();
    let mut child_two = second.to_vec();
    if rng.random::<f64>() > probability {
        return (child_one, child_two);
    }

    for (j, variable) in variables.iter().enumerate() {
        if rng.random::<f64>() > 0.5 || (first[j] - second[j]).abs() <= SAME {
            continue;
        }
        let (y1, y2) = if first[j] < second[j] { (first[j], second[j]) } else { (second[j], first[j]) };
        let (low, high) = (variable.low, variable.high);
        let u: f64 = rng.random();

        let spread = |beta: f64| {
            let alpha = 2.0 - beta.powf(-(eta + 1.0));
            if u <= 1.0 / alpha {
                (u * alpha).powf(1.0 / (eta + 1.0))
            } else {
                (1.0 / (2.0 - u * alpha)).powf(1.0 / (eta + 1.0))
            }
        };
        let lower = 0.5 * ((y1 + y2) - spread(1.0 + 2.0 * (y1 - low) / (y2 - y1)) * (y2 - y1));
        let upper = 0.5 * ((y1 + y2) + spread(1.0 + 2.0 * (high - y2) / (y2 - y1)) * (y2 - y1));
        let lower = variable.snap(lower.clamp(low, high));
        let upper = variable.snap(upper.clamp(low, high));

        if rng.random::<f64>() <= 0.5 {
            child_one[j] = upper;
            child_two[j] = lower;
        } else {
            child_one[j] = lower;
            child_two[j] = upper;
        }
    }
    (child_one, child_two)
}

// ----------------------------------------------------------------------------
// Mutation
// ----------------------------------------------------------------------------

/// Polynomial mutation in Deb's bounded form, applied to each variable
/// with the mutation probability and snapped to the lattice. On a coarse
/// lattice such as a finger count the shift of ηm = 20 nearly always snaps
/// back to the parent, so a mutation that snaps back moves one lattice
/// point in the direction of its shift instead, or the other way at a bound.
pub(crate) fn mutate(x: &mut [f64], variables: &[Variable], probability: f64, eta: f64, rng: &mut ChaCha8Rng) {
    for (value, variable) in x.iter_mut().zip(variables) {
        if rng.random::<f64>() > probability {
            continue;
        }
        let (low, high) = (variable.low, variable.high);
        let span = high - low;
        if span <= 0.0 {
            continue;
        }

        let y = *value;
        let power = 1.0 / (eta + 1.0);
        let u: f64 = rng.random();
        let shift = if u <= 0.5 {
            let rest = 1.0 - (y - low) / span;
            let base = 2.0 * u + (1.0 - 2.0 * u) * rest.powf(eta + 1.0);
            base.powf(power) - 1.0
        } else {
            let rest = 1.0 - (high - y) / span;
            let base = 2.0 * (1.0 - u) + 2.0 * (u - 0.5) * rest.powf(eta + 1.0);
            1.0 - base.powf(power)
        };
        let snapped = variable.snap((y + shift * span).clamp(low, high));
        *value = if variable.is_continuous() || snapped != y || variable.last_index() == 0 {
            snapped
        } else {
            let index = ((y - low) / variable.step).round() as u64;
            let up = if index == 0 {
                true
            } else if index >= variable.last_index() {
                false
            } else {
                shift > 0.0 || (shift == 0.0 && u > 0.5)
            };
            variable.point(if up { index + 1 } else { index - 1 })
        };
    }
}

// ----------------------------------------------------------------------------
// Offspring
// ----------------------------------------------------------------------------

/// One generation of children: tournament pairs, crossover, mutation.
pub(crate) fn offspring(
    parents: &[Vec<f64>],
    ranks: &[usize],
    crowding: &[f64],
    variables: &[Variable],
    settings: &Settings,
    rng: &mut ChaCha8Rng,
) -> Vec<Vec<f64>> {
    let count = parents.len();
    let mut children = Vec::with_capacity(count + 1);
    while children.len() < count {
        let first = tournament(ranks, crowding, rng);
        let second = tournament(ranks, crowding, rng);
        let (mut one, mut two) = sbx(
            &parents[first],
            &parents[second],
            variables,
            settings.crossover_probability,
            settings.crossover_eta,
            rng,
        );
        mutate(&mut one, variables, settings.mutation_probability, settings.mutation_eta, rng);
        mutate(&mut two, variables, settings.mutation_probability, settings.mutation_eta, rng);
        children.push(one);
        children.push(two);
    }
    children.truncate(count);
    children
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use rand::SeedableRng;

    use super::*;

    const DRAWS: usize = 20_000;

    fn variables() -> Vec<Variable> {
        vec![
            Variable::continuous(0.0, 1.0),
            Variable::lattice(4.0, 16.0, 2.0),
            Variable::lattice(0.42, 10.0, 0.01),
            Variable::lattice(-1.0, 1.0, 0.25),
            Variable::lattice(1.0, 7.0, 1.0),
            Variable::lattice(3.0, 3.0, 0.5),
        ]
    }

    /// Inside the bounds and equal to its own snap.
    fn assert_on_lattice(x: &[f64], variables: &[Variable]) {
        for (value, variable) in x.iter().zip(variables) {
            assert!(variable.low <= *value && *value <= variable.high, "{value} outside {variable:?}");
            assert_eq!(variable.snap(*value).to_bits(), value.to_bits(), "{value} off {variable:?}");
            if !variable.is_continuous() {
                let index = (value - variable.low) / variable.step;
                assert!((index - index.round()).abs() < 1e-6, "{value} off {variable:?}");
            }
        }
    }

    #[test]
    fn snap_uses_lattice_index() {
        let even = Variable::lattice(4.0, 16.0, 2.0);
        assert_eq!(even.snap(8.9), 8.0);
        assert_eq!(even.snap(9.1), 10.0);
        assert_eq!(even.snap(17.5), 16.0);
        assert_eq!(even.snap(-3.0), 4.0);
        let width = Variable::lattice(0.42, 10.0, 0.01);
        assert_eq!(width.last_index(), 958);
        assert_eq!(width.snap(10.0), 10.0);
        assert_eq!(width.snap(0.4349), 0.42 + 0.01);
        let tenths = Variable::lattice(0.1, 0.7, 0.1);
        assert_eq!(tenths.last_index(), 6);
        assert_eq!(tenths.snap(0.75), 0.7);
        let ragged = Variable::lattice(1.0, 6.5, 2.0);
        assert_eq!(ragged.snap(6.4), 5.0);
    }

    #[test]
    fn samples_stay_on_lattice() {
        let variables = variables();
        let mut rng = ChaCha8Rng::seed_from_u64(1);
        for _ in 0..DRAWS {
            let x: Vec<f64> = variables.iter().map(|v| sample(v, &mut rng)).collect();
            assert_on_lattice(&x, &variables);
        }
    }

    #[test]
    fn sbx_children_stay_on_lattice() {
        let variables = variables();
        let mut rng = ChaCha8Rng::seed_from_u64(2);
        for _ in 0..DRAWS {
            let first: Vec<f64> = variables.iter().map(|v| sample(v, &mut rng)).collect();
            let second: Vec<f64> = variables.iter().map(|v| sample(v, &mut rng)).collect();
            let (one, two) = sbx(&first, &second, &variables, 1.0, 2.0, &mut rng);
            assert_on_lattice(&one, &variables);
            assert_on_lattice(&two, &variables);
        }
    }

    #[test]
    fn mutation_stays_on_lattice() {
        let variables = variables();
        let mut rng = ChaCha8Rng::seed_from_u64(3);
        for _ in 0..DRAWS {
            let mut x: Vec<f64> = variables.iter().map(|v| sample(v, &mut rng)).collect();
            mutate(&mut x, &variables, 1.0, 2.0, &mut rng);
            assert_on_lattice(&x, &variables);
        }
    }

    #[test]
    fn mutation_moves_a_count_every_time_it_fires() {
        let mut rng = ChaCha8Rng::seed_from_u64(5);
        for variable in [Variable::lattice(4.0, 8.0, 2.0), Variable::lattice(1.0, 4.0, 1.0)] {
            let mut seen_up = false;
            let mut seen_down = false;
            for k in 0..DRAWS {
                let start = variable.point(k as u64 % (variable.last_index() + 1));
                let mut x = [start];
                mutate(&mut x, &[variable], 1.0, 20.0, &mut rng);
                assert_ne!(x[0], start, "a mutation of {start} left it in place");
                assert_eq!(variable.snap(x[0]), x[0]);
                if start == variable.low {
                    assert_eq!(x[0], variable.point(1), "the lowest count can only move up");
                }
                if start == variable.high {
                    assert_eq!(x[0], variable.point(variable.last_index() - 1), "the highest count can only move down");
                }
                seen_up |= x[0] > start && start > variable.low;
                seen_down |= x[0] < start && start < variable.high;
            }
            assert!(seen_up && seen_down, "an inner count moves both ways");
        }

        // a lattice of one point and a continuous variable are left to the plain operator
        let single = Variable::lattice(2.0, 2.0, 2.0);
        let mut x = [2.0];
        mutate(&mut x, &[single], 1.0, 20.0, &mut rng);
        assert_eq!(x[0], 2.0);
    }

    #[test]
    fn tournament_prefers_rank_then_crowding() {
        let mut rng = ChaCha8Rng::seed_from_u64(4);
        let ranks = [1, 0, 0];
        let crowding = [f64::INFINITY, 0.5, 2.0];
        let mut wins = [0; 3];
        for _ in 0..DRAWS {
            wins[tournament(&ranks, &crowding, &mut rng)] += 1;
        }
        assert_eq!(wins[0], 0);
        assert!(wins[2] > wins[1]);
    }
}
