# wldec: EN to WL[k] arrival on the extracted parasitics, address held by case analysis
# sta -no_init -exit block/wldec/access_sta.tcl, with HFO_LIBERTY (list), HFO_NETLIST, HFO_SPEF,
# HFO_ADDRESS, HFO_WL_LOAD (pF) and HFO_TRANSITION (ns) set
foreach library $env(HFO_LIBERTY) {
  read_liberty $library
}
read_verilog $env(HFO_NETLIST)
link_design wldec
read_spef $env(HFO_SPEF)

set address $env(HFO_ADDRESS)
set_input_transition $env(HFO_TRANSITION) [all_inputs]
set_load -pin_load $env(HFO_WL_LOAD) [get_ports WL*]
foreach bit {0 1 2} {
  set_case_analysis [expr {($address >> $bit) & 1}] [get_ports "A\[$bit\]"]
}

report_parasitic_annotation -report_unannotated
set line [get_ports "WL\[$address\]"]
puts "edge rise"
report_checks -unconstrained -rise_from [get_ports EN] -to $line -format full -digits 4
puts "edge fall"
report_checks -unconstrained -fall_from [get_ports EN] -to $line -format full -digits 4
