* unit.sp  duris_unit on-state Ron and impedance, off-state Coff at 78 GHz

* ------------------------------------------------------------------------------
* Switch unit, control high for Ron and low for Coff
* ------------------------------------------------------------------------------

X1    d ctrl 0 duris_unit
Vctrl ctrl 0 dc {vdd}
Vd    d    0 dc 0 ac 1

.control
set num_threads=1

* Ron, least-squares slope of Id against Vds over +-20 mV
dc vd -0.02 0.02 0.005
let id = -i(vd)
let dv = v(d) - mean(v(d))
let di = id - mean(id)
let ron_ohm = mean(dv * dv) / mean(dv * di)
print ron_ohm
set ron = $&ron_ohm

* on-state impedance at 78 GHz, which carries the device's reactance
ac lin 1 78e9 78e9
let zon = 1 / (-i(vd))
let ron_rf_ohm = real(zon)
let xon_ohm = imag(zon)
print ron_rf_ohm xon_ohm

* Coff, gate held at 0 V behind the unit's gate resistor
alter vctrl dc = 0
ac lin 1 78e9 78e9
let y11 = -i(vd)
let coff_ff = imag(y11) / (2 * pi * real(frequency)) * 1e15
let goff_us = real(y11) * 1e6
let q_off = imag(y11) / real(y11)
let ron_coff_fs = $ron * coff_ff
print coff_ff goff_us q_off ron_coff_fs
.endc

.end
