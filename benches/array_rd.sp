* res_rd: RD from c to vrd with 10 mV across it, both ends near 0.36 vdd as in the gyrator

vc c 0 {0.36*vdd + 0.005}
vr vrd 0 {0.36*vdd - 0.005}
xdut c vrd 0 res_rd

.control
op
let rd_kohm = 0.01 / i(vr) / 1000
print rd_kohm
.endc

.end
