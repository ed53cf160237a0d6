# a filter whose max_capacitance lies past the last load of its drive-2 axis
[cleat_clkfilt_2]
drive = 2
max_capacitance = 0.7
