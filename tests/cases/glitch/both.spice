* stand-in filter and clock buffer in one file
.subckt cleat_clkfilt_2 CLK X VDD VSS
R1 CLK X 1k
.ends
.subckt cleat_clkbuf_2 A X VDD VSS
R1 A X 1k
.ends
