# ============================================================================
# wide_short.toml  Size corner: widest fingers, least counts, shortest gates
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 5.0
fingers         = 2
length_um       = 0.15

[input]
finger_width_um = 5.0
fingers         = 4
length_um       = 0.15

[latch_n]
finger_width_um = 5.0
fingers         = 1
length_um       = 0.15

[latch_p]
finger_width_um = 5.0
fingers         = 1
length_um       = 0.15

[reset]
finger_width_um = 5.0
fingers         = 1
length_um       = 0.15
