# saverect

saverect is an active full-wave rectifier hard macro for the inductive power receiver of an implantable sensor chip. It takes the 13.56 MHz voltage of the receiving coil, after its tuning capacitor, and gives an unregulated DC rail for a following LDO. It is built on IHP SG13G2 with sg13_hv devices only, because the RF pins swing past the rating of the 1.2 V devices. The comparator is a port of the four-input common-gate comparator with a capacitively cross-coupled latched speed-up half from "A CMOS Rectifier With a Cross-Coupled Latched Comparator for Wireless Power Transfer in Biomedical Applications".

## Design

A cross-coupled NMOS pair clamps the low RF pin to VSS. Two PMOS active diodes connect the high RF pin to DCOUT, each switched by its own comparator, which runs from DCOUT. A body-bias selector on each side ties the PMOS n-well to the higher of its RF pin and DCOUT. A start-up supervisor watches DCOUT. While DCOUT is below its hand-over level, each comparator's output stage is held off and a mode drive inside the comparator switches the gate on a simple comparison of its RF pin with DCOUT. When the field is lost and DCOUT falls, the supervisor asserts START again on the way down, so that the start-up mode runs again when the field returns. There is no trim, no enable and no logic.

```
  RFP o----+---------------------------+---[ hsw_a ]---+
           |  [ cmp_a ] -- G_A         |  G_A   NW_A   |
           |  [ bbs_a ] -- NW_A        |               +------o DCOUT
  RFN o----+---------------------------+---[ hsw_b ]---+
           |  [ cmp_b ] -- G_B            G_B   NW_B
           |  [ bbs_b ] -- NW_B
           +--[ lsn: MN_A RFP to VSS, gate RFN; MN_B RFN to VSS, gate RFP ]
              [ sup: DCOUT level detector, START and START_B to cmp_a and cmp_b ]
  VSS o-----------------------------------------------------------
```

| Pin | Kind | Range | Use |
|---|---|---|---|
| RFP, RFN | analog inout | 3.4 to 4.6 Vpp differential, 13.56 MHz | coil terminals |
| DCOUT | power out | 1.0 to 2.1 V, up to 1.1 mA | rail for the LDO, with 1 nF off the macro |
| VSS | ground | 0 V | substrate, NMOS sources, comparator ground |

| Block | Cell | File |
|---|---|---|
| top | saverect | cells/saverect.spice |
| low side | saverect_lsn | cells/saverect_lsn.spice |
| high-side switch (x2) | saverect_hsw | cells/saverect_hsw.spice |
| comparator (x2) | saverect_cmp | cells/saverect_cmp.spice |
| body-bias selector (x2) | saverect_bbs | cells/saverect_bbs.spice |
| start-up supervisor | saverect_sup | cells/saverect_sup.spice |

The core is drawn in Magic by layout/saverect.tcl from the kit's device generators (doc/layout.png, made by layout/png.py). The datasheet, doc/datasheet.rst, is what an integrator reads. The notes in doc/ cover the port to SG13G2 (port.rst), the comparator (comparator.rst), start-up and the supervisor (startup.rst), the layout (layout.rst), the behavioural model and its sweeps (model.rst), the benches (benches.rst), the design review of the plan (design_review.rst) and the failures met on the way (failures.rst).

## Results

Every figure below is from the extracted core, Magic's extraction merged by layout/merge.tcl, in the runs that the rows of signoff/saverect.toml make on this design, each made as `signoff sim signoff/saverect.toml BENCH --corner NAME`. The rect bench runs at 4.0 Vpp at every corner, and startup at each corner's own amplitude from rest. Typical is tt, 27 C, 4.0 Vpp. Slow is ss, 0 C, 3.4 Vpp with wcs passives. Fast is ff, 85 C, 4.6 Vpp with bcs passives. The project adds slow hot, ss, 85 C, 3.4 Vpp with wcs passives, and fast hot low, ff, 85 C, 3.4 Vpp with bcs passives. At 4.0 Vpp fast and fast hot low are the same circuit.

| Row | Figure | Limit | Typical | Slow | Fast | Slow hot | Fast hot low |
|---|---|---|---|---|---|---|---|
| pce | rect.pce_pct | 70 % or more | 80.43 | 81.76 | 77.27 | 79.41 | 77.27 |
| vce | rect.vce_pct | 80 % or more | 91.68 | 91.20 | 91.25 | 89.45 | 91.25 |
| reverse_plus | rect.rev_plus_pct | 5 % or less | 0.00003 | 0.00000005 | 2.62 | 3.10 | 2.62 |
| reverse_minus | rect.rev_minus_pct | 5 % or less | 0.000003 | 0.00000005 | 2.46 | 3.40 | 2.46 |
| rectify_typ | rect.dcout_v | 1.6 V or more | 1.829 | | | | |
| iq | rect.iq_ua | 120 uA or less | 93.7 | | | | |
| pce_mismatch | rect.pce_pct, lowest of 20 samples | 65 % or more | 79.43 | | | | |
| rectify | startup.engage_pct | 90 % or more | 99.79 | 90.84 | 99.78 | 5.78 | 98.89 |
| engage | startup.engage_pct | 90 % or more | | 90.84 | | | |
| pce_typ_stretch | rect.pce_pct (stretch) | 80 % or more | 80.43 | | | | |
| model_agreement | model.pce_gap_pts | 5 points or less | 1.49 | | | | |

In the model run the model gives 78.94 % against 80.43 % on the transistors.

The project's own rows:

| Row | Figure | Limit | Value |
|---|---|---|---|
| stress | rect.vmax_v at 4.6 Vpp, fast | 3.3 V or less | 2.72 V |
| sup_trip, sup_trip_slow_hot, sup_trip_fast_hot_low | sup.trip_v, highest of 20 samples | 1.287, 1.258 and 1.299 V or less | 1.232, 1.227 and 1.130 V |
| sup_release, sup_release_slow_hot, sup_release_fast_hot_low | sup.release_v, lowest of 20 samples | 1.0, 0.6 and 0.6 V or more | 1.112, 1.098 and 1.005 V |
| sup_fall | sup.fall_asserted_v, lowest of 20 samples at slow, slow hot and fast hot low | 0.8 V or more | 1.007, 1.048 and 0.910 V |
| sup_fall_early | sup.early_fall_asserted_v, lowest of 20 samples at slow, slow hot and fast hot low | 0.8 V or more | 1.098, 1.120 and 0.926 V |
| recover | recover.engage_pct after losses of 20 and 40 periods from 50 periods after START's release, at slow | 90 % or more | 91.06 and 90.88 % |
| recover_early | recover.engage_pct after a loss of 20 periods from 15 periods after START's release, at slow | 90 % or more | 91.02 % |
| surplus (saverect_core) | core.surplus_ua with DCOUT held at 0.4 times the amplitude | 0 uA or more | 2653, 1285 and 3373 uA at typical, slow and fast |

The supervisor rows run its bench on its schematic, at slow, slow hot and fast hot low, and hold the trip 40 mV under the start-up mode's own DCOUT and the release above the climb level at each (start-up note, Window). Rows sup_fall and sup_fall_early hold START's return to DCOUT on a fast fall of DCOUT, as after a lost field, while the supervisor's devices still conduct, the second with the fall half a microsecond after START's release (start-up note, Fast fall). Rows recover and recover_early run the whole macro from rest in the coil test circuit, remove the field for 20 or 40 periods at a set time after START's first release and judge engagement after its return. `make recover` runs the same bench at slow hot and fast hot low as well, outside CI, where it gives 5.68, 5.98 and 5.82 % and 98.89, 98.89 and 98.89 % after the three losses. The surplus row comes from `signoff run signoff/saverect_core.toml`. The specification asks for the mismatch row on the schematic. With the layout key set, signoff runs it on the extracted core, which is the harder case. Over the 20 samples PCE runs from 79.86 to 80.95 %, with a sigma of 0.31 points. The fixed-seed draws follow the netlist's devices, so the spread moves from one design to the next, and the design before the kick row gave 79.43 to 81.20 % with the same PCE at typical to four digits.

From rest the start-up mode carries DCOUT up and the supervisor releases START at every corner: in period 35 at 1.330 V at slow, and in period 32 at 1.302 V at slow hot. At slow, fast hot low, typical and fast the comparators then switch inside the engage window. At slow hot they turn off 3.38 ns after the crossing at 1.447 V of DCOUT, so row rectify misses there, and so does the recover bench, and both stand in signoff/pending. After a loss of the field START is asserted again during the loss, and the macro starts again as it does from rest at each of the three corners, whether the loss begins 15 or 50 periods after START's release. In `signoff run signoff/saverect_core.toml` the drawn core passes DRC and LVS, its own row and its layout fault, and covers 0.0247 mm2. `make antenna` finds no antenna violation. Device stress peaks at 2.72 V at 4.6 Vpp, fast. No switch junction is forward biased by more than 0.079 V in these rect runs (well_forward_v), and once DCOUT passes 0.61 V from rest no junction on G or the pins is forward biased by more than 0.397 V (startup, junction_active_v).

## Model

model/saverect.va is a smooth Verilog-A model of the four pins, which OpenVAF compiles into build/model. The model bench measures its switch resistances, comparator delays, Iq, RF pin loss and pin capacitance on the blocks of the netlist it is given, at the corner it is given, then runs the model and the extracted transistors in the same coil test circuit. In `signoff sim signoff/saverect.toml model --corner typical` on this design the model gives 78.94 % PCE against 80.43 % on the extracted transistors, a gap of 1.49 points, and its coil run takes 0.8 CPU-seconds against 178. `make sweeps` runs the model over amplitude, load and frequency at each corner, with the transistors at the ends of the sweeps. Its figures and misses are in doc/model.rst, and its curves in the datasheet.

## Open items

signoff/pending holds each open item with its reason and best figure, and CI prints it.

- Row rectify and the recover bench at slow hot, where the comparators take over from the start-up mode but turn off 3.38 ns late at 85 C and 1.447 V of DCOUT. tt at 85 C and 3.4 Vpp, a crossing, misses in the same way.
- The comparator's input cluster carries 5.5 to 10.5 fF of wiring against the plan's 4 fF, and the core is above the plan's 0.02 mm2 target.
- The comparator's turn-off at slow exceeds its budget, and its turn-on split is recorded on the schematic only.
- At 3.4 Vpp and 85 C the reverse charge is 8.8 to 14.7 %, outside the rows' 4.0 Vpp condition.
- The supervisor bench loads START with capacitors, a hand-over at a chosen RF phase is not shown, and the model departs from the transistors where DCOUT stays below the hand-over and at twice the carrier (model note, Sweeps).
- The layout script is longer than the drawing it replaced.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45, OpenVAF, the IHP SG13G2 kit under PDK_ROOT, Magic, Netgen and KLayout, Tcl 8.6 and GNU make. The datasheet plots also need gnuplot (Debian's gnuplot-nox), which their make targets install. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending with its reason, which CI prints.

Draw and extract the core, then run the main bench at typical on it and print its figures:

    make sim

Run the project's own tests, build the model, draw and extract the core, run the kit's antenna deck on it, then `signoff run` whole on signoff/saverect_core.toml (DRC, LVS and the core's own row) and on signoff/saverect.toml (every locked row), then print signoff/pending:

    make test

| Target | What it runs |
|---|---|
| `make model` | model/saverect.va through OpenVAF, into build/model |
| `make layout` | layout/saverect.tcl in Magic, into build/layout |
| `make extract` | Magic's extraction through signoff, then layout/merge.tcl, into build/extracted |
| `make antenna` | the kit's KLayout antenna deck on the core, one thread, into build/antenna |
| `make layout_png` | doc/layout.png from the GDS, through KLayout's Python module |
| `make startup` | the start-up bench at the slow corner |
| `make recover` | the recover bench at slow, slow hot and fast hot low after losses of 20 and 40 periods from 50 periods after START's release and of 20 periods from 15 periods after it, outside CI, which exits non-zero while slow hot misses |
| `make cmp` | the comparator block benches at typical and slow |
| `make sup` | the supervisor bench at each corner |
| `make devices` | the device figures at each corner |
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml, outside CI |
| `make sweeps` | the model and some transistor points over amplitude, load and frequency at each corner, into build/sweeps, outside CI |
| `make plots` | the rect run at typical, the start-up run at slow and the recover run at slow after a loss of 40 periods from 50 periods after START's release, then doc/period.png, doc/startup.png and doc/recover.png through doc/plots.tcl |
| `make plots_sweeps` | doc/sweep_amplitude.png, doc/sweep_load.png and doc/sweep_frequency.png from build/sweeps |

Planted faults are [[fault]] entries of the two configurations. The layout fault leaves out the via on the gate of one low-side device, which LVS catches. The two circuit faults aim at row iq, which runs at typical alone. One draws a comparator pre-driver eight times too wide, the other each comparator's bias resistor 20 um long in place of 140 um, both in the schematic and the layout. The second also moves the model's Iq parameter (model note, Circuit fault). The macro has no logic, so no logic fault applies.
