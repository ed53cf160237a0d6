* cleat_inv_1 A to Y at tt (1.20 V, 25 C), input slew 0.174 ns, load 0.039 pF

* cornerMOSlv.lib is found on the sourcepath that the kit's .spiceinit sets from PDK_ROOT and PDK.
* The test replaces @NETLIST@ with the path of build/extracted/cleat_inv_1.spice.
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

vdd vdd 0 1.2

* A slew of 0.174 ns from 20% to 80% is a straight ramp of 0.174 / 0.6 = 0.29 ns from 0 to 100%
* A rises at 0.10 ns and falls at 2.10 ns
va a 0 pwl(0 0 0.10n 0 0.39n 1.2 2.10n 1.2 2.39n 0)

cload y 0 0.039p
xdut a y vdd 0 cleat_inv_1

* delay at 50%, transition from 20% to 80%
.meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1

.tran 1p 4.1n 0 1p
.end
