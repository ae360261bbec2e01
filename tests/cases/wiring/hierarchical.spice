* duris_unit, extraction that places a cell of its own
.subckt finger d g gnd
Cf0 d gnd 1e-16
.ends finger
.subckt duris_unit d ctrl gnd
X1 d g gnd finger
Cw0 d gnd 2.3349e-16
.ends duris_unit
