# ============================================================================
# narrow_long.toml  Size corner: least widths and counts, longest gates
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.42
fingers         = 2
length_um       = 1.0

[input]
finger_width_um = 0.42
fingers         = 4
length_um       = 1.0

[latch_n]
finger_width_um = 0.42
fingers         = 1
length_um       = 1.0

[latch_p]
finger_width_um = 0.42
fingers         = 1
length_um       = 1.0

[reset]
finger_width_um = 0.42
fingers         = 1
length_um       = 1.0
