* duris_unit, extraction with a capacitor line short of a node
.subckt duris_unit d ctrl gnd
Cw0 d gnd 2.3349e-16
Cw1 d 7.378e-17
.ends duris_unit
