* no input buffer: CLK is the C-element input A
.subckt f CLK X VDD VSS
xnd1 d1 CLK VSS VSS sg13_lv_nmos
xpd1 d1 CLK VDD VDD sg13_lv_pmos
xnd2 B d1 VSS VSS sg13_lv_nmos
xpd2 B d1 VDD VDD sg13_lv_pmos
xno X Y VSS VSS sg13_lv_nmos
xpo X Y VDD VDD sg13_lv_pmos
xnb nm B VSS VSS sg13_lv_nmos
xna Y CLK nm VSS sg13_lv_nmos
xpb pm B VDD VDD sg13_lv_pmos
xpa Y CLK pm VDD sg13_lv_pmos
xnk Y X VSS VSS sg13_lv_nmos
xpk Y X VDD VDD sg13_lv_pmos
.ends
