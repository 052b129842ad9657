* RC stage for pool tests
.include "rc_values.sp"

.subckt rc_stage in out
R1 in out {rval}
C1 out 0 {cval}
.ends rc_stage
