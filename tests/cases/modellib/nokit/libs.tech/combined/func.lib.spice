* A top-level statement that the reduced library does not carry

.lib tt
.func twice(x) {2*x}
.include models/devices.spice
.endl tt

.lib tt_mm
.include models/devices.spice
.endl tt_mm
