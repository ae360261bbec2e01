* no_device.spice  gate resistor alone

.subckt duris_unit d ctrl gnd
XR1 ctrl g gnd rppd w=0.500u l=2.650u m=1 b=0
.ends duris_unit
