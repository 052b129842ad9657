* Small two-section library for the reduced library tests

.lib tt
.param switch=0
.include models/devices.spice
.endl tt

.lib tt_mm
.param switch=1
.include models/devices.spice
.endl tt_mm
