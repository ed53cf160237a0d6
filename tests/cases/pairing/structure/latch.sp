* a latch: a clocked inverter into Y, held by a clocked inverter from X
.subckt f D CLK X VDD VSS
xnc CLKb CLK VSS VSS sg13_lv_nmos
xpc CLKb CLK VDD VDD sg13_lv_pmos
xp1 m1 D VDD VDD sg13_lv_pmos
xp2 Y CLKb m1 VDD sg13_lv_pmos
xn2 Y CLK m2 VSS sg13_lv_nmos
xn1 m2 D VSS VSS sg13_lv_nmos
xno X Y VSS VSS sg13_lv_nmos
xpo X Y VDD VDD sg13_lv_pmos
xpk1 k1 X VDD VDD sg13_lv_pmos
xpk2 Y CLK k1 VDD sg13_lv_pmos
xnk2 Y CLKb k2 VSS sg13_lv_nmos
xnk1 k2 X VSS VSS sg13_lv_nmos
.ends
