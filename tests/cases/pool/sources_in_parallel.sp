* two voltage sources in parallel, singular at every step
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.tran 0.1n 5n
.meas tran va find v(a) at=3n
.end
