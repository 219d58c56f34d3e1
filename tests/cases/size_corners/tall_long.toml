# ============================================================================
# tall_long.toml  Size corner: tallest rows with long gates, few fingers
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 5.0
fingers         = 2
length_um       = 1.0

[input]
finger_width_um = 5.0
fingers         = 4
length_um       = 1.0

[latch_n]
finger_width_um = 5.0
fingers         = 1
length_um       = 1.0

[latch_p]
finger_width_um = 5.0
fingers         = 1
length_um       = 1.0

[reset]
finger_width_um = 5.0
fingers         = 1
length_um       = 1.0
