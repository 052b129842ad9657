* RC stage values
.param rval=1k cval=1p
