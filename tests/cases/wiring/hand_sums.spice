* duris_unit, hand-written extraction with known drain capacitors
* on d:  gnd 2.5f + 1e-16 + 1E-16 = 2.7 fF,  g 0.3 fF,  net_1 0.4 fF
*        total 3.4 fF,  other 0.7 fF
.subckt duris_unit d ctrl gnd
X0 ctrl g gnd rppd l=2.42u w=0.5u b=1
X1 d g gnd gnd sg13_lv_nmos w=2.5u l=0.13u
Cw0 d gnd 2.5f
Cw1 gnd d 1e-16
Cw2 D GND 1E-16
Cw3 d g 0.3fF
Cw4 d net_1
+ 400a
Cw5 g gnd 9f
Cw6 ctrl gnd 1p
Cw7 d d 5f
Rfloat0 net_1 0 1e15
.ends duris_unit

* a second cell whose d must not count
.subckt spare d gnd
Cs0 d gnd 1p
.ends spare
