word-line load: gate charge of the access devices of the bit cells on one word line

* The bit cell has two access devices gated by the word line. benches/wordline_load.py puts in
* their model and size and the bit cells on a word line from the word-line facts. During a read
* both bit lines are precharged to vdd; one device of each cell sees the stored 0, the other the
* stored 1.
vbit bit 0 {vdd}
vline line_source 0 pwl(0 0 1n 0 2n {vdd})
vsense line_source line 0
xzero bit line 0 0 @ZERO@
xone bit line bit 0 @ONE@

* the corner's vdd, for the control block
.csparam vdd={vdd}

.control
tran 1p 3n
meas tran charge integ i(vsense) from=0.5n to=2.5n
let load_ff = charge/vdd*1e15
print load_ff
.endc
.end
