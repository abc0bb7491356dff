driver waveform: one sg13g2_inv_1 driver per load behind a shared chain, each capturing a falling and a rising edge
.lib cornerMOSlv.lib mos_tt

* benches/driver_waveform.py adds the extracted sg13g2_inv_1, the corner and the measures. Two
* sg13g2_inv_1 behind a 50 ps ramp shape the drivers' common input. Each driver carries the input
* of one more sg13g2_inv_1, and the middle and heavy drivers a capacitor too.
.param vdd=1.2
.param ramp={50p/0.6}
.param middle_cap=37f
.param heavy_cap=600f

vdd VDD 0 {vdd}
vss VSS 0 0
vsource s 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 40n {vdd} {40n+ramp} 0)
xstage1 a s VDD VSS sg13g2_inv_1
xstage2 b a VDD VSS sg13g2_inv_1

* light
xlight light b VDD VSS sg13g2_inv_1
xlight_receiver light_out light VDD VSS sg13g2_inv_1

* middle
xmiddle middle b VDD VSS sg13g2_inv_1
xmiddle_receiver middle_out middle VDD VSS sg13g2_inv_1
cmiddle middle 0 {middle_cap}

* heavy
xheavy heavy b VDD VSS sg13g2_inv_1
xheavy_receiver heavy_out heavy VDD VSS sg13g2_inv_1
cheavy heavy 0 {heavy_cap}

* The drivers fall after 1 ns and rise after 40 ns. The heavy driver's edges take about 13 ns to
* come within 0.1 % of the rail, which both windows leave room for. Steps of at most 0.5 ps give
* the light edges, about 20 ps long, forty points each.
.control
set num_threads=1
tran 0.25p 80n 0 0.5p
@MEASURES@
.endc
.end
