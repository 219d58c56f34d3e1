# A design file with a finger count that is not a number
cell = "sa_latch"

[tail]
finger_width_um = 0.5
fingers         = "two"
length_um       = 0.15
