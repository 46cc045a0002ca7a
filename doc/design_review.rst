Design review
=============

The plan was reviewed before design work by reading it against the specification and the locked limits, and by hand calculation at the worst corner. A second review of the plan added cases 10 to 12. Each line gives the failing case, its severity, the fix taken into the design and the test or run that covers it. Nothing in these cases was simulated during the review itself.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PSP gives the switch channel current as a magnitude. A switch that opens 1.5 ns late would show 0% reverse charge, and its reverse charge would count as Iq.
     - blocks both reverse rows and iq
     - The benches sign the channel current by V(RF) minus V(DCOUT) on the device's own nets.
     - bench test with one sg13_hv_pmos driven in both directions
   * - 2
     - A switch gate held at VSS during start-up shorts DCOUT to VSS through the switch and the low-side NMOS of the same pin. DCOUT stalls near 0.75 V at typical.
     - blocks rectify and engage
     - A weak pull-up in each comparator holds its gate at DCOUT until the comparator takes over, so each switch starts as a diode-connected PMOS.
     - startup from rest at every corner (row rectify)
   * - 3
     - A bias branch that stacks an NMOS and a PMOS diode needs about 1.4 V at ss and 0 C, above the passive DCOUT of 0.95 to 1.0 V.
     - blocks engage
     - Every comparator bias branch holds one threshold, and the comparator must decide at DCOUT = 0.95 V, ss, 0 C.
     - row engage, and the comparator low-supply run
   * - 4
     - The turn-off budget used the free tank's slope at typical only. At ss and 0 C a 2 ns late switch carries about 13% reverse charge.
     - blocks both reverse rows at slow
     - Turn-on 1 ns or less and net lateness of turn-off 0.8 ns or less at ss, 0 C, 4.0 Vpp with the switch gate as load. The early trip is sized from the 35 mV/ns switch-drop slope.
     - comparator delay bench at typical and slow, reverse rows at every corner
   * - 5
     - A fixed early offset of 90 mV opens the switch on 4.5 mA at ff and 85 C, the coil lifts RF back over the threshold and the comparator fires again.
     - risks pce and iq at fast
     - The early offset acts only at turn-off and is held as a hysteresis (see case 11 for the form it takes).
     - edge count in engage_pct at every corner
   * - 6
     - A swing figure reads about 100% for a gate that switches at the differential zero crossing or chatters.
     - risks a false pass of engage and rectify
     - engage_pct is the share of DCOUT that each gate covers within 3 ns of its RF pin crossing DCOUT, worst edge over both comparators and 10 periods.
     - bench tests with a zero-crossing gate (below 90%) and a chattering gate (0)
   * - 7
     - The Iq budget had no line for the gate driver, and the total came to 120 to 125 uA.
     - risks iq
     - Budget 2 x 12 uA of bias, 2 x 15 uA of driver and 2 x 25 uA of switch gate charge, a break-before-make last stage, and W down to 420 um if the total passes 110 uA.
     - row iq and the comparator bench's supply current
   * - 8
     - Every run from rest needs about 7 CPU-minutes, so CI on two cores would pass 120 minutes.
     - breaks the CI time
     - rect presets DCOUT and searches in one ngspice session, only the three startup runs start from rest, and both circuit faults aim at the typical-only row iq.
     - CI wall time, recorded at each landing
   * - 9
     - The stretch target had no path, since conduction loss at a 1.70 V target is 0.23 mW.
     - risks the stretch row
     - Target DCOUT 1.84 V at 4.0 Vpp and turn-on 1 ns or less, with losses budgeted against the pin-peak gap.
     - row pce_typ_stretch (printed)
   * - 10
     - The startup search sets 3.4 Vpp with the switches active. From rest the passive rectifier loads the 510 ohm tank less, so the terminals reach about 3.9 Vpp and a weak comparator engages falsely.
     - risks a false pass of engage and rectify
     - startup clamps the tank 0.2% above the corner's amplitude during the run from rest, and rejects a run whose amplitude exceeds it by more than 0.5% before hand-over. The case held: with the terminals at 3.4 Vpp the slow corner does not hand over (see the failure notes).
     - startup bench at every corner, and a scratch run at slow without the clamp that reached 3.87 Vpp
   * - 11
     - An early-trip pull-up that is gated by the switch gate gives negative hysteresis. Once the gate rises the threshold falls back to zero while RF is still above DCOUT, so the switch closes again. Only comparator delay hides this, and ff has the least.
     - risks pce, iq and engage at fast
     - The offset is armed about 1.4 ns after the gate falls, and the first off decision while armed sets a latch that holds the switch open until the other RF pin rises. At ff, 85 C and 4.56 Vpp the planned scheme also switched twice per period in a scratch run, because comparator delay hid it, but in the delay bench with the offset doubled it re-decided for 0.7 ns, and the latch held.
     - edge count in engage_pct at every corner, cmp_delay at fast
   * - 12
     - engage_pct scored only the edges that exist, so a silent comparator or one that skips periods passed on its partner's score.
     - risks a false pass of engage and rectify
     - A period in which either gate lacks exactly one falling and one rising edge scores 0.
     - bench tests with a silent gate, a gate that skips periods and a chattering gate

Start-up change
---------------

The first circuit stalled at start-up at the slow corner. The plan then gained a start-up mode, in which each switch gate follows the other RF pin until the supervisor saverect_sup hands both gates to their comparators. That change was reviewed in the same way, by hand against the first circuit's netlists, and gave cases S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss, 0 C and 3.4 Vpp the mode's own DCOUT is about 1.33 V with the comparators loading it, where the first comparator needs 4.0 ns to half of DCOUT. A hand-over level judged by the engage figure would need a 2.7 times faster comparator.
     - blocks engage and rectify at slow
     - The hand-over only needs DCOUT to climb once the comparators take over. The engage figure is judged at the settled active DCOUT, about 1.48 V, where twice the speed meets it.
     - climb runs at slow with DCOUT held, and row engage
   * - S2
     - In the mode G falls with RFOTHER about 11 ns before its own RF pin crosses DCOUT, so the arming chain arms while CORE is still high and the hold latch sets. A hand-over inside that window loses a whole pulse, DCOUT dips 25 mV below its ripple and the mode can toggle at the same RF phase every time.
     - the slow start-up never settles
     - The arming chain and the hold latch are held reset while START is asserted, and the hysteresis covers the ripple and one lost pulse.
     - hand-over runs at four step phases in the start-up note, which showed no toggling but could not place the hand-over at a chosen phase
   * - S3
     - The phase guard still pulls G to DCOUT while the own RF pin is low, against the pass path, and draws about 0.1 mA at 1.38 V of DCOUT.
     - lowers the mode's DCOUT by about 30 mV
     - The phase guard is off while START is asserted, and the window's upper edge is taken from a mode run with both comparators and the supervisor in place. The pass path itself was later replaced: with the EMF that the active rectifier needs, a gate that follows the other RF pin conducted backwards for most of the falling half and stalled at 1.02 V, so the mode drive now compares its own RF pin with DCOUT (failure notes, start-up attempts 3 and 4).
     - mode run at slow
   * - S4
     - Mismatch runs only at typical with DCOUT preset above any trip level, so a supervisor sample that trips above the mode's own DCOUT passes every locked run.
     - a sample that never hands over passes
     - A row of the project's own configuration runs the supervisor bench at slow over 20 fixed-seed samples, with the highest trip below the upper edge and the lowest release above the climb level.
     - rows sup_trip and sup_release
   * - S5
     - The Iq lines sum to 109 uA with the supervisor, and a comparator made twice as fast with bias current would bring Iq to about 129 uA at typical.
     - risks row iq
     - The budget is restated as 109 uA, the pass paths' load on G is counted, and the speed comes from the topology and the driver.
     - row iq

Drawn core
----------

Once the core was drawn and signed off, the netlists, the layout script, the benches and the notes were read against the specification and the plan, and scratch simulations were run on the extracted core and the schematic. That review gave cases D1 to D11. Its scratch figures are the review's own. The runs named under "Covered by" are the project's.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - From rest at slow on the extracted core, DCOUT sat at 0.65 V for about 100 periods. The supervisor's output inverters ran below threshold with about 155 fF of wiring on each of START and START_B, so both sat near 0.45 V and the mode drive was half on. The startup bench called the first period of clean gate edges the hand-over.
     - blocks engage at slow
     - START is lifted from rest by a capacitor on DCOUT and a keeper, START_B is held at VSS by a capacitor, and only an NMOS with the full DCOUT on its gate releases START, so the mode is fully on while the supervisor is undecided. The supervisor sits between the comparators. START and START_B still carry 149 and 137 fF of wiring, part of it the plates of the new capacitors, which the outputs now drive from defined levels. The startup bench prints the period in which START is released, apart from the first clean edges.
     - startup at slow from rest, extracted (START release line), and a scratch schematic run with 200 fF on each output, in which DCOUT passed the trip level in period 52
   * - D2
     - Wiring on SENSE, CORE, X and REF (10.4 to 14.8 fF against 11 to 18 fF of gate) made the extracted comparator 0.8 ns slower than the schematic at 1.36 to 1.49 V of DCOUT, slow.
     - blocks engage at slow
     - The input stage is placed by hand as one cluster, with the pairs common-centroid on unit fingers. The extraction gives 5.9 fF on SENSE, 10.5 fF on CORE, 6.2 fF on X, 6.6 fF on REF and 5.5 fF on LEAD, so the 4 fF target is missed on every one and stands in signoff/pending. A scratch run with those nets at 40 % of their wiring scored 99.67 % on engage, so the bias was raised instead (D3).
     - merge's wiring lines in ``make extract``
   * - D3
     - The schematic itself turned on 3.21 ns after the crossing at 1.49 V, slow, and scored 86.08 % from rest. Twice the bias current cost 2.3 points of PCE at typical.
     - blocks engage at slow
     - A stronger REF branch and a longer lead resistor raise the turn-on lead, without more sense current, and a longer XR_OFF pays back the turn-off. G reaches half of DCOUT 0.92 and 1.18 ns sooner at 1.36 and 1.49 V on the schematic. On the drawn core that was not enough, and XR_BIAS went from 200 to 140 um.
     - cmp_lowsupply at slow (turn-on split), startup at slow, rect at typical (row pce_typ_stretch)
   * - D4
     - At ss and 85 C, 4.0 Vpp, the extracted core carried 6.79 % reverse charge per side, 2.09 ns of turn-off lateness. The crossings had been run on block benches only.
     - a binding row missed inside the specified range
     - The faster comparator cuts turn-off lateness there from 1.62 to 1.05 ns (delay bench with estimated wiring), and ss at 85 C is a fourth corner of the project's configuration, so every row that holds at each corner holds there.
     - rows pce, vce, reverse_plus, reverse_minus and rectify at corner slow_hot, and the rect bench at every crossing
   * - D5
     - The gate well left from the abandoned pass path let MP_FOLLOW's source rise 0.51 V above it, and G fell to -0.47 V, in the mode at 0.6 V of DCOUT.
     - forward-biased junctions in start-up
     - The well and its six devices are gone, and the gate-side PMOS sit in wells at DCOUT. MN_UP_ON holds G above -0.4 V in the mode.
     - cmp_mode at slow and fast, and junction_forward_v of the startup bench
   * - D6
     - draw_rows placed devices from a table and routed channels. Each comparator covered 14,700 um2 at 6.5 % active area, and the input pairs were single fingers in separate islands.
     - sets the area and the slow nets, input offsets not controlled
     - Every device of the comparator and supervisor has its own lines in the script, in signal order, with local wiring on Metal1 and Metal2.
     - signoff run of saverect_core (DRC, LVS, area)
   * - D7
     - No VSS metal reached the macro's edge, and the notes named the wrong pin layer.
     - integration
     - VSS runs on a wide Metal5 strap from the low side's plate to the edge, between the RF buses, and the layout note names each pin's layer.
     - LVS of saverect_core, layout note
   * - D8
     - predriver_overlap was caught at 120.3 uA against 120 uA.
     - a fault that stops being caught when Iq improves
     - The pre-driver is now drawn eight times too wide, which moved row iq to 234.7 uA at typical on the schematic.
     - the faults of saverect.toml
   * - D9
     - deck::failure accepted every singular matrix once any stepping had completed, and the startup bench had no operating-point retry.
     - a wrong figure can be signed off
     - A warning is accepted only before the line that reports the operating point found, and bench::held_search retries 2 % off the preset for both benches.
     - tests/deck.test and tests/bench.test, and the supervisor's 20 samples at slow rerun after the change
   * - D10
     - 165 rhigh bodies of the extraction floated with 258 fF, 200 fF of it on the supervisor's divider.
     - optimistic supervisor timing
     - layout/merge.tcl folds each body's capacitance onto its resistor's ends, found through Magic's own device list.
     - tests/merge.test, and merge's element counts in ``make extract``
   * - D11
     - The notes and the datasheet said what the last run did not, and no antenna rule was run.
     - an integrator is misled
     - The start-up, comparator and layout notes describe the design as it now is. The kit's KLayout antenna deck runs in ``make test``. The datasheet's rows over the whole range and the model's start-up parameters are open items.
     - ``make antenna``, signoff/pending

Hand-drawn core
---------------

With the comparator and the supervisor placed by hand, XR_BIAS at 140 um and ss at 85 C as a fourth corner, the netlists, benches, notes and layout script were read again, and start-up was run from rest on the extracted core at two more crossings. That review gave cases E1 to E5. Cases E6 and E7 came later, from removing the field from a running macro. The runs named under "Covered by" are the project's.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - From rest at 3.4 Vpp and 85 C the macro never left the start-up mode, at ss, ff and tt. The supervisor's trip rose with temperature and with the rhigh corner (1.418 V at ss and 85 C against a mode DCOUT of 1.327 V), because its sense device ran in moderate inversion and the divider ratio of 4.4 multiplied the drop that followed.
     - a binding row missed inside the specified range
     - The sense pair runs in weak inversion on 8/1 um fingers, drawn common-centroid with dummies, and a second resistor from TAP to VSS sets the temperature slope by a resistor ratio. The trip is 1.208, 1.205 and 1.107 V at slow, slow_hot and fast_hot_low and moves 32 mV from wcs to bcs passives (sup, schematic). ff at 85 C and 3.4 Vpp is the fifth corner.
     - rows sup_trip and sup_release and their slow_hot and fast_hot_low twins over 20 samples, startup from rest at all five corners (START release line)
   * - E2
     - The comparator's early trip and turn-on lead scale with DCOUT through XR_BIAS, so turn-off comes late at the lowest amplitude. At ss, 85 C, 3.4 Vpp the switch opens 3.35 ns after its crossing once START is released, and engage scores 5.92 %.
     - a binding row missed inside the specified range
     - Not fixed here. The comparator's bias is to come from a current that does not follow DCOUT. Row rectify at slow_hot stands in signoff/pending with its figure.
     - startup at slow_hot, and rect at 3.4 Vpp in ``make crossings``
   * - E3
     - The startup bench scored any clean gate edge, so a fast mode drive could pass rows rectify and engage with START never released. The window rows ran at the slow corner only, and rect did not say whether its figures came with START released.
     - a wrong figure can be signed off
     - engage_pct counts only edges after START's release and scores 0 unless every judged period follows the release. rect prints start_released. The window rows run at slow, slow_hot and fast_hot_low.
     - tests/wave.test (START never released, released before and inside the window, garbled), tests/bench.test, and the rows above
   * - E4
     - The size comments beside MP_SENSE, MP_SHORT, MN_REF and XR_LEAD and the comparator note's device table still described the 200 um bias.
     - the reasons beside the devices are wrong
     - Not fixed here. The comments are to be restated from an operating point with the comparator's new bias.
     - comparator note, when restated
   * - E5
     - The README gave a model gap and a switch-junction figure that no run of the design had made, and the surplus row's hold level as 0.45 times the amplitude where benches/core.sp holds 0.4.
     - an integrator is misled
     - Every figure in the README is taken from the runs of the commit that states it, and names the run.
     - README, Results
   * - E6
     - After a loss of the field for 20 or 40 periods at slow, DCOUT fell from 1.47 V to 0.72 or 0.34 V before the supervisor asserted START, and below 0.65 V none of its devices conducts. With START released the comparators cannot switch on 0.6 V, so the macro stayed a passive rectifier at 0.62 V after the field returned. The supervisor's hold and lead capacitors, which make it err toward START asserted on a rise, made it err the other way on a fall.
     - a macro that has run once may never engage again inside the specified range
     - XC_HOLD takes its far plate from START_B, so it errs toward START asserted in both states, and XC_TAP compensates the divider. START is back at DCOUT with DCOUT at 1.007 V or more at slow on a fall from 1.8 V through 1 kohm into 1 nF (sup, schematic, 20 samples).
     - row sup_fall at slow, slow_hot and fast_hot_low over 20 samples, row recover at slow and ``make recover`` at slow_hot and fast_hot_low (recover bench, losses of 20 and 40 periods)
   * - E7
     - A loss soon after START's release left DCOUT near 0.6 V, since XC_HOLD held PG above DCOUT for 2.5 us.
     - no start-up after a loss
     - XC_KICK and MN_DRAIN draw that charge off within 0.1 us.
     - rows recover_early and sup_fall_early
