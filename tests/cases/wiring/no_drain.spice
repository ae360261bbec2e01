* duris_unit, extraction without any capacitor on d
.subckt duris_unit d ctrl gnd
X1 d g gnd gnd sg13_lv_nmos w=2.5u l=0.13u
Cw0 ctrl g 1.4748e-16
Cw1 g gnd 9.9064e-16
.ends duris_unit
