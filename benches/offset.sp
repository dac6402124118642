* offset: ota as a unity-gain buffer at vcm, biased from the bias cell, ibias at its lowest point

vdd vdd 0 {vdd}
vcm vcm 0 {0.36*vdd}
iin 0 ibias 1u
xbias ibias vbp vbpc vbn vbnf vcm vdd 0 bias
xdut vcm out out vbp vbpc vbn vbnf vdd 0 ota

.control
op
let vos_mv = (v(out) - v(vcm)) * 1000
print vos_mv
.endc

.end
