* char_nand2, ports continued on a second line
.subckt char_nand2 A B Y
+ VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.04u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=1.04u l=0.13u
X2 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
X3 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends char_nand2
