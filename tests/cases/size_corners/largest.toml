# ============================================================================
# largest.toml  Size corner: every group at its largest size
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[input]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[latch_n]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[latch_p]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[reset]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0
