* prim_nmirror: 2 uA into the diode-connected reference, out held at 0.8 V and 1.2 V, cascode gate at 1.1 V

vdd vdd 0 {vdd}
vgc gc 0 1.1
xdut ref out ref gc 0 prim_nmirror
vout out 0 0.8

* The reference gives way within 0.2 V of vdd, because with an ideal source the operating point could settle
* with ref tens of volts outside the rails. At the real point it is 2 uA to within 1e-12.
bref vdd ref i = 2u * tanh((v(vdd) - v(ref)) / 0.05)

.control
dc vout 0.8 1.2 0.4
let copy = 100 * (-i(vout) / 4u - 1)
let copy_pct = copy[0]
let mismatch_pct = copy[0]
print copy_pct mismatch_pct
let copy_pct = copy[1]
print copy_pct
.endc

.end
