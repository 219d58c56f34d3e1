# ============================================================================
# input_5_latch_254.toml  Size corner: 5 um inputs, 2.54 um nfet latch fingers
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.5
fingers         = 2
length_um       = 0.15

[input]
finger_width_um = 5.0
fingers         = 4
length_um       = 0.15

[latch_n]
finger_width_um = 2.54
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
