* clkfilt_stage_between: cleat_clkfilt_2 with d2 at l = 1.02 um

.SUBCKT clkfilt_stage_between
+ CLK X VDD VSS
* No parameters

xnmos_inv1
+ Ab CLK VSS VSS
+ sg13_lv_nmos
+ w='0.74u' l='0.13u' ng='1' m='1'

xpmos_inv1
+ Ab CLK VDD VDD
+ sg13_lv_pmos
+ w='0.33u' l='0.13u' ng='1' m='1'

xnmos_inv2
+ A Ab VSS VSS
+ sg13_lv_nmos
+ w='0.74u' l='0.13u' ng='1' m='1'

xpmos_inv2
+ A Ab VDD VDD
+ sg13_lv_pmos
+ w='0.33u' l='0.13u' ng='1' m='1'

xnmos_d1
+ d1 A VSS VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.35u' ng='1' m='1'

xpmos_d1
+ d1 A VDD VDD
+ sg13_lv_pmos
+ w='0.33u' l='0.35u' ng='1' m='1'

xnmos_d2
+ B d1 VSS VSS
+ sg13_lv_nmos
+ w='0.4u' l='1.02u' ng='1' m='1'

xpmos_d2
+ B d1 VDD VDD
+ sg13_lv_pmos
+ w='1.04u' l='1.02u' ng='1' m='1'

xnmos_b
+ nstack B VSS VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.13u' ng='1' m='1'

xnmos_a
+ Y A nstack VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.13u' ng='1' m='1'

xpmos_b
+ pstack B VDD VDD
+ sg13_lv_pmos
+ w='1.04u' l='0.13u' ng='1' m='1'

xpmos_a
+ Y A pstack VDD
+ sg13_lv_pmos
+ w='1.04u' l='0.13u' ng='1' m='1'

xnmos_keep
+ Y X VSS VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.56u' ng='1' m='1'

xpmos_keep
+ Y X VDD VDD
+ sg13_lv_pmos
+ w='1.04u' l='0.56u' ng='1' m='1'

xnmos_out
+ X Y VSS VSS
+ sg13_lv_nmos
+ w='1.2u' l='0.13u' ng='2' m='1'

xpmos_out
+ X Y VDD VDD
+ sg13_lv_pmos
+ w='2.08u' l='0.13u' ng='2' m='1'

.ENDS
