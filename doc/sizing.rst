Sizing of the ota and bias cells
================================

The `ota` is a folded cascode with a pmos input pair. `inn` drives `pair_out`, whose drain `f1` is the folding node. The fold cascode `fold_out` carries the sink current less the pair current into `out`, and the cascoded source `src_out` and `srcc_out` returns it. The other half ends through `fold_rep` in the diode load `load_rep`. No mirror carries signal.

The output balances only when the sink `sink_out` carries exactly half the tail current plus the source current. In the first cells the sinks were mirrored from `ibias` and the tail and source from a pmos diode, whose drain voltage moved differently from theirs with supply and temperature. The offset of the buffer then ran from −1.94 mV at ss_cold to +1.73 mV at ff_hot.

Every figure in this note comes from one run of the sizing script, unless a section names another command.

.. code-block:: sh

   make netlists
   PYTHONPATH=. .venv/bin/python -m blocks.gyrator.gmid.sweep
   make sizing

The sizing run reads the values of the last `make signoff-gyrator`, so that command runs first. The same run sizes the loop of the whole gyrator (Rz, the reference buffers, the model of Zin and its comparison with the `zin` bench); `doc/gyrator.rst` describes that part and `doc/sizing_report.txt` keeps the whole output.

Output balance by construction
------------------------------

The `bias` cell now holds a copy of the output half of an `ota`: a half tail `rtail`, a pair half `rpair` at the current density of the ota pair with its gate on `vcm`, a sink `rsink`, its fold cascode `rfold` on `vbnf`, and a source `rsrc` with its cascode `rsrcc` on `vbpc`. Source and fold cascode drains meet on `vbn`, which is the gate line of `rsink` and of every ota sink. The loop settles where `rsink` carries exactly `rtail` plus `rsrc`. Each replica device sits at the terminal voltages of its ota counterpart: the replica tail node lies at `vcm` plus the pair's Vsg, and the fold and source nodes come from the same cascode gates at the same densities. The ota sinks therefore carry half the tail plus the source current at every corner, and the balance no longer depends on how well a reference diode tracks the tail.

`ibias` now only sets the pmos level. It enters the nmos diode `diode`, `trans` copies half of it through the cascode `transc` into the pmos diode `pref`, and `pref` sets `vbp` for the tail and the sources. An error of this branch scales the tail, the sources and, through the replica, the sinks alike, so it moves gm and not the offset. `feed_nf` from `vbp` into `diode_nf` makes `vbnf`, and `feed_pc` from `ibias` into `diode_pc` makes `vbpc`. The cascode `transc` takes its gate from `ibias`, so no bias line waits for another to come up and the cell needs no start-up device.

* The replica must hold half tail and source in the ota's own ratio (three units each). With one unit of `rtail` and five of `rsrc` the sum that the replica holds is no longer the ota's, and the buffer offset rose to 0.42 mV to 1.05 mV over the corners.
* The replica closes on `vbn` rather than on `vbp`. Closed on `vbp`, its source cascode sat with its drain near VDD − Vsg and left saturation at ff_hot (−26 mV to −210 mV of margin, depending on `vbpc`).
* A cascoded tail with a low-voltage cascode reference was the other candidate. At ss_cold and 2.67 µA the tail has only 0.40 V between VDD and the pair source, which left the tail cascode 22 mV of margin, and the ff_hot offset stayed near +1.5 mV to +2.1 mV because the sources sat at the edge of saturation. With sources of twice the width the reference cascode lost saturation at ff_hot (−58 mV).

These three figures come from operating points of candidate device tables in a copy of the sizing bench outside the repository. Only the chosen tables are kept.

To fit the current, the replica side of the ota folds a third of the output side's current (`sink_rep` two units, `fold_rep` one unit, `load_rep` one unit). Its fold unit runs at the density of `fold_out`, so `f2` sits at the voltage of `f1` and both pair drains see the same Vds.

Devices
-------

Each group is made of identical units in parallel, one instance per unit.

.. list-table::
   :header-rows: 1

   * - cell
     - group
     - kind
     - W/L (µm)
     - units
     - d, g, s, b
     - area (µm²)
   * - ota
     - `tail`
     - pfet_01v8_lvt
     - 10.6/20
     - 6
     - tail, vbp, vdd, vdd
     - 1272.0
   * - ota
     - `pair_out`
     - pfet_01v8_lvt
     - 7.5/2
     - 32
     - f1, inn, tail, tail
     - 480.0
   * - ota
     - `pair_rep`
     - pfet_01v8_lvt
     - 7.5/2
     - 32
     - f2, inp, tail, tail
     - 480.0
   * - ota
     - `sink_out`
     - nfet_01v8
     - 5/20
     - 3
     - f1, vbn, vss, vss
     - 300.0
   * - ota
     - `sink_rep`
     - nfet_01v8
     - 5/20
     - 2
     - f2, vbn, vss, vss
     - 200.0
   * - ota
     - `fold_out`
     - nfet_01v8_lvt
     - 3.4/1
     - 3
     - out, vbnf, f1, vss
     - 10.2
   * - ota
     - `fold_rep`
     - nfet_01v8_lvt
     - 3.4/1
     - 1
     - r, vbnf, f2, vss
     - 3.4
   * - ota
     - `src_out`
     - pfet_01v8_lvt
     - 10.6/20
     - 3
     - p1, vbp, vdd, vdd
     - 636.0
   * - ota
     - `srcc_out`
     - pfet_01v8_lvt
     - 3.4/1
     - 3
     - out, vbpc, p1, vdd
     - 10.2
   * - ota
     - `load_rep`
     - pfet_01v8_lvt
     - 10.6/20
     - 1
     - r, r, vdd, vdd
     - 212.0
   * - bias
     - `diode`
     - nfet_01v8
     - 5/20
     - 1
     - ibias, ibias, vss, vss
     - 100.0
   * - bias
     - `trans`
     - nfet_01v8
     - 2.5/20
     - 1
     - t1, ibias, vss, vss
     - 50.0
   * - bias
     - `transc`
     - nfet_01v8_lvt
     - 3.4/1
     - 4
     - vbp, ibias, t1, vss
     - 13.6
   * - bias
     - `pref`
     - pfet_01v8_lvt
     - 10.6/20
     - 1
     - vbp, vbp, vdd, vdd
     - 212.0
   * - bias
     - `rtail`
     - pfet_01v8_lvt
     - 10.6/20
     - 3
     - rt, vbp, vdd, vdd
     - 636.0
   * - bias
     - `rpair`
     - pfet_01v8_lvt
     - 7.5/2
     - 32
     - rf, vcm, rt, rt
     - 480.0
   * - bias
     - `rsink`
     - nfet_01v8
     - 5/20
     - 3
     - rf, vbn, vss, vss
     - 300.0
   * - bias
     - `rfold`
     - nfet_01v8_lvt
     - 3.4/1
     - 3
     - vbn, vbnf, rf, vss
     - 10.2
   * - bias
     - `rsrc`
     - pfet_01v8_lvt
     - 10.6/20
     - 3
     - rp, vbp, vdd, vdd
     - 636.0
   * - bias
     - `rsrcc`
     - pfet_01v8_lvt
     - 3.4/1
     - 3
     - vbn, vbpc, rp, vdd
     - 10.2
   * - bias
     - `feed_nf`
     - pfet_01v8_lvt
     - 2.9/20
     - 1
     - vbnf, vbp, vdd, vdd
     - 58.0
   * - bias
     - `diode_nf`
     - nfet_01v8
     - 0.5/20
     - 1
     - vbnf, vbnf, vss, vss
     - 10.0
   * - bias
     - `feed_pc`
     - nfet_01v8
     - 0.625/20
     - 1
     - vbpc, ibias, vss, vss
     - 12.5
   * - bias
     - `diode_pc`
     - pfet_01v8_lvt
     - 0.42/18
     - 1
     - vbpc, vbpc, vdd, vdd
     - 7.6

The gate area is 3604 µm² in the `ota` and 2536 µm² in the `bias` cell. The sign-off measures 8779 µm² for the `ota` layout and 7057 µm² for the `bias` layout.

Branch currents and supply
--------------------------

The unit counts and the aspect ratios set the nominal branch currents. The supply sum counts the VDD current of two `ota` cells and one `bias` cell plus `ibias`.

.. list-table::
   :header-rows: 1

   * - ibias
     - tail
     - sink
     - source
     - trans
     - replica
     - one ota
     - bias
     - sum
   * - 1 µA
     - 3.00 µA
     - 3.00 µA
     - 1.50 µA
     - 0.50 µA
     - 3.00 µA
     - 5.00 µA
     - 3.76 µA
     - 14.76 µA
   * - 2.67 µA
     - 8.01 µA
     - 8.01 µA
     - 4.00 µA
     - 1.33 µA
     - 8.01 µA
     - 13.35 µA
     - 10.04 µA
     - 39.41 µA

The `supply` bench holds both outputs at `vcm` at the highest `ibias`, and its own row allows 40 µA. After extraction `make signoff-gyrator` gives 36.11 µA at tt, 34.88 µA at ss_cold, 37.25 µA at ff_hot, 36.34 µA at sf and 35.87 µA at fs. The sizing run compares the tt figure with the sum and fails beyond 15 %; it reads −8.4 %. The difference is the pmos level. `trans` is half as wide as the diode unit and works at a lower Vds, and it copies about 8 % less than its width ratio, so the tail runs about 8 % below three times `ibias`.

Predicted and simulated gm
--------------------------

We predict the gm of one pair half from the gm/Id table at the unit current of a pair finger, tt and 27 °C, and compare it with the sum of the finger gm in an operating point of the same corner. The check fails when the two differ by more than 15 %. The OTA gm is half the pair-half gm.

.. list-table::
   :header-rows: 1

   * - ibias
     - gm/Id
     - pair half, predicted
     - pair half, op
     - difference
     - OTA, predicted
     - OTA, ac
   * - 1 µA
     - 19.6
     - 29.37 µS
     - 26.56 µS
     - +10.6 %
     - 14.69 µS
     - 13.00 µS
   * - 2.67 µA
     - 18.2
     - 72.94 µS
     - 66.74 µS
     - +9.3 %
     - 36.47 µS
     - 32.69 µS

The prediction takes the nominal tail current, so the low pmos level shows up here as about +10 %. `make compare-gm` gives 14.69 µS against 13.00 µS from the `gm` bench and 36.47 µS against 32.68 µS from `gm_high`.

Systematic offset
-----------------

The buffer offset without mismatch at every lock corner and at the two supply crossings, ff at 125 °C with 1.62 V and ss at −40 °C with 1.98 V. The sizing run fails beyond ±0.5 mV.

.. list-table::
   :header-rows: 1

   * - ibias
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - ff 125 °C 1.62 V
     - ss −40 °C 1.98 V
   * - 1 µA
     - +0.082 mV
     - +0.095 mV
     - +0.073 mV
     - +0.056 mV
     - +0.107 mV
     - +0.121 mV
     - +0.071 mV
   * - 2.67 µA
     - +0.091 mV
     - +0.083 mV
     - +0.108 mV
     - +0.074 mV
     - +0.107 mV
     - +0.196 mV
     - +0.072 mV

What is left comes mainly from the cascode drains. The ota's fold and source cascodes end on `out` at `vcm`, and the replica's on `vbn`, 0.1 V to 0.25 V higher. The largest figure is at the ff 1.62 V crossing, where the cascodes have the least Vds.

Matching budget
---------------

The kit varies only the threshold of each device, with a coefficient per kind (`sw_mm_vth0_*` in the global model parameters). A group of parallel units shifts by A/√(W·L) with W·L its total gate area, and its current moves by gm/Id times that shift.

* In the buffer the output balance holds `pair_out` at the sink current less the source current. An error reaches the pair as 2·ΔI(sink) − 2·ΔI(source) − ΔI(tail), divided by the gm of one pair half.
* The ota's own sink, source and tail carry 6, 3 and 3 times `ibias`.
* The sinks follow the replica. A shift of `rsink` moves them by its full relative error (weight 6·ibias), and `rtail` and `rsrc` by their share of the replica current (3·ibias each).
* `trans`, `pref` and `diode` scale every current alike and drop out.

The design target is 3.9 mV for the magnitude of the mean plus 3σ, with the largest mean over the lock corners.

.. list-table::
   :header-rows: 1

   * - term
     - 1 µA
     - 2.67 µA
   * - pair threshold
     - 0.703 mV
     - 0.703 mV
   * - tail
     - 0.277 mV
     - 0.209 mV
   * - sink
     - 0.420 mV
     - 0.273 mV
   * - source
     - 0.392 mV
     - 0.296 mV
   * - replica tail
     - 0.392 mV
     - 0.296 mV
   * - replica source
     - 0.392 mV
     - 0.296 mV
   * - replica sink
     - 0.420 mV
     - 0.273 mV
   * - σ
     - 1.177 mV
     - 0.974 mV
   * - largest mean
     - 0.107 mV (fs)
     - 0.108 mV (ff_hot)
   * - largest mean plus 3σ
     - 3.637 mV, met
     - 3.031 mV, met

The replica is shared by both OTAs, so its terms give the same offset in each. The gm mismatch between two OTAs keeps only the devices each OTA owns. With balanced pair halves the tail is the only term left, 0.388 % at 1 µA and 0.258 % at 2.67 µA against 0.75 %.

The offset and gm rows run their 30 seeds after extraction at all five corners. The 300-sample figures come from `signoff sim signoff/gyrator.toml offset --corner C --samples 300`, likewise `offset_high`, one corner at a time; that command says itself that it is not a sign-off. Each cell gives mean − 3σ and mean + 3σ.

.. list-table::
   :header-rows: 1

   * - corner
     - offset, 1 µA, 300 samples
     - offset, 2.67 µA, 300 samples
     - offset, 1 µA, 30 seeds
     - offset, 2.67 µA, 30 seeds
   * - tt
     - −3.35 / +3.22 mV
     - −2.66 / +2.62 mV
     - −3.41 / +3.28 mV
     - −2.68 / +2.69 mV
   * - ss_cold
     - −3.68 / +3.54 mV
     - −2.85 / +2.78 mV
     - −3.76 / +3.57 mV
     - −2.88 / +2.82 mV
   * - ff_hot
     - −3.26 / +3.02 mV
     - −2.54 / +2.51 mV
     - −3.31 / +3.10 mV
     - −2.57 / +2.61 mV
   * - sf
     - −3.47 / +3.28 mV
     - −2.76 / +2.69 mV
     - −3.52 / +3.31 mV
     - −2.78 / +2.72 mV
   * - fs
     - −3.25 / +3.17 mV
     - −2.58 / +2.58 mV
     - −3.30 / +3.26 mV
     - −2.60 / +2.67 mV

Every point lies inside ±4 mV. The least margin is at ss_cold and 1 µA, 0.32 mV with 300 samples. The 30-seed figures are those of `make signoff-gyrator` (limit ±5 mV). The budget σ at tt is 1.06 times the 30-seed σ at 1 µA and 1.09 times at 2.67 µA.

The gm mismatch σ with 300 samples, from `signoff sim signoff/gyrator.toml gm --corner C --samples 300` and likewise `gm_high`, is 0.295 % at tt and 0.392 % at ss_cold at 1 µA, and 0.193 % and 0.266 % at 2.67 µA, against 1 %. The 30-seed sign-off gives at most 0.337 % (ss_cold, 1 µA).

Excess phase
------------

We add the lag of each pole on the signal path of one OTA at 100 kHz, at 125 °C and the lowest `ibias`. The terms are the charge through the pair drain capacitance, the folding node `f1`, the output cascode node `p1` and the gate charge of the pair through an input switch nfet_01v8_lvt of W = 4 µm and L = 0.15 µm. The simulated figure is the lag of the ac transconductance. Both must stay at or below 15 mrad.

.. list-table::
   :header-rows: 1

   * - term
     - ff_hot, 1.98 V
     - ff_hot, 1.62 V
   * - pair drain charge
     - 2.90 mrad
     - 2.94 mrad
   * - folding node `f1`
     - 5.42 mrad
     - 5.60 mrad
   * - output cascode `p1`
     - 1.05 mrad
     - 1.06 mrad
   * - input switch
     - 0.22 mrad
     - 0.32 mrad
   * - sum
     - 9.60 mrad
     - 9.92 mrad
   * - simulated
     - 8.71 mrad
     - 8.82 mrad

The folding node carries 265 fF to 275 fF, which puts its pole near 18 MHz. Three fold units in place of two add a little capacitance but no gm, since the fold current is unchanged.

Headroom
--------

The table of the sizing run lists Vds − Vdsat of every device with the output held at `vcm`, at every lock corner, at both supply crossings, and at both ends of `ibias`. A margin below 50 mV fails. Diode-connected devices (`diode`, `pref`, `load_rep`, `diode_nf`, `diode_pc`) are exempt. No device fails. The six devices closest to the limit are listed below, each at its least margin.

.. list-table::
   :header-rows: 1

   * - device
     - condition
     - ibias
     - margin
   * - `trans`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 66 mV
   * - `sink_out`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 75 mV
   * - `rsrcc`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 76 mV
   * - `rsink`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 78 mV
   * - `fold_out`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 80 mV
   * - `sink_rep`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 81 mV

The tail keeps 203 mV at ss_cold and 2.67 µA, since it is not cascoded. The `ibias` pin sits between 0.659 V (ff_hot, 1 µA) and 0.854 V (fs, 2.67 µA).

Start-up
--------

The `startup` bench ramps VDD from 0 V to its corner value in 10 µs with `ibias` flowing, with one `ota` as a buffer at `vcm` (`vcm` follows VDD). After 300 µs it prints how far `ibias`, `vbp`, `vbpc`, `vbn`, `vbnf` and the output lie from the operating point, at both `ibias` ends, and its row allows 5 mV. After extraction the largest distance is 0.0047 mV (fs), from `make signoff-gyrator`.

The fault `start_loop` moves the gate of `transc` from `ibias` to `vbnf`. `vbnf` comes from `vbp`, and `vbp` then needs `transc` to conduct, so the bias gains a state with no current. An operating point of the faulted tables still finds the biased state, with the same buffer offset as the design (a run of the schematic outside the repository). After the ramp, however, the bias stays off in three of the ten runs of the extracted cells (923 mV from the operating point at ss_cold), and the sign-off's `faults` check reports the `startup` row failing.
