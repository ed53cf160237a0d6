* balance: rise and fall delay of each clock cell into four of its own inputs
* A clock cell of the same kind drives the one under test, so its input edge is a real one.

vin clk 0 pulse(0 {vdd} 0.2n 0.05n 0.05n 3n 6n)

* cleat_clkbuf_2
xdrive_clkbuf_2 clk a_clkbuf_2 VDD 0 cleat_clkbuf_2
xdut_clkbuf_2 a_clkbuf_2 x_clkbuf_2 VDD 0 cleat_clkbuf_2
xload1_clkbuf_2 x_clkbuf_2 o1_clkbuf_2 VDD 0 cleat_clkbuf_2
xload2_clkbuf_2 x_clkbuf_2 o2_clkbuf_2 VDD 0 cleat_clkbuf_2
xload3_clkbuf_2 x_clkbuf_2 o3_clkbuf_2 VDD 0 cleat_clkbuf_2
xload4_clkbuf_2 x_clkbuf_2 o4_clkbuf_2 VDD 0 cleat_clkbuf_2

* cleat_clkfilt_2: X = CLK, so each edge of a_clkfilt_2 causes the edge of the same sense on
* x_clkfilt_2; the n-th edge of each sense on the input causes the n-th on the output, since the
* filter swallows none of these 3 ns pulses
xdrive_clkfilt_2 clk a_clkfilt_2 VDD 0 cleat_clkfilt_2
xdut_clkfilt_2 a_clkfilt_2 x_clkfilt_2 VDD 0 cleat_clkfilt_2
xload1_clkfilt_2 x_clkfilt_2 o1_clkfilt_2 VDD 0 cleat_clkfilt_2
xload2_clkfilt_2 x_clkfilt_2 o2_clkfilt_2 VDD 0 cleat_clkfilt_2
xload3_clkfilt_2 x_clkfilt_2 o3_clkfilt_2 VDD 0 cleat_clkfilt_2
xload4_clkfilt_2 x_clkfilt_2 o4_clkfilt_2 VDD 0 cleat_clkfilt_2

vdd VDD 0 {vdd}

* the second period, after the driver has settled; a third leaves room for a slow cell at ss
.tran 5p 18n
.meas tran rise_clkbuf_2 trig v(a_clkbuf_2) val={vdd/2} rise=2 targ v(x_clkbuf_2) val={vdd/2} rise=2
.meas tran fall_clkbuf_2 trig v(a_clkbuf_2) val={vdd/2} fall=2 targ v(x_clkbuf_2) val={vdd/2} fall=2
.meas tran cleat_clkbuf_2_pct param='abs(rise_clkbuf_2 - fall_clkbuf_2) / ((rise_clkbuf_2 + fall_clkbuf_2) / 2) * 100'
.meas tran rise_clkfilt_2 trig v(a_clkfilt_2) val={vdd/2} rise=2 targ v(x_clkfilt_2) val={vdd/2} rise=2
.meas tran fall_clkfilt_2 trig v(a_clkfilt_2) val={vdd/2} fall=2 targ v(x_clkfilt_2) val={vdd/2} fall=2
.meas tran cleat_clkfilt_2_pct param='abs(rise_clkfilt_2 - fall_clkfilt_2) / ((rise_clkfilt_2 + fall_clkfilt_2) / 2) * 100'
.end
