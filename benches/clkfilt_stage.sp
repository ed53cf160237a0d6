* clkfilt_stage: A to B through the delay stage of cleat_clkfilt_2 at ff
* Run it with ngspice -b beside the kit's .spiceinit, with PDK=ihp-sg13g2; sizes follow schematics/cleat_clkfilt_2.py.

.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32
.option reltol=1e-4

vdd VDD 0 {vdd}
va A 0 pwl(0 0 1n 0 1.03n {vdd} 4n {vdd} 4.03n 0)

* d1 and d2
xnmos_d1 d1 A 0 0 sg13_lv_nmos w=0.33u l=0.35u
xpmos_d1 d1 A VDD VDD sg13_lv_pmos w=0.36u l=0.35u
xnmos_d2 B d1 0 0 sg13_lv_nmos w=0.74u l=1.20u
xpmos_d2 B d1 VDD VDD sg13_lv_pmos w=1.04u l=1.20u

* the C-element's B devices, as gate load only
xnmos_b VSS_B B 0 0 sg13_lv_nmos w=0.33u l=0.13u
xpmos_b VDD_B B VDD VDD sg13_lv_pmos w=0.94u l=0.13u
vss_b VSS_B 0 0
vdd_b VDD_B 0 {vdd}

* a self-biased copy of d2 for its switching threshold
xnmos_trip trip trip 0 0 sg13_lv_nmos w=0.74u l=1.20u
xpmos_trip trip trip VDD VDD sg13_lv_pmos w=1.04u l=1.20u

.tran 1p 8n 0 2p
.meas tran stage_rise trig v(A) val={vdd/2} rise=1 targ v(B) val={vdd/2} rise=1
.meas tran stage_fall trig v(A) val={vdd/2} fall=1 targ v(B) val={vdd/2} fall=1
.meas tran d1_fall trig v(A) val={vdd/2} rise=1 targ v(d1) val={vdd/2} fall=1
.meas tran d1_rise trig v(A) val={vdd/2} fall=1 targ v(d1) val={vdd/2} rise=1
.meas tran d1_at_b_rise find v(d1) when v(B)={vdd/2} rise=1
.meas tran d1_at_b_fall find v(d1) when v(B)={vdd/2} fall=1
.meas tran d2_trip find v(trip) at=0.5n
.end
