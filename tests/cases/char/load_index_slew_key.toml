kit = [0.001, 0.02, 0.3]

[[added]]
slew = 0.01
asked_by = "a slew entry in the load index"
