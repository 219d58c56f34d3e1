# ============================================================================
# wide_input_latch.toml  Committed sizes, input and latch fingers 1.5 times wider
# ============================================================================

cell = "sa_latch"

# tail switch
[tail]
finger_width_um = 0.5
fingers         = 2
length_um       = 0.15

# input pair, fingers per side
[input]
finger_width_um = 1.5
fingers         = 4
length_um       = 0.15

# nfet latch pair, fingers per side
[latch_n]
finger_width_um = 0.9
fingers         = 2
length_um       = 0.15

# pfet latch pair, fingers per side
[latch_p]
finger_width_um = 0.9
fingers         = 1
length_um       = 0.15

# reset switches, fingers per switch
[reset]
finger_width_um = 0.84
fingers         = 1
length_um       = 0.15
