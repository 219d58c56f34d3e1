# ============================================================================
# tail_wide_long.toml  Size corner: tail row far wider and longer than inputs
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[input]
finger_width_um = 1.0
fingers         = 4
length_um       = 0.15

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
