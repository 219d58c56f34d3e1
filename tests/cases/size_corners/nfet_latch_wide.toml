# ============================================================================
# nfet_latch_wide.toml  Size corner: largest nfet latch, least pfet latch
# ============================================================================

cell = "sa_latch"

[tail]
finger_width_um = 0.5
fingers         = 2
length_um       = 0.15

[input]
finger_width_um = 1.0
fingers         = 4
length_um       = 0.15

[latch_n]
finger_width_um = 5.0
fingers         = 32
length_um       = 1.0

[latch_p]
finger_width_um = 0.42
fingers         = 1
length_um       = 0.15

[reset]
finger_width_um = 0.42
fingers         = 32
length_um       = 1.0
