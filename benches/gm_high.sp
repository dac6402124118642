* gm_high: two ota instances on one bias cell, outputs held at vcm, ac transconductance at 100 kHz, ibias at its highest point

vdd vdd 0 {vdd}
vcm vcm 0 {0.36*vdd}
vin in 0 dc {0.36*vdd} ac 1
iin 0 ibias 2.67u
xbias ibias vbp vbpc vbn vbnf vcm vdd 0 bias
xota1 vcm in out1 vbp vbpc vbn vbnf vdd 0 ota
xota2 vcm in out2 vbp vbpc vbn vbnf vdd 0 ota
vhold1 out1 vcm 0
vhold2 out2 vcm 0

.control
ac lin 1 100k 100k
let gm1_us = mag(i(vhold1)) * 1e6
let gm2_us = mag(i(vhold2)) * 1e6
let mismatch_pct = 200 * (gm1_us - gm2_us) / (gm1_us + gm2_us)
print gm1_us gm2_us mismatch_pct
.endc

.end
