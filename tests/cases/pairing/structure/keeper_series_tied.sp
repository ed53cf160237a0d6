* each side of the keeper two devices in series, both C-element inputs on A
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
xnb nm A VSS VSS sg13_lv_nmos
xna Y A nm VSS sg13_lv_nmos
xpb pm A VDD VDD sg13_lv_pmos
xpa Y A pm VDD sg13_lv_pmos
xnk1 Y X nk VSS sg13_lv_nmos
xnk2 nk X VSS VSS sg13_lv_nmos
xpk1 Y X pk VDD sg13_lv_pmos
xpk2 pk X VDD VDD sg13_lv_pmos
.ends
