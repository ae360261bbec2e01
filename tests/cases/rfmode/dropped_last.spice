* dropped_last.spice  the last finger without rfmode

.subckt duris_unit d ctrl gnd
XM1 d g gnd gnd sg13_lv_nmos w=5.000u l=0.130u ng=1 m=1 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0 rfmode=1
XM2 d g gnd gnd sg13_lv_nmos w=5.000u l=0.130u ng=1 m=1 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0 rfmode=1
XM3 d g gnd gnd sg13_lv_nmos w=5.000u l=0.130u ng=1 m=1 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0 rfmode=1
XM4 d g gnd gnd sg13_lv_nmos w=5.000u l=0.130u ng=1 m=1 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0
XR1 ctrl g gnd rppd w=0.500u l=2.650u m=1 b=0
.ends duris_unit
