# ============================================================================
# input_wide_long.toml  Size corner: input row far wider and longer than tail
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.5
fingers         = 2
length_um       = 0.15

[input]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[latch_n]
finger_width_um = 0.6
fingers         = 2
length_um       = 0.15

[latch_p]
finger_width_um = 0.6
fingers         = 1
length_um       = 0.15

[reset]
finger_width_um = 0.84
fingers         = 1
length_um       = 0.15
