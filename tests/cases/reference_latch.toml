# Reference sizing of the offset equation study. The input pair has about four times the
# current factor of the latch NMOS pair (finger width 3 um on both, L of 0.15 um against 0.7 um),
# so an exchange of the two pairs' current factors in the offset equations moves the
# current-factor terms by about a factor of two. The other devices are those of
# designs/sense_amp.toml.

cell = "sense_amp"
origin = "reference"

[device.input_a]
w = 3.0
l = 0.15
nf = 2

[device.input_b]
w = 3.0
l = 0.15
nf = 2

[device.latch_na]
w = 3.0
l = 0.7
nf = 2

[device.latch_nb]
w = 3.0
l = 0.7
nf = 2

[device.latch_pa]
w = 0.84
l = 0.15
nf = 2

[device.latch_pb]
w = 0.84
l = 0.15
nf = 2

[device.precharge_a]
w = 0.42
l = 0.15
nf = 1

[device.precharge_b]
w = 0.42
l = 0.15
nf = 1

[device.tail]
w = 1.0
l = 0.15
nf = 2

[device.buffer_na]
w = 0.84
l = 0.15
nf = 1

[device.buffer_pa]
w = 0.84
l = 0.15
nf = 2

[device.buffer_nb]
w = 0.84
l = 0.15
nf = 1

[device.buffer_pb]
w = 0.84
l = 0.15
nf = 2
