Sizing run sa_latch_s1_p64_g156
===============================

This report is written by madlatch size from the run's checkpoint; do not edit it.

This run sized sa_latch (StrongARM) on energy per decision at tt and decision delay at ss_hot by NSGA-II. Its constraints are the rows that sign-off judges on the transient and alternating benches, at every corner where it judges them, read from signoff/sense_amp.limits.toml and the project's rows of signoff/sense_amp.toml. Each is measured by the bench of the sizing loop (benches/sizing_loop.sp) on the sizing netlist and tightened by its guard band. The sizes of designs/sense_amp.toml joined the first generation.

The constraints are given in the following table. A band is the largest difference of either sign between the sizing netlist and the extraction for that figure in the agreement table (netlist/sa_latch.agreement.csv, the table of the datasheet's section on the sizing netlist), with the sizing and corner where it was found, and a delay or energy limit is tightened by it. The alternating row counts wrong decisions, which cannot carry a band, so the loop holds the residue of the second decision on the outputs at the last clock rise below 10 mV, after a low phase shortened from 1 ns by the reset delay band, and counts the wrong decisions of the bench's three cycles as well.

=========================  =================  ==============  =========  ===================  ===================================  ==========
constraint                 corners            loop figure     row limit  guard band           band from                            loop limit
=========================  =================  ==============  =========  ===================  ===================================  ==========
decision_delay             tt ss_hot ff_cold  decision_ns     1          20.10%               decision_ns many_narrow ss_hot       0.7990
reset_delay                tt ss_hot ff_cold  reset_ns        1          22.39%               reset_ns wide_short ff_cold          0.7761
energy                     tt ss_hot ff_cold  energy_fj       250        6.01%                energy_fj many_narrow ff_cold        234.9750
alternating_decision       tt ss_hot ff_cold  alternating_ns  1          20.10%               decision_ns many_narrow ss_hot       0.7990
alternating_wrong_residue  tt ss_hot ff_cold  residue_mv      0 wrong    low phase 0.7761 ns  reset_ns 22.39%, wide_short ff_cold  10.0000
alternating_wrong_count    tt ss_hot ff_cold  wrong           0          none                 a count                              0.0000
=========================  =================  ==============  =========  ===================  ===================================  ==========

The loop does not hold the following rows.

- noise_sigma: an objective, not a constraint, applied when a point is chosen; noise is not measured in the loop yet.
- noise_agreement: the agreement of the two noise methods, judged by sign-off at the chosen point.
- offset_sigma: a 40-sample Monte Carlo run by sign-off; the loop's offset estimate is not built yet.

Settings and cost of the run are given in the following table.

================================= ===============================================
item                              value
================================= ===============================================
seed                              1
population                        64
generations                       156
mutation probability per variable 0.1
crossover                         SBX, probability 0.9, eta 20
mutation                          polynomial, eta 20
design file                       designs/sense_amp.toml
wiring file                       netlist/sa_latch.wiring.toml (41f8960d0375c258)
code version                      madlatch 0.1.0 at 0f776fcca5aa
workers                           6
cores of the machine              8
individuals asked                 10048
individuals simulated             9188
repeats not simulated again       860
lost to ngspice                   0
failed a measure                  33
not drawable                      0
wall time                         2238 s
CPU time, ngspice and madlatch    12822 s
core-seconds per evaluation       1.40
================================= ===============================================

An evaluation simulates one transient of the sizing loop bench at each of tt, ss_hot, ff_cold. The kernel benchmark, run by the process that wrote this report: ZDT1, 30 variables, 100 individuals, 250 generations, seed 1: IGD 0.00501, hypervolume 0.6593, 25100 evaluations in 0.09 s wall and 0.08 s CPU.

The Pareto front holds the 121 feasible individuals of the run that no other feasible individual dominates, each once, and is written to runs/sa_latch_s1_p64_g156/front.csv with every figure at every corner. The plot is runs/sa_latch_s1_p64_g156/front.png.

Finger counts on the front, with the number of points that use each: tail 2 (121); input 4 (121); latch_n 2 (121); latch_p 1 (121); reset 1 (3), 2 (118).

The committed sizes are not feasible on the sizing netlist.
