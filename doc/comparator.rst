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
and above the crossing, so most of the bias current is not drawn from DCOUT. The REF branch was cut
from 6 uA to 3 uA with MP_X at eight times MP_REF, so X carries the same current and DCOUT pays less.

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
offset. Every PMOS with a drain on G sits in the gate well GW (see Start-up mode). All other PMOS
bodies are on DCOUT.

Turn-on lead
------------

The engage figure scores G's travel from 3 ns before to 3 ns after the crossing, so a turn-on that
starts early counts as much as a fast one. XR_LEAD sits between DCOUT and the source of MP_REF. While
the comparator is disarmed, the REF current through it lowers REF (by 0.27 V at the crossing at
typical, scratch run of the delay bench), MP_X conducts before RF reaches DCOUT, and X rises early.
MP_LEAD, gated by DELAY, shorts XR_LEAD once the arming delay has run out after turn-on (27 mV is left
10 ns later), so the turn-off threshold is that of the early trip alone. The lead is the REF
current times a rhigh resistor, and the REF current is the bias current times a mirror ratio, so the
lead is a ratio of rhigh values and holds across corners like the early trip.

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

XR_OFF grew from 12 um to 22 um, because the skewed driver delays the turn-off edge. The armed offset also raises the current of MP_CORE while CORE is held low during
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

When START falls, DETECT is grounded at once and MP_UP_ON opens, while the output stage waits for
STAGE1 and the second stage to follow the comparator, so the mode drive lets go before the driver
drives.

Every PMOS with a drain on G, MP_UP and MP_UP_ON included, sits in its own well GW. In normal
operation MP_TIE holds GW at DCOUT. In the mode TIE_B is lifted to GW, so MP_TIE is off, MP_WELL (gate
RFOTHER) holds GW at DCOUT while RFOTHER is low, and MP_FOLLOW with MP_FOLLOW_MODE lets GW follow
RFOTHER while the own RF pin is low. The well was made for the earlier pass path, which lifted G to
RFOTHER's peak. The mode drive keeps G within 0.04 V of DCOUT at 1.3 V and 0.28 V at 0.6 V, slow, so
the well is no longer needed for G. It now costs a forward bias instead. The FOLLOW pair lags RFOTHER,
and the p+ source of MP_FOLLOW on RFOTHER rises 0.51 V above GW at 0.6 V of DCOUT, slow and fast (mode
bench runs under Results, schematic). Run H1 below put those bodies on DCOUT and dropped the six well devices,
which brought the largest forward bias down to 0.24 V at 0.6 V, slow (scratch run of the mode bench,
schematic), but with the supervisor in place it stalled (see Results), so the well stays.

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
the gate well, as described above, and is not drawn.

With the drawn drive (F1) the mode reaches the hand-over levels at every corner (coil test circuit,
mode held, 60 periods from rest, schematic).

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
XR_OFF          rhigh 1/22           early-trip offset, set for 0.7 ns late at slow and 0.8 mA at fast
MP_SHORT        16/0.45, 2 f         shorts XR_OFF until armed, drop near 15 mV
MP_SENSE        4/0.5                30 uA in 2 um2 for speed, 3 mV threshold sigma
MN_SENSE        15/0.5, 3 f          15 times the bias
MP_CORE         2/0.5                pull-up, half the sense current
MN_CORE         1.75/0.5             pull-down mirror of X, 1.4 times the pull-up at the crossing
XR_LEAD         rhigh 0.5/16         turn-on lead, 0.27 V on REF at typical
MP_LEAD         2/0.45               shorts XR_LEAD while armed
MP_REF          0.5/0.5              DCOUT diode at the density of MP_X
MN_REF          1.5/0.5              3 uA, source on RFOTHER
MP_X            4/0.5                8 times MP_REF, its current is drawn from RF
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
MP_UP           40/0.45, 4 f         G to DCOUT once DETECT falls, in GW
MP_UP_ON        40/0.45, 4 f         on in the mode only, on G so normal operation sees one drain, in GW
MN_LIFT         20/0.45, 2 f         G to DCOUT while RFOTHER is high, so G is not coupled below VSS
MP_TIE          10/0.45              holds GW at DCOUT in normal operation
MP_TIE_OFF      1/0.45               lifts MP_TIE's gate to GW in start-up mode
MN_TIE_ON       1/0.45               grounds MP_TIE's gate in normal operation
MP_WELL         8/0.45               GW to DCOUT while RFOTHER is low
MP_FOLLOW pair  1/0.45 each          GW follows RFOTHER while the own RF pin is low, mode only
=============== ==================== ================================================================

Results
-------

The block benches are cmp_delay, cmp_lowsupply and cmp_mode. The delay bench drives one comparator with
one saverect_hsw and one saverect_bbs as in the rectifier. The free RF source is a half sine that
rises through DCOUT at about 100 mV/ns, 10 ohm of source and a 12 ohm low side give a switch drop that
falls at 30 to 45 mV/ns, and DCOUT is 0.46 times the amplitude, fed through 10 ohm with 1 nF. START is
tied to VSS and START_B to the DCOUT source. The drop slope is read from 1.5 to 0.75 ns before the zero
instant, and the bench fails unless the switch is still closed at the end of that window, so it reads
33 to 36 mV/ns where the first design's window, 1 to 0.25 ns before the zero, read 36 to 39 mV/ns. It
also fails when the source slopes or the count of two gate edges per period are out of range, or when
any measure fails.

Turn-on delay is the time G falls through half of DCOUT less the time RF rises through DCOUT. Net
lateness of turn-off is the time G rises through half of DCOUT less the time the free RF source falls
through DCOUT, which is where the current of a closed switch reaches zero. It is negative when the
switch opens early. The opening current is the switch's channel current when G passes half of DCOUT,
signed by RF less DCOUT, so it is positive when the switch opens on forward current. Iq is the mean
current from DCOUT over one period, the switch gate charge included.

====================================================== ========== =========== ========= ================= ========== ==========
Run (``signoff sim signoff/saverect.toml``, schematic) Turn-on ns Lateness ns Opens, mA Iq uA (gate part) Drop mV/ns Rise mV/ns
====================================================== ========== =========== ========= ================= ========== ==========
``cmp_delay --corner typical --samples 0``             0.87       0.17        0.26      49.0 (25.0)       33.5       97.0
``cmp_delay --corner slow --at vdd=4.0 --samples 0``   1.12       0.71        -0.44     43.4 (23.7)       35.5       97.0
``cmp_delay --corner fast --at vdd=4.0 --samples 0``   0.80       -0.11       0.72      57.6 (26.6)       33.1       97.7
====================================================== ========== =========== ========= ================= ========== ==========

With the pass path in place of the mode drive the same runs gave 0.86, 1.12 and 0.79 ns of turn-on,
0.16, 0.70 and -0.12 ns of lateness and 48.4, 42.8 and 56.9 uA of Iq. The extra load is the drains of the mode
drive on G. Leaving out MN_DOWN or MN_LIFT alone gave 0.23 uA less Iq each (scratch runs of the delay
bench, schematic). The first design gave 1.93, 2.13 and 1.84 ns of turn-on, 0.81, 1.20 and 0.51 ns of lateness and 47.9,
42.4 and 56.5 uA of Iq in the same three runs.

The low-supply bench holds DCOUT at dcout_v (1.48 V unless ``--at dcout_v`` sets it) and lets RF peak
at half the amplitude. It prints the turn-on and lateness as above, and the share of DCOUT that G
covers from 3 ns before to 3 ns after each crossing of its RF pin, as the startup bench scores it.

================================================================================== ========== =========== ======== =========
Run (``signoff sim signoff/saverect.toml cmp_lowsupply --corner slow``, schematic) Turn-on ns Lateness ns On share Off share
================================================================================== ========== =========== ======== =========
``--samples 0`` (DCOUT 1.48 V)                                                     2.43       2.44        94.2%    99.3%
``--at dcout_v=1.4 --samples 0``                                                   3.06       3.12        43.8%    40.3%
``--at dcout_v=1.3 --samples 0``                                                   3.93       4.10        0.2%     -0.5%
``--at dcout_v=1.2 --samples 0``                                                   5.06       5.45        0.1%     -0.4%
``--at dcout_v=1.1 --samples 0``                                                   6.90       7.70        0.1%     -0.7%
================================================================================== ========== =========== ======== =========

At 1.48 V G sits at 100.2% of DCOUT 1 ns before RF rises through DCOUT, reaches -0.2% inside the pulse
and is back at 100.0% half a period later. Of the time the gate is below half of DCOUT, 79.3% falls
while the free RF source is above DCOUT. The first design took 3.18 ns to turn on and was 2.57 ns late
there, with an on share of 31.9% (scratch run of the same circuit). It gave 6.6, 5.1, 4.2 and 3.5 ns
of turn-on and 5.9, 4.5, 3.6 and 3.0 ns of lateness at 1.1 to 1.4 V. The new design turns on sooner
from 1.3 V up and slightly later below, and it turns off later than the first one from 1.4 V down. We
take the skewed driver to be the cause, since it slows the turn-off edge most where the devices have
the least overdrive, but this was not separated by a run.

The mode bench holds START at the DCOUT source and START_B at VSS. It prints G at the peak of the own
RF pin (low) and at the peak of RFOTHER (high), turn-on and lateness as in the delay bench, the reverse
charge of the switch as a share of its forward charge over the second period, the lowest G, the most
G rises above DCOUT, the largest forward bias of any p+ node of GW over the well, the mean current that
the comparator draws from DCOUT, and the levels that show the output stage, the arming chain and the
hold latch held off.

=========================================================================== ===== ====== ===== ======= ========= ===== ======= ======= ======== =====
Run (``signoff sim signoff/saverect.toml cmp_mode --samples 0``, schematic) G low G high On ns Late ns Reverse % G min G above Forward DCOUT uA ARM
=========================================================================== ===== ====== ===== ======= ========= ===== ======= ======= ======== =====
``--corner slow`` (3.4 Vpp, DCOUT 1.3 V)                                    0.002 1.304  5.97  6.05    32.3      -0.06 0.04    0.25    18.9     0.014
``--corner slow --at dcout_v=0.9``                                          0.001 0.805  5.34  17.23   25.7      -0.19 0.11    0.33    10.4     0.048
``--corner slow --at dcout_v=0.6``                                          0.001 0.601  6.74  13.60   9.8       -0.47 0.28    0.51    7.3      0.74
``--corner typical`` (DCOUT 1.3 V)                                          0.001 1.308  4.30  4.53    9.5       -0.04 0.04    0.33    22.4     0.018
``--corner fast`` (4.6 Vpp, DCOUT 1.3 V)                                    0.002 1.309  3.83  2.53    2.1       -0.02 0.03    0.39    29.2     0.025
``--corner fast --at dcout_v=0.6``                                          0.001 0.610  4.79  9.33    3.9       -0.33 0.19    0.52    10.8     0.36
=========================================================================== ===== ====== ===== ======= ========= ===== ======= ======= ======== =====

All levels are in volts. DRIVE_N stayed at 0.12 V or below and the hold latch at 0.04 V or below in
every run. The lateness is read where G crosses half of DCOUT. At low DCOUT the switch is off well below
that, once G is a PMOS threshold under DCOUT, so the reverse share is the better figure there. The bench
source is stiff, so the reverse share is higher than in the coil test circuit at the same DCOUT.

Two limits of the specification are broken at 0.6 V of DCOUT in this bench. The source of MP_FOLLOW is
forward biased by 0.51 V over GW (see Start-up mode), and G falls to -0.47 V, which forward biases the
n+ drains on G by as much. The switch couples the fall of the own RF pin into G while RFOTHER is still
low, so MN_LIFT is off, and at 0.6 V MP_UP has no gate drive.

The hand-over at eight phases of the RF period was checked on the earlier pass path only, in a scratch
copy of the low-supply circuit (schematic), and has not been repeated with the mode drive. The whole
rectifier with the supervisor in place hands over at all three corners (below).

The whole rectifier with both comparators, START tied to VSS and START_B to DCOUT, was run once at
typical in a scratch copy of the coil test circuit (schematic, not the rect bench). DCOUT was preset to
1.81 V, the EMF was set by hand to 0.54 V and the figures are means over the last 10 of 54 periods,
with PCE taken as in the rect bench. The amplitude came out at 4.16 Vpp, 4% above the corner's, and
DCOUT at 1.911 V with 0.09% drift over the window. PCE was 82.0%, the reverse charge below 0.01% on
each side, and Iq, taken as in the rect bench, 93.6 uA for the macro without the supervisor.
The first design gave 87.3 uA in the rect bench at 3.99 Vpp and 1.810 V. Scaled linearly to that
DCOUT, the new figure would be about 89 uA, which with the supervisor's 5 uA stays under the plan's
109 uA. This is an estimate until the rect bench runs.

The whole rectifier was also started from rest with saverect_sup driving START and START_B of both
comparators, in the coil test circuit with the terminals clamped at the corner's amplitude by 10 S
(120 periods, figures over the last 10, schematic).

=================== ======= ======= ===== ========= ===== ===============
Corner              EMF V   DCOUT V Vpp   Reverse % PCE % Edges a period
=================== ======= ======= ===== ========= ===== ===============
slow, 3.4 Vpp       0.8618  1.498   3.403 8.3       79.6  2 on each side
typical, 4.0 Vpp    1.0     1.773   3.872 0.0       82.2  2 on each side
fast, 4.6 Vpp       1.2106  2.108   4.584 0.0       79.2  2 on each side
=================== ======= ======= ===== ========= ===== ===============

At slow DCOUT climbs through the trip in the mode, rises faster from about period 60, once the
comparators are in control, and settles at 1.50 V, against a stall at 0.63 V with the pass path. At typical the EMF of 1.0 V gives only
3.87 Vpp once the comparators are in control, so that run is below the corner's amplitude. Run H1,
without the gate well, stalled near 0.6 V at slow with the supervisor in place (0.68 V after 84
periods). At 0.6 V the supervisor alone gave START 0.14 V and START_B 0.05 V (earlier scratch run, DCOUT
ramped, slow, schematic), so neither mode is fully on there. We have not found why the well makes
the difference.

Open items
----------

- At 0.6 V of DCOUT the mode bench breaks the 0.4 V forward bias limit twice, on the source of
  MP_FOLLOW over GW and on the n+ drains on G below VSS (Results). Both need the drive of G and of GW
  to be fixed at low DCOUT, and the coil test circuit has not been probed for them.
- The EMF for 4.0 Vpp at typical is taken as 1.0 V until the startup bench gives it.
- MP_UP_ON puts 40 um of PMOS gate on START_B in each comparator, where MP_PASS had 8 um, and the
  supervisor's load estimate has not been updated.
- The mode drive has had no mismatch run and no extracted run.

- At 1.4 V of DCOUT and below, slow, the turn-off is later than the first design's. The
  climb runs of the plan's Start-up section (DCOUT held at 1.25 to 1.45 V in the whole rectifier at
  slow, 3.4 Vpp) have to be repeated with this comparator before the hand-over level is set.
- The on share at 1.48 V, slow, is 94.2% against the 90% of the engage figure, on one bench and one
  sample. The startup bench with the supervisor wired in has not been run.
- Iq at typical is 49.0 uA per comparator in the delay bench, 1.1 uA above the first design. The rect
  bench has not been run, because the top cell does not wire START yet.
- The static thresholds and their mismatch have not been re-measured, and no mismatch run of the
  delay or low-supply bench has been made.
- Not run: extraction, and the cross corners (slow and hot, fast and cold, passives at the other
  extreme).
