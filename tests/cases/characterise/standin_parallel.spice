* standin_parallel.spice  50 Ohm in parallel with 10 fF in place of the unit
.subckt duris_unit d ctrl gnd
R1 d gnd 50
C1 d gnd 10f
.ends duris_unit
