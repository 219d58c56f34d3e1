# ============================================================================
# front_fastest.toml  Fastest point of the front
# ============================================================================

# Row 121 of 121 of the Pareto front of sizing run sa_latch_s1_p64_g156,
# sized with sign-off's alternating rows in the loop.

cell = "sa_latch"

# tail switch
[tail]
finger_width_um = 1.36
fingers         = 2
length_um       = 0.15

# input pair, fingers per side
[input]
finger_width_um = 0.43
fingers         = 4
length_um       = 0.15

# nfet latch pair, fingers per side
[latch_n]
finger_width_um = 1.07
fingers         = 2
length_um       = 0.15

# pfet latch pair, fingers per side
[latch_p]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.16

# reset switches, fingers per switch
[reset]
finger_width_um = 0.94
fingers         = 1
length_um       = 0.15
