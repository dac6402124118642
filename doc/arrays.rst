Unit arrays
===========

The gyrator's passives are drawn as arrays of equal units: C as `cap_mim_m3_1` plates, RD, Rz and the `vcm` divider as `res_xhigh_po` bars. One specification per array (`jerboa/arrays.py`) lists its members, each a capacitor or resistor with a unit count and the two nets it joins, and computes where every unit goes. The klayout.db generators (`jerboa/layout/capacitor.py`, `jerboa/layout/resistor.py`) and the Hdl21 generators (`jerboa/hdl/arrays.py`) both read that placement, so the netlist names every unit by its place and a unit moved in one view is moved in the other. The gyrator's cells take their units from the device table (`GYRATOR_BANKS` and `GYRATOR_CHAINS` in `blocks/gyrator/devices.py`), and the sizing report lists each member's value at every lock corner (section PASSIVE CELLS of `doc/sizing_report.txt`).

Patterns
--------

- **Capacitors.** The core grid is point-symmetric: every unit has a partner of the same capacitor at the place mirrored through the centre, so every capacitor's centroid is the centre. The generator walks half the grid as a snake and spreads the capacitors along it in proportion to their counts, which gives a checkerboard for two equal capacitors. A capacitor with an odd count takes the centre place, so an odd count needs an odd number of rows and columns, and two odd counts are refused. When no rows and columns are given, the smallest and squarest core that admits a pattern is chosen, and places left over become dummies. An optional ring of dummy units surrounds the core.
- **Resistors.** The bars form one row that reads the same from both ends, with the odd member, if any, in the middle and the pairs spread outwards. Dummy bars stand at both ends. A series member runs through its bars in row order, from its first net to its last, and a parallel member has every bar between its two nets.

Bad parameters raise an error: no units, counts that admit no pattern, a plate below 1 µm or longer than 20 to 1 (capm.1, capm.6), a bar width the kit does not model, and a bar below the kit's 0.5 µm. The resistor layout refuses bars below 0.51 µm, because Magic takes 0.08 µm at each end of the body marker as contact and sees a 0.34 µm body at 0.5 µm.

Drawing
-------

A capacitor unit is a capm plate on a met3 bottom plate 0.14 µm larger, with via3 inside the capm up to a met4 top plate. Each top plate has the same met4 stub to a met5 track of its net, and each bottom plate the same met3 stub to a met4 track in the channel right of its column. Top nets alternate between tracks above and below their row and are joined on met4 at opposite sides, so no two top nets cross, and the bottom tracks are joined on met3 below the array. A second bottom track on the left mirrors the right one, so that the first and the last column see the same wiring, and the two capacitors of the example agree after extraction within the 0.0005 % given under Rows. Dummies tie both plates to their net. Nothing is drawn below met3, so an array can sit over cells that are routed in met1 and met2 only. The column pitch comes from Magic's 1.34 µm between a capm and met3 of another plate, which the kit's KLayout deck does not check.

A resistor unit is a poly bar whose body lies under the POLYRES marker, the model's l, with a head of 2.08 µm at each end holding one licon slot of 0.19 × 2.0 µm. The bars stand at a 0.70 µm pitch, set by licon.2c between slots. Each head has a met1 riser to a met2 strap, and straps of different members that overlap go on separate met2 tracks. Dummies and heads on the substrate net run in met1 straight to a p+ guard ring round the whole array, which ties the bar bodies to `vss`. The array uses met1 and met2 only, so a capacitor array can sit above it.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - members
     - ports
     - units and dummies
     - size
   * - `cap_c`
     - C, 16 plates of 12.35 × 12.35 µm, top plate on `cz`
     - `cz`, `vss`
     - 4 × 4 in a ring of 20 dummies
     - 87.3 × 85.4 µm, 7 454 µm²
   * - `res_rd`
     - RD, 8 bars of 0.35 × 69.5 µm in series from `c` to `vrd`
     - `c`, `vrd`, `vss`
     - 8, one dummy at each end
     - 9.0 × 76.0 µm, 682 µm²
   * - `res_rz`
     - Rz, one bar of 0.35 × 2.7 µm from `c` to `cz`
     - `c`, `cz`, `vss`
     - 1, one dummy at each end
     - 4.1 × 9.2 µm, 37 µm²
   * - `res_divider`
     - 16 bars of 0.35 × 9.8 µm from `vdd` to `vdiv` and 9 from `vdiv` to `vss`, interleaved
     - `vdd`, `vdiv`, `vss`
     - 25, one dummy at each end
     - 20.9 × 16.3 µm, 340 µm²
   * - `prim_cap_pair`
     - `ca` and `cb`, 8 plates of 12.35 × 12.35 µm each, top plates `a` and `b`, common bottom plate `com`
     - `a`, `com`, `b`
     - 4 × 4 checkerboard in a ring of 20 dummies on `com`
     - 89.1 × 101.4 µm, 9 030 µm²

`prim_cap_pair` is the library's example of a ratio. In runs of the primitives sign-off made outside the repository while the cell was drawn, 5 µm plates left wiring between `a` and `com` of 3.8 % of the plates at tt, past the 2 % that its rows allow, and 10 µm plates 2.06 % at ff_hot, each with the extraction's plate term taken off as in the stand-in test below. It now uses the plate of C. All five cells pass DRC in Magic and in the kit's KLayout deck, LVS and extraction in `signoff/primitives.toml`. LVS merges the series bars and the parallel plates and drops the shorted dummies, so it compares one device per member and cannot see a chain joined in the wrong order. `tests/test_resistor_array.py` traces every head to its net for that.

The gyrator schematic still draws these units from the same table entries as plain instances. The top cell will place the cells, and the schematic will then instantiate them.

Own layout checks
-----------------

`make check-layout` builds every layout and netlist and runs `python -m jerboa.checks all`, which prints one line per check and cell and fails if any check fails or cannot run. A missing GDS, cell, layer, label or netlist is a failure with its reason.

.. list-table::
   :header-rows: 1

   * - check
     - passes when
     - cells
   * - `centroid`
     - the gates of the two input nets of a pair share an area-weighted centroid within one grid step (0.005 µm) in x and in y
     - `ota`, `prim_pair`
   * - `array`
     - every member's area-weighted unit centroid, dummies included as a member, lies exactly on the centroid of all units, and its unit count equals the netlist's
     - `cap_c`, `res_rd`, `res_rz`, `res_divider`, `prim_cap_pair`
   * - `guard`
     - every group that the cell's table marks lies in the hole of a closed tap ring of its type (n+ in n-well round pfets, p+ round nfets and bars), tied to the group's bulk, and every gate and bar of the cell lies in some closed ring of its type
     - `ota`, `bias`, the seven MOS primitives, the three resistor arrays

The array check asks for the exact centre. Every unit lies on the database grid and the sums are exact fractions, and a unit moved by one grid step moves its member by a fraction of a step only, so any tolerance of whole steps would pass it. Plates are named by the labelled net of their top plate. Bars are joined through nets with no label and named by the labelled nets they reach, so the divider's 16 bars read as one member from `vdd` to `vdiv`. The guard check finds a group by its gate net where the cell labels it. Where the ring's net has no label (the `ota` pair's ring on `tail`), it must be the one source or drain net that every gate in the ring touches. The `ota`'s `load_rep` has its gate on the unlabelled net `r`, so it is checked by type only.

The two faults of the specification are planted by the sign-off in `signoff/primitives.toml` and caught by `make check-layout`:

- `cap_array_off_centroid` swaps the first unit of each array's first capacitor with its neighbour in the shared pattern, so both views move it and LVS still matches, and the array check reports `cz` of `cap_c` 0.889 µm off the centre.
- `no_guard_ring` draws the `ota` pair's n-well without its n+ ring, and the guard check reports both pair groups in no closed n ring on `tail`.

Rows
----

The primitives sign-off runs its own rows at tt, ss_cold and ff_hot on the extracted cells. Each limit and its hand calculation are written beside the row in `signoff/primitives.toml`. The figures below come from the primitives sign-off of a clean-clone run of `.ci/run` at commit a2b1825 (its `values.csv`), the worst value of each row at each corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - `nmirror_copy`, out at 0.8 V and 1.2 V
     - ±1 %
     - 0.076 %
     - 0.069 %
     - 0.141 %
   * - `pmirror_copy`
     - ±1 %
     - −0.121 %
     - −0.340 %
     - −0.195 %
   * - `nmirror_mismatch`, σ of 30 seeds
     - 10.4 %
     - 6.83 %
     - 7.90 %
     - 5.97 %
   * - `pmirror_mismatch`, σ of 30 seeds
     - 8.2 %
     - 5.72 %
     - 6.28 %
     - 4.97 %
   * - `pair_offset`, σ of 30 seeds
     - 8.7 mV
     - 5.82 mV
     - 5.93 mV
     - 5.82 mV
   * - `cap_c_error`
     - −0.5 % to 2 %
     - 5.91 %
     - 5.22 %
     - 6.74 %
   * - `cap_c_value`
     - 4.36 pF to 5.77 pF
     - 5.296 pF
     - 5.956 pF
     - 4.678 pF
   * - `cap_pair_ca_error`, `cap_pair_cb_error`
     - −0.5 % to 2 %
     - 5.64 %
     - 4.98 %
     - 6.43 %
   * - `cap_pair_ca_value`, `cap_pair_cb_value`
     - 2 180 fF to 2 887 fF
     - 2 641 fF
     - 2 971 fF
     - 2 332 fF
   * - `cap_pair_ratio`
     - ±0.1 %
     - 0.0004 %
     - 0.0003 %
     - 0.0004 %
   * - `cap_pair_mismatch`, σ of 30 seeds at tt
     - 0.024 %
     - 0.0173 %
     -
     -
   * - `rd_error`, against the sizing's RD at the corner
     - ±0.5 %
     - −0.034 %
     - −0.031 %
     - −0.038 %
   * - `divider_ratio`, vdiv/vdd over 0.36 less 1, wire resistance extracted
     - ±0.5 %
     - 0.031 %
     - 0.028 %
     - 0.034 %
   * - `divider_mismatch`, σ of 30 seeds at tt
     - 0.84 %
     - 0.77 %
     -
     -

The ratio of the two capacitors of `prim_cap_pair` after extraction is within 0.0005 % of 1 at every corner, and its σ over 30 seeds is 0.017 % against 0.019 % from the kit's plate mismatch. The divider reads vdiv/vdd = 0.36 × (1 + 0.031 %) at tt after extraction with the resistance of its wiring (`parasitics = "rc"`), where a hand calculation of the substrate coefficient of each bar at its own voltage gives +0.03 %. Its σ over 30 seeds is 0.77 %, 2.8 mV of `vcm`, against 0.67 % by hand.

The mismatch rows were run once more with 300 samples, `signoff sim signoff/primitives.toml BENCH --samples 300` at commit a2b1825, at ss_cold for the MOS primitives, where every 30-seed σ is largest, and at tt for the passives, whose kit mismatch has no corner term.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - σ of 300 samples
     - by hand
     - limit
   * - `nmirror_mismatch`
     - ss_cold
     - 7.56 %
     - 8.3 %
     - 10.4 %
   * - `pmirror_mismatch`
     - ss_cold
     - 6.20 %
     - 6.5 %
     - 8.2 %
   * - `pair_offset`
     - ss_cold
     - 6.48 mV
     - 6.92 mV
     - 8.7 mV
   * - `cap_pair_mismatch`
     - tt
     - 0.0173 %
     - 0.019 %
     - 0.024 %
   * - `divider_mismatch`
     - tt
     - 0.657 %
     - 0.67 %
     - 0.84 %

Capacitance after extraction
----------------------------

Every capacitor row reads about 5 % high, and that is an error of the extraction. Magic, with the kit's extraction rules, counts metal4 over metal3 at 84.03 aF/µm² across every plate, because its capm lies on a plane that it orders after metal5, so nothing shields metal3 from metal4. In the device the capm lies between them at the potential of the top plate, and the kit's plate model C = ca·(w + dw)·(l + dw) already holds the plate's own fringe. One bare 12.35 µm plate, extracted alone, shows 13.27 fF between its plates, which is 84.03 aF/µm² over the metal4 plate plus 15.6 aF/µm of its edge. The six capacitor rows stay open in `signoff/pending` as `tool:` rows with their figures.

The test `test_capacitors_less_the_plate_term_hold_their_error_band` in `tests/test_primitive_benches.py` stands in for them at tt. It extracts a bare plate of each array's size, takes its term off every unit, and holds the rest to the rows' band: `cap_c` then reads +1.67 % over its 16 plates and `ca` and `cb` +1.40 % over theirs. The same figures with the term left in fail the band. At ff_hot, with low-cap plates, the wiring of `cap_c` reads +1.90 % and that of the pair +1.59 % without the term.

The kit's figure itself is checked against the extraction: 16 plates of 12.35 µm at 2.0 fF/µm² with dw = 0.15 µm give 5.000 pF, and the devices that Magic extracts in `cap_c` sum to the same 16 × 312.5 fF (`test_extracted_cap_c_is_its_plates_and_wiring`). RD is checked against the sheet resistance times the squares of each bar plus its two heads (`test_rd_is_sheet_times_squares_and_two_heads_a_bar`), and the `rd_error` row holds the extracted RD within 0.04 % of the sizing's figure at every corner.

The gyrator will see the same term once its top cell is extracted: about 0.21 pF on `c`, 4.2 % of C at tt, on top of the 1.7 % of real wiring.

Known gaps
----------

- The six capacitor rows are open as `tool:` rows, and the stand-in test runs at tt only.
- `res_rz` and the four single-MOS primitives have no bench, and the sign-off notes them as cells that no bench measured.
- The mirrors' copy error is run at one reference current, 2 µA.
