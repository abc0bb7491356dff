energy check: internal energy per output edge of every drawn cell, driven by kit inverters into kit gates and a capacitor
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0

* Every cell has its own supply, so that its current is integrated alone. Its input comes from two
* sg13g2_inv_1 behind a 50 ps ramp, and it drives four sg13g2_inv_4 inputs and 400 fF (150 fF for
* hfo_invhs_4, whose max_capacitance is 0.43 pF). The load
* passes through vCELL_load and the kit gates' share through vCELL_gates, both 0 V, to measure
* the charge the cell puts into them. The input rises at 10 ns and falls at 30 ns.
.param edge_ramp={50p/0.6}
.param load_cap=400f
.param invhs4_load_cap=150f

* hfo_inv_3
vinv3 inv3_vdd 0 {vdd}
vinv3_source inv3_s 0 pwl(0 0 10n 0 {10n+edge_ramp} {vdd} 30n {vdd} {30n+edge_ramp} 0)
xinv3_stage1 inv3_c inv3_s VDD VSS sg13g2_inv_1
xinv3_stage2 inv3_a inv3_c VDD VSS sg13g2_inv_1
xinv3 inv3_y inv3_a inv3_vdd VSS hfo_inv_3
vinv3_load inv3_y inv3_l 0
cinv3 inv3_l 0 {load_cap}
vinv3_gates inv3_l inv3_g 0
xinv3_gate1 inv3_g1 inv3_g VDD VSS sg13g2_inv_4
xinv3_gate2 inv3_g2 inv3_g VDD VSS sg13g2_inv_4
xinv3_gate3 inv3_g3 inv3_g VDD VSS sg13g2_inv_4
xinv3_gate4 inv3_g4 inv3_g VDD VSS sg13g2_inv_4

* hfo_invhs_4
vinvhs4 invhs4_vdd 0 {vdd}
vinvhs4_source invhs4_s 0 pwl(0 0 10n 0 {10n+edge_ramp} {vdd} 30n {vdd} {30n+edge_ramp} 0)
xinvhs4_stage1 invhs4_c invhs4_s VDD VSS sg13g2_inv_1
xinvhs4_stage2 invhs4_a invhs4_c VDD VSS sg13g2_inv_1
xinvhs4 invhs4_y invhs4_a invhs4_vdd VSS hfo_invhs_4
vinvhs4_load invhs4_y invhs4_l 0
cinvhs4 invhs4_l 0 {invhs4_load_cap}
vinvhs4_gates invhs4_l invhs4_g 0
xinvhs4_gate1 invhs4_g1 invhs4_g VDD VSS sg13g2_inv_4
xinvhs4_gate2 invhs4_g2 invhs4_g VDD VSS sg13g2_inv_4
xinvhs4_gate3 invhs4_g3 invhs4_g VDD VSS sg13g2_inv_4
xinvhs4_gate4 invhs4_g4 invhs4_g VDD VSS sg13g2_inv_4

* hfo_buf_6
vbuf6 buf6_vdd 0 {vdd}
vbuf6_source buf6_s 0 pwl(0 0 10n 0 {10n+edge_ramp} {vdd} 30n {vdd} {30n+edge_ramp} 0)
xbuf6_stage1 buf6_c buf6_s VDD VSS sg13g2_inv_1
xbuf6_stage2 buf6_a buf6_c VDD VSS sg13g2_inv_1
xbuf6 buf6_x buf6_a buf6_vdd VSS hfo_buf_6
vbuf6_load buf6_x buf6_l 0
cbuf6 buf6_l 0 {load_cap}
vbuf6_gates buf6_l buf6_g 0
xbuf6_gate1 buf6_g1 buf6_g VDD VSS sg13g2_inv_4
xbuf6_gate2 buf6_g2 buf6_g VDD VSS sg13g2_inv_4
xbuf6_gate3 buf6_g3 buf6_g VDD VSS sg13g2_inv_4
xbuf6_gate4 buf6_g4 buf6_g VDD VSS sg13g2_inv_4

* hfo_clkbuf_6
vclk6 clk6_vdd 0 {vdd}
vclk6_source clk6_s 0 pwl(0 0 10n 0 {10n+edge_ramp} {vdd} 30n {vdd} {30n+edge_ramp} 0)
xclk6_stage1 clk6_c clk6_s VDD VSS sg13g2_inv_1
xclk6_stage2 clk6_a clk6_c VDD VSS sg13g2_inv_1
xclk6 clk6_x clk6_a clk6_vdd VSS hfo_clkbuf_6
vclk6_load clk6_x clk6_l 0
cclk6 clk6_l 0 {load_cap}
vclk6_gates clk6_l clk6_g 0
xclk6_gate1 clk6_g1 clk6_g VDD VSS sg13g2_inv_4
xclk6_gate2 clk6_g2 clk6_g VDD VSS sg13g2_inv_4
xclk6_gate3 clk6_g3 clk6_g VDD VSS sg13g2_inv_4
xclk6_gate4 clk6_g4 clk6_g VDD VSS sg13g2_inv_4

* The edges are split halfway between the two output crossings, and the windows reach 10 ns before
* the first and after the second, where every output has settled. A window's energy is vdd times
* the charge drawn from the cell's own supply, less its leakage. Each static state leaks its mean
* current over 3 quiet ns (from the first window's start, and up to the split) for as long as the
* window spends in it, with the crossing as the boundary. The output-rising window also loses vdd
* times the charge that went into the load, so C_load is that charge over vdd, and the kit gates'
* share is taken the same way through vCELL_gates. Slews are 20 to 80 % of the input edge that
* causes the output edge. Crossings, charges and currents go to a file, so only the figures print
* as name = value, in fJ, ns and pF.

.control
set num_threads=1

* a 5 ps step moved no edge's energy by more than 1.2 % against 1 ps (hfo_inv_3's fall)
tran 5p 41n

let supply = v(VDD)[0]
let half = supply*0.5
let low = supply*0.2
let high = supply*0.8
let energy_check_vdd = supply
print energy_check_vdd

* hfo_inv_3
meas tran inv3_fall_at when v(inv3_y)=$&half fall=1 >> measures.txt
meas tran inv3_rise_at when v(inv3_y)=$&half rise=1 >> measures.txt
let inv3_start = inv3_fall_at - 10e-9
let inv3_quiet = inv3_start + 3e-9
let inv3_split = (inv3_fall_at + inv3_rise_at)/2
let inv3_settled = inv3_split - 3e-9
let inv3_end = inv3_rise_at + 10e-9
meas tran inv3_fall_charge integ i(vinv3) from=$&inv3_start to=$&inv3_split >> measures.txt
meas tran inv3_rise_charge integ i(vinv3) from=$&inv3_split to=$&inv3_end >> measures.txt
meas tran inv3_first_state avg i(vinv3) from=$&inv3_start to=$&inv3_quiet >> measures.txt
meas tran inv3_second_state avg i(vinv3) from=$&inv3_settled to=$&inv3_split >> measures.txt
meas tran inv3_load_charge integ i(vinv3_load) from=$&inv3_split to=$&inv3_end >> measures.txt
meas tran inv3_gate_charge integ i(vinv3_gates) from=$&inv3_split to=$&inv3_end >> measures.txt
meas tran inv3_input_rise trig v(inv3_a) val=$&low rise=1 targ v(inv3_a) val=$&high rise=1 >> measures.txt
meas tran inv3_input_fall trig v(inv3_a) val=$&high fall=1 targ v(inv3_a) val=$&low fall=1 >> measures.txt
let inv3_fall_leak = -inv3_first_state*(inv3_fall_at - inv3_start) - inv3_second_state*(inv3_split - inv3_fall_at)
let inv3_rise_leak = -inv3_second_state*(inv3_rise_at - inv3_split) - inv3_first_state*(inv3_end - inv3_rise_at)
let hfo_inv_3_rise_energy_fj = 1e15*supply*(-inv3_rise_charge - inv3_rise_leak - inv3_load_charge)
let hfo_inv_3_fall_energy_fj = 1e15*supply*(-inv3_fall_charge - inv3_fall_leak)
let hfo_inv_3_rise_slew_ns = 1e9*inv3_input_fall
let hfo_inv_3_fall_slew_ns = 1e9*inv3_input_rise
let hfo_inv_3_load_pf = 1e12*inv3_load_charge/supply
let hfo_inv_3_gates_pf = 1e12*inv3_gate_charge/supply
print hfo_inv_3_rise_energy_fj
print hfo_inv_3_fall_energy_fj
print hfo_inv_3_rise_slew_ns
print hfo_inv_3_fall_slew_ns
print hfo_inv_3_load_pf
print hfo_inv_3_gates_pf

* hfo_invhs_4
meas tran invhs4_fall_at when v(invhs4_y)=$&half fall=1 >> measures.txt
meas tran invhs4_rise_at when v(invhs4_y)=$&half rise=1 >> measures.txt
let invhs4_start = invhs4_fall_at - 10e-9
let invhs4_quiet = invhs4_start + 3e-9
let invhs4_split = (invhs4_fall_at + invhs4_rise_at)/2
let invhs4_settled = invhs4_split - 3e-9
let invhs4_end = invhs4_rise_at + 10e-9
meas tran invhs4_fall_charge integ i(vinvhs4) from=$&invhs4_start to=$&invhs4_split >> measures.txt
meas tran invhs4_rise_charge integ i(vinvhs4) from=$&invhs4_split to=$&invhs4_end >> measures.txt
meas tran invhs4_first_state avg i(vinvhs4) from=$&invhs4_start to=$&invhs4_quiet >> measures.txt
meas tran invhs4_second_state avg i(vinvhs4) from=$&invhs4_settled to=$&invhs4_split >> measures.txt
meas tran invhs4_load_charge integ i(vinvhs4_load) from=$&invhs4_split to=$&invhs4_end >> measures.txt
meas tran invhs4_gate_charge integ i(vinvhs4_gates) from=$&invhs4_split to=$&invhs4_end >> measures.txt
meas tran invhs4_input_rise trig v(invhs4_a) val=$&low rise=1 targ v(invhs4_a) val=$&high rise=1 >> measures.txt
meas tran invhs4_input_fall trig v(invhs4_a) val=$&high fall=1 targ v(invhs4_a) val=$&low fall=1 >> measures.txt
let invhs4_fall_leak = -invhs4_first_state*(invhs4_fall_at - invhs4_start) - invhs4_second_state*(invhs4_split - invhs4_fall_at)
let invhs4_rise_leak = -invhs4_second_state*(invhs4_rise_at - invhs4_split) - invhs4_first_state*(invhs4_end - invhs4_rise_at)
let hfo_invhs_4_rise_energy_fj = 1e15*supply*(-invhs4_rise_charge - invhs4_rise_leak - invhs4_load_charge)
let hfo_invhs_4_fall_energy_fj = 1e15*supply*(-invhs4_fall_charge - invhs4_fall_leak)
let hfo_invhs_4_rise_slew_ns = 1e9*invhs4_input_fall
let hfo_invhs_4_fall_slew_ns = 1e9*invhs4_input_rise
let hfo_invhs_4_load_pf = 1e12*invhs4_load_charge/supply
let hfo_invhs_4_gates_pf = 1e12*invhs4_gate_charge/supply
print hfo_invhs_4_rise_energy_fj
print hfo_invhs_4_fall_energy_fj
print hfo_invhs_4_rise_slew_ns
print hfo_invhs_4_fall_slew_ns
print hfo_invhs_4_load_pf
print hfo_invhs_4_gates_pf

* hfo_buf_6
meas tran buf6_rise_at when v(buf6_x)=$&half rise=1 >> measures.txt
meas tran buf6_fall_at when v(buf6_x)=$&half fall=1 >> measures.txt
let buf6_start = buf6_rise_at - 10e-9
let buf6_quiet = buf6_start + 3e-9
let buf6_split = (buf6_rise_at + buf6_fall_at)/2
let buf6_settled = buf6_split - 3e-9
let buf6_end = buf6_fall_at + 10e-9
meas tran buf6_rise_charge integ i(vbuf6) from=$&buf6_start to=$&buf6_split >> measures.txt
meas tran buf6_fall_charge integ i(vbuf6) from=$&buf6_split to=$&buf6_end >> measures.txt
meas tran buf6_first_state avg i(vbuf6) from=$&buf6_start to=$&buf6_quiet >> measures.txt
meas tran buf6_second_state avg i(vbuf6) from=$&buf6_settled to=$&buf6_split >> measures.txt
meas tran buf6_load_charge integ i(vbuf6_load) from=$&buf6_start to=$&buf6_split >> measures.txt
meas tran buf6_gate_charge integ i(vbuf6_gates) from=$&buf6_start to=$&buf6_split >> measures.txt
meas tran buf6_input_rise trig v(buf6_a) val=$&low rise=1 targ v(buf6_a) val=$&high rise=1 >> measures.txt
meas tran buf6_input_fall trig v(buf6_a) val=$&high fall=1 targ v(buf6_a) val=$&low fall=1 >> measures.txt
let buf6_rise_leak = -buf6_first_state*(buf6_rise_at - buf6_start) - buf6_second_state*(buf6_split - buf6_rise_at)
let buf6_fall_leak = -buf6_second_state*(buf6_fall_at - buf6_split) - buf6_first_state*(buf6_end - buf6_fall_at)
let hfo_buf_6_rise_energy_fj = 1e15*supply*(-buf6_rise_charge - buf6_rise_leak - buf6_load_charge)
let hfo_buf_6_fall_energy_fj = 1e15*supply*(-buf6_fall_charge - buf6_fall_leak)
let hfo_buf_6_rise_slew_ns = 1e9*buf6_input_rise
let hfo_buf_6_fall_slew_ns = 1e9*buf6_input_fall
let hfo_buf_6_load_pf = 1e12*buf6_load_charge/supply
let hfo_buf_6_gates_pf = 1e12*buf6_gate_charge/supply
print hfo_buf_6_rise_energy_fj
print hfo_buf_6_fall_energy_fj
print hfo_buf_6_rise_slew_ns
print hfo_buf_6_fall_slew_ns
print hfo_buf_6_load_pf
print hfo_buf_6_gates_pf

* hfo_clkbuf_6
meas tran clk6_rise_at when v(clk6_x)=$&half rise=1 >> measures.txt
meas tran clk6_fall_at when v(clk6_x)=$&half fall=1 >> measures.txt
let clk6_start = clk6_rise_at - 10e-9
let clk6_quiet = clk6_start + 3e-9
let clk6_split = (clk6_rise_at + clk6_fall_at)/2
let clk6_settled = clk6_split - 3e-9
let clk6_end = clk6_fall_at + 10e-9
meas tran clk6_rise_charge integ i(vclk6) from=$&clk6_start to=$&clk6_split >> measures.txt
meas tran clk6_fall_charge integ i(vclk6) from=$&clk6_split to=$&clk6_end >> measures.txt
meas tran clk6_first_state avg i(vclk6) from=$&clk6_start to=$&clk6_quiet >> measures.txt
meas tran clk6_second_state avg i(vclk6) from=$&clk6_settled to=$&clk6_split >> measures.txt
meas tran clk6_load_charge integ i(vclk6_load) from=$&clk6_start to=$&clk6_split >> measures.txt
meas tran clk6_gate_charge integ i(vclk6_gates) from=$&clk6_start to=$&clk6_split >> measures.txt
meas tran clk6_input_rise trig v(clk6_a) val=$&low rise=1 targ v(clk6_a) val=$&high rise=1 >> measures.txt
meas tran clk6_input_fall trig v(clk6_a) val=$&high fall=1 targ v(clk6_a) val=$&low fall=1 >> measures.txt
let clk6_rise_leak = -clk6_first_state*(clk6_rise_at - clk6_start) - clk6_second_state*(clk6_split - clk6_rise_at)
let clk6_fall_leak = -clk6_second_state*(clk6_fall_at - clk6_split) - clk6_first_state*(clk6_end - clk6_fall_at)
let hfo_clkbuf_6_rise_energy_fj = 1e15*supply*(-clk6_rise_charge - clk6_rise_leak - clk6_load_charge)
let hfo_clkbuf_6_fall_energy_fj = 1e15*supply*(-clk6_fall_charge - clk6_fall_leak)
let hfo_clkbuf_6_rise_slew_ns = 1e9*clk6_input_rise
let hfo_clkbuf_6_fall_slew_ns = 1e9*clk6_input_fall
let hfo_clkbuf_6_load_pf = 1e12*clk6_load_charge/supply
let hfo_clkbuf_6_gates_pf = 1e12*clk6_gate_charge/supply
print hfo_clkbuf_6_rise_energy_fj
print hfo_clkbuf_6_fall_energy_fj
print hfo_clkbuf_6_rise_slew_ns
print hfo_clkbuf_6_fall_slew_ns
print hfo_clkbuf_6_load_pf
print hfo_clkbuf_6_gates_pf

.endc

.end
