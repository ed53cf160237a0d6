* A is driven from B and B from A, so each input feeds the other
.subckt f CLK X VDD VSS
xn1 Ab CLK VSS VSS sg13_lv_nmos
xp1 Ab CLK VDD VDD sg13_lv_pmos
xn2 A B VSS VSS sg13_lv_nmos
xp2 A B VDD VDD sg13_lv_pmos
xnd1 d1 A VSS VSS sg13_lv_nmos
xpd1 d1 A VDD VDD sg13_lv_pmos
xnd2 B d1 VSS VSS sg13_lv_nmos
xpd2 B d1 VDD VDD sg13_lv_pmos
xno X Y VSS VSS sg13_lv_nmos
xpo X Y VDD VDD sg13_lv_pmos
xnb nm B VSS VSS sg13_lv_nmos
xna Y A nm VSS sg13_lv_nmos
xpb pm B VDD VDD sg13_lv_pmos
xpa Y A pm VDD sg13_lv_pmos
xnk Y X VSS VSS sg13_lv_nmos
xpk Y X VDD VDD sg13_lv_pmos
.ends
