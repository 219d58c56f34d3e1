# ============================================================================
# smallest.toml  Size corner: every group at its least size
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.42
fingers         = 2
length_um       = 0.15

[input]
finger_width_um = 0.42
fingers         = 4
length_um       = 0.15

[latch_n]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.15

[latch_p]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.15

[reset]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.15
