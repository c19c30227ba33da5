# Every device at the kit's least size (0.42/0.15 um, one finger). This is the smallest box the
# placer can draw, and the weakest sizing on which the agreement study must still decide.

cell = "sense_amp"
origin = "test case"

[device.input_a]
w = 0.42
l = 0.15
nf = 1

[device.input_b]
w = 0.42
l = 0.15
nf = 1

[device.latch_na]
w = 0.42
l = 0.15
nf = 1

[device.latch_nb]
w = 0.42
l = 0.15
nf = 1

[device.latch_pa]
w = 0.42
l = 0.15
nf = 1

[device.latch_pb]
w = 0.42
l = 0.15
nf = 1

[device.precharge_a]
w = 0.42
l = 0.15
nf = 1

[device.precharge_b]
w = 0.42
l = 0.15
nf = 1

[device.tail]
w = 0.42
l = 0.15
nf = 1

[device.buffer_na]
w = 0.42
l = 0.15
nf = 1

[device.buffer_pa]
w = 0.42
l = 0.15
nf = 1

[device.buffer_nb]
w = 0.42
l = 0.15
nf = 1

[device.buffer_pb]
w = 0.42
l = 0.15
nf = 1
