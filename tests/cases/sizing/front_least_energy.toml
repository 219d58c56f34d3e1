# ============================================================================
# front_least_energy.toml  Least-energy point of the front
# ============================================================================

# Row 1 of 121 of the Pareto front of sizing run sa_latch_s1_p64_g156,
# sized with sign-off's alternating rows in the loop.

cell = "sa_latch"

# tail switch
[tail]
finger_width_um = 0.43
fingers         = 2
length_um       = 0.15

# input pair, fingers per side
[input]
finger_width_um = 0.42
fingers         = 4
length_um       = 0.15

# nfet latch pair, fingers per side
[latch_n]
finger_width_um = 0.65
fingers         = 2
length_um       = 0.15

# pfet latch pair, fingers per side
[latch_p]
finger_width_um = 0.5
fingers         = 1
length_um       = 0.15

# reset switches, fingers per switch
[reset]
finger_width_um = 0.5
fingers         = 2
length_um       = 0.15
