* B from CLK through a buffer and three inverters of its own, not through A
.subckt f CLK X VDD VSS
xn1 Ab CLK VSS VSS sg13_lv_nmos
xp1 Ab CLK VDD VDD sg13_lv_pmos
xn2 A Ab VSS VSS sg13_lv_nmos
xp2 A Ab VDD VDD sg13_lv_pmos
xn3 Cb CLK VSS VSS sg13_lv_nmos
xp3 Cb CLK VDD VDD sg13_lv_pmos
xnd1 d1 Cb VSS VSS sg13_lv_nmos
xpd1 d1 Cb VDD VDD sg13_lv_pmos
xnd2 d2 d1 VSS VSS sg13_lv_nmos
xpd2 d2 d1 VDD VDD sg13_lv_pmos
xnd3 B d2 VSS VSS sg13_lv_nmos
xpd3 B d2 VDD VDD sg13_lv_pmos
xno X Y VSS VSS sg13_lv_nmos
xpo X Y VDD VDD sg13_lv_pmos
xnb nm B VSS VSS sg13_lv_nmos
xna Y A nm VSS sg13_lv_nmos
xpb pm B VDD VDD sg13_lv_pmos
xpa Y A pm VDD sg13_lv_pmos
xnk Y X VSS VSS sg13_lv_nmos
xpk Y X VDD VDD sg13_lv_pmos
.ends
