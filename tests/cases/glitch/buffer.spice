* stand-in clock buffer: ports only, for the glitch search's input checks
.subckt cleat_clkbuf_2 A X VDD VSS
R1 A X 1k
.ends
