// ============================================================================
// nsga/ranking.rs  Constrained domination, fronts and crowding distance
// ============================================================================

use std::cmp::Ordering;

use super::{Evaluation, Individual, Objective};

// ----------------------------------------------------------------------------
// Scores
// ----------------------------------------------------------------------------

/// Objectives in minimisation form and the total constraint violation.
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Score {
    pub costs:     Vec<f64>,
    pub violation: f64,
}

impl Score {
    pub fn of(individual: &Individual, objectives: &[Objective]) -> Self {
        Score { costs: costs(&individual.evaluation, objectives), violation: individual.violation }
    }

    pub fn is_feasible(&self) -> bool {
        self.violation == 0.0
    }
}

fn costs(evaluation: &Evaluation, objectives: &[Objective]) -> Vec<f64> {
    objectives
        .iter()
        .enumerate()
        .map(|(k, objective)| objective.cost(evaluation.objectives.get(k).copied().unwrap_or(f64::NAN)))
        .collect()
}

// ----------------------------------------------------------------------------
// Domination
// ----------------------------------------------------------------------------

/// Deb's constrained domination: feasibility first, then the smaller
/// violation, then Pareto domination on the costs.
pub(crate) fn dominates(a: &Score, b: &Score) -> bool {
    match (a.is_feasible(), b.is_feasible()) {
        (true, false) => true,
        (false, true) => false,
        (false, false) => a.violation < b.violation,
        (true, true) => {
            let mut better = false;
            for (x, y) in a.costs.iter().zip(&b.costs) {
                if x > y {
                    return false;
                }
                better |= x < y;
            }
            better
        }
    }
}

// ----------------------------------------------------------------------------
// Non-dominated sort
// ----------------------------------------------------------------------------

/// Fronts of indices into `scores`, best first, each in index order.
pub(crate) fn sort_fronts(scores: &[Score]) -> Vec<Vec<usize>> {
    let n = scores.len();
    let mut beaten_by = vec![0usize; n];
    let mut beats: Vec<Vec<usize>> = vec![Vec::new(); n];
    for p in 0..n {
        for q in p + 1..n {
            if dominates(&scores[p], &scores[q]) {
                beats[p].push(q);
                beaten_by[q] += 1;
            } else if dominates(&scores[q], &scores[p]) {
                beats[q].push(p);
                beaten_by[p] += 1;
            }
        }
    }

    let mut fronts = Vec::new();
    let mut current: Vec<usize> = (0..n).filter(|&p| beaten_by[p] == 0).collect();
    while !current.is_empty() {
        let mut next = Vec::new();
        for &p in &current {
            for &q in &beats[p] {
                beaten_by[q] -= 1;
                if beaten_by[q] == 0 {
                    next.push(q);
                }
            }
        }
        next.sort_unstable();
        fronts.push(std::mem::replace(&mut current, next));
    }
    fronts
}

// ----------------------------------------------------------------------------
// Crowding distance
// ----------------------------------------------------------------------------

/// Crowding distance of each member of `front`, in the same order.
/// Boundary members are infinite. Members with a non-finite cost get zero
/// and take no part in the others' distances, so no distance is NaN.
pub(crate) fn crowding(scores: &[Score], front: &[usize]) -> Vec<f64> {
    let mut distance = vec![0.0; front.len()];
    let finite: Vec<usize> =
        (0..front.len()).filter(|&i| scores[front[i]].costs.iter().all(|c| c.is_finite())).collect();
    if finite.is_empty() {
        return distance;
    }

    let objective_count = scores[front[finite[0]]].costs.len();
    for k in 0..objective_count {
        let cost = |i: usize| scores[front[i]].costs[k];
        let mut order = finite.clone();
        order.sort_by(|&a, &b| cost(a).total_cmp(&cost(b)));

        let last = order.len() - 1;
        distance[order[0]] = f64::INFINITY;
        distance[order[last]] = f64::INFINITY;

        // Halved to avoid overflow between costs of opposite sign near f64::MAX
        let range = cost(order[last]) / 2.0 - cost(order[0]) / 2.0;
        if range > 0.0 {
            for i in 1..last {
                let gap = cost(order[i + 1]) / 2.0 - cost(order[i - 1]) / 2.0;
                distance[order[i]] += gap / range;
            }
        }
    }
    distance
}

/// Rank (front number from zero) and crowding distance of every member.
pub(crate) fn rank_and_crowd(scores: &[Score]) -> (Vec<usize>, Vec<f64>) {
    let mut ranks = vec![0; scores.len()];
    let mut distances = vec![0.0; scores.len()];
    for (rank, front) in sort_fronts(scores).iter().enumerate() {
        for (&member, distance) in front.iter().zip(crowding(scores, front)) {
            ranks[member] = rank;
            distances[member] = distance;
        }
    }
    (ranks, distances)
}

// ----------------------------------------------------------------------------
// Survival
// ----------------------------------------------------------------------------

/// Indices of the `count` survivors: whole fronts in rank order, then the
/// most widely spaced members of the front that does not fit.
pub(crate) fn survive(scores: &[Score], count: usize) -> Vec<usize> {
    let mut chosen = Vec::with_capacity(count);
    for front in sort_fronts(scores) {
        let room = count - chosen.len();
        if front.len() <= room {
            chosen.extend_from_slice(&front);
            continue;
        }
        let distance = crowding(scores, &front);
        let mut order: Vec<usize> = (0..front.len()).collect();
        order.sort_by(|&a, &b| distance[b].total_cmp(&distance[a]));
        chosen.extend(order.iter().take(room).map(|&i| front[i]));
        break;
    }
    chosen
}

/// Binary tournament preference: lower rank, then larger crowding.
pub(crate) fn prefer(ranks: &[usize], crowding: &[f64], a: usize, b: usize) -> Ordering {
    ranks[b].cmp(&ranks[a]).then_with(|| crowding[a].total_cmp(&crowding[b]))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::{Constraint, Limit, Sense};
    use super::*;

    fn score(evaluation: &Evaluation, objectives: &[Objective], constraints: &[Constraint]) -> Score {
        Score { costs: costs(evaluation, objectives), violation: evaluation.violation(constraints) }
    }

    fn feasible(costs: &[f64]) -> Score {
        Score { costs: costs.to_vec(), violation: 0.0 }
    }

    fn infeasible(costs: &[f64], violation: f64) -> Score {
        Score { costs: costs.to_vec(), violation }
    }

    #[test]
    fn smaller_violation_dominates_either_order() {
        let small = infeasible(&[5.0, 5.0], 0.1);
        let large = infeasible(&[0.0, 0.0], 0.3);
        assert!(dominates(&small, &large));
        assert!(!dominates(&large, &small));
    }

    #[test]
    fn feasible_dominates_infeasible_either_order() {
        let good = feasible(&[9.0, 9.0]);
        let bad = infeasible(&[0.0, 0.0], 1e-12);
        assert!(dominates(&good, &bad));
        assert!(!dominates(&bad, &good));
    }

    #[test]
    fn equal_violations_do_not_dominate() {
        let a = infeasible(&[0.0], f64::INFINITY);
        let b = infeasible(&[1.0], f64::INFINITY);
        assert!(!dominates(&a, &b));
        assert!(!dominates(&b, &a));
    }

    #[test]
    fn mixed_senses_follow_each_objective() {
        let objectives = [Objective::new("delay", Sense::Minimise), Objective::new("gain", Sense::Maximise)];
        let score = |delay: f64, gain: f64| score(&Evaluation::new(vec![delay, gain], vec![]), &objectives, &[]);

        // Faster and more gain
        assert!(dominates(&score(1.0, 5.0), &score(2.0, 4.0)));
        assert!(!dominates(&score(2.0, 4.0), &score(1.0, 5.0)));

        // Faster but less gain
        assert!(!dominates(&score(1.0, 4.0), &score(2.0, 5.0)));
        assert!(!dominates(&score(2.0, 5.0), &score(1.0, 4.0)));
    }

    /// Evaluations under the sizer's own goals, feasible but for the named
    /// constraints, each set to the value given.
    fn sizer_scores(cases: &[&[(&str, f64)]]) -> (Vec<Score>, Vec<Constraint>) {
        let goals = crate::sizer::Goals::delay_energy(
            &crate::sizer::spec::Specification::builtin().unwrap(),
            &crate::sizer::spec::builtin_bands().unwrap(),
        )
        .unwrap();
        let objectives: Vec<Objective> = goals.objectives.iter().map(|o| o.0.clone()).collect();
        let constraints: Vec<Constraint> = goals.constraints.iter().map(|c| c.0.clone()).collect();
        let scores = cases
            .iter()
            .enumerate()
            .map(|(k, set)| {
                let values = constraints
                    .iter()
                    .map(|c| set.iter().find(|(name, _)| *name == c.name).map(|(_, v)| *v).unwrap_or(0.0))
                    .collect();
                // the one with the larger violation has the better objectives
                score(&Evaluation::new(vec![100.0 - k as f64, 0.5 - 0.01 * k as f64], values), &objectives, &constraints)
            })
            .collect();
        (scores, constraints)
    }

    #[test]
    fn smaller_total_violation_ranks_first_with_the_alternating_constraint() {
        // residue 10.5 mV against 10 mV: 0.05; energy 250 fJ against the
        // banded 234.975 fJ: 0.064; residue 20 mV: 1.0; decision 0.8 ns
        // against the banded 0.799 ns: 0.0013
        let residue_small: &[(&str, f64)] = &[("alternating_wrong_residue_ss_hot", 10.5)];
        let energy: &[(&str, f64)] = &[("energy_ff_cold", 250.0)];
        let residue_large: &[(&str, f64)] = &[("alternating_wrong_residue_tt", 20.0)];
        let decision: &[(&str, f64)] = &[("decision_delay_ss_hot", 0.8)];
        for (better, worse) in [(residue_small, energy), (decision, residue_large)] {
            for order in [[better, worse], [worse, better]] {
                let (scores, _) = sizer_scores(&order);
                let first = if order[0] == better { 0 } else { 1 };
                assert!(scores.iter().all(|s| !s.is_feasible()));
                assert_eq!(sort_fronts(&scores), vec![vec![first], vec![1 - first]], "{better:?} against {worse:?}");
            }
        }
        let (scores, _) = sizer_scores(&[residue_small, energy]);
        assert!((scores[0].violation - 0.05).abs() < 1e-12);
        assert!((scores[1].violation - (250.0 - 234.975) / 234.975).abs() < 1e-12);
    }

    #[test]
    fn fronts_of_five_points() {
        // B(2,3) beats D(3,4); every point beats E(5,5)
        let scores: Vec<Score> =
            [[1.0, 5.0], [2.0, 3.0], [4.0, 1.0], [3.0, 4.0], [5.0, 5.0]].iter().map(|c| feasible(c)).collect();
        assert_eq!(sort_fronts(&scores), vec![vec![0, 1, 2], vec![3], vec![4]]);
    }

    #[test]
    fn infeasible_fronts_follow_violation() {
        let scores = vec![
            infeasible(&[0.0, 0.0], 2.0),
            feasible(&[3.0, 3.0]),
            infeasible(&[0.0, 0.0], f64::INFINITY),
            infeasible(&[9.0, 9.0], 1.0),
        ];
        assert_eq!(sort_fronts(&scores), vec![vec![1], vec![3], vec![0], vec![2]]);
    }

    #[test]
    fn crowding_of_four_points() {
        // Ranges 4 and 4; B: 3/4 + 3/4, C: 3/4 + 2/4
        let scores: Vec<Score> = [[0.0, 4.0], [1.0, 2.0], [3.0, 1.0], [4.0, 0.0]].iter().map(|c| feasible(c)).collect();
        let distance = crowding(&scores, &[0, 1, 2, 3]);
        assert_eq!(distance, vec![f64::INFINITY, 1.5, 1.25, f64::INFINITY]);
    }

    #[test]
    fn crowding_with_infinite_cost_has_no_nan() {
        // D left out; finite ranges 2 and 3; B: 2/2 + 3/3
        let scores: Vec<Score> =
            [[0.0, 4.0], [1.0, 2.0], [2.0, 1.0], [f64::INFINITY, 0.0]].iter().map(|c| feasible(c)).collect();
        let distance = crowding(&scores, &[0, 1, 2, 3]);
        assert_eq!(distance, vec![f64::INFINITY, 2.0, f64::INFINITY, 0.0]);
    }

    #[test]
    fn crowding_of_equal_costs_has_no_nan() {
        let scores: Vec<Score> = [[1.0, 1.0], [1.0, 1.0], [1.0, 1.0]].iter().map(|c| feasible(c)).collect();
        let distance = crowding(&scores, &[0, 1, 2]);
        assert!(distance.iter().all(|d| !d.is_nan()), "{distance:?}");
    }

    #[test]
    fn survivors_fill_by_rank_then_crowding() {
        // Front one holds four points; C is the most crowded
        let scores: Vec<Score> =
            [[0.0, 4.0], [1.0, 2.0], [3.0, 1.0], [4.0, 0.0], [5.0, 5.0]].iter().map(|c| feasible(c)).collect();
        assert_eq!(survive(&scores, 3), vec![0, 3, 1]);
        assert_eq!(survive(&scores, 5), vec![0, 1, 2, 3, 4]);
    }

    #[test]
    fn failed_ranks_below_feasible_and_infeasible() {
        let objectives = [Objective::new("f", Sense::Minimise)];
        let constraints = [Constraint::new("g", Limit::Below(1.0))];
        let evaluations = [
            Evaluation::failed("no run", 1, 1),
            Evaluation::new(vec![1e9], vec![0.0]),
            Evaluation::new(vec![-1e9], vec![1e9]),
            Evaluation::new(vec![5.0], vec![1.0]),
        ];
        let scores: Vec<Score> = evaluations.iter().map(|e| score(e, &objectives, &constraints)).collect();
        let fronts = sort_fronts(&scores);
        assert_eq!(fronts.last(), Some(&vec![0]));
        assert_eq!(fronts[0], vec![3]);
        assert_eq!(fronts[1], vec![1]);
    }
}
