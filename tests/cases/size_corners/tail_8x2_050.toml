# ============================================================================
# tail_8x2_050.toml  Size corner: 8 x 2.0/0.5 um tail under wider inputs
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 2.0
fingers         = 8
length_um       = 0.5

[input]
finger_width_um = 1.5
fingers         = 4
length_um       = 0.15

[latch_n]
finger_width_um = 1.0
fingers         = 2
length_um       = 0.15

[latch_p]
finger_width_um = 1.0
fingers         = 2
length_um       = 0.15

[reset]
finger_width_um = 0.84
fingers         = 1
length_um       = 0.15
