* standin_branch.spice  100 Ohm beside 50 Ohm in series with 10 fF, in place of the unit
.subckt duris_unit d ctrl gnd
R1 d gnd 100
R2 d x 50
C1 x gnd 10f
.ends duris_unit
