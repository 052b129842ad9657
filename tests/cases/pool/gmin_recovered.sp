* node held only by a cubic current source, singular at the first guess
b1 b 0 i=v(b)*v(b)*v(b)-1e-3
c1 b 0 1p
.tran 0.1n 2n
.meas tran vb find v(b) at=1n
.end
