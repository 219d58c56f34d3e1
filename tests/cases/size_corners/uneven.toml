# ============================================================================
# uneven.toml  Size corner: unequal sizes off any round value
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.73
fingers         = 10
length_um       = 0.37

[input]
finger_width_um = 2.31
fingers         = 6
length_um       = 0.23

[latch_n]
finger_width_um = 1.17
fingers         = 3
length_um       = 0.41

[latch_p]
finger_width_um = 3.33
fingers         = 5
length_um       = 0.59

[reset]
finger_width_um = 0.99
fingers         = 7
length_um       = 0.83
