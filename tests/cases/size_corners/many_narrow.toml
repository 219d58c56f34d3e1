# ============================================================================
# many_narrow.toml  Size corner: most fingers, least widths and lengths
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.42
fingers         = 32
length_um       = 0.15

[input]
finger_width_um = 0.42
fingers         = 32
length_um       = 0.15

[latch_n]
finger_width_um = 0.42
fingers         = 32
length_um       = 0.15

[latch_p]
finger_width_um = 0.42
fingers         = 32
length_um       = 0.15

[reset]
finger_width_um = 0.42
fingers         = 32
length_um       = 0.15
