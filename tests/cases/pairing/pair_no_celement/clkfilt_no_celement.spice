* clkfilt_no_celement: the input buffer and delay stage of cleat_clkfilt_2 into one output inverter

.SUBCKT clkfilt_no_celement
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
+ w='0.4u' l='1.2u' ng='1' m='1'

xpmos_d2
+ B d1 VDD VDD
+ sg13_lv_pmos
+ w='1.04u' l='1.2u' ng='1' m='1'

xnmos_out
+ X B VSS VSS
+ sg13_lv_nmos
+ w='0.6u' l='0.13u' ng='1' m='1'

xpmos_out
+ X B VDD VDD
+ sg13_lv_pmos
+ w='1.04u' l='0.13u' ng='1' m='1'

.ENDS
