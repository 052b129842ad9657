* a netlist with a resistor the check cannot read
.subckt garbled A Y
XMN Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 A Y 1k
.ends
