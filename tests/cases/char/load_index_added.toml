kit = [0.001, 0.02, 0.3]

[[added]]
load = 0.01
asked_by = "lib_inv cell_rise at tt into four of its inputs: table 80 ps, ngspice 86 ps (-7.0%)"
