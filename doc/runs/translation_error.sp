* translation error: offset of the ota buffer before and after 1 % more current is pulled from the pmos diode

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlists/ota.spice
.include build/netlists/bias.spice
.temp 27

vdd vdd 0 1.8
vcm vcm 0 0.648
iin 0 ibias 1u
xbias ibias vbp vbpc vbn vbnf vcm vdd 0 bias
xdut vcm out out vbp vbpc vbn vbnf vdd 0 ota
iextra vbp 0 0

.control
op
let vos_mv = (v(out) - v(vcm)) * 1000
print vos_mv
* the translation branch carries 0.5 uA at ibias = 1 uA
alter iextra dc = 5n
op
let vos_mv = (v(out) - v(vcm)) * 1000
print vos_mv
.endc

.end
