# Early and late paths through the chain

source [file join [file dirname [info script]] chain.tcl]

# report the max and min path of both input edges
foreach path {max min} {
    foreach edge {rise fall} {
        puts "== path $path $edge"
        report_checks -path_delay $path -${edge}_from [get_ports in] -unconstrained -fields {slew} -digits 6
    }
}
puts "== moments"
report_arrival -digits 6 -report_variance out
puts "== end"
