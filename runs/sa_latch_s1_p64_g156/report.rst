Sizing run sa_latch_s1_p64_g156
===============================

This report is written by madlatch size from the run's checkpoint; do not edit it.

This run sized sa_latch (StrongARM) on energy per decision at tt and decision delay at ss_hot by NSGA-II, with decision and reset delay below 1 ns at ss_hot and energy at most 250 fJ at ff_cold, each measured by the transient bench on the sizing netlist. Noise is not yet in the loop, so this front does not answer the noise row. The sizes of designs/sense_amp.toml joined the first generation.

Settings and cost of the run are given in the following table.

================================= ================================================================================
item                              value
================================= ================================================================================
seed                              1
population                        64
generations                       156
mutation probability per variable 0.1
crossover                         SBX, probability 0.9, eta 20
mutation                          polynomial, eta 20
design file                       designs/sense_amp.toml
wiring file                       netlist/sa_latch.wiring.toml (bb3d9f0b545b3437)
code version                      madlatch 0.1.0 at 355cdb572580; report written by madlatch 0.1.0 at c48b01f2f35c
workers                           6
cores of the machine              8
individuals asked                 10048
individuals simulated             9169
repeats not simulated again       879
lost to ngspice                   0
failed a measure                  28
not drawable                      0
wall time                         2866 s
CPU time, ngspice and madlatch    16409 s
core-seconds per evaluation       1.79
================================= ================================================================================

An evaluation simulates one compare and reset cycle at tt, ss_hot and ff_cold. The kernel benchmark, run by the process that wrote this report: ZDT1, 30 variables, 100 individuals, 250 generations, seed 1: IGD 0.00501, hypervolume 0.6593, 25100 evaluations in 0.09 s wall and 0.08 s CPU.

The Pareto front holds the 288 feasible individuals of the run that no other feasible individual dominates, each once, and is written to runs/sa_latch_s1_p64_g156/front.csv with every figure at every corner. The plot is runs/sa_latch_s1_p64_g156/front.png.

Finger counts on the front, with the number of points that use each: tail 2 (288); input 4 (288); latch_n 1 (288); latch_p 1 (288); reset 1 (288).

The committed sizes give 198.7 fJ at tt and 0.484 ns at ss_hot on the sizing netlist.
