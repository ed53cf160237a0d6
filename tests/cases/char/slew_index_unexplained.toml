kit = [0.1, 0.5, 2.5]

[[added]]
slew = 1.5
