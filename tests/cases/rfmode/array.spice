* array.spice  three units of duris_unit

.subckt duris_array d ctrl gnd
XU1 d ctrl gnd duris_unit
XU2 d ctrl gnd duris_unit
XU3 d ctrl gnd duris_unit
.ends duris_array
