wldec access: one read access of the extracted block, EN high then low with the address held
.lib cornerMOSlv.lib mos_tt

* benches/access.py adds the extracted block, the corner and the address bits a0 to a2, names
* the selected word line in the measures below and takes the input transition from the block's SDC
.param vdd=1.2
.option rshunt=1e12

* Magic leaves a few metal pieces unconnected (marked FLOATING); the shunt above gives them a
* DC path. 1e12 ohm on every node draws well under a femtojoule in this window.

* Word-line load at each corner, the gates of one word line's bit cells as benches/wordline_load.py
* measures them. benches/access.py picks the load of the run's corner.
.param wl_load_typ_1p20V_25C=105f
.param wl_load_slow_1p08V_25C=101f
.param wl_load={wl_load_@CORNER@}

* EN ramps 0 to vdd in the transition / 0.6, so that the SDC's transition spans 20 % to 80 %,
* the Liberty's slew thresholds. The energy is integrated from 0.25 ns to 5.5 ns.
.param ramp={@TRANSITION@/0.6}
.param en_rise=0.5n
.param en_fall=3n

vdd VDD 0 {vdd}
vss VSS 0 0
va0 a0 0 {a0*vdd}
va1 a1 0 {a1*vdd}
va2 a2 0 {a2*vdd}
ven en 0 pwl(0 0 {en_rise} 0 {en_rise+ramp} {vdd} {en_fall} {vdd} {en_fall+ramp} 0)

* The block's netlist leaves out ORFS's decap and fill cells, which the ideal supply makes idle;
* make also runs address 0 once per variant on the netlist that keeps them, and the access report
* gives the difference.
xblock wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 a0 a1 a2 en VDD VSS wldec
cload0 wl0 0 {wl_load}
cload1 wl1 0 {wl_load}
cload2 wl2 0 {wl_load}
cload3 wl3 0 {wl_load}
cload4 wl4 0 {wl_load}
cload5 wl5 0 {wl_load}
cload6 wl6 0 {wl_load}
cload7 wl7 0 {wl_load}

.control
tran 10p 5.5n
* tmax stays at 10 ps; 1 ps steps gave the same delays within 0.05 % and took eight times longer

let selected = v(@SELECTED@)
let others = @OTHERS@
meas tran delay_rise trig v(en) val=@HALF@ rise=1 targ selected val=@HALF@ rise=1
meas tran delay_fall trig v(en) val=@HALF@ fall=1 targ selected val=@HALF@ fall=1
meas tran charge integ i(vdd) from=0.25n to=5.5n
meas tran selected_high max selected from=0.5n to=3n
meas tran selected_end find selected at=5.5n
meas tran others_max max others
.endc
.end
