* clkfilt_pulse: trapezoid pulses straight on CLK of the extracted cleat_clkfilt_2
* Each pulse is {w_...} wide at half VDD with 30 ps edges, and X drives four cleat_clkbuf_2 inputs
* as in the glitch search. tests/test_glitch_second.py puts in the models, the cells, vdd and
* the six widths: 0.9 times each polarity's longest swallowed pulse (hs, ls), which must be
* swallowed, 0.97 times each polarity's min_pulse_width (hb, lb), which must not swing X fully,
* and 1.1 times it (hp, lp), which must. The min_pulse_width pulses carry on X the capacitor
* that the search added where it found that polarity's figure, {cload_h} and {cload_l}. The test
* also sets stop, long enough for X to come back.

.param edge=30p start=500p

vdd VDD 0 {vdd}

* high pulses on a low clock
vhs clk_hs 0 pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd} {start+w_hs-edge/2} {vdd} {start+w_hs+edge/2} 0)
xdut_hs clk_hs x_hs VDD 0 cleat_clkfilt_2
xload1_hs x_hs o1_hs VDD 0 cleat_clkbuf_2
xload2_hs x_hs o2_hs VDD 0 cleat_clkbuf_2
xload3_hs x_hs o3_hs VDD 0 cleat_clkbuf_2
xload4_hs x_hs o4_hs VDD 0 cleat_clkbuf_2

vhp clk_hp 0 pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd} {start+w_hp-edge/2} {vdd} {start+w_hp+edge/2} 0)
xdut_hp clk_hp x_hp VDD 0 cleat_clkfilt_2
xload1_hp x_hp o1_hp VDD 0 cleat_clkbuf_2
xload2_hp x_hp o2_hp VDD 0 cleat_clkbuf_2
xload3_hp x_hp o3_hp VDD 0 cleat_clkbuf_2
xload4_hp x_hp o4_hp VDD 0 cleat_clkbuf_2
cadded_hp x_hp 0 {cload_h}

vhb clk_hb 0 pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd} {start+w_hb-edge/2} {vdd} {start+w_hb+edge/2} 0)
xdut_hb clk_hb x_hb VDD 0 cleat_clkfilt_2
xload1_hb x_hb o1_hb VDD 0 cleat_clkbuf_2
xload2_hb x_hb o2_hb VDD 0 cleat_clkbuf_2
xload3_hb x_hb o3_hb VDD 0 cleat_clkbuf_2
xload4_hb x_hb o4_hb VDD 0 cleat_clkbuf_2
cadded_hb x_hb 0 {cload_h}

* low pulses on a high clock
vls clk_ls 0 pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0 {start+w_ls-edge/2} 0 {start+w_ls+edge/2} {vdd})
xdut_ls clk_ls x_ls VDD 0 cleat_clkfilt_2
xload1_ls x_ls o1_ls VDD 0 cleat_clkbuf_2
xload2_ls x_ls o2_ls VDD 0 cleat_clkbuf_2
xload3_ls x_ls o3_ls VDD 0 cleat_clkbuf_2
xload4_ls x_ls o4_ls VDD 0 cleat_clkbuf_2

vlp clk_lp 0 pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0 {start+w_lp-edge/2} 0 {start+w_lp+edge/2} {vdd})
xdut_lp clk_lp x_lp VDD 0 cleat_clkfilt_2
xload1_lp x_lp o1_lp VDD 0 cleat_clkbuf_2
xload2_lp x_lp o2_lp VDD 0 cleat_clkbuf_2
xload3_lp x_lp o3_lp VDD 0 cleat_clkbuf_2
xload4_lp x_lp o4_lp VDD 0 cleat_clkbuf_2
cadded_lp x_lp 0 {cload_l}

vlb clk_lb 0 pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0 {start+w_lb-edge/2} 0 {start+w_lb+edge/2} {vdd})
xdut_lb clk_lb x_lb VDD 0 cleat_clkfilt_2
xload1_lb x_lb o1_lb VDD 0 cleat_clkbuf_2
xload2_lb x_lb o2_lb VDD 0 cleat_clkbuf_2
xload3_lb x_lb o3_lb VDD 0 cleat_clkbuf_2
xload4_lb x_lb o4_lb VDD 0 cleat_clkbuf_2
cadded_lb x_lb 0 {cload_l}

.tran 1p {stop} 0 5p
.meas tran width_hs trig v(clk_hs) val={vdd/2} rise=1 targ v(clk_hs) val={vdd/2} fall=1
.meas tran width_hp trig v(clk_hp) val={vdd/2} rise=1 targ v(clk_hp) val={vdd/2} fall=1
.meas tran width_ls trig v(clk_ls) val={vdd/2} fall=1 targ v(clk_ls) val={vdd/2} rise=1
.meas tran width_lp trig v(clk_lp) val={vdd/2} fall=1 targ v(clk_lp) val={vdd/2} rise=1
.meas tran width_hb trig v(clk_hb) val={vdd/2} rise=1 targ v(clk_hb) val={vdd/2} fall=1
.meas tran width_lb trig v(clk_lb) val={vdd/2} fall=1 targ v(clk_lb) val={vdd/2} rise=1
.meas tran peak_hs max v(x_hs) from={start} to={stop}
.meas tran peak_hp max v(x_hp) from={start} to={stop}
.meas tran peak_ls min v(x_ls) from={start} to={stop}
.meas tran peak_lp min v(x_lp) from={start} to={stop}
.meas tran peak_hb max v(x_hb) from={start} to={stop}
.meas tran peak_lb min v(x_lb) from={start} to={stop}
.meas tran end_hp find v(x_hp) at={stop-1p}
.meas tran end_lp find v(x_lp) at={stop-1p}
.end
