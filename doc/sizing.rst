Sizing of the ota and bias cells
================================

The `ota` is a folded cascode with a pmos input pair. `inn` drives `pair_out`, whose drain `f1` is the folding node. The fold cascode `fold_out` carries the sink current less the pair current into `out`, and the cascoded source `src_out` and `srcc_out` returns it. The other half ends through `fold_rep` in the diode load `load_rep`. Both fold cascodes carry the same current, so the two pair drains sit at the same voltage. No mirror carries signal.

The `bias` cell takes `ibias` into the nmos diode `diode`, whose gate line is `vbn` of every nmos mirror unit. `trans` copies four times `ibias` into the pmos diode `pref`, which sets `vbp`. Its cascode `transc` has its gate on `vbnf`, so `trans` works at about the drain voltage of the folding sinks. `diode_nf` makes `vbnf`, `diode_pc` makes `vbpc`, and `start` conducts only while `vbnf` is below `vbn`.

Every figure in this note comes from one run of the sizing script, unless a section names another command.

.. code-block:: sh

   PYTHONPATH=. .venv-hdl21/bin/python blocks/gyrator/netlist.py build/netlists ota bias
   PYTHONPATH=. .venv/bin/python -m blocks.gyrator.gmid.sweep
   PYTHONPATH=. .venv/bin/python -m blocks.gyrator.sizing

The first command builds the netlists that the script checks against the device table. The second writes the gm/Id table of every unit geometry at every lock corner.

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
     - d, g, s
     - area (µm²)
   * - ota
     - `tail`
     - pfet_01v8_lvt
     - 10.6/20
     - 6
     - tail, vbp, vdd
     - 1272
   * - ota
     - `pair_out`, `pair_rep`
     - pfet_01v8_lvt
     - 7.5/2
     - 32 each
     - f1 or f2, inn or inp, tail
     - 480 each
   * - ota
     - `sink_out`, `sink_rep`
     - nfet_01v8
     - 5/20
     - 3 each
     - f1 or f2, vbn, vss
     - 300 each
   * - ota
     - `fold_out`, `fold_rep`
     - nfet_01v8_lvt
     - 3.4/1
     - 2 each
     - out or r, vbnf, f1 or f2
     - 6.8 each
   * - ota
     - `src_out`
     - pfet_01v8_lvt
     - 10.6/20
     - 3
     - p1, vbp, vdd
     - 636
   * - ota
     - `srcc_out`
     - pfet_01v8_lvt
     - 3.4/1
     - 3
     - out, vbpc, p1
     - 10.2
   * - ota
     - `load_rep`
     - pfet_01v8_lvt
     - 10.6/20
     - 3
     - r, r, vdd
     - 636
   * - bias
     - `diode`
     - nfet_01v8
     - 5/20
     - 1
     - ibias, ibias, vss
     - 100
   * - bias
     - `trans`
     - nfet_01v8
     - 5/20
     - 4
     - t1, ibias, vss
     - 400
   * - bias
     - `transc`
     - nfet_01v8_lvt
     - 3.4/1
     - 6
     - vbp, vbnf, t1
     - 20.4
   * - bias
     - `pref`
     - pfet_01v8_lvt
     - 10.6/20
     - 8
     - vbp, vbp, vdd
     - 1696
   * - bias
     - `feed_nf`
     - pfet_01v8_lvt
     - 10.6/20
     - 1
     - vbnf, vbp, vdd
     - 212
   * - bias
     - `diode_nf`
     - nfet_01v8
     - 1.5/20
     - 1
     - vbnf, vbnf, vss
     - 30
   * - bias
     - `start`
     - nfet_01v8
     - 0.42/2
     - 1
     - vbp, ibias, vbnf
     - 0.8
   * - bias
     - `feed_pc`
     - nfet_01v8
     - 2.5/20
     - 1
     - vbpc, ibias, vss
     - 50
   * - bias
     - `diode_pc`
     - pfet_01v8_lvt
     - 0.42/5
     - 1
     - vbpc, vbpc, vdd
     - 2.1

The gate area is 4128 µm² in the `ota` and 2511 µm² in the `bias` cell. The unit counts set the branch currents.

.. list-table::
   :header-rows: 1

   * - ibias
     - tail
     - pair half
     - sink
     - source
     - trans
   * - 1 µA
     - 3.00 µA
     - 1.50 µA
     - 3.00 µA
     - 1.50 µA
     - 4.00 µA
   * - 2.67 µA
     - 8.01 µA
     - 4.00 µA
     - 8.01 µA
     - 4.00 µA
     - 10.68 µA

Predicted and simulated gm
--------------------------

We predict the gm of one pair half from the gm/Id table at the unit current of a pair finger, tt and 27 °C, and compare it with the sum of the finger gm in an operating point of the same corner. The check fails when the two differ by more than 15 %. The OTA gm is half the pair-half gm, and we compare it with the ac transconductance at 100 kHz.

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
     - 28.93 µS
     - +1.5 %
     - 14.69 µS
     - 14.18 µS
   * - 2.67 µA
     - 18.2
     - 72.94 µS
     - 71.88 µS
     - +1.5 %
     - 36.47 µS
     - 35.26 µS

Matching budget
---------------

The kit varies only the threshold of each device, with a coefficient per kind (`sw_mm_vth0_*` in the global model parameters). A group of parallel units therefore shifts by A/√(W·L) with W·L its total gate area, and its current moves by gm/Id times that shift. We give each group one term of its own, so that a reference shared by several mirrors enters once with its net weight.

* In the buffer the output balance holds `pair_out` at the sink current less the source current. An error reaches the pair as 2·ΔI(sink) − 2·ΔI(source) − ΔI(tail), divided by the gm of one pair half.
* The sink term therefore carries twice the sink current (6·ibias). The source term carries twice the source current and the tail term the tail current (3·ibias each).
* `trans` and `pref` scale the tail and the source together. Their two shifts are added in quadrature and carry the tail current plus twice the source current (6·ibias).
* A shift of `diode` moves the sinks and `trans` alike. Its weight is 2·Isink − Itail − 2·Isource, which is zero with the present counts.
* The pair term is the threshold difference of the two halves.

The design target is 3.9 mV for the magnitude of the mean plus 3σ. The mean is the largest buffer offset over the lock corners without mismatch, and σ is taken at tt. We also list the sum with the tt mean, which matches the corner of the sign-off row.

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
   * - folding sink
     - 0.420 mV
     - 0.273 mV
   * - pmos source
     - 0.392 mV
     - 0.296 mV
   * - nmos to pmos translation
     - 0.602 mV
     - 0.433 mV
   * - nmos reference
     - 0 mV
     - 0 mV
   * - σ
     - 1.124 mV
     - 0.942 mV
   * - largest mean (ss_cold)
     - 1.939 mV
     - 1.715 mV
   * - largest mean plus 3σ
     - 5.311 mV, misses (listed)
     - 4.541 mV, misses (listed)
   * - tt mean
     - −0.258 mV
     - −0.328 mV
   * - tt mean magnitude plus 3σ
     - 3.630 mV
     - 3.154 mV

The buffer offset without mismatch runs from −1.94 mV at ss_cold to +1.73 mV at ff_hot at 1 µA, and from −1.72 mV to +1.18 mV at 2.67 µA.

We compare the budget with the sign-off Monte Carlo after extraction at tt, where the `ota` is biased from the extracted `bias` cell with the mismatch of both cells. The 30-sample figures are those of `make signoff-gyrator`, which the sizing script reads from the sign-off's table of values and prints against the budget. The 300-sample figures come from `signoff sim signoff/gyrator.toml offset --samples 300` and likewise `offset_high`, `gm` and `gm_high`, run one at a time; that command says itself that it is not a sign-off. The offset rows give the mean minus and plus 3σ, so σ is a sixth of their distance.

.. list-table::
   :header-rows: 1

   * - figure
     - ibias
     - budget σ
     - 30 samples
     - ratio
     - 300 samples
     - ratio
   * - offset
     - 1 µA
     - 1.124 mV
     - 0.724 mV
     - 1.55
     - 0.998 mV
     - 1.13
   * - offset
     - 2.67 µA
     - 0.942 mV
     - 0.598 mV
     - 1.58
     - 0.837 mV
     - 1.13
   * - gm mismatch
     - 1 µA
     - 0.331 %
     - 0.263 %
     - 1.26
     - 0.285 %
     - 1.16
   * - gm mismatch
     - 2.67 µA
     - 0.226 %
     - 0.173 %
     - 1.31
     - 0.186 %
     - 1.22

A σ from 30 samples is known to about ±13 % and one from 300 samples to about ±4 % (one standard error). The 30 fixed seeds of the sign-off happen to draw a low offset spread: their σ lies 27 % and 29 % below the 300-sample figures, about two standard errors. The budget stays above the 300-sample figures, by 13 % for the offset and by 16 % and 22 % for the gm mismatch, so it errs on the safe side. The 300-sample offset means are −0.27 mV and −0.33 mV, close to the tt offset without mismatch. At 1 µA the 300-sample run gives 3σ figures of −3.27 mV and +2.72 mV, against −2.36 mV and +1.99 mV from the 30 samples of the sign-off; both are inside the ±5 mV row.

The gm mismatch between two OTAs keeps only the devices each OTA owns, since the bias cell is shared. With the pair halves balanced the tail is the only term left, with a weight of 0.86 at 1 µA and 0.84 at 2.67 µA. The sink and source terms stay below 0.005 %.

.. list-table::
   :header-rows: 1

   * - ibias
     - tail term
     - σ
     - limit
   * - 1 µA
     - 0.331 %
     - 0.331 %
     - 0.75 %, met
   * - 2.67 µA
     - 0.226 %
     - 0.226 %
     - 0.75 %, met

Excess phase
------------

We add the lag of each pole on the signal path of one OTA at 100 kHz, at 125 °C and the lowest `ibias`. The terms are the charge through the pair drain capacitance, the folding node `f1`, the output cascode node `p1` and the gate charge of the pair through an input switch nfet_01v8_lvt of W = 4 µm and L = 0.15 µm. The simulated figure is the lag of the ac transconductance. Both must stay at or below 15 mrad.

.. list-table::
   :header-rows: 1

   * - term
     - ff_hot, 1.98 V
     - ff_hot, 1.62 V
   * - pair drain charge
     - 2.82 mrad
     - 2.85 mrad
   * - folding node `f1`
     - 5.43 mrad
     - 5.61 mrad
   * - output cascode `p1`
     - 0.98 mrad
     - 0.99 mrad
   * - input switch
     - 0.22 mrad
     - 0.32 mrad
   * - sum
     - 9.46 mrad
     - 9.77 mrad
   * - simulated
     - 9.05 mrad
     - 9.10 mrad

The folding node carries 274 fF to 284 fF, which puts its pole near 18 MHz. It is the largest term.

Headroom
--------

The table of the sizing script lists Vds − Vdsat of every device with the output held at `vcm`, at every lock corner, at ff 125 °C with 1.62 V, and at both ends of `ibias`. A margin below 50 mV fails. Diode-connected devices (`diode`, `pref`, `diode_nf`, `diode_pc`, `load_rep`) are exempt, and so is `start`, which conducts only during start-up. No device fails. The six devices closest to the limit are listed below, each at its least margin.

.. list-table::
   :header-rows: 1

   * - device
     - corner
     - ibias
     - margin
     - ibias pin
   * - `fold_out`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 59 mV
     - 0.803 V
   * - `sink_out`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 74 mV
     - 0.803 V
   * - `sink_rep`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 80 mV
     - 0.803 V
   * - `trans`
     - ff 125 °C 1.62 V
     - 2.67 µA
     - 86 mV
     - 0.803 V
   * - `feed_pc`
     - ss_cold
     - 2.67 µA
     - 124 mV
     - 0.849 V
   * - `src_out`
     - ss_cold
     - 1 µA
     - 173 mV
     - 0.750 V

The `ibias` pin sits between 0.659 V (ff_hot, 1 µA) and 0.854 V (fs, 2.67 µA).

Open items
----------

The offset budget with the largest corner mean misses the 3.9 mV target at both ends of `ibias` (5.31 mV and 4.54 mV). The sizing run prints it as a listed miss and exits with 0, and the miss stands on the pending list as `plan:sizing:offset_worst_corner`. The gm mismatch, excess phase and headroom checks are met.

* The largest mean over the corners decides the result. It takes 1.94 mV of the 3.9 mV, which would leave σ at most 0.65 mV, below the pair term alone (0.70 mV). The mean follows the drain voltage of `tail` and `src_out` against that of the diode `pref`, which moves with supply and temperature. Matching those drain voltages is the next step before any area is added.
* At tt alone the budget holds, at 3.63 mV and 3.15 mV. Doubling `pref` and `trans` together kept every current and lowered the translation term by √2, from 0.85 mV to 0.60 mV at 1 µA.
* The measured spread after extraction is inside the ±5 mV row at both ends of `ibias`, with 30 and with 300 samples.
