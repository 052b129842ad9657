# Chain read in the POCV mode asked for

# set the mode before anything is timed, because OpenSTA 3.1.0 crashed on a later change
sta::set_pocv_mode $::env(LVF_MODE)
sta::set_pocv_quantile $::env(LVF_QUANTILE)

# read and link
read_liberty $::env(LVF_LIBERTY)
read_verilog $::env(LVF_NETLIST)
link_design chain

# drive and load
set_input_transition $::env(LVF_SLEW) [get_ports in]
set_load $::env(LVF_LOAD) [get_ports out]
