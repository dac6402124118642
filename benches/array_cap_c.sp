* cap_c: C from the current that 1 V at 100 kHz on cz draws, cz at 0.36 vdd, vss and the substrate at ground

vcz cz 0 dc {0.36*vdd} ac 1
xdut cz 0 cap_c

.control
ac lin 1 100k 100k
let c_pf = -imag(i(vcz)) / (2 * pi * 100k) * 1e12
print c_pf
.endc

.end
