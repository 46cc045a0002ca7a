Comparator
==========

saverect_cmp drives the gate of one high-side switch. It decides where its own RF pin crosses DCOUT,
runs from DCOUT and VSS alone, and is instantiated twice, once for each side. All figures below are
from the schematic, with the kit's hv MOS, rhigh and cap_cmim models.

Ports
-----

======== ========= ==========================================================
Pin      Direction Use
======== ========= ==========================================================
RF       in        own RF pin, the source of the switch
RFOTHER  in        the other RF pin, clamped near VSS by the low side
DCOUT    supply    rectifier output, the only supply
VSS      ground    ground and substrate
G        out       switch gate, low while the switch conducts
NW       in        n-well of this side, held at the higher of RF and DCOUT
======== ========= ==========================================================

Circuit
-------

The main stage is the four-input common-gate stage of "A CMOS Rectifier With a Cross-Coupled Latched
Comparator for Wireless Power Transfer in Biomedical Applications" (Section III-B). MP_SENSE is a diode
fed from RF, so SENSE follows RF one PMOS threshold down. MP_CORE mirrors it from DCOUT and pulls CORE
up. Its current falls as RF rises above DCOUT. MN_CORE pulls CORE down to RFOTHER, so the low-side drop
adds to the signal while current flows, and the branch is off in the other half-cycle.

The speed-up half has its inputs exchanged. MP_REF is a diode on DCOUT, MP_X copies it from RF into
the diode MN_XD, so node X rises when RF exceeds DCOUT and falls to VSS when RF is below it. X is the
gate of MN_CORE. The pull-down of CORE therefore grows as fast as the pull-up shrinks, in both
directions, and neither edge is limited by a bias current. Two 4 fF cap_cmim couple the halves as in
the paper. XC_XS lifts SENSE when X rises and XC_CR pulls REF down when CORE falls. Both are positive
feedback around the pair. With both shrunk to 0.05 um, scratch runs of the delay bench gave turn-on
0.17 ns slower at typical and 0.20 ns slower at the slow corner, and turn-off 0.1 ns later.

Each bias branch holds one threshold between DCOUT and VSS. XR_BIAS feeds the NMOS diode MN_BIAS, and
every sink mirrors it. The sense branch draws its 30 uA from RF, and the X branch only conducts near
and above the crossing, so most of the bias current is not drawn from DCOUT.

The driver has four inverting stages. The last stage is broken before it is made: MN_PRE_N is stronger
than MP_PRE_N, so MN_OUT turns off before MP_OUT turns on, and MP_PRE_P is strong, so MP_OUT turns off
before MN_OUT turns on.

The PMOS devices that see RF (MP_SHORT, MP_SENSE, MP_X) sit in NW. We also put MP_CORE and MP_REF in
NW, against the first plan, because NW floats by 0.2 to 0.3 V around the higher of RF and DCOUT near
the crossings (the selector's devices only conduct once the two differ by a threshold). With each pair
in one well, that shift moves both devices of the pair alike instead of adding an offset. All other
PMOS bodies are on DCOUT.

Devices
-------

========= ================== ===============================================================
Device    Size (W/L, um)     Reason
========= ================== ===============================================================
XR_BIAS   rhigh 0.5/200      2 uA at 1.84 V and about 0.35 uA at 0.95 V, slow corner
MN_BIAS   1/0.5              unit of every sink mirror
XR_OFF    rhigh 1/12         early-trip offset, the sense current times a rhigh resistor
MP_SHORT  16/0.45, 2 f       shorts XR_OFF until armed, drop near 15 mV
MP_SENSE  4/0.5              30 uA in 2 um2 for speed, 3 mV threshold sigma
MN_SENSE  15/0.5, 3 f        15 times the bias
MP_CORE   2/0.5              pull-up, half the sense current
MN_CORE   1.75/0.5           pull-down mirror of X, 1.4 times the pull-up at the crossing
MP_REF    1/0.5              DCOUT diode at the density of MP_X
MN_REF    3/0.5              6 uA, source on RFOTHER
MP_X      4/0.5              4 times MP_REF, 24 uA at the crossing
MN_XD     2/0.5              diode load of X
XC_XS     cmim 1.6/1.6       4 fF latch feedback, X to SENSE
XC_CR     cmim 1.6/1.6       4 fF latch feedback, CORE to REF
MN_RESET  1/0.45             clears the hold latch when RFOTHER rises
MP_SET1/2 2/0.45             set the hold latch on an off decision while armed
latch     1/0.45, 0.5/2      inverter and weak keeper
MP_HOLD   2/0.45             holds CORE high while held
MN_HOLD   2/0.45             holds X low while held
D1, D3    1/0.45             fast inverters of the arming delay
D2        0.5/2              about 1.4 ns of blanking after turn-on
S1        4/0.45 and 2/0.45  13 fF on CORE
S2        12/0.45 and 6/0.45 fan-out 3
PRE_P     30/0.45 and 15/0.4 5 drives MP_OUT
PRE_N     8/0.45 and 8/0.45  drives MN_OUT, break before make
MP_OUT    100/0.45, 10 f     lifts 1.2 pF of switch gate in about 0.3 ns
MN_OUT    20/0.45, 2 f       120 ohm pull-down
MP_WEAK   0.5/10             holds G at DCOUT while the comparator is unpowered
MN_ENABLE 40/0.45, 4 f       phase guard, pull-down only while RF is above an NMOS threshold
MP_FORCE  16/0.45, 2 f       phase guard, G to DCOUT once RF is a threshold below DCOUT
========= ================== ===============================================================

Early trip and hold
-------------------

The drop across a conducting switch falls towards zero before the current reverses, and the
comparator needs about 2 ns to answer. We therefore move the off threshold up while the switch
conducts. XR_OFF sits in series with the sense diode and is shorted by MP_SHORT. Once armed, the short
opens, the sense path sees RF lowered by the sense current times XR_OFF, and CORE rises while the drop
is still positive. The offset is a ratio of two rhigh resistors times the bias headroom, so it holds
across corners. An unbalanced pull-up, as first planned, gave an offset that grew with overdrive, from
59 mV at the slow corner to 116 mV at the fast one, and opened the switch 2 to 5 ns early at the fast
corner while it was still late at the slow one.

The early trip has to be a latch, not a hysteresis. A threshold that sits above zero while the switch
is on and returns to zero once it opens is negative hysteresis, and it orders the switch closed again
while RF is still above DCOUT. The same holds at turn-on, where the drop starts below the offset. We
handle both with two pieces of state.

- Arming. G passes through a fast inverter, a slow one (D2) and a third inverter, and the offset is
  enabled only about 1.4 ns after G falls. By then the drop has passed the offset.
- Hold. While armed, the first off decision (CORE high, so STAGE1 low) sets the hold latch. The latch
  holds CORE high and X low, so the switch stays open whatever RF does, until RFOTHER rises in the
  other half-cycle and resets it.

The static thresholds were taken by a dc sweep of RF with G forced, at typical and DCOUT 1.84 V, RFOTHER
at 0 V. The plain (turn-on) threshold is RF 27.5 mV below DCOUT and the armed one 110.5 mV above it.
Over 12 seeds of the hv mismatch models the armed threshold had a mean of 110 mV and a sigma of 17 mV,
and the plain one a mean of 28 mV below and a sigma of 7 mV (3 of the 12 plain sweeps found no
crossing, because the latch came up set in the operating point, and are left out). These were scratch
runs outside signoff.

Phase guard
-----------

At DCOUT near 1 V and the slow corner the comparator takes about 9 ns per edge (delay bench, DCOUT set
to 1.0 V, scratch run). From rest, the first version held its switch on well into the falling half of
RF, and DCOUT stalled at 0.80 V with 37% of the forward charge flowing back. MN_ENABLE puts the
pull-down of G in series with an NMOS gated by RF, and MP_FORCE pulls G to DCOUT once RF is a threshold
below it. With them the rectifier starts from rest at the slow corner when the tank amplitude is free
to grow, as listed below. It does not yet start with the amplitude clamped at 3.4 Vpp (see Open
items). In normal operation they add 60 ohm to the pull-down of G and nothing else.

Results
-------

The block benches are cmp_delay and cmp_lowsupply, run with ``signoff sim`` on the schematic. The delay
bench drives one comparator with one saverect_hsw and one saverect_bbs as in the rectifier. The free RF
source is a half sine that rises through DCOUT at about 100 mV/ns, 10 ohm of source and a 12 ohm low
side give a switch drop that falls at 35 to 40 mV/ns, and DCOUT is 0.46 times the amplitude, fed
through 10 ohm with 1 nF. The bench prints these slopes and fails when they, or the count of two gate
edges per period, are out of range.

Turn-on delay is the time G falls through half of DCOUT less the time RF rises through DCOUT. Net
lateness of turn-off is the time G rises through half of DCOUT less the time the free RF source falls
through DCOUT, which is where the current of a closed switch reaches zero. It is negative when the
switch opens early. Iq is the mean current from DCOUT over one period, the switch gate charge
included.

============================== ========== ============ ================= ========== ===========
Run                            Turn-on ns Lateness ns  Iq uA (gate part) Drop mV/ns Rise mV/ns
============================== ========== ============ ================= ========== ===========
cmp_delay, typical             1.93       0.81         47.9 (25.2)       36.3       99.2
cmp_delay, slow, vdd=4.0       2.13       1.20         42.4 (23.9)       38.7       99.3
cmp_delay, fast, vdd=4.0       1.84       0.51         56.5 (26.8)       35.6       99.1
============================== ========== ============ ================= ========== ===========

The low-supply bench holds DCOUT at 0.95 V and lets RF peak at half the amplitude. At the slow corner
G sits at 100.7% of DCOUT 1 ns before RF rises through DCOUT, reaches -2.7% inside the pulse and is back
at 100.0% half a period after it, so the decision is correct. It is late, though. Turn-on takes
12.1 ns and turn-off 10.5 ns, and only 50% of the time G is low falls inside the pulse (73% at
typical, same bench).

The whole rectifier with both comparators was run by hand in the coil test circuit (10 ohm, 1.0 uH
with 4.26 ohm, 137.8 pF, 1 nF and 2 kohm), outside signoff, on the schematic. The EMF was set by hand
for the amplitude and the figures are means over the last 10 periods. PCE is taken as in the rect
bench but without its settling check, so it is indicative only.

======================================== ======= ======= ====== ====== ============ ==============
Run (corner, EMF, start, length)         Vpp     DCOUT V PCE %  Rev. % Edges/period Opens on
======================================== ======= ======= ====== ====== ============ ==============
typical, 1.03 V, DCOUT 1.82 V, 3 us      4.01    1.816   80.9   0.22   2 and 2      0.04 mA
slow, 1.03 V, DCOUT 1.78 V, 2 us         4.01    1.795   78.8   2.0    2 and 2      -0.37 mA
slow, 0.88 V, from rest, 7 us            3.49    1.516   77.8   8.7    2 and 2      -0.45 mA
fast, 1.2 V, DCOUT 2.08 V, 2 us          4.56    2.079   77.1   0.0    2 and 2      1.4 mA
======================================== ======= ======= ====== ====== ============ ==============

The rect bench, run with ``signoff sim`` at typical on the schematic, gave PCE 81.6%, VCE 90.8%,
reverse charge 0.25% on each side, Iq 87.3 uA and DCOUT 1.810 V at 3.987 Vpp.

From rest at the slow corner, with no amplitude clamp, DCOUT passes 1.0 V after 3 us and reaches 1.52 V at 7 us, still rising
by about 0.05 V/us. In that run the switch drop fell at 26 mV/ns and RF rose through DCOUT at
93 mV/ns. At typical the drop fell at 24 mV/ns, slower than the 35 to 40 mV/ns of the delay bench,
and the current at about 1.3 mA/ns.

Re-closing was checked at the fast corner, 4.56 Vpp, by counting gate edges per period in the whole
rectifier. Both gates switch twice per period. A copy without the hold latch, whose offset follows G
as first planned, also switched twice per period there, because RF stays above DCOUT for only about
0.5 ns after an early opening and the comparator answers in about 2 ns. In the delay bench at the fast
corner with the offset doubled, where the resistive source lifts RF after an early opening, CORE of
that copy fell again 1.3 ns after G rose and stayed low for 0.7 ns, too short to reach G. The design
with the latch kept CORE high. A first version of the latch, set from G through the arming delay and
holding CORE only, let the gate close again in an earlier version of that bench (four edges in the
period), which is why the latch is now set from STAGE1 and also holds X low.

Open items
----------

- Turn-on is 1.93 ns at typical and 2.13 ns at the slow corner in the delay bench, against 1 ns
  planned. Four hv driver stages alone take about 1 ns at 1.84 V.
- Net lateness at the slow corner is 1.20 ns against 0.8 ns planned, and the switch opens on 1.4 mA at
  the fast corner against 1 mA planned. A larger XR_OFF helps the first and worsens the second.
- In the start-up run at the slow corner, G reaches only half of its swing within 3 ns after RF rises
  through DCOUT, so the engage row (90%) would likely fail on the turn-on edge. The turn-off edge covers
  99.6%. This was estimated from the waveform, not by the startup bench.
- Start-up at the slow corner fails when the tank is clamped at 3.4 Vpp from rest, as the startup
  bench does. In that bench (``signoff run``, slow, schematic) DCOUT stays near 0.75 V for 200 periods
  and the run fails unsettled. Without the clamp the passive phase lets the amplitude grow to about
  3.8 Vpp, DCOUT passes 1 V and the comparator takes over. With the clamp, RF peaks at 1.70 V, so the
  passive level is at most about 0.95 V, where the comparator's edges are 10 ns or more late and G is
  neither held at DCOUT nor driven in phase. An NMOS from DCOUT to G gated by RFOTHER was tried and made
  it worse (0.36 V), because G then rose above DCOUT with RF and the switch stayed off. An under-voltage
  hold alone cannot cure it, because the passive level stays below the supply at which the comparator is
  in time. The comparator must decide within a few nanoseconds at 0.95 V, ss and 0 C.
- The armed threshold has 17 mV of mismatch sigma, above the 12 mV planned. Over the 20 fixed-seed
  samples of the rect bench at typical (``signoff run``, schematic) the lowest PCE was 81.28%.
- Not run: extraction, and the cross corners (slow and hot, fast and cold, passives at the other
  extreme).
