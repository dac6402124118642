* supply: two ota cells on one bias cell at the highest ibias, inputs and outputs at vcm, vdd current plus ibias

vdd vdd 0 {vdd}
vcm vcm 0 {0.36*vdd}
iin 0 ibias 2.67u
xbias ibias vbp vbpc vbn vbnf vcm vdd 0 bias
xota1 vcm vcm out1 vbp vbpc vbn vbnf vdd 0 ota
xota2 vcm vcm out2 vbp vbpc vbn vbnf vdd 0 ota
vhold1 out1 vcm 0
vhold2 out2 vcm 0

.control
op
let itotal_ua = (-i(vdd) + @iin[dc]) * 1e6
print itotal_ua
.endc

.end
