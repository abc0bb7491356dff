hfo_invhs_4 trip point and rise over fall, 50 ps slew, 60 fF
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
.param slew=50p
.param load=60f
.param ramp={slew/0.6}

xdut Y A VDD VSS hfo_invhs_4
vdd VDD 0 {vdd}
vss VSS 0 0
cload Y 0 {load}

* input as a fraction of vdd
* slew is the kit Liberty's 20 to 80 % time, so the linear ramp from rail to rail takes slew/0.6
vfrac frac 0 pwl(0 0 200p 0 {200p+ramp} 1 1.2n 1 {1.2n+ramp} 0)
ein A 0 frac 0 {vdd}

.control
set num_threads=1

* trip point
dc vfrac 0 1 0.2m
meas dc hfo_invhs_4_trip when v(y)=v(a)

* both edges
tran 0.5p 2.4n
let half = v(vdd)[0]/2
* the delays go to a file, so that only the two figures print as name = value
meas tran fall_delay trig v(frac) val=0.5 rise=1 targ v(y) val=$&half fall=1 >> delays.txt
meas tran rise_delay trig v(frac) val=0.5 fall=1 targ v(y) val=$&half rise=1 >> delays.txt
let hfo_invhs_4_rise_over_fall = rise_delay/fall_delay
print hfo_invhs_4_rise_over_fall
.endc

.end
