# a cell list without the filter
[cleat_inv_1]
drive = 1
