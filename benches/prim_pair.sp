* prim_pair: 4 uA tail, ga at 0.36 vdd, gb servoed until both drains carry the same current, drains held at 0.2 V

vdd vdd 0 {vdd}
vga ga 0 {0.36*vdd}
itail vdd s 4u
vda da 0 0.2
vdb db 0 0.2
xdut da db ga gb s prim_pair

* a servo gain of 1e9 V/A leaves less than 1e-4 of the offset unread
bgb gb 0 v = v(ga) + 1e9 * (i(vdb) - i(vda))

.control
op
let vos_mv = (v(gb) - v(ga)) * 1000
let imbalance_na = (i(vdb) - i(vda)) * 1e9
print vos_mv imbalance_na
.endc

.end
