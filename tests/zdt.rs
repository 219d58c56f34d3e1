// ============================================================================
// zdt.rs  NSGA-II recovery of the ZDT1, ZDT2 and ZDT3 fronts
// ============================================================================

use madlatch::nsga::zdt::{zdt_benchmark, Zdt, BENCHMARK_GENERATIONS, BENCHMARK_POPULATION};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

const SEED: u64 = 1;

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[test]
fn zdt1_front_is_recovered() {
    let (igd, hypervolume, evaluations) = zdt_benchmark(Zdt::Zdt1, SEED);
    println!("ZDT1: IGD {igd:.5}, hypervolume {hypervolume:.5}, {evaluations} evaluations");
    assert_eq!(evaluations, BENCHMARK_POPULATION * (BENCHMARK_GENERATIONS + 1));

    // Required bars; seed 1 gives IGD 0.0050 and hypervolume 0.6593 of 2/3
    assert!(igd <= 0.01, "IGD {igd}");
    assert!(hypervolume >= 0.655, "hypervolume {hypervolume}");
}

#[test]
fn zdt2_front_is_recovered() {
    let (igd, hypervolume, _) = zdt_benchmark(Zdt::Zdt2, SEED);
    println!("ZDT2: IGD {igd:.5}, hypervolume {hypervolume:.5}");

    // Sanity bars only, seed 1 gives IGD 0.0052 and hypervolume 0.3259 of 1/3
    assert!(igd <= 0.01, "IGD {igd}");
    assert!(hypervolume >= 0.32, "hypervolume {hypervolume}");
}

#[test]
fn zdt3_front_is_recovered() {
    let (igd, hypervolume, _) = zdt_benchmark(Zdt::Zdt3, SEED);
    println!("ZDT3: IGD {igd:.5}, hypervolume {hypervolume:.5}");

    // Sanity bars only, seed 1 gives IGD 0.0052 and hypervolume 1.0402
    assert!(igd <= 0.01, "IGD {igd}");
    assert!(hypervolume >= 1.03, "hypervolume {hypervolume}");
}
