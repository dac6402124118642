* prim_cap_pair: ca and cb from the current into com while a, then b, carries 1 V at 100 kHz, every pin at 0.36 vdd

va a 0 dc {0.36*vdd} ac 1
vb b 0 dc {0.36*vdd} ac 0
vcom com 0 dc {0.36*vdd}
xdut a com b prim_cap_pair

.control
ac lin 1 100k 100k
let ca_ff = imag(i(vcom)) / (2 * pi * 100k) * 1e15
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 100k 100k
let cb_ff = imag(i(vcom)) / (2 * pi * 100k) * 1e15
let ca_ff = ac1.ca_ff
let ratio_error_pct = (ca_ff / cb_ff - 1) * 100
print ca_ff cb_ff ratio_error_pct
.endc

.end
