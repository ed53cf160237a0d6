kit = [0.001, 0.02, 0.3]

[[added]]
load = 0.0005
asked_by = "a load under the first point, which stays put at every drive"
