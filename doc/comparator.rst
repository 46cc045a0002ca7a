Comparator
==========

saverect_cmp drives the gate of one high-side switch. It decides where its own RF pin crosses DCOUT,
runs from DCOUT and VSS alone, and is instantiated twice, once for each side. While the start-up
supervisor asserts START, the comparator steps aside and a pass path lets the gate follow the other
RF pin. All figures below are from the schematic, with the kit's hv MOS, rhigh and cap_cmim models.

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
MP_FORCE_MODE turns MP_FORCE off in start-up mode, where it would fight the pass path.

Start-up mode
-------------

From rest, a comparator on 0.95 V of DCOUT at the slow corner answers 10 ns or more late, so the
rectifier starts in a mode in which each gate follows the other RF pin, as in the gate cross-coupled
rectifier of the paper (Fig. 2(b)). While START is asserted:

- MN_PASS (gate START) takes G down to RFOTHER's low level, near VSS, and MP_PASS (gate START_B) takes
  it up towards RFOTHER's peak. The gate is therefore never floating, and it is low only while the
  other RF pin is low, that is while the own pin is high.
- STAGE1 is held high through its NAND with START_B, so STAGE2P holds MP_OUT off, and STAGE2N, also a
  NAND with START_B, holds MN_OUT off. MP_FORCE_MODE turns the phase guard off.
- The first arming inverter is a NOR with START, so DELAY stays high and the chain is disarmed, and
  MN_CLEAR holds the hold latch reset. The first edges after START falls start from a clean state.

When START falls, the pass devices turn off at their own gates, while the output stage waits for
STAGE1 and the second stage to follow the comparator, so the pass path is off before the driver
drives.

In the mode G rises above DCOUT with RFOTHER. A PMOS drain on G in a well at DCOUT would then be
forward biased, so MP_OUT, MP_WEAK, MP_FORCE, MP_FORCE_MODE and MP_PASS sit in their own well GW. In
normal operation MP_TIE holds GW at DCOUT. In the mode TIE_B is lifted to GW, so MP_TIE is off,
MP_WELL (gate RFOTHER) holds GW at DCOUT while RFOTHER is low, and MP_FOLLOW with MP_FOLLOW_MODE lets GW
follow RFOTHER while the own RF pin is low. MP_WELL is eight times the FOLLOW pair, so GW stays close
to DCOUT when both RF pins are near VSS. A first version gated MP_TIE by START and held GW with a
selector gated by G. MP_TIE then conducted from GW into DCOUT once GW rose a threshold above DCOUT,
and at the fast corner with DCOUT at 0.6 V RFOTHER forward biased the drain of MP_PASS by 0.77 V.

G reaches RFOTHER's peak where that peak is within a PMOS threshold of DCOUT. Above that, MP_OUT
conducts from G into DCOUT, because its gate DRIVE_P sits at DCOUT, and G stops about a threshold above
DCOUT (0.19 V below RFOTHER's peak at the fast corner with DCOUT at 1.3 V). The switch stays off there,
and the charge goes into DCOUT. The pass path has a dead band while RFOTHER is within an NMOS threshold
of DCOUT and a PMOS threshold of VSS at once, in which G holds for a few nanoseconds. With G tied to
RFOTHER by a wire instead, the switch's mean current at the slow corner with DCOUT held at 1.4 V was
-0.98 mA against -0.97 mA with the pass path (scratch runs of the mode bench circuit on an earlier
driver sizing, same pass path and well), so the dead band costs nothing measurable there. The mean
current is negative there because the stiff bench source drives the own pin below DCOUT while RFOTHER
is still low, as the gate cross-coupled rectifier does at that level.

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
MN_PASS         4/0.45               pass path, low level
MP_PASS         8/0.45               pass path, high level, in GW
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
``cmp_delay --corner typical --samples 0``             0.86       0.16        0.28      48.4 (25.0)       33.4       97.0
``cmp_delay --corner slow --at vdd=4.0 --samples 0``   1.12       0.70        -0.42     42.8 (23.7)       35.5       97.0
``cmp_delay --corner fast --at vdd=4.0 --samples 0``   0.79       -0.12       0.74      56.9 (26.6)       33.0       97.7
====================================================== ========== =========== ========= ================= ========== ==========

The first design gave 1.93, 2.13 and 1.84 ns of turn-on, 0.81, 1.20 and 0.51 ns of lateness and 47.9,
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
RF pin (low) and at the peak of RFOTHER (high), the largest distance between G and RFOTHER in either
direction, the largest forward bias of any p+ node of GW over the well, the lowest RFOTHER, the mean
current that the comparator draws from DCOUT, and the levels that show the output stage, the arming
chain and the hold latch held off. It has no entry in the configuration yet, so these runs are plain
ngspice runs of the deck with the corner's models put in front of it (schematic).

=========================== ====== ======= ========== ======= ======= ======= ========== ======== ========
Corner, amplitude, DCOUT    G low  G high  RFOTHER pk G above G below Forward RFOTHER mn DCOUT uA DRIVE_N
=========================== ====== ======= ========== ======= ======= ======= ========== ======== ========
slow, 3.4 Vpp, 0.9 V        0.49   1.65    1.70       0.88    0.89    0.20    -0.10      -1.3     0.004
slow, 3.4 Vpp, 1.3 V        -0.08  1.69    1.70       0.65    0.69    0.17    -0.09      3.0      0.001
typical, 4.0 Vpp, 1.3 V     -0.16  1.96    2.00       0.59    0.65    0.15    -0.17      1.6      0.001
fast, 4.6 Vpp, 1.3 V        -0.24  2.11    2.30       0.57    0.60    0.14    -0.25      -21.1    0.001
fast, 4.6 Vpp, 0.6 V        0.58   1.73    2.29       0.94    0.95    0.33    -0.22      -95.5    0.015
=========================== ====== ======= ========== ======= ======= ======= ========== ======== ========

All levels are in volts. At 0.9 V and below, MN_PASS has too little gate drive to take G to VSS, and G
stops near a PMOS threshold. A negative DCOUT current is charge returned from RFOTHER through MP_OUT and
MP_WEAK. The hold latch stayed below 10 mV and ARM below 60 mV in every run with DCOUT at 0.9 V or
more. At 0.6 V, below the thresholds, ARM reached 0.5 V, which only opens MP_SHORT partly.

The hand-over was checked with a scratch copy of the low-supply circuit at the slow corner, DCOUT held
at 1.35 V, and START and START_B switched with 1 ns edges through 1 kohm at eight phases of the RF
period, 9.2 ns apart (schematic). At every phase the pass path carried less than 0.2 pA while the
output stage carried more than 0.1 mA, and it leaked 18 nA or less afterwards. G switched exactly
twice a period from the second pulse on. At one phase, with START falling 2.8 ns before RF rose through
DCOUT, the comparator first opened the switch, 0.6 ns after the crossing, and closed it again 4.8 ns
later, so the first pulse lost about 5 ns of conduction. At two phases, START fell while both RF pins
were near VSS, and G, already low from the pass path, stayed low for 2.1 and 3.0 ns with its own RF pin
below 0.3 V before MP_FORCE lifted it.

The whole rectifier with both comparators, START tied to VSS and START_B to DCOUT, was run once at
typical in a scratch copy of the coil test circuit (schematic, not the rect bench). DCOUT was preset to
1.81 V, the EMF was set by hand to 0.54 V and the figures are means over the last 10 of 54 periods,
with PCE taken as in the rect bench. The amplitude came out at 4.16 Vpp, 4% above the corner's, and
DCOUT at 1.911 V with 0.09% drift over the window. PCE was 82.0%, the reverse charge below 0.01% on
each side, and Iq, taken as in the rect bench, 93.6 uA for the macro without the supervisor.
The first design gave 87.3 uA in the rect bench at 3.99 Vpp and 1.810 V. Scaled linearly to that
DCOUT, the new figure would be about 89 uA, which with the supervisor's 5 uA stays under the plan's
109 uA. This is an estimate until the rect bench runs.

A second scratch run started the whole rectifier from rest at the slow corner with a copy of
saverect_sup driving START and START_B of both comparators, the EMF at 0.88 V and the terminals held
at 3.4 Vpp by a 10 S clamp as in the startup bench (schematic). It stalled. After 8 us DCOUT was 0.629 V
with no drift over the last 10 periods, and each switch carried 0.13 mA forward. The supervisor alone,
with DCOUT ramped at the slow corner, gave START 0.14 V and START_B 0.05 V at 0.6 V of DCOUT, and it
asserted START only between 0.75 and 0.9 V. Below that the comparator sees neither mode. STAGE1 and
STAGE2N hold the output stage off and MP_PASS conducts, but MN_PASS is off and MP_FORCE fights the pass
path, so G stays a PMOS threshold above VSS and the switches act as diodes. Even with START asserted,
MN_PASS has its gate at DCOUT and cannot take G to VSS while DCOUT is below an NMOS threshold (G low
0.49 V at 0.9 V in the mode bench).

Open items
----------

- Start-up from rest at slow stalls at 0.63 V of DCOUT with the supervisor in place (above). The mode
  has to work from DCOUT well below an NMOS threshold. Two changes look necessary and have not been
  made: the mode should follow START_B alone, so that a supervisor that cannot yet drive START leaves
  the comparator in start-up mode (TIE_B already regenerates START from START_B inside the gate well),
  and MN_PASS needs a gate above DCOUT, for example from the gate well held at RFOTHER's peak.

- At 1.4 V of DCOUT and below, slow, the turn-off is later than the first design's. The
  climb runs of the plan's Start-up section (DCOUT held at 1.25 to 1.45 V in the whole rectifier at
  slow, 3.4 Vpp) have to be repeated with this comparator before the hand-over level is set.
- The on share at 1.48 V, slow, is 94.2% against the 90% of the engage figure, on one bench and one
  sample. The startup bench with the supervisor wired in has not been run.
- Iq at typical is 48.4 uA per comparator in the delay bench, 0.5 uA above the first design. The rect
  bench has not been run, because the top cell does not wire START yet.
- The static thresholds and their mismatch have not been re-measured, and no mismatch run of the
  delay or low-supply bench has been made.
- Not run: extraction, and the cross corners (slow and hot, fast and cold, passives at the other
  extreme).
