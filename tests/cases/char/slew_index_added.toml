kit = [0.1, 0.5, 2.5]

[[added]]
slew = 1.5
asked_by = "lib_inv cell_fall at ss, 0.2 pF: table 1.10 ns, ngspice 1.02 ns (+7.8%)"

[[added]]
slew = 0.3
asked_by = "lib_buf fall_transition at ss, 0.4 pF: table 0.61 ns, ngspice 0.66 ns (-7.6%)"
