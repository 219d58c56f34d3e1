# The committed sizes with five fingers per reset switch, one past the sizer's range
cell = "sa_latch"

# tail switch
[tail]
finger_width_um = 0.5
fingers         = 2
length_um       = 0.15

# input pair, fingers per side
[input]
finger_width_um = 1.0
fingers         = 4
length_um       = 0.15

# nfet latch pair, fingers per side
[latch_n]
finger_width_um = 0.6
fingers         = 2
length_um       = 0.15

# pfet latch pair, fingers per side
[latch_p]
finger_width_um = 0.6
fingers         = 1
length_um       = 0.15

# reset switches, fingers per switch
[reset]
finger_width_um = 0.84
fingers         = 5
length_um       = 0.15
