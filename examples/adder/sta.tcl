# Time a mapped adder4 with OpenSTA
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set driver sky130_fd_sc_hd__inv_1

# read the cells and the netlist
read_liberty $liberty
read_verilog $netlist
link_design adder4

# constrain the ports against a virtual clock
# The period is 0, so every path's slack is minus its arrival and the worst path is the latest
# one at any supply. A long period would hide the difference between paths, because OpenSTA
# compares slacks with a tolerance relative to their size.
create_clock -name virtual_clock -period 0
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# drive every input from an inverter and load every output with four
set_driving_cell -lib_cell $driver -pin Y [all_inputs]
set_load [expr {4 * [get_property [get_lib_pins */$driver/A] capacitance]}] [all_outputs]

# report the worst path
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
set worst [lindex [find_timing_paths -path_delay max] 0]
set arrival [get_property [lindex [get_property $worst points] end] arrival]
set startpoint [get_full_name [get_property $worst startpoint]]
set endpoint [get_full_name [get_property $worst endpoint]]
puts "worst arrival [format %.4f $arrival] ns, $startpoint to $endpoint"
