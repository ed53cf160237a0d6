* B is the NAND of d1 and Ab, so it is reached from CLK around the stage
.subckt f CLK X VDD VSS
xn1 Ab CLK VSS VSS sg13_lv_nmos
xp1 Ab CLK VDD VDD sg13_lv_pmos
xn2 A Ab VSS VSS sg13_lv_nmos
xp2 A Ab VDD VDD sg13_lv_pmos
xnd1 d1 A VSS VSS sg13_lv_nmos
xpd1 d1 A VDD VDD sg13_lv_pmos
xnd2a B d1 s2 VSS sg13_lv_nmos
xnd2b s2 Ab VSS VSS sg13_lv_nmos
xpd2a B d1 VDD VDD sg13_lv_pmos
xpd2b B Ab VDD VDD sg13_lv_pmos
xno X Y VSS VSS sg13_lv_nmos
xpo X Y VDD VDD sg13_lv_pmos
xnb nm B VSS VSS sg13_lv_nmos
xna Y A nm VSS sg13_lv_nmos
xpb pm B VDD VDD sg13_lv_pmos
xpa Y A pm VDD sg13_lv_pmos
xnk Y X VSS VSS sg13_lv_nmos
xpk Y X VDD VDD sg13_lv_pmos
.ends
