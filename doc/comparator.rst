Comparator
==========

saverect_cmp drives the gate of one high-side switch. It decides where its own RF pin crosses DCOUT,
runs from DCOUT and VSS alone, and is instantiated twice, once for each side. While the start-up
supervisor asserts START, the comparator steps aside and a mode drive sets the gate from a fast
comparison of its own RF pin with DCOUT. All figures below are from the schematic, with the kit's hv
MOS, rhigh and cap_cmim models.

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
START    in        start-up mode, asserted high (at DCOUT)
START_B  in        complement of START, low in start-up mode
======== ========= ==========================================================

Circuit
-------

The main stage is the four-input common-gate stage of "A CMOS Rectifier With a Cross-Coupled Latched
Comparator for Wireless Power Transfer in Biomedical Applications" (Section III-B). MP_SENSE is a diode
fed from RF, so SENSE follows RF one PMOS threshold down. MP_CORE mirrors it from DCOUT and pulls CORE
up. Its current falls as RF rises above DCOUT. MN_CORE pulls CORE down to RFOTHER, so the low-side drop
adds to the signal while current flows, and the branch is off in the other half-cycle.

The speed-up half has its inputs exchanged. MP_REF is a diode on DCOUT, MP_X copies it from RF into
the diode MN_XD, so node X rises when RF exceeds DCOUT and falls to VSS when it is below. X is the
gate of MN_CORE. The pull-down of CORE therefore grows as fast as the pull-up shrinks, in both
directions, and neither edge is limited by a bias current. Two 4 fF cap_cmim couple the halves as in
the paper. XC_XS lifts SENSE when X rises and XC_CR pulls REF down when CORE falls. Both are positive
feedback around the pair.

Each bias branch holds one threshold between DCOUT and VSS. XR_BIAS feeds the NMOS diode MN_BIAS, and
every sink mirrors it. The sense branch draws its 30 uA from RF, and the X branch only conducts near
and above the crossing, so most of the bias current is not drawn from DCOUT. The REF branch carries
4.5 uA at typical (MN_REF at 2.25 times MN_BIAS), and MP_X copies it eight times from RF.

The driver has four inverting stages (STAGE1, STAGE2N and STAGE2P, DRIVE_N and DRIVE_P, and the output
pair). The second stage is split, so that each output device has its own predriver. The turn-on edge
runs through the strong device of every stage: MP_S1 is 2.4 times MN_S1, so CORE has less to fall
before STAGE1 moves, and MN_S2N and MP_PRE_N carry the rest. At turn-on STAGE2P falls through a single
NMOS and STAGE2N through a stack, so DRIVE_P and DRIVE_N cross half of DCOUT within 30 ps of each other
(scratch runs of the low-supply circuit at 1.48 V slow and 1.84 V typical), and MP_OUT is off about
when MN_OUT turns on. At turn-off MN_PRE_N is stronger than MP_PRE_N, so MN_OUT lets go before MP_OUT
pulls up. The current that flows through both output devices at once averages 0.5 uA at typical,
against 0.3 uA in the first design and 3 uA in a version with a 30 um MP_PRE_P, a 6 um MN_S2P and a
12 um MP_PRE_N (scratch runs of the delay bench). The skew makes the turn-off edge slower, and the
early trip below pays for it.

The PMOS devices that see RF (MP_SHORT, MP_SENSE, MP_X) sit in NW. MP_CORE, MP_REF and MP_LEAD are
also in NW, because NW floats by 0.2 to 0.3 V around the higher of RF and DCOUT near the crossings.
With each pair in one well, that shift moves both devices of the pair alike instead of adding an
offset. All other PMOS bodies are on DCOUT, those with a drain on G included, so no junction on G
needs a well of its own (see Start-up mode).

Turn-on lead
------------

The engage figure scores G's travel from 3 ns before to 3 ns after the crossing, so a turn-on that
starts early counts as much as a fast one. XR_LEAD sits between DCOUT and the source of MP_REF. While
the comparator is disarmed, the REF current through it lowers REF, MP_X conducts before RF reaches
DCOUT, and X rises early. The lead was 0.27 V at typical with 3 uA through 16 um of rhigh (scratch run
of the delay bench). With 4.5 uA through 24 um it is 2.25 times that, about 0.6 V.
MP_LEAD, gated by DELAY, shorts XR_LEAD once the arming delay has run out after turn-on (27 mV is left
10 ns later), so the turn-off threshold is that of the early trip alone. The lead is the REF
current times a rhigh resistor, and the REF current is the bias current times a mirror ratio, so the
lead is a ratio of rhigh values and holds across corners like the early trip.

Speed at low DCOUT
~~~~~~~~~~~~~~~~~~

At the slow corner, with 1.36 to 1.5 V of DCOUT, the comparator was about 1 ns too slow for the engage
figure. In the turn-on split below, X to CORE took 1.2 to 1.4 ns, since CORE falls only as fast as
the X current exceeds the pull-up of MP_CORE, and the X current near the crossing is set by the REF
current and the lead. We therefore raised the REF current by half and the lead resistor by half,
and left the bias of the sense branch alone. The sense branch draws 15 times the bias from RF, which
is why doubling XR_BIAS's current cost 2.3 points of PCE at typical (design review, finding D3). The REF branch draws from DCOUT,
but only in the own half-cycle.

The stronger X current holds CORE lower while the switch conducts, which made turn-off later (2.28 ns
against 1.62 ns at ss, 85 C in the delay bench with MN_REF at 3 um). XR_OFF went from 22 um to 44 um to pay for it. The
options we ran are listed under Results. A wider MP_X (8 um) was slower, since it loads REF and X
with its own gate and drain, and a wider MN_S1 for the turn-off edge slowed turn-on by 0.07 ns.

Early trip and hold
-------------------

The drop across a conducting switch falls towards zero before the current reverses, and the
comparator needs a nanosecond or more to answer. We therefore move the off threshold up while the
switch conducts. XR_OFF sits in series with the sense diode and is shorted by MP_SHORT. Once armed,
the short opens, the sense path sees RF lowered by the sense current times XR_OFF, and CORE rises while
the drop is still positive. The offset is a ratio of two rhigh resistors times the bias headroom, so
it holds across corners. An unbalanced pull-up, as first planned, gave an offset that grew with
overdrive and opened the switch 2 to 5 ns early at the fast corner while it was still late at the
slow one.

The early trip has to be a latch, not a hysteresis. A threshold that sits above zero while the switch
is on and returns to zero once it opens is negative hysteresis, and it orders the switch closed again
while RF is still above DCOUT. We handle this with two pieces of state.

- Arming. G passes through a NOR with START, a slow inverter (D2) and a third inverter, and the offset
  is enabled only about 1.4 ns after G falls. By then the drop has passed the offset.
- Hold. While armed, the first off decision (CORE high, so STAGE1 low) sets the hold latch. The latch
  holds CORE high and X low, so the switch stays open whatever RF does, until RFOTHER rises in the
  other half-cycle and resets it.

XR_OFF grew from 12 um to 22 um, because the skewed driver delays the turn-off edge, and then to 44 um
with the stronger X branch (see Speed at low DCOUT). The armed offset also raises the current of MP_CORE while CORE is held low during
conduction, which is where a larger XR_OFF costs Iq. The static thresholds and their mismatch were
measured on the first design only (plain trip 27.5 mV below DCOUT, armed trip 110.5 mV above it,
sigma 7 mV and 17 mV over 12 seeds, typical, scratch dc sweeps). They have not been re-measured.

Phase guard
-----------

At DCOUT near 1 V and the slow corner the comparator takes 6 ns or more per edge, so without a guard
it would hold its switch on well into the falling half of RF and discharge DCOUT through the low side.
MN_ENABLE puts the pull-down of G in series with an NMOS gated by RF, and MP_FORCE pulls G to DCOUT once
RF is a threshold below it. In normal operation they add series resistance to the pull-down of G,
which is why MN_ENABLE is three times MN_OUT. Its gate charge is taken from RF, not from DCOUT.
MP_FORCE_MODE turns MP_FORCE off in start-up mode, where the mode drive lifts G itself. Runs A1 and A2
below show that leaving the guard on in the mode makes no difference.

Start-up mode
-------------

From rest, a comparator on 0.95 V of DCOUT at the slow corner answers 10 ns or more late, so the
rectifier starts in a mode in which a small, fast drive sets each gate. While START is asserted:

- MP_DETECT compares the own RF pin with DCOUT. Its gate sits at SHIFT, one PMOS threshold below
  DCOUT, so it conducts into XR_DETECT as soon as RF rises above DCOUT, and its current comes from RF.
  DETECT therefore rises only while the switch should conduct.
- DETECT high turns MN_DOWN on and takes G to VSS. DETECT low turns MP_UP on, and MP_UP with MP_UP_ON
  lifts G to DCOUT. MN_LIFT also takes G to DCOUT while RFOTHER is high.
- MN_UP_ON, gated by START, joins UP to G once G falls an NMOS threshold below UP, so the pull-up
  holds G near VSS where MP_UP_ON has no gate drive left.
- STAGE1 is held high through its NAND with START_B, so STAGE2P holds MP_OUT off, and STAGE2N, also a
  NAND with START_B, holds MN_OUT off. MP_FORCE_MODE turns the phase guard off.
- The first arming inverter is a NOR with START, so DELAY stays high and the chain is disarmed, and
  MN_CLEAR holds the hold latch reset. The first edges after START falls start from a clean state.

SHIFT is the drain of the diode MP_SHIFT, which XR_SHIFT loads with about 2 uA at 1.2 V, slow. Below a
PMOS threshold of DCOUT the diode is off, XR_SHIFT holds SHIFT at VSS, and MP_DETECT then turns on
once RF is a threshold above VSS. The drive therefore works from DCOUT near 0 V. XC_SHIFT keeps RF
from coupling SHIFT up through the gate of MP_DETECT. Without it, SHIFT followed RF to 0.69 V with
DCOUT held at 0.3 V, MP_DETECT stayed off and G followed RF (scratch run of the coil test circuit,
schematic).

In normal operation MN_DETECT_OFF holds DETECT at VSS, so MN_DOWN is off, MP_UP_ON is off, MN_SHIFT_ON
cuts the reference current and MP_SHIFT_OFF lifts SHIFT to DCOUT, which keeps MP_DETECT off. MP_UP_ON
sits on G and MP_UP behind it, so that G carries one 40 um drain and not the whole pull-up. MN_LIFT
stays connected. It only conducts while RFOTHER is high, when the comparator holds G at DCOUT too.
MN_UP_ON is off, since its gate and G both sit at or above VSS.

When START falls, DETECT is grounded at once and MP_UP_ON opens, while the output stage waits for
STAGE1 and the second stage to follow the comparator, so the mode drive lets go before the driver
drives.

Every PMOS with a drain on G (MP_OUT, MP_WEAK, MP_FORCE, MP_FORCE_MODE, MP_UP and MP_UP_ON) sits in
a well tied to DCOUT. An earlier version had a gate well GW of its own for these devices, made for the
pass path described below, which lifted G to RFOTHER's peak. The mode drive keeps G within 0.24 V of
DCOUT at 0.6 V and within 0.04 V at 1.3 V, slow, so that well was no longer needed for G and cost a
forward bias instead. Its FOLLOW pair lagged RFOTHER, and the p+ source of MP_FOLLOW rose 0.51 V above
GW at 0.6 V of DCOUT, slow and fast. The well and its six devices (MP_TIE, MP_TIE_OFF, MN_TIE_ON,
MP_WELL, MP_FOLLOW and MP_FOLLOW_MODE) are gone. The mode bench prints the largest forward bias of the
p+ nodes on G over DCOUT and of the n+ drains on G below VSS (Results).

The n+ side needs its own clamp. While RF falls from its peak to VSS with DCOUT at 0.6 V, DETECT
lets go of MN_DOWN and the switch couples the fall into G through its gate capacitance. MP_UP and
MP_UP_ON are then two PMOS below threshold in series, UP sits near 0.45 V, and MN_LIFT only conducts
once RFOTHER rises, so G fell to -0.46 V at the slow corner. MN_UP_ON is an NMOS from UP to G,
gated by START. It conducts once G is an NMOS threshold below UP, and its source on G below VSS
lowers that threshold, so UP's charge and MP_UP's current reach G near VSS. It draws nothing while
MN_DOWN holds G low, because MP_UP is off then, and in normal operation START holds it off. We ran
these options at 0.6 V of DCOUT (mode bench, schematic, scratch copies).

========================================================= ========== ========== ============ =====
Option                                                    n+ on G,   n+ on G,   Mode DCOUT   Iq uA
                                                          slow       fast       uA, slow 1.3
========================================================= ========== ========== ============ =====
none                                                      0.46       0.33       18.2         94.2
MN_LIFT 80u                                               0.44       not run    not run      not run
MN_UP_ON 20u                                              0.40       not run    19.2         not run
MN_UP_ON 40u (drawn)                                      0.38       0.26       19.8         95.2
MN_UP_ON 40u, MP_UP 80u                                   0.36       not run    not run      not run
NMOS 2u from DCOUT to G, gated by START                   0.30       0.23       29.5         not run
NMOS 4u from DCOUT to G, gated by START                   0.27       not run    37.1         not run
NMOS 2u/0.5 from VSS to G, gated by BIAS                  0.32       0.28       not run      102.7
NMOS 4u/0.5 from VSS to G, gated by BIAS                  0.30       0.26       20.2         not run
========================================================= ========== ========== ============ =====

The NMOS from DCOUT fights MN_DOWN at higher DCOUT. At 1.3 V it held G low at 0.03 V and drew 11 uA
more from DCOUT at slow with 2 um, and 31 uA more at fast. The NMOS gated by BIAS mirrors the bias
current while G is high in normal operation and added 8.5 uA to the typical Iq. The Iq column is the
whole rectifier at typical (``rect --corner typical --schematic --samples 0 --at vdd=4.0``).

Why the pass path failed
~~~~~~~~~~~~~~~~~~~~~~~~

The earlier mode let G follow RFOTHER through MN_PASS and MP_PASS, as in the gate cross-coupled
rectifier of the paper (Fig. 2(b)). On the falling side of the own RF pin, RFOTHER stays near VSS until
the tank voltage crosses zero, so G stays low for the whole time the own pin falls from DCOUT to VSS.
The switch then conducts backwards, DCOUT feeds the RF pin and the low side, and both RF pins sit near
0.9 V. A pure cross-coupled drive cannot tell its own RF pin from DCOUT. In the coil test circuit from
rest at the slow corner (EMF 0.8618 V, both comparators held in the mode, schematic), the pass path
reached 0.62 V of DCOUT, and none of the variants of it that we tried passed 1.14 V.

The mode drive was built up in steps, every run in the same circuit (60 periods, figures over the last
10, reverse charge per side, schematic).

=== ================================================================ ======= ===== ========= =====
Run Mode drive                                                       DCOUT V Vpp   Reverse % PCE %
=== ================================================================ ======= ===== ========= =====
P1  pass path, MN_PASS gate START, MP_PASS gate START_B              0.62    3.41
P2  MN_PASS 8u gated from the own RF pin by a PMOS, MP_PASS 8u       1.02    2.63  60        35
P3  MP_PASS only, 24u                                                0.90    3.41  9         45
P4  P2 with a 16u diode clamp holding G above DCOUT less a threshold 1.12    2.78  51        44
P5  P4 with MN_PASS 1u/2u                                            0.99    3.41  37        39
P6  P4 with MN_PASS gated through a PMOS at DCOUT less a threshold   1.14    3.05  47        43
A1  MP_DETECT 8u, XR_DETECT 0.5/6, MN_DOWN 20u, MP_UP 40u, guard on  0.634   3.017 74.7      12.8
A2  A1 with the guard off                                            0.635   3.013 74.8      12.8
A3  A1 with XR_DETECT 0.5/12                                         0.575   2.767 80.2      10.3
B1  A1 with MN_LIFT 20u from DCOUT                                   1.197   3.199 47.6      51.4
B2  B1 with MN_LIFT from RFOTHER instead of DCOUT                    1.197   3.200 47.6      51.4
B3  B1 with MP_DETECT 16u, XR_DETECT 0.5/12, MN_DOWN 40u             1.015   2.833 57.8      34.1
C1  B1 with a 1u/1u NMOS from DETECT to VSS gated by G               1.187   3.251 47.7      50.0
C2  B1 with MP_DETECT 16u, XR_DETECT 0.5/3, MP_UP 80u, 32 periods    0.32    3.41
D1  B1 with XC_SHIFT, guard off                                      1.243   3.216 44.4      55.8
D2  C1 with XC_SHIFT                                                 1.229   3.271 44.8      54.0
D3  D1 with MP_DETECT 16u, XR_DETECT 0.5/4                           1.236   3.124 44.9      55.6
E1  D1 with XR_DETECT 0.5/4                                          1.352   3.408 28.1      66.4
E2  D1 with XR_DETECT 0.5/3                                          0.692   3.409 6.4       19.9
F1  E1 with MP_UP_ON moved onto G, as drawn                          1.338   3.408 30.0      63.4
H1  F1 without the gate well, bodies on DCOUT                        1.343   3.408 29.8      64.4
=== ================================================================ ======= ===== ========= =====

P1 to P6 were earlier runs of the same circuit. A1 stalled with G coupled down to -0.34 V by the switch
while the own RF pin fell, since at 0.63 V of DCOUT neither MP_UP nor the guard has gate drive. MN_LIFT
fixed that. XC_SHIFT fixed the coupling of SHIFT described above, and C2 stalled from it. The detect
threshold is set by MP_DETECT against XR_DETECT. A larger product of the two turns the switch on sooner
and off later, and E1 sits where the reverse charge dropped from 44% to 28%. A smaller XR_DETECT held
DCOUT near 0.55 V for 50 periods (E2). The feedback NMOS of C1 gave nothing. In E1 MP_UP sat on G and
its enable behind it, so in normal operation G carried the whole on pull-up, and the typical delay bench
gave 0.89 ns of turn-on and 50.8 uA of Iq against 0.86 ns and 48.4 uA. F1 reverses the pair. H1 drops
the gate well, as described above, and is the mode drive as it now stands.

With drive F1, which still had the gate well, the mode reaches the hand-over levels of the first detector at every
corner (coil test circuit, mode held, 60 periods from rest, schematic).

=================== ======= ======= ===== ========= ===== ========================
Corner              EMF V   DCOUT V Vpp   Reverse % PCE % Needed
=================== ======= ======= ===== ========= ===== ========================
slow, 3.4 Vpp       0.8618  1.338   3.408 30.0      63.4  1.32 V, trip 1.215-1.262
typical, 4.0 Vpp    1.0     1.665   4.001 14.6      71.3  1.4 V, trip 1.29
fast, 4.6 Vpp       1.2106  1.989   4.611 3.6       69.8  1.6 V, trip 1.49
=================== ======= ======= ===== ========= ===== ========================

At slow, DCOUT passes the highest trip sample, 1.262 V, at about period 45 and 1.32 V at about period
55, and it still rises by about 3 mV a period at period 60. The typical EMF is taken as 1.0 V, since the
startup bench has not yet given the exact value.

Devices
-------

=============== ==================== ================================================================
Device          Size (W/L, um)       Reason
=============== ==================== ================================================================
XR_BIAS         rhigh 0.5/200        2 uA at 1.84 V and about 0.35 uA at 0.95 V, slow corner
MN_BIAS         1/0.5                unit of every sink mirror
XR_OFF          rhigh 1/44           early-trip offset, 1.05 ns late at slow and 85 C, 0.6 mA at fast
MP_SHORT        16/0.45, 2 f         shorts XR_OFF until armed, drop near 15 mV
MP_SENSE        4/0.5                30 uA in 2 um2 for speed, 3 mV threshold sigma
MN_SENSE        15/0.5, 3 f          15 times the bias
MP_CORE         2/0.5                pull-up, half the sense current
MN_CORE         1.75/0.5             pull-down mirror of X, 1.4 times the pull-up at the crossing
XR_LEAD         rhigh 0.5/24         turn-on lead, about 0.6 V on REF at typical
MP_LEAD         2/0.45               shorts XR_LEAD while armed
MP_REF          0.5/0.5              DCOUT diode at the density of MP_X
MN_REF          2.25/0.5             4.5 uA at typical, source on RFOTHER
MP_X            4/0.5                8 times MP_REF, its current is drawn from RF, 8 um was slower
MN_XD           2/0.5                diode load of X, fast enough to let X fall at turn-off
XC_XS, XC_CR    cmim 1.6/1.6         4 fF latch feedback between the halves
MN_RESET        1/0.45               clears the hold latch when RFOTHER rises
MN_CLEAR        1/0.45               holds the latch reset in start-up mode
MP_SET1/2       2/0.45               set the hold latch on an off decision while armed
latch           1/0.45, 0.5/2        inverter and weak keeper
MP_HOLD         2/0.45               holds CORE high while held
MN_HOLD         2/0.45               holds X low while held
D1              2/0.45 P pair, 1 N   NOR with START, series PMOS at twice the width
D2              0.5/2                about 1.4 ns of blanking after turn-on
D3              1/0.45               fast inverter
S1              3/0.45 and 1.25/0.45 trip point high for turn-on, 4.25 um of gate on CORE
S1 stack        2.5/0.45, 0.5/0.45   NAND with START_B, twice MN_S1 so the stack costs little
S2N             2/0.45 and 4/0.45    strong NMOS for turn-on, stack 8/0.45 with START_B
S2P             8/0.45 and 8/0.45    drives PRE_P, strong NMOS so MP_OUT turns off in time
PRE_P           40/0.45 and 12/0.45  turns MP_OUT off fast at turn-on
PRE_N           10/0.45 and 8/0.45   turns MN_OUT on after the stack, off before MP_OUT turns on
MP_OUT          70/0.45, 7 f         lifts the switch gate, 70 um leaves driver charge for turn-on
MN_OUT          26/0.45, 3 f         pull-down, sized for the turn-on edge at 1.48 V, slow
MP_WEAK         0.5/10               holds G at DCOUT while the comparator is unpowered
MN_ENABLE       80/0.45, 8 f         phase guard, three times MN_OUT, gate charge from RF
MP_FORCE        12/0.45, 2 f         phase guard, G to DCOUT once RF is a threshold below DCOUT
MP_FORCE_MODE   24/0.45, 3 f         turns the guard off in start-up mode, twice MP_FORCE
MP_SHIFT        1/0.45               threshold reference of MP_DETECT, about 2 uA at 1.2 V, slow
XR_SHIFT        rhigh 0.5/60         sink of the reference, SHIFT at VSS below a threshold of DCOUT
MN_SHIFT_ON     1/0.45               no reference current in normal operation
MP_SHIFT_OFF    1/0.45               SHIFT at DCOUT in normal operation
XC_SHIFT        cmim 12/12           0.2 pF, ten times MP_DETECT's gate, holds SHIFT against RF
MP_DETECT       8/0.45               eight times the reference, sets the detect threshold with XR_DETECT
XR_DETECT       rhigh 0.5/4          detect threshold, 0.5/3 starts slowly and 0.5/6 turns off later
MN_DETECT_OFF   1/0.45               holds the mode drive off in normal operation
MN_DOWN         20/0.45, 2 f         G to VSS while RF is above DCOUT, 40 um with MP_UP at 80 um no faster
MP_UP           40/0.45, 4 f         G to DCOUT once DETECT falls
MP_UP_ON        40/0.45, 4 f         on in the mode only, on G so normal operation sees one drain
MN_LIFT         20/0.45, 2 f         G to DCOUT while RFOTHER is high, so G is not coupled below VSS
MN_UP_ON        40/0.45, 4 f         UP to G once G falls toward VSS, 20 um left G at -0.40 V, slow
=============== ==================== ================================================================

Results
-------

All figures in this section are from the schematic. The three block benches (cmp_delay, cmp_lowsupply
and cmp_mode) carry estimated wiring for the hand-placed comparator: 4 fF to VSS on each of SENSE,
CORE, X, REF and LEAD, 10 fF on every other inner node and 50 fF on G. The whole-rectifier benches
(rect and startup) simulate cells/saverect.spice without wiring. "Before" is the comparator as it was
before the change above, with the same wiring estimate.

Block benches
~~~~~~~~~~~~~

The delay bench drives one comparator with one saverect_hsw and one saverect_bbs as in the rectifier.
The free RF source is a half sine that rises through DCOUT at about 100 mV/ns, 10 ohm of source and a
12 ohm low side give a switch drop that falls at 30 to 45 mV/ns, and DCOUT is 0.46 times the
amplitude, fed through 10 ohm with 1 nF. START is tied to VSS and START_B to the DCOUT source. The rise
slope is read on the free source, because the comparator now turns on within 0.3 ns of the crossing
and the switch clamps RF there. The drop slope is read from 1.5 to 0.75 ns before the zero instant,
and the bench fails unless the switch is still closed at the end of that window. It also fails when
the source slopes or the count of two gate edges per period are out of range, or when any measure
fails.

Turn-on delay is the time G falls through half of DCOUT less the time RF rises through DCOUT. Net
lateness of turn-off is the time G rises through half of DCOUT less the time the free RF source falls
through DCOUT, which is where the current of a closed switch reaches zero. It is negative when the
switch opens early. The opening current is the switch's channel current when G passes half of DCOUT,
signed by RF less DCOUT, so it is negative when the switch still carries reverse current there. Iq is
the mean current from DCOUT over one period, the switch gate charge included.

Runs: ``signoff sim signoff/saverect.toml cmp_delay --corner CORNER --schematic --samples 0 --at vdd=4.0``,
and ``benches/crossings.toml`` in place of ``signoff/saverect.toml`` for the ss, 85 C and ff, 0 C rows.

================= ========== =========== ========= ================= ========== ===========
Corner            Turn-on ns Lateness ns Opens, mA Iq uA (gate part) Drop mV/ns Before: on,
                                                                                late, Iq
================= ========== =========== ========= ================= ========== ===========
typical           0.31       0.32        0.05      56.1 (25.1)       33.5       1.38, 0.88,
                                                                                51.2
slow (ss, 0 C)    0.65       0.93        -0.67     49.2 (23.8)       35.5       1.75, 1.54,
                                                                                45.8
fast (ff, 85 C)   -0.16      0.79        -0.60     66.0 (26.6)       32.8       not run
ss, 85 C          0.94       1.05        -0.85     50.3 (24.3)       38.9       2.02, 1.62,
                                                                                47.0
ff, 0 C           -0.35      0.07        0.58      64.8              29.4       not run
================= ========== =========== ========= ================= ========== ===========

Every run gave two gate edges a period. At ff, 0 C the bench rejects the run, because the drop slope
reads 29.4 mV/ns against its 30 mV/ns bound. The switch already starts to open inside the slope
window there, so the row gives the figures of the same deck rerun by hand with the check printed
instead of enforced. At fast the comparator turns on 0.16 ns before RF reaches DCOUT, which is the
lead at work. The whole-rectifier runs below show what that costs in reverse charge.

The low-supply bench holds DCOUT at dcout_v and lets RF peak at half the amplitude, so at 3.4 Vpp and
1.49 V RF rises through DCOUT at about 70 mV/ns. It prints the turn-on split, the times after RF rises
through DCOUT at which each node of the turn-on path passes the middle of its own swing, followed by
the lateness and the shares of DCOUT that G covers from 3 ns before to 3 ns after each crossing of its
RF pin, as the startup bench scores them.

Run: ``signoff sim signoff/saverect.toml cmp_lowsupply --corner slow --schematic --samples 0 --at dcout_v=1.36,1.49``

============== ====== ===== ====== ======= ======= ===== =========== ======== =========
DCOUT, version X ns   CORE  STAGE1 STAGE2N DRIVE_N G ns  Lateness ns On share Off share
============== ====== ===== ====== ======= ======= ===== =========== ======== =========
1.36 V, before 0.49   1.67  2.65   3.27    3.73    4.35  5.01        0.2%     -0.3%
1.36 V, now    -0.42  0.74  1.74   2.37    2.83    3.43  4.52        -2.8%    -0.3%
1.49 V, before -0.32  1.07  1.93   2.41    2.77    3.24  4.03        12.3%    -0.2%
1.49 V, now    -1.49  -0.13 0.76   1.24    1.60    2.06  3.44        99.1%    9.9%
============== ====== ===== ====== ======= ======= ===== =========== ======== =========

The change gains 0.92 ns at 1.36 V and 1.18 ns at 1.49 V, all of it before CORE. The driver's share,
CORE to G, is unchanged at 2.2 to 2.7 ns. The off share stays low in this bench at both supplies,
since with the wiring estimate the comparator is 3.4 ns or more late at 1.49 V. The startup bench,
which scores both edges without wiring, gives 99.7% (below).

The rows above were run before MN_UP_ON was added. With it, the same run gives G at 3.44 ns and
2.07 ns, lateness 4.54 ns and 3.45 ns, on shares of -2.8% and 99.0% and off shares of -0.3% and 10.6%
at 1.36 V and 1.49 V, so its drain on G costs 0.01 ns.

We ran these options in scratch copies of the project, with the same commands as above. The delay
column is the ss, 85 C lateness and the Iq column the typical Iq of the delay bench, per comparator.

====================================================== ========= ========= =========== ===========
Option                                                 G at 1.36 G at 1.49 Late, 85 C  Iq, typical
====================================================== ========= ========= =========== ===========
before                                                 4.35      3.24      1.62        51.2
XR_BIAS 0.5/100                                        3.46      2.27      1.12        60.7
MN_REF 3u                                              3.40      2.07      2.28        failed (1)
MN_REF 3u, XR_OFF 33u                                  3.40      2.08      1.73        56.3
MN_REF 3u, XR_OFF 33u, MN_S1 2u with its stack at 4u   3.47      2.15      1.43        56.1
MN_REF 3u, XR_OFF 44u                                  3.40      2.08      1.43        57.0
MP_X 8u, XR_OFF 44u                                    4.28      3.08      2.08        54.0
MP_X 8u, XR_OFF 44u, MN_S1 2u with its stack at 4u     4.35      3.15      1.80        53.8
XR_LEAD 32u, XR_OFF 44u                                4.14      2.85      0.58        failed (2)
MN_REF 2.25u, XR_LEAD 24u, XR_OFF 44u (drawn)          3.43      2.06      1.05        56.1
MN_REF 2.25u, XR_OFF 44u, lead resistor left at 16u     3.60      2.33      1.10        55.4
====================================================== ========= ========= =========== ===========

(1) The rise slope was then read on RF from 0.2 ns before to 0.2 ns after the crossing, and the fast
turn-on clamped it to 48 mV/ns. The bench now reads it on the free source. (2) The switch opened
0.40 ns early on 1.01 mA at typical, and the drop slope read 29.5 mV/ns. In the whole rectifier at
typical the option with MN_REF at 3u and XR_OFF at 44u gave 81.04% PCE and 96.3 uA of Iq, against
81.17% and 94.2 uA for the drawn sizes (``rect --corner typical --schematic --samples 0 --at vdd=4.0``
in the scratch copy and in the project).

The mode bench holds START at the DCOUT source and START_B at VSS. It prints G at the peak of the own
RF pin (low) and at the peak of RFOTHER (high), turn-on and lateness as in the delay bench, the reverse
charge of the switch as a share of its forward charge over the second period, the largest forward
bias of a p+ node on G (G, FORCE or UP) over its well at DCOUT, that of G alone (p+ on G), that of the
n+ drains on G below VSS (n+ on G), the mean current that the comparator draws from DCOUT, and the
levels that show the output stage, the arming chain and the hold latch held off.

Run: ``signoff sim signoff/saverect.toml cmp_mode --corner slow,fast --schematic --samples 0 --at dcout_v=0.6,0.9,1.2,1.3``

================ ===== ====== ===== ======= ========= ======= ======= ======= ======== =====
Corner, DCOUT    G low G high On ns Late ns Reverse % p+ node p+ on G n+ on G DCOUT uA ARM
================ ===== ====== ===== ======= ========= ======= ======= ======= ======== =====
slow, 0.6 V      0.002 0.601  6.74  13.68   6.9       0.23    0.23    0.38    9.2      0.59
slow, 0.9 V      0.001 0.883  5.32  14.68   16.5      0.13    0.10    0.15    12.0     0.05
slow, 1.2 V      0.001 1.201  5.65  6.85    21.8      0.11    0.05    0.07    17.7     0.02
slow, 1.3 V      0.004 1.300  6.14  5.95    29.9      0.10    0.03    0.05    19.8     0.02
fast, 0.6 V      0.001 0.610  4.80  9.35    2.5       0.18    0.18    0.26    13.3     0.34
fast, 0.9 V      0.002 0.910  4.12  3.92    0.8       0.13    0.08    0.09    19.5     0.06
fast, 1.2 V      0.002 1.208  3.91  2.55    1.4       0.11    0.04    0.02    27.2     0.03
fast, 1.3 V      0.002 1.307  3.91  2.52    2.0       0.11    0.03    0.01    30.3     0.03
================ ===== ====== ===== ======= ========= ======= ======= ======= ======== =====

All levels are in volts. DRIVE_N stayed at 0.10 V or below and the hold latch at 0.02 V or below in
every run. No p+ junction on the gate side passes 0.23 V, and no n+ drain on G passes 0.38 V. At 1.5 V, slow, the mode bench fails its
t_on measure, because G does not fall through half of DCOUT. The mode's own DCOUT at 3.4 Vpp, slow, is
1.338 V, so the drive is not meant to work there. With the gate well the same bench gave 0.51 V of
forward bias on the source of MP_FOLLOW at 0.6 V, slow and fast.

Before MN_UP_ON, G fell to -0.46 V at 0.6 V, slow, and the n+ figures were 0.19, 0.09 and 0.06 V at
0.9, 1.2 and 1.3 V, slow, and 0.33 V at 0.6 V, fast. MN_UP_ON also lifts G sooner as RF falls, so the
reverse charge at slow fell from 26.9% to 16.5% at 0.9 V and from 35.1% to 29.9% at 1.3 V.

Whole rectifier
~~~~~~~~~~~~~~~

Runs: ``signoff sim signoff/saverect.toml rect --corner CORNER --schematic --samples 0 --at vdd=4.0``,
with ``benches/crossings.toml`` for ss, 85 C and for ff, 0 C (``--corner fast_cold --at vdd=4.6``).

================== ===== ========= ===== ======= ================================
Corner             PCE % Reverse % Iq uA DCOUT V Before: PCE %, reverse %, Iq uA
================== ===== ========= ===== ======= ================================
typical, 4.0 Vpp   81.17 0.23      94.2  1.830   82.27, 0.00, 88.1
slow, 4.0 Vpp      82.71 0.00      83.3  1.828   not run
fast, 4.0 Vpp      78.75 0.48      114.4 1.828   not run
ss, 85 C, 4.0 Vpp  81.03 0.00      86.4  1.802   81.02, 0.23, 80.7
ff, 0 C, 4.6 Vpp   77.25 4.51      132.4 2.122   80.85, 0.02, 120.7
================== ===== ========= ===== ======= ================================

Reverse is the larger of the two sides, which differ by 0.01 points or less. Iq is judged at typical
only. The table was run before MN_UP_ON was added. With it, the typical row gives 81.09% PCE, 0.22%
reverse, 95.2 uA of Iq and 1.830 V, since its junctions add to the charge of G. The other rows were
not rerun.

From rest at the slow corner (``signoff sim signoff/saverect.toml startup --corner slow --schematic
--samples 0``) the comparators take over in period 90, DCOUT settles at 1.522 V and 3.390 Vpp, and scores
99.68% on the engage figure, against 86.08% at 1.49 V before the change (schematic run quoted from
the review of the drawn core, not repeated here).

Open items
----------

- The n+ drains on G come within 0.02 V of the 0.4 V limit at 0.6 V, slow (cmp_mode).
- On the drawn core the comparator was 1.4 ns later than on the schematic at slow, because its input
  cluster carries 5.5 to 10.5 fF of wiring against the 4 fF the block benches assume. XR_BIAS was
  therefore drawn 140 um long in place of 200 um, which raises every mirror by about 1.4 times. From
  rest at slow the extracted core then settles at 1.490 V and scores 91.66 % on engage, at 80.47 %
  PCE and 93.2 uA of Iq at typical (``signoff run signoff/saverect.toml``, extracted). The schematic
  figures in this note were made with XR_BIAS at 200 um and were not rerun.
- The turn-on split is recorded on the schematic only, since the block benches include the schematic
  comparator.
- At ss and 85 C, 4.0 Vpp, the extracted core now carries 3.42 % reverse charge (sign-off run), against
  6.79 % on the first drawn core.
- At ff, 0 C and 4.6 Vpp the reverse charge rose from 0.02% to 4.51% and PCE fell from 80.85% to
  77.25%, because the larger lead turns the switch on before RF reaches DCOUT at the fast corner. The
  specification judges reverse charge at 4.0 Vpp, where fast gives 0.48%, but the margin at 4.6 Vpp is
  small. With the lead resistor left at 16 um the same run gave 1.93% and 78.25% (scratch copy), at
  0.17 to 0.27 ns less speed at 1.36 to 1.49 V, slow (options table). That option has had no other
  whole-rectifier run.
- The static thresholds and their mismatch have not been re-measured, and no mismatch run of the
  delay or low-supply bench has been made.
- The hand-over at several RF phases was checked on the earlier pass path only.
