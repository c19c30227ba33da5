cell = "sense_amp"
origin = "hand"

[device.input_a
w = 1.7
l = 0.3
nf = 2
