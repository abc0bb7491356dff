word-line load: gate charge of the access devices of 128 bit cells at the end of a word line
.lib cornerMOSlv.lib mos_tt
.option seed=1
.temp 25
.param vdd=1.2

* RM_IHPSG13_256x32_c2_1P_BITKIT_CELL has two sg13_lv_nmos access devices (w = 0.3 um, l = 0.13 um)
* gated by the word line. During a read both bit lines are precharged to vdd; one device of
* each cell sees the stored 0, the other the stored 1.
vbit bit 0 {vdd}
vline line_source 0 pwl(0 0 1n 0 2n {vdd})
vsense line_source line 0
xzero bit line 0 0 sg13_lv_nmos w=0.3u l=0.13u m=128
xone bit line bit 0 sg13_lv_nmos w=0.3u l=0.13u m=128

.control
tran 1p 3n
meas tran charge integ i(vsense) from=0.5n to=2.5n
let load_ff = charge/1.2*1e15
print load_ff
.endc
.end
