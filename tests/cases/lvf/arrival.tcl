# Statistical arrival through the chain

# set the mode before anything is timed, because OpenSTA 3.1.0 crashed on a later change
sta::set_pocv_mode skew_normal
sta::set_pocv_quantile $::env(LVF_QUANTILE)

# read and link
read_liberty $::env(LVF_LIBERTY)
read_verilog $::env(LVF_NETLIST)
link_design chain

# drive and load
set_input_transition $::env(LVF_SLEW) [get_ports in]
set_load $::env(LVF_LOAD) [get_ports out]

# report both input edges
foreach edge {rise fall} {
    puts "== path $edge"
    report_checks -${edge}_from [get_ports in] -unconstrained -fields {slew} -digits 6
}
puts "== moments"
report_arrival -digits 6 -report_variance out
puts "== end"
