* res_divider: vdiv over vdd with no load, 9 of its 25 equal bars below vdiv

vdd vdd 0 {vdd}
xdut vdd vdiv 0 res_divider

.control
op
let ratio = v(vdiv) / v(vdd)
let ratio_error_pct = (ratio / 0.36 - 1) * 100
print ratio ratio_error_pct
.endc

.end
