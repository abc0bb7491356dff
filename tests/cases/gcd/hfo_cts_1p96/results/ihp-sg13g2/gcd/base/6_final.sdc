###############################################################################
# Created by write_sdc
###############################################################################
current_design gcd
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name core_clock -period 1.9600 [get_ports {clk}]
set_propagated_clock [get_clocks {core_clock}]
set_input_delay 0.3920 -clock [get_clocks {core_clock}] -add_delay [get_ports {req_msg[0]}]
