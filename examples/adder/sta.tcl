# Time a mapped adder4 with OpenSTA
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set driver sky130_fd_sc_hd__inv_1

# read the cells and the netlist
read_liberty $liberty
read_verilog $netlist
link_design adder4

# drive every input from an inverter and load every output with four
set_driving_cell -lib_cell $driver -pin Y [all_inputs]
set_load [expr {4 * [get_property [get_lib_pins */$driver/A] capacitance]}] [all_outputs]

# report the worst path
# The adder has no clock, so its paths are unconstrained, the worst is the latest arrival, and
# only combinational loops are checked.
check_setup -verbose -loops
report_checks -unconstrained -path_delay max -fields {slew cap input_pins} -digits 4
set worst [lindex [find_timing_paths -unconstrained -path_delay max] 0]
set arrival [get_property [lindex [get_property $worst points] end] arrival]
set startpoint [get_full_name [get_property $worst startpoint]]
set endpoint [get_full_name [get_property $worst endpoint]]
puts "worst arrival [format %.4f $arrival] ns, $startpoint to $endpoint"
