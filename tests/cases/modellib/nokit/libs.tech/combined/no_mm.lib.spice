* No tt_mm section

.lib tt
.include models/devices.spice
.endl tt
