behind a driver: a kit sg13g2_inv_1 chain drives one extracted cell at one load
.lib cornerMOSlv.lib mos_tt

* benches/behind_driver.py adds the extracted cells, the corner and the cell under test. Two
* sg13g2_inv_1 behind a 50 ps ramp shape the input of a third, whose output, with the shaping
* capacitor, is the cell's input. The shaping capacitor sets the input's 20 to 80 % time.
.param vdd=1.2
.param ramp={50p/0.6}
.param shaping=20f
.param load=100f

vdd VDD 0 {vdd}
vss VSS 0 0
vsource s 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
xstage1 a s VDD VSS sg13g2_inv_1
xstage2 b a VDD VSS sg13g2_inv_1
xdriver in b VDD VSS sg13g2_inv_1
cshaping in 0 {shaping}
@CELL@
cload out 0 {load}

* The cell's input falls after 1 ns and rises after 6 ns. At the loads of this bench the output
* settles within 2 ns.
.control
set num_threads=1
tran 0.25p 11n 0 0.5p
@MEASURES@
.endc
.end
