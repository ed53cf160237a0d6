* stand-in filter: ports only, for the glitch search's input checks
.subckt cleat_clkfilt_2 CLK X VDD VSS
R1 CLK X 1k
.ends
