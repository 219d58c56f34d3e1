# ============================================================================
# tail_4x020.toml  Size corner: first cut with a 4 x 0.5/0.2 um tail
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.5
fingers         = 4
length_um       = 0.2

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
