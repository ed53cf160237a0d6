* clkfilt_nobuf: the filter with no input buffer, CLK on the C-element and the stage; CLK has no pin

.SUBCKT clkfilt_nobuf
+ CLK X VDD VSS
* No parameters

xnmos_d1
+ d1 CLK VSS VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.35u' ng='1' m='1'

xpmos_d1
+ d1 CLK VDD VDD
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

xnmos_b
+ nstack B VSS VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.13u' ng='1' m='1'

xnmos_a
+ Y CLK nstack VSS
+ sg13_lv_nmos
+ w='0.33u' l='0.13u' ng='1' m='1'

xpmos_b
+ pstack B VDD VDD
+ sg13_lv_pmos
+ w='1.04u' l='0.13u' ng='1' m='1'

xpmos_a
+ Y CLK pstack VDD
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
