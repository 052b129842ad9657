* a parameter after the definitions
.param tail = {gain+1}
