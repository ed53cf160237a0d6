* clkfilt_load: cleat_clkfilt_2 as extracted, into 0.6 pF at ss
* Run it from the project's root with ngspice -b beside the kit's .spiceinit, with PDK=ihp-sg13g2,
* after make extracted; 0.6 pF is the last load of the drive-2 Liberty tables.

.lib cornerMOSlv.lib mos_ss
.include build/extracted/cleat_clkfilt_2.spice
.temp 125

vdd VDD 0 1.08
vss VSS 0 0
vin CLK 0 pwl(0 0 1n 0 1.02n 1.08 12n 1.08 12.02n 0)
xfilter CLK X VDD VSS cleat_clkfilt_2
cload X 0 0.6p

.control
set num_threads=1
tran 2p 24n
meas tran clk_to_x_rise trig v(CLK) val=0.54 rise=1 targ v(X) val=0.54 rise=1
meas tran clk_to_x_fall trig v(CLK) val=0.54 fall=1 targ v(X) val=0.54 fall=1
meas tran y_at_4ns find v(xfilter.y) at=4n
meas tran x_at_9ns find v(X) at=9n
.endc
.end
