kit = [0.1, 0.5, 2.5]

[[added]]
slew = 0.5
asked_by = "lib_inv cell_fall at ss, 0.2 pF: table 0.40 ns, ngspice 0.37 ns (+8.1%)"
