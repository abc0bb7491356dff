inbetween: in-between drives against their kit neighbours, extracted, 15 fF per unit of our drive, 50 ps slew
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
vss VSS 0 0

* The input slew is the kit Liberty's 20 to 80 % time, so the linear ramp from rail to rail takes
* slew/0.6 (83.3 ps). Every device shares the input, has a VDD source of its own and drives its
* load through a 0 V source that gives the charge into the load.
.param slew=50p
.param ramp={slew/0.6}
.param load3=45f
.param load6=90f
vfrac frac 0 pwl(0 0 1n 0 {1n+ramp} 1 6n 1 {6n+ramp} 0)
ein A 0 frac 0 {vdd}

* hfo_inv_3
vinv3 inv3_vdd 0 {vdd}
xinv3 inv3_y A inv3_vdd VSS hfo_inv_3
vinv3_load inv3_y inv3_l 0
cinv3 inv3_l 0 {load3}

* sg13g2_inv_2
vkinv2 kinv2_vdd 0 {vdd}
xkinv2 kinv2_y A kinv2_vdd VSS sg13g2_inv_2
vkinv2_load kinv2_y kinv2_l 0
ckinv2 kinv2_l 0 {load3}

* sg13g2_inv_4
vkinv4 kinv4_vdd 0 {vdd}
xkinv4 kinv4_y A kinv4_vdd VSS sg13g2_inv_4
vkinv4_load kinv4_y kinv4_l 0
ckinv4 kinv4_l 0 {load3}

* hfo_buf_6
vbuf6 buf6_vdd 0 {vdd}
xbuf6 buf6_y A buf6_vdd VSS hfo_buf_6
vbuf6_load buf6_y buf6_l 0
cbuf6 buf6_l 0 {load6}

* hfo_clkbuf_6
vclk6 clk6_vdd 0 {vdd}
xclk6 clk6_y A clk6_vdd VSS hfo_clkbuf_6
vclk6_load clk6_y clk6_l 0
cclk6 clk6_l 0 {load6}

* sg13g2_buf_4
vkbuf4 kbuf4_vdd 0 {vdd}
xkbuf4 kbuf4_y A kbuf4_vdd VSS sg13g2_buf_4
vkbuf4_load kbuf4_y kbuf4_l 0
ckbuf4 kbuf4_l 0 {load6}

* sg13g2_buf_8
vkbuf8 kbuf8_vdd 0 {vdd}
xkbuf8 kbuf8_y A kbuf8_vdd VSS sg13g2_buf_8
vkbuf8_load kbuf8_y kbuf8_l 0
ckbuf8 kbuf8_l 0 {load6}

* The input rises at 1 ns and falls at 6 ns. Each edge's window is 5 ns long (0.5 to 5.5 ns and
* 5.5 to 10.5 ns), and every output has settled well before its window ends. The leakage of the
* input-low state is read over 0.1 to 0.9 ns and that of the input-high state over the last ns
* before the fall. Crossings, charges and currents go to measures.txt, and
* benches/inbetween_figures.py (the bench's post) works the ratios out of them.

.control
set num_threads=1

tran 1p 11n

let supply = v(inv3_vdd)[0]
let half = supply*0.5
meas tran inbetween_vdd find v(inv3_vdd) at=0.5n >> measures.txt
meas tran input_rise_at when v(a)=$&half rise=1 >> measures.txt
meas tran input_fall_at when v(a)=$&half fall=1 >> measures.txt

foreach device inv3 kinv2 kinv4 buf6 clk6 kbuf4 kbuf8
  meas tran {$device}_rise_at when v({$device}_y)=$&half rise=1 >> measures.txt
  meas tran {$device}_fall_at when v({$device}_y)=$&half fall=1 >> measures.txt
  meas tran {$device}_first_charge integ i(v{$device}) from=0.5n to=5.5n >> measures.txt
  meas tran {$device}_second_charge integ i(v{$device}) from=5.5n to=10.5n >> measures.txt
  meas tran {$device}_first_load integ i(v{$device}_load) from=0.5n to=5.5n >> measures.txt
  meas tran {$device}_second_load integ i(v{$device}_load) from=5.5n to=10.5n >> measures.txt
  meas tran {$device}_low_leak avg i(v{$device}) from=0.1n to=0.9n >> measures.txt
  meas tran {$device}_high_leak avg i(v{$device}) from=4.9n to=5.9n >> measures.txt
end

.endc

.end
