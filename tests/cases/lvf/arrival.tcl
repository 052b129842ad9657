# Statistical arrival through the chain

source [file join [file dirname [info script]] chain.tcl]

# report both input edges
foreach edge {rise fall} {
    puts "== path $edge"
    report_checks -${edge}_from [get_ports in] -unconstrained -fields {slew} -digits 6
}
puts "== moments"
report_arrival -digits 6 -report_variance out
puts "== end"
