# Keep every instance of the generated netlist before floorplan.tcl runs remove_buffers or
# repair_timing, which would otherwise swap or drop them.
set_dont_touch [get_cells *]
