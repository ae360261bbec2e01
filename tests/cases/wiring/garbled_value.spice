* duris_unit, extraction with a garbled capacitor value
.subckt duris_unit d ctrl gnd
Cw0 d gnd 2.3349e-16
Cw1 d g 7.3x78e-17
.ends duris_unit
