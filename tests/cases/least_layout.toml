# Every device at the kit's least size (0.42/0.15 um) with the fewest fingers that the layout
# draws: one finger of each device, but two of each device of the input, latch NMOS and latch PMOS
# pairs, one finger in each row of its group. This is the smallest box that the layout generator
# can draw. tests/cases/all_minimum.toml, with one finger everywhere, is the weakest sizing of the
# equation study and has no layout.

cell = "sense_amp"
origin = "test case"

[device.input_a]
w = 0.42
l = 0.15
nf = 2

[device.input_b]
w = 0.42
l = 0.15
nf = 2

[device.latch_na]
w = 0.42
l = 0.15
nf = 2

[device.latch_nb]
w = 0.42
l = 0.15
nf = 2

[device.latch_pa]
w = 0.42
l = 0.15
nf = 2

[device.latch_pb]
w = 0.42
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
