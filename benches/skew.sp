skew rows: hfo_invhs_4 trip point and rise over fall at 60 fF, hfo_clkbuf_6 mismatch at 90 fF, 50 ps slew
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0

* Each block headed by a cell's name belongs to that cell alone, so that a sizing study can
* run the deck with one cell (spice_run.bench_for).

* hfo_invhs_4
.param slew=50p
.param load=60f
.param ramp={slew/0.6}
xdut Y A VDD VSS hfo_invhs_4
cload Y 0 {load}
vfrac frac 0 pwl(0 0 200p 0 {200p+ramp} 1 1.2n 1 {1.2n+ramp} 0)
ein A 0 frac 0 {vdd}

* hfo_clkbuf_6
.param clk6_slew=50p
.param clk6_load=90f
.param clk6_ramp={clk6_slew/0.6}
xclk6 clk6_x clk6_a VDD VSS hfo_clkbuf_6
cclk6 clk6_x 0 {clk6_load}
vclk6 clk6_frac 0 pwl(0 0 200p 0 {200p+clk6_ramp} 1 1.2n 1 {1.2n+clk6_ramp} 0)
eclk6 clk6_a 0 clk6_frac 0 {vdd}

* The inputs are ramps of the fraction of vdd. The slew is the kit Liberty's 20 to 80 % time,
* so the linear ramp from rail to rail takes slew/0.6.

.control
set num_threads=1

* hfo_invhs_4
dc vfrac 0 1 0.2m
meas dc hfo_invhs_4_trip when v(y)=v(a)

* both edges of every cell; delays and slews go to a file, so only the figures print as name = value
tran 0.5p 2.4n

* hfo_invhs_4
let half = v(vdd)[0]/2
meas tran fall_delay trig v(frac) val=0.5 rise=1 targ v(y) val=$&half fall=1 >> delays.txt
meas tran rise_delay trig v(frac) val=0.5 fall=1 targ v(y) val=$&half rise=1 >> delays.txt
let hfo_invhs_4_rise_over_fall = rise_delay/fall_delay
print hfo_invhs_4_rise_over_fall

* hfo_clkbuf_6
let clk6_half = v(vdd)[0]*0.5
let clk6_low = v(vdd)[0]*0.2
let clk6_high = v(vdd)[0]*0.8
meas tran clk6_rise_delay trig v(clk6_frac) val=0.5 rise=1 targ v(clk6_x) val=$&clk6_half rise=1 >> delays.txt
meas tran clk6_fall_delay trig v(clk6_frac) val=0.5 fall=1 targ v(clk6_x) val=$&clk6_half fall=1 >> delays.txt
meas tran clk6_rise_slew trig v(clk6_x) val=$&clk6_low rise=1 targ v(clk6_x) val=$&clk6_high rise=1 >> delays.txt
meas tran clk6_fall_slew trig v(clk6_x) val=$&clk6_high fall=1 targ v(clk6_x) val=$&clk6_low fall=1 >> delays.txt
let hfo_clkbuf_6_delay_mismatch = abs(clk6_rise_delay - clk6_fall_delay)/(0.5*(clk6_rise_delay + clk6_fall_delay))
let hfo_clkbuf_6_slew_mismatch = abs(clk6_rise_slew - clk6_fall_slew)/(0.5*(clk6_rise_slew + clk6_fall_slew))
print hfo_clkbuf_6_delay_mismatch
print hfo_clkbuf_6_slew_mismatch

.endc

.end
