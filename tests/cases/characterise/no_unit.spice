* no_unit.spice  a netlist that does not define duris_unit
.subckt other d ctrl gnd
R1 d gnd 50
.ends other
