// ============================================================================
// nsga/metrics.rs  Hypervolume and IGD of two minimised objectives
// ============================================================================

// ----------------------------------------------------------------------------
// Hypervolume
// ----------------------------------------------------------------------------

/// Area dominated by `points` and bounded by `reference`, both objectives
/// minimised. Points not strictly better than the reference in both
/// objectives, and non-finite points, add nothing.
pub fn hypervolume(points: &[[f64; 2]], reference: [f64; 2]) -> f64 {
    let mut inside: Vec<[f64; 2]> = points
        .iter()
        .copied()
        .filter(|p| p[0].is_finite() && p[1].is_finite() && p[0] < reference[0] && p[1] < reference[1])
        .collect();
    inside.sort_by(|a, b| a[0].total_cmp(&b[0]).then(a[1].total_cmp(&b[1])));

    // Sweep by first objective; dominated and repeated points add nothing
    let mut area = 0.0;
    let mut floor = reference[1];
    for p in inside {
        if p[1] < floor {
            area += (reference[0] - p[0]) * (floor - p[1]);
            floor = p[1];
        }
    }
    area
}

// ----------------------------------------------------------------------------
// Inverted generational distance
// ----------------------------------------------------------------------------

/// Mean over the points of `truth` of the distance to the nearest finite
/// point of `found`; infinite when `found` has no finite point.
pub fn igd(truth: &[[f64; 2]], found: &[[f64; 2]]) -> f64 {
    let found: Vec<[f64; 2]> = found.iter().copied().filter(|p| p[0].is_finite() && p[1].is_finite()).collect();
    if found.is_empty() || truth.is_empty() {
        return f64::INFINITY;
    }
    let total: f64 = truth
        .iter()
        .map(|t| found.iter().map(|p| (p[0] - t[0]).hypot(p[1] - t[1])).fold(f64::INFINITY, f64::min))
        .sum();
    total / truth.len() as f64
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const REFERENCE: [f64; 2] = [1.0, 1.0];

    #[test]
    fn hypervolume_of_two_points() {
        // 0.75 * 0.5 + 0.5 * 0.25
        let points = [[0.25, 0.5], [0.5, 0.25]];
        assert_eq!(hypervolume(&points, REFERENCE), 0.5);
        assert_eq!(hypervolume(&[points[1], points[0]], REFERENCE), 0.5);
    }

    #[test]
    fn hypervolume_ignores_outside_dominated_and_repeated() {
        // Same 0.5 as the two points alone
        let mut points = vec![[0.25, 0.5], [1.5, 0.0], [0.5, 0.25], [0.75, 0.75], [0.25, 0.5], [0.5, 1.0]];
        assert_eq!(hypervolume(&points, REFERENCE), 0.5);
        points.reverse();
        assert_eq!(hypervolume(&points, REFERENCE), 0.5);
    }

    #[test]
    fn hypervolume_of_nothing_is_zero() {
        assert_eq!(hypervolume(&[], REFERENCE), 0.0);
        assert_eq!(hypervolume(&[[f64::NAN, 0.0], [2.0, 2.0]], REFERENCE), 0.0);
    }

    #[test]
    fn igd_of_a_near_and_a_far_point() {
        // Truth (0,1) found exactly, truth (1,0) at distance 1: mean 0.5
        let truth = [[0.0, 1.0], [1.0, 0.0]];
        let found = [[0.0, 1.0], [1.0, 1.0], [0.0, 1.0], [3.0, 3.0]];
        assert_eq!(igd(&truth, &found), 0.5);
        let mut reversed = found;
        reversed.reverse();
        assert_eq!(igd(&[truth[1], truth[0]], &reversed), 0.5);
    }

    #[test]
    fn igd_of_a_middle_point() {
        // Both truth points at sqrt(0.5)
        let truth = [[0.0, 1.0], [1.0, 0.0]];
        let value = igd(&truth, &[[0.5, 0.5]]);
        assert!((value - 0.5f64.sqrt()).abs() < 1e-15, "{value}");
    }

    #[test]
    fn igd_without_points_is_infinite() {
        assert_eq!(igd(&[[0.0, 1.0]], &[]), f64::INFINITY);
    }
}
