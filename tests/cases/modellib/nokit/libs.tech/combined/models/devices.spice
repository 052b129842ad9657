* devices, helpers and one unrelated device
.option scale=1.0u
.param
+ gain = 2
+ offset = {switch*0.1}

.subckt dev_a d g s b
.param wide = 1
m1 d g s b shared_model w={wide} l=1
xd b d helper_diode area=1
.ends dev_a

.subckt helper_diode a c area=1
d1 a c diode_model area={area}
.ends helper_diode

.model shared_model.1 nmos level=54 wmin=1e-6
.model shared_model.2 nmos level=54 wmin=5e-6
.model diode_model d is=1e-15

.subckt dev_unused d g s b
m1 d g s b unused_model w=1 l=1
.ends dev_unused

.model unused_model pmos level=54
.include tail.spice
