# Map adder4 onto a Liberty's baseline cells
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# read the cells, then the RTL, and flatten the ripple chain
# Synth's own ABC pass is left out, because its scorr step warns on combinational logic.
read_liberty -lib $liberty
read_verilog [file join [file dirname [info script]] adder4.v]
synth -top adder4 -flatten -noabc

# map onto the kit cells only, leaving the svt cells out
# ABC's classic mapper is run, because the default script fails on these three cell functions
# ("ABC failed with status B"); the classic mapper in turn keeps no gate at 0.40 V, see the README.
abc -liberty $liberty -dont_use bisdat_svt__* -script {+strash;dc2;map}
opt_clean -purge

# report the cells and write the netlist
check -assert
stat -liberty $liberty
write_verilog -noattr $netlist
