Port to SG13G2
==============

saverect ports the rectifier of "A CMOS Rectifier With a Cross-Coupled Latched Comparator for Wireless Power Transfer in Biomedical Applications" (Section III) from a 0.18 um process to IHP SG13G2. Every device is an sg13_hv transistor, because the RF pins swing past the rating of the 1.2 V devices. We kept the four-input common-gate comparator and its capacitively cross-coupled speed-up half, and changed the items below.

Device figures
--------------

The devices bench (``benches/devices.sp``) measures a 10/0.45 um device of each type on the schematic, with the threshold taken at 100 nA times W/L and a drain voltage of 0.1 V in magnitude, and Ron times W at 1.8 V of gate drive and 50 mV of drain voltage. Run with ``make devices``.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS Vth (V)
     - PMOS Vth (V)
     - NMOS Ron x W (ohm um)
     - PMOS Ron x W (ohm um)
   * - typical (tt, 27 C)
     - 0.617
     - 0.646
     - 2373
     - 9265
   * - slow (ss, 0 C)
     - 0.707
     - 0.737
     - 2339
     - 10235
   * - fast (ff, 85 C)
     - 0.500
     - 0.517
     - 2677
     - 8945

The PMOS is four times as resistive as the NMOS for the same width, which sets the area of the high side.

What changed
------------

Input amplitude
   The paper works at 1.5 V of differential peak, about 3.0 Vpp in our measure. We run at 4.0 Vpp nominal over 3.4 to 4.6 Vpp, because the hv thresholds are about 0.65 V at 27 C and 0.74 V at ss and 0 C. The comparators start from the passive DCOUT, which is the RF peak less one PMOS threshold, and the 2 kohm load needs 1.3 mW or more to reach the DCOUT target.

Low side
   The paper drives its NMOS switches from the comparators through inverters. We cross-couple the gates of the NMOS pair to the opposite RF pins, which gives about 2 V of gate drive and costs DCOUT nothing. Each NMOS is 200 um wide, for about 12 ohm at 1.8 V.

Switch sizing
   The gate charge of each PMOS switch is paid from DCOUT every cycle and counts in the quiescent current, so the Iq limit sets the width rather than conduction loss alone. Each switch is 460 um in 46 fingers of 10 um at L 0.45 um, about 20 ohm at 1.8 V and about 1 pF of gate. If Iq passes 110 uA the width comes down to 420 um.

Unbalanced pull-up
   The paper adds one PMOS beside the main pull-up for an early trip at turn-off. The hv devices are slower, so the early trip matters more here, but a trip without hysteresis closes the switch again in the same half-cycle. The comparator note describes the form we built.

Body bias
   The paper's dynamic body bias serves every well of the rectifier and the comparators. In SG13G2 the NMOS sit in the p-substrate at VSS, so only the PMOS n-wells are switched. One selector per side ties the well of the switch, and of the comparator PMOS that see that RF pin, to the higher of RF and DCOUT. There is no trim.

N-well excursion
----------------

The selector only conducts once RF and DCOUT differ by a PMOS threshold, so each switch's n-well
floats a little around the higher of the two. The rect bench prints how far the RF pin or DCOUT rises
above the well (``well_forward_v``, the forward bias of a p+ junction of the switch) and how far the
well rises above the higher of them (``well_over_v``), the worse side of the two. The figures below
are from the rect runs at 4.0 Vpp, and at 4.6 Vpp for the stress row, of the ``signoff run signoff/saverect.toml`` run of the drawn core,
on the extracted netlist.

========= ================== ===============
Corner    well_forward_v (V) well_over_v (V)
========= ================== ===============
typical   0.209              0.240
slow      0.215              0.261
fast      0.205              0.209
fast, 4.6 0.223              0.216
========= ================== ===============

No junction of a switch is forward biased by more than 0.4 V at any corner, so the selector was left
as it is. In the start-up mode at 0.6 V of DCOUT the comparator's own gate-well devices see more
(comparator note, start-up mode), which stands in the pending list.

Crossings
---------

Each block's shortest bench ran once at the crossings of the specification's ranges, with
``make crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for
devices, cmp_delay and sup. All runs are on the schematic, with the comparator as it stood before its
start-up mode drive was added (its normal path is the same). cmp_delay holds DCOUT at 0.46 times the
crossing's amplitude.

============================== ============ ============ ========== ========== ========= ===========
Crossing                       Vth n/p (V)  Turn-on ns   Late ns    Opens mA   Iq uA     Trip/rel. V
============================== ============ ============ ========== ========== ========= ===========
slow_hot, ss 85 C, 3.4 Vpp     0.642/0.644  2.34         1.97       -0.97      33.9      1.418/1.307
fast_cold, ff 0 C, 4.6 Vpp     0.566/0.608  fails        fails      2.7        fails     1.259/1.168
fast_hot_low, ff 85 C, 3.4 Vpp 0.500/0.517  1.45         0.90       -0.66      43.9      1.491/1.359
typical_wcs, tt 27 C, 4.0 Vpp  0.617/0.646  0.90         0.14       0.31       46.8      1.234/1.146
typical_bcs, tt 27 C, 4.0 Vpp  0.617/0.646  0.82         0.25       0.16       50.9      1.388/1.285
============================== ============ ============ ========== ========== ========= ===========

At fast_cold the switch opened 0.85 ns before the zero on 2.7 mA of forward current, so the drop had
stopped falling before the bench reads its slope, and the bench rejects the run. The block figures
above are from the first comparator and supervisor and were not rerun. The present supervisor's trip and release at every crossing are in the start-up note (Results).

The whole rectifier ran at every crossing on the extracted core, with XR_BIAS at 140 um, in ``make
crossings`` (``signoff sim benches/crossings.toml rect --corner CROSSING``), each at its own amplitude.
Its fourth corner, ss and 85 C at 4.0 Vpp, is in the sign-off run (README, Results).

============================== ======== ======= ========= ========= ======= ===========
Crossing                       PCE %    VCE %   Reverse % DCOUT V   Iq uA   Vmax V
============================== ======== ======= ========= ========= ======= ===========
slow_hot, ss 85 C, 3.4 Vpp     75.10    85.24   14.68     1.448     56.1    1.91
fast_cold, ff 0 C, 4.6 Vpp     76.91    93.04   4.81      2.130     140.2   2.78
fast_hot_low, ff 85 C, 3.4 Vpp 76.66    89.41   8.81      1.517     82.4    1.97
typical_wcs, tt 27 C, 4.0 Vpp  81.16    91.60   0.000003  1.827     87.0    2.45
typical_bcs, tt 27 C, 4.0 Vpp  79.11    91.53   1.55      1.826     100.5   2.42
============================== ======== ======= ========= ========= ======= ===========

Reverse is the larger of the two sides. Every run is met against the rows' limits where they apply,
at 4.0 and 4.6 Vpp. At 3.4 Vpp and 85 C the comparator closes late at the lower DCOUT and the reverse
charge reaches 8.8 and 14.7 %. The rows are judged at 4.0 Vpp, so this is outside them, and it stands
in the pending list. At fast_cold the reverse charge is 4.81 %, close to the limit, because the turn-on
lead closes the switch before RF reaches DCOUT at the fast corner.