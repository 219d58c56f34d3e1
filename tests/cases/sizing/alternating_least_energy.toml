# ============================================================================
# alternating_least_energy.toml  Least-energy point of the old front
# ============================================================================

# Row 1 of 288 of the Pareto front of sizing run sa_latch_s1_p64_g156,
# whose loop never ran the alternating bench. Drawn, extracted and signed
# off, it fails alternating_wrong at tt and ss_hot and
# alternating_decision at ss_hot.

cell = "sa_latch"

# tail switch
[tail]
finger_width_um = 0.42
fingers         = 2
length_um       = 0.15

# input pair, fingers per side
[input]
finger_width_um = 0.42
fingers         = 4
length_um       = 0.15

# nfet latch pair, fingers per side
[latch_n]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.15

# pfet latch pair, fingers per side
[latch_p]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.16

# reset switches, fingers per switch
[reset]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.15
