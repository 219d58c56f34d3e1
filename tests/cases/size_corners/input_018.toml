# ============================================================================
# input_018.toml  Size corner: 4 x 1.0/0.15 um tail, input length 0.18 um
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 1.0
fingers         = 4
length_um       = 0.15

[input]
finger_width_um = 1.0
fingers         = 4
length_um       = 0.18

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
