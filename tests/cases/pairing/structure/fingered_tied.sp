* both stacks of two fingers each, all four gates on A
.subckt f CLK X VDD VSS
xn1 Ab CLK VSS VSS sg13_lv_nmos
xp1 Ab CLK VDD VDD sg13_lv_pmos
xn2 A Ab VSS VSS sg13_lv_nmos
xp2 A Ab VDD VDD sg13_lv_pmos
xnd1 d1 A VSS VSS sg13_lv_nmos
xpd1 d1 A VDD VDD sg13_lv_pmos
xnd2 B d1 VSS VSS sg13_lv_nmos
xpd2 B d1 VDD VDD sg13_lv_pmos
xno X Y VSS VSS sg13_lv_nmos
xpo X Y VDD VDD sg13_lv_pmos
xnb1 nm A VSS VSS sg13_lv_nmos
xnb2 nm A VSS VSS sg13_lv_nmos
xna1 Y A nm VSS sg13_lv_nmos
xna2 Y A nm VSS sg13_lv_nmos
xpb1 pm A VDD VDD sg13_lv_pmos
xpb2 pm A VDD VDD sg13_lv_pmos
xpa1 Y A pm VDD sg13_lv_pmos
xpa2 Y A pm VDD sg13_lv_pmos
xnk Y X VSS VSS sg13_lv_nmos
xpk Y X VDD VDD sg13_lv_pmos
.ends
