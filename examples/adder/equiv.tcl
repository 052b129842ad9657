# Prove a mapped adder4 equal to the RTL
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# read the RTL as gold
# Yosys's rename is called through yosys, because Tcl has a rename command of its own.
read_verilog [file join [file dirname [info script]] adder4.v]
hierarchy -top adder4
yosys rename adder4 gold

# read the cells with their functions, then the mapped netlist as gate
read_liberty $liberty
read_verilog $netlist
yosys rename adder4 gate

# prove the outputs equal for every input
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
