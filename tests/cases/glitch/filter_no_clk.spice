* stand-in filter whose input is not called CLK
.subckt cleat_clkfilt_2 IN X VDD VSS
R1 IN X 1k
.ends
