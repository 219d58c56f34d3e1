# ============================================================================
# front_fastest.toml  Fastest point of the front
# ============================================================================

# Row 86 of 86 of the Pareto front of sizing run sa_latch_s1_p64_g156,
# sized with sign-off's alternating rows in the loop.

cell = "sa_latch"

# tail switch
[tail]
finger_width_um = 1.66
fingers         = 2
length_um       = 0.15

# input pair, fingers per side
[input]
finger_width_um = 0.44
fingers         = 4
length_um       = 0.15

# nfet latch pair, fingers per side
[latch_n]
finger_width_um = 1.56
fingers         = 1
length_um       = 0.15

# pfet latch pair, fingers per side
[latch_p]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.2

# reset switches, fingers per switch
[reset]
finger_width_um = 0.91
fingers         = 1
length_um       = 0.15
