Start-up
========

From rest the comparators have no supply, and at the slow corner the passive rectifier leaves DCOUT
where they answer too late to switch. saverect therefore starts in a start-up mode. While the
supervisor saverect_sup holds START high and START_B low, each comparator's output stage, phase
guard, arming chain and hold latch are off, and a mode drive inside the comparator switches the gate
on a plain comparison of its own RF pin with DCOUT (comparator note, Start-up mode). The supervisor
watches DCOUT and ends the mode for both sides at once by releasing START. This note covers the
supervisor, the start-up from rest and the hand-over. All figures are from the schematic, with the
kit's sg13_hv, rhigh and cap_cmim models, and each names the run that made it.

Supervisor
----------

saverect_sup is a DCOUT level detector with hysteresis. It runs from DCOUT alone, has no bias input,
and gives START and its complement START_B to both comparators.

The trip is set by two resistor ratios and one drop in weak inversion. A divider of four rhigh
resistors runs from DCOUT: XR_HYST and XR_UPPER in series down to the node TAP, XR_LOWER from TAP to
VSS, and XR_PTAT from TAP into the NMOS diode MN_DIODE. The sense device MN_SENSE has its gate on TAP
and is an eighth of the size of MN_DIODE, both built from the same 8/1 um fingers. Its load is a
PMOS current source, MP_LOAD, which copies the diode current twice through MN_MIRROR and MP_DIODE.
MN_SENSE therefore wins, and SENSE falls, once the drop on XR_PTAT lets it run at 16 times the
current density of MN_DIODE. In weak inversion that drop is n kT/q ln 16, about 96 mV at ss and 0 C,
whatever the resistor's value, and it fixes the diode current at the trip, about 0.13 uA there.

DCOUT at the trip is the TAP voltage, the diode voltage plus the drop, scaled by 1 + XR_UPPER /
XR_LOWER, plus the drop scaled by XR_UPPER / XR_PTAT (XR_HYST counted in XR_UPPER). The diode voltage
falls with temperature and the drop rises, and XR_LOWER sets how much of each enters, so the trip is
flat with temperature: 1.208 V at ss and 0 C and 1.205 V at ss and 85 C. Both terms are resistor
ratios times voltages of the devices, so the rhigh corner moves the trip only through the diode's
current, 32 mV from wcs to bcs passives at tt and 27 C. The threshold voltage enters once, through
the diode, so the trip is lower at the fast process, 1.107 V at ff and 85 C, where the comparators
need less supply (Window, below).

The first detector had no XR_LOWER and its sense device ran in moderate inversion, at about 15 /V of
gm/Id against 30 /V for its diode. Its drop then followed 1/(mobility x R) rather than kT/q, and the
divider ratio of 4.4 multiplied it, so its trip rose by 176 mV from 0 to 85 C at ss and by 154 mV
from wcs to bcs passives, and the macro never left the mode when hot at 3.4 Vpp (saverect design
review, E1). The present sense pair runs at about 16 nA per square at the trip, against about 440 nA per
square in the first.

Three stages follow. The first is an inverter with long devices, which limit its crossover current
while SENSE is slow near the trip, and gives SENSE_B. START is high while DCOUT is below the trip
and falls to VSS above it, and START_B is its complement. The output stages are built so that
START and START_B sit at their asserted rails while the supervisor is undecided from rest, and so
that only the detector can release them (Outputs at low DCOUT, below). Once released, START is
asserted again only by the detector, which must therefore act before DCOUT falls below about
0.65 V (Fast fall, below).

Hysteresis comes from MP_HYST, which shorts XR_HYST once START is low. The current in XR_UPPER at
the release is the same as at the trip, so the hysteresis is that current times XR_HYST, again a
resistor ratio times voltages of the devices. It is 85 mV at ss and 0 C and 95 mV at ss and 85 C.

As DCOUT rises from 0 V the drop on XR_PTAT is small, so MN_SENSE carries less than its eighth share
of the diode current against twice it in the load, and SENSE stays high once its devices conduct.
START is asserted as DCOUT rises, never the other way, and on the bench's ramp it is within 10% of
DCOUT when DCOUT passes 0.5 V at every corner (sup runs below).

Near the trip the detector runs on a fraction of a microamp, so its large devices lag a fast DCOUT.
Two capacitors shape the lag.

- XC_HOLD runs from PG to START_B. While START is asserted START_B is at VSS, so PG lags low on a
  rise and the load is strong until the mirror settles. It outweighs the gate coupling of the PMOS
  pair to DCOUT. Once START is released START_B is at DCOUT, and PG follows a fall.
- XC_TAP, 150 fF from DCOUT to TAP, compensates the divider, so TAP follows a fall of DCOUT within
  the divider's ratio. Without it TAP lagged high and MN_SENSE stayed strong as DCOUT fell.

Each therefore errs toward START asserted in both states.

At the release START_B rises by about 1.3 V and lifts PG through XC_HOLD above DCOUT, where
MP_DIODE is off. On the mirror's 0.13 uA alone PG took 2.5 us to come back at slow, and a fall of
DCOUT in that time went unseen (failure notes, Loss soon after the release). XC_KICK takes the same
edge to KICK, where the weak diode MN_KICK carries its charge to VSS, and MN_DRAIN, 16 times
MN_KICK, draws that charge from PG. Where the drain overshoots, MP_DIODE makes up the difference
and the load copies twice that into SENSE, so MN_MUTE, 53 times MN_KICK, holds SENSE low while KICK
is up. MN_CLEAR empties KICK while START is asserted, so each release starts from VSS. At slow PG
is back within 0.1 us of the release while SENSE stays below 0.07 V. KICK peaks near 1.0 V and
then rests near 0.5 V for tens of microseconds, where MN_DRAIN and MN_MUTE carry only their share
of MN_KICK's few nanoamperes (scratch run of the whole macro with DCOUT fed through 2 kohm, slow,
schematic).

Fast fall
---------

When the field is lost the load pulls DCOUT down at up to 1.1 V/us, the specification's largest
load on 1 nF. From the release level to 0.65 V that leaves about half a microsecond, and below
0.65 V nothing in the supervisor conducts. START must therefore be asserted on the way down, while
MP_INV2 still carries microamperes. XC_START, from DCOUT to START, pulls START down on the fall, so
START can follow DCOUT only once MP_INV2 is on.

With XC_HOLD to START_B and the drain on PG, the supervisor asserts START on a fast fall however
soon after START's release the fall begins. PG is back at its bias within 0.1 us of that release,
before DCOUT can fall to the release level. On the bench's fall from 1.8 V, 60 us after START's
release, START is back at DCOUT while DCOUT is still at 1.007 V or more at slow, and on its early
fall, half a microsecond after START's release, at 1.098 V or more (sup, schematic, 20 samples,
Results, below). In scratch runs of the whole macro on its schematic with DCOUT fed through 2 kohm,
falls that began 0 to 5.5 us after the release brought START back at 1.05 to 1.20 V at slow and at
0.95 V or more at slow_hot, fast_hot_low and typical (failure notes, Loss soon after the release).

In the first design XC_HOLD ran to VSS and XC_LEAD to DCOUT, which err the wrong way on a fall. PG
stayed up and D went down with DCOUT, so the load turned off, SENSE stayed low while DCOUT passed
the release, and START stayed at VSS down to 0.45 V and after the return to 0.62 V. The macro then
stayed a passive rectifier at 0.62 V (failure notes, Loss of the field). With XC_HOLD to START_B
and no drain, a fall within about 2.5 us of the release did the same.

Outputs at low DCOUT
--------------------

Below about 0.65 V of DCOUT at the slow corner no sg13_hv device conducts more than a few nanoamperes,
and DCOUT rises from rest to 0.6 V in about 12 periods. The detector's nodes cannot follow that, so
SENSE and SENSE_B sit near half of DCOUT and an inverter chain gives no defined level. With the first
output stage, plain inverters and 200 fF of wiring on each output, START sat at 0.13 to 0.18 V and
START_B at 0.17 to 0.29 V with DCOUT at 0.595 V, and DCOUT never left that level (scratch run 1
below). The mode drive needs START at DCOUT and START_B at VSS to lift the switch gates.

We therefore set both outputs from rest by coupling and close the rest with a keeper.

- XC_START, 1.35 pF from DCOUT to START, lifts START with DCOUT past the wiring and the
  comparators' gates.
- XC_START_B, 1.35 pF from START_B to VSS, holds START_B down. The mode drive's gate devices on
  START_B (MP_UP_ON) pump it up as the switch gates swing, and with 0.6 pF it rose to 0.1 V.
- MP_KEEP, a wide PMOS gated by START_B, lifts START to DCOUT while START_B is low. Below threshold
  it carries tens of nanoamperes, which close the rest of the gap over about ten periods.
- MN_INV2 alone pulls START down, and its gate is SENSE_B, which reaches the full DCOUT only when the
  detector trips. XR_KEEP limits the keeper to a few microamperes at that moment. Without it the
  keeper fought MN_INV2 with hundreds of microamperes, and on the supervisor bench the ramp read the
  trip 17 mV lower, because the fight pulled DCOUT down through the bench's source. Once START is
  low, START_B is high and the keeper is off, so it draws nothing after the hand-over.

The normal path of each comparator needs START_B at the DCOUT rail, and START_B is driven there by
MP_INV3 after the trip. The supervisor's supply current after the trip is unchanged (iq_ua below).

Ports
-----

======== ========= ==========================================================
Pin      Direction Use
======== ========= ==========================================================
DCOUT    supply    rectifier output, the only supply and the sensed level
VSS      ground    ground and substrate
START    out       high (at DCOUT) while DCOUT is below the trip, to both comparators
START_B  out       complement of START, to both comparators
======== ========= ==========================================================

Devices
-------

========== ================== ==================================================================
Device     Size (W/L, um)     Reason
========== ================== ==================================================================
XR_HYST    rhigh 0.5/82       shorted after the trip, 85 mV of hysteresis at the slow corner
MP_HYST    2/0.45             small on-resistance beside XR_HYST at the release level
XR_UPPER   rhigh 0.5/495      with XR_HYST 3.5 times XR_PTAT, the weight of the drop
XR_LOWER   rhigh 0.5/1180     TAP gain of 1.49, sets the trip flat with temperature
XR_PTAT    rhigh 0.5/165      diode current at the trip, about 0.13 uA at the slow corner
MN_DIODE   128/1, 16 f        16 fingers of 8/1, about 1 nA per square, deep weak inversion
XC_TAP     cmim 10/10         150 fF from DCOUT, compensates the divider, so TAP follows a fall
MN_MIRROR  128/1, 16 f        copies the diode current, same as MN_DIODE
MP_DIODE   8/2                16 um2 for matching, small enough to follow the ramp
MP_LOAD    16/2, 2 f          twice MP_DIODE, trip at 16 times the density, four times drew 5.6 uA
                              at the fast corner
MN_SENSE   16/1, 2 f          an eighth of MN_DIODE, about 16 nA per square at the trip
XC_HOLD    cmim 16/16         to START_B, outweighs the PMOS gate coupling to DCOUT, so PG lags low
                              on a rise while asserted and follows a fall once released
XC_KICK    cmim 8/8           START_B's edge at the release to KICK, a quarter of XC_HOLD
MN_KICK    0.5/4              weak diode on KICK, sets the scale and the time of the drain
MN_DRAIN   2/1                16 times MN_KICK, draws XC_HOLD's charge from PG at the release,
                              24 times left PG 0.2 V low and lifted SENSE
MN_MUTE    3/0.45             53 times MN_KICK, more than the load copies of MN_DRAIN
MN_CLEAR   1/0.45             empties KICK while START is asserted
INV1       1/1 and 1/1        long devices limit the crossover current near the trip
MP_INV2    4/0.45             lifts START at the release
MN_INV2    4/0.45             the only pull-down of START, overrides XR_KEEP at the trip
MP_KEEP    40/0.45, 4 f       lifts START while START_B is low, subthreshold current at low DCOUT
XR_KEEP    rhigh 0.5/74       about 200 kohm, limits the keeper to a few microamperes at the trip
XC_START   cmim 30/30         1.35 pF, START follows DCOUT from rest past 200 fF of wiring
INV3       8/0.45 and 16/0.45 drives START_B, holds it at VSS while START is high (NMOS 2 f)
XC_START_B cmim 30/30         1.35 pF, holds START_B at VSS against the mode drive's gate coupling
========== ================== ==================================================================

The divider is 1922 um of 0.5 um rhigh in all. The layout note says how the sense pair is drawn.

Levels
------

The hand-over level has a window at every corner and sample (saverect architecture, Start-up). Its
upper edge is the start-up mode's own DCOUT at 3.4 Vpp, and its lower edge the climb level, above
which the comparators deliver more than the load draws once START is released (Window, below).
Both edges fall when hot and fast. We aim the trip at about 1.2 V at ss, flat with temperature, with
the highest of 20 mismatch samples 40 mV or more below the mode's own DCOUT at each corner of the
project's configuration at 3.4 Vpp. The release stays at least 60 mV below the trip, which covers
35 mV of DCOUT ripple and the 25 mV dip of one lost pulse, and above the climb level.

A plain divider into one threshold would carry the comparator pairs' 12 mV sigma through a ratio
of 2, as 24 mV at DCOUT (saverect design review, S4), and would follow the threshold voltage over
corners twice. In saverect_sup the threshold voltage enters once, through the diode, and the
mismatch of the sense pair enters through the scaled drop, from devices of 16 and 128 um2.

Bench
-----

The block bench is ``benches/sup.sp``, a plain deck that ``signoff sim`` runs. A source feeds DCOUT
through 1 kohm into 1 nF. It ramps DCOUT at about 2 V/ms from 0 V to 2.1 V, with stops at 1.48 V
and 1.8 V, and back to 0 V. Two steps from rest follow, to 1.0 V, below every release level, and to
1.8 V, above every trip level. Each step has a 0.1 us edge, and DCOUT then settles with the 1 us time
constant of the source. Last the source drops from 1.8 V to 0 V for 1.2 us and returns to 0.62 V,
so that DCOUT falls to 0.54 V faster than the specification's largest load can pull it, as after a
lost field, and settles at 0.62 V. Two more runs of the same deck start from rest with a step to 1.8 V.
The first finds START's release on the way up, and the second drops the source to 0 V half a
microsecond after that release, again for 1.2 us and back to 0.62 V. This early fall meets PG while
the release's push through XC_HOLD is drained. Each output carries two capacitors of 100 fF in place of the START inputs of
the two comparators, our estimate of one input, the gates of its mode drive and of its resets.

Near the trip the detector lags the ramp, so the ramp reads the trip a little high and the release a
little low. The trip and release figures therefore come from dc sweeps of the same source, up from
0.1 V and down from 2.0 V, each carrying its solution from point to point so that it follows its
branch of the loop. The ramp may read the trip up to 20 mV above the sweep and the release up to
20 mV below it, and neither more than 5 mV the other way. The sweeps stop short of 0 V and 2.1 V,
where the operating point needed the transient fallback.

===================== ==================================================================================
Figure                Definition
===================== ==================================================================================
trip_v                DCOUT where START falls through half of DCOUT on the dc sweep up
release_v             DCOUT where START rises through half of DCOUT on the dc sweep down
hysteresis_mv         trip_v less release_v
iq_ua                 mean current into the DCOUT pin over 20 us at 1.8 V on the ramp up
iq_low_ua             the same at 1.48 V
asserted_v            DCOUT where START first reaches 90% of DCOUT once DCOUT has passed 0.5 V
fall_asserted_v       DCOUT where START reaches 90% of DCOUT on the fast fall, or 0 V if it never does
early_fall_asserted_v DCOUT where START reaches 90% of DCOUT on the early fall, or 0 V if it never does or
                      drops below 90% again more than 0.2 us later
early_wait_us         time from START's release in the second run to the early fall, 0.5 us within 10 ns
start_ok              1 when START is asserted from then until 30 mV below the trip, stays asserted after
                      the step to 1.0 V, is asserted and then falls after the step to 1.8 V, is asserted
                      on the fast fall and stays so, and both outputs are within 2% of a rail below the
                      trip, at 1.8 V, below the release, after the step to 1.8 V and at the end of the fall
===================== ==================================================================================

A failed measure, a missing edge, DCOUT off a plateau by more than 5 mV, a ramp that disagrees
with the sweeps, or a second run whose release comes more than 10 ns from the first run's ends the
run with an error. The measures that may fail are START's assertion on the fast fall and on the
early fall, which the bench reports as a fall level of 0 V.

Results
-------

Each row of the first table is one ``signoff sim CONFIG sup --schematic --samples 0`` run at the
corner named, CONFIG being signoff/saverect.toml for the five corners of the project's
configuration and benches/crossings.toml for the crossings. The supervisor is simulated from its
schematic in every run. The ramp columns give the same levels read on the bench's ramp.

============== ====== ========= ======== ===== ======= ========= ========= ======== ====== ======= ========
Corner         Trip V Release V Hyst. mV Iq uA Iq 1.48 Ramp trip Ramp rel. Asserted Fall V Early V start_ok
============== ====== ========= ======== ===== ======= ========= ========= ======== ====== ======= ========
slow           1.208  1.123     84.9     1.55  1.08    1.211     1.119     0.500    1.042  1.124   1
typical        1.153  1.068     84.8     2.24  1.60    1.154     1.065     0.500    0.967  1.024   1
fast           1.107  1.017     89.7     3.82  2.85    1.106     1.015     0.500    0.927  0.941   1
slow_hot       1.205  1.111     94.5     2.12  1.56    1.206     1.108     0.500    1.073  1.137   1
fast_hot_low   1.107  1.017     89.7     3.82  2.85    1.106     1.015     0.500    0.927  0.941   1
typical_hot    1.177  1.085     91.7     3.62  2.67    1.178     1.083     0.500    0.982  1.002   1
fast_cold      1.096  1.018     78.8     2.85  2.03    1.098     1.015     0.500    0.888  0.916   1
typical_wcs    1.139  1.054     84.9     1.81  1.30    1.141     1.051     0.500    1.011  1.073   1
typical_bcs    1.171  1.086     84.8     2.94  2.10    1.173     1.084     0.500    0.956  0.987   1
============== ====== ========= ======== ===== ======= ========= ========= ======== ====== ======= ========

fast and fast_hot_low differ only in the amplitude, which the supervisor does not see. The trip moves
3 mV from 0 to 85 C at ss and 6 mV at tt with bcs passives (typical_bcs to typical_hot), and 32 mV
from wcs to bcs passives at tt. The highest supply current, 3.8 uA at 1.8 V at ff and 85 C, is inside
the plan's 5 uA for the supervisor.

The runs ``--corner slow --samples 20``, ``--corner slow_hot --samples 20`` and ``--corner
fast_hot_low --samples 20`` on signoff/saverect.toml gave the spread below. START was asserted and
released rail to rail in every sample, and asserted again on both falls. The rows sup_trip and
sup_release at each of the three corners read the highest trip (sample 3 at each) and the lowest
release (samples 13, 18 and 18), and rows sup_fall and sup_fall_early the lowest fall levels.

===================== ================== ================== ==================
Figure                slow               slow_hot           fast_hot_low
===================== ================== ================== ==================
trip_v                1.197 to 1.232     1.191 to 1.227     1.092 to 1.130
trip sigma            9.8 mV             10.0 mV            10.0 mV
release_v             1.112 to 1.145     1.098 to 1.131     1.005 to 1.037
hysteresis_mv         82.9 to 87.5       92.6 to 97.1       86.7 to 92.7
iq_ua                 1.50 to 1.61       2.07 to 2.19       3.72 to 3.94
asserted_v            0.500              0.500              0.500
fall_asserted_v       1.007 to 1.089     1.048 to 1.104     0.910 to 0.954
early_fall_asserted_v 1.098 to 1.160     1.120 to 1.167     0.926 to 0.969
start_ok              1                  1                  1
===================== ================== ================== ==================

At the trip XC_START and XC_START_B take about 4 pC from DCOUT, which the bench feeds through 1 kohm
into 1 nF, so DCOUT dips by a few millivolts just as START falls, and the ramp can read the trip
lower than the sweep, by 0.6 mV at fast here. With XC_START at 2.4 pF and the first detector the
ramp read 5.4 mV below at the fast corner and the bench stopped with "the ramp and the static levels
disagree" (scratch sizing, run 3 of Start-up from rest), so XC_START stays at 1.35 pF.

At every corner and in every sample START is within 10% of DCOUT when DCOUT passes 0.5 V on the
ramp. In an earlier set at fast_hot_low one sample came within 10% only just after 0.5 V on the
step to 1.8 V, and the bench's search for that instant, which then began at the 0.5 V crossing
itself, missed it, as a when measure misses a crossing in the time step that holds its start. The
search now begins at 0.4 V, and all three sets above ran on the bench after that change.

Start-up from rest
------------------

The startup bench runs the coil test circuit from rest with every node at 0 V, after its search has
found the EMF. Besides the judged figures it prints the following.

- The period in which START is released, that is, falls through half of DCOUT for the last time,
  and DCOUT at that instant. This is the hand-over.
- The first period from which both gates switch once each way in every period to the end. The mode
  drive switches the gates too, so this period can come before the release, and we no longer call it
  the hand-over.
- junction_forward_v and junction_active_v, the largest forward bias of the junctions on G and on
  the pins, over the whole run and from the first sample at which DCOUT passes 0.61 V (bench note,
  Figures). Below 0.61 V no comparator device conducts, and the switch's gate capacitance couples
  RF onto G. No row judges either.

engage_pct counts only gate edges after START's release, and scores 0 unless every judged period
follows it (bench note). Each run below is ``signoff sim signoff/saverect.toml startup --corner
NAME --samples 0`` on the extracted core, and typical_hot is the same bench on
benches/crossings.toml. Turn-on and turn-off are the times from the RF pin crossing DCOUT to G
crossing half of DCOUT, read from the run's waveform (rest.txt) over its last three periods.

============ ================== =========== ========== ======= =============== ======================= ===========
Corner       START released     Clean edges engage_pct dcout_v Turn-on, off ns Junction V, run, active CPU ngspice
============ ================== =========== ========== ======= =============== ======================= ===========
typical      period 18, 1.406 V from 19     99.79      1.827 V                 0.531, 0.285            658 s
slow         period 35, 1.330 V from 16     90.84      1.490 V 2.49, 2.11      0.588, 0.397            690 s
fast         period 11, 1.352 V from 2      99.78      2.110 V                 0.435, 0.263            643 s
slow_hot     period 32, 1.302 V from 14     5.78       1.447 V 2.83, 3.38      0.525, 0.279            684 s
fast_hot_low period 21, 1.237 V from 8      98.89      1.516 V 0.93, 2.45      0.430, 0.245            610 s
typical_hot  period 26, 1.271 V from 11     14.93      1.486 V 1.64, 3.24      0.483, 0.258            665 s
============ ================== =========== ========== ======= =============== ======================= ===========

START is released at every corner, and the comparators take over. At slow, fast_hot_low, typical
and fast they meet rows rectify and engage. At slow_hot and at typical_hot the comparators turn off
more than 3 ns after the crossing at about 1.45 to 1.49 V of DCOUT and 85 C, so engage misses. That
is the comparator's speed at low supply and high temperature, which the supervisor does not set
(failure notes, Hand-over when hot), and it stands in the pending list.

At slow_hot engage scores 5.78 %, against 5.73 % on the design before the drain on PG and 5.92 % on
the supervisor before XC_TAP. The score of each period there still rises as DCOUT creeps up, by
about 0.1 points a period, so the figure also moves with the period in which the settling rule is
met.

Once DCOUT passes 0.61 V no junction is forward biased by more than 0.4 V at any of these corners,
0.397 V at slow being the largest. The whole-run figures come from the first periods from rest,
where G is coupled beyond the rails before any comparator device conducts.

The supervisor releases START some periods after DCOUT passes its trip, as its nodes follow DCOUT
with a lag. At slow the static trip is 1.208 V and START falls at 1.330 V, and at typical_hot it
falls at 1.271 V against a static trip of 1.177 V, 28 mV under the mode's own DCOUT there. With
XC_LEAD and no drain it fell at 1.318 and 1.269 V, and before XC_TAP compensated the divider at 1.329
and 1.296 V.

The output stage below was sized with the first detector, whose trip at slow was 1.242 V.

We reached the output stage through scratch runs of the same test circuit from rest, each 30 or 50
periods long, at the EMF that the search found (0.8584 V, tank clamped at 3.4068 Vpp), with 200 fF on
each output (ngspice on the slow header, schematic). A run escapes once START nears 0.63 V, which
turns MN_SHIFT_ON in the mode drive on, and SHIFT falls from DCOUT to VSS. Before that DCOUT
creeps near 0.6 V.

=== ============================================== ====================== ========== ==================
Run Outputs                                        START, START_B, V      DCOUT 0.7  DCOUT 1.242 V
=== ============================================== ====================== ========== ==================
1   first output stage                             0.13-0.18, 0.17-0.29   never      never, 0.595 V
2   ideal sources, START at DCOUT, START_B at VSS  at the rails           period 17  1.130 V at 30
3   XC_START 2.4 pF, XC_START_B 1.35 pF            0.55, 0.04-0.07        period 27  period 48
4   as 3 with 1.35 pF and 0.6 pF                   0.52, 0.07-0.12        period 37  1.124 V at 50
5   as 4, the comparator's XC_SHIFT tied to VSS    0.57-0.63, 0.08-0.10   period 10  period 34
6   1.35 pF and 1.35 pF, MN_INV2 32/0.45, no       0.52, 0.04-0.07        period 28  period 50
    XR_KEEP
=== ============================================== ====================== ========== ==================

START and START_B are read at DCOUT near 0.6 V, in period 12 (period 9 for run 5, which had left
that level by period 12). Run 1 is a startup bench run on a scratch copy with the first output
stage, which settled at 0.595 V by period 60 and ended there. The last two columns give the first
period whose mean DCOUT is above 0.7 V and above 1.242 V, or the mean in the last period run where
it never got there.

Runs 3, 4 and 6 show that XC_START_B matters more than XC_START. We took 1.35 pF for both, since
XC_START draws charge from DCOUT at the trip (Results, fast corner). The keeper's width matters
less. With the keeper at 20/0.45, no XR_KEEP and MN_INV2 at 16/0.45, run 3 passed 0.7 V in period
26 and 1.242 V in period 47, and with both capacitors at 1.35 pF a keeper of 10/0.45 closed the gap
more slowly than one of 20/0.45.

Run 5 shows that the mode drive itself holds the start-up back. XC_SHIFT lifts SHIFT with DCOUT from
rest, and the mode drive only works once MN_SHIFT_ON pulls SHIFT down, at about 0.63 V of START. Tied
to VSS instead, XC_SHIFT keeps SHIFT low from rest and still filters it. That is a change to the
comparator and is not made here.

Loss of the field
-----------------

The recover bench (bench note, Recovery after a loss of the field) runs the macro from rest at the
corner's amplitude, removes the EMF with 5 ns edges a set number of whole periods after START's
first release, for 20 or 40 periods, and restores it, with the tank clamped as from rest. It judges
engage over ten settled periods after the return, and counts only a release of START that follows
its assertion after the loss began. Each run is ``signoff sim signoff/saverect.toml recover --corner
NAME --samples 0 --at loss=N --at after=M`` on the extracted core. Rows recover (50 periods after
the release) and recover_early (15 periods after it) read engage_pct at slow, and ``make recover``
runs all nine outside CI.

============ ===== ===== ============ =================== ========== ======= ===========
Corner       After Loss  Lowest DCOUT START released      engage_pct dcout_v CPU ngspice
============ ===== ===== ============ =================== ========== ======= ===========
slow         50    20    0.717 V      period 21, 1.330 V  91.06      1.490 V 930 s
slow         50    40    0.343 V      period 26, 1.326 V  90.88      1.490 V 1014 s
slow         15    20    0.691 V      period 21, 1.307 V  91.02      1.490 V 766 s
slow_hot     50    20    0.695 V      period 22, 1.304 V  5.68       1.447 V 853 s
slow_hot     50    40    0.333 V      period 26, 1.306 V  5.98       1.447 V 896 s
slow_hot     15    20    0.669 V      period 22, 1.318 V  5.82       1.447 V 705 s
fast_hot_low 50    20    0.725 V      period 13, 1.232 V  98.89      1.516 V 845 s
fast_hot_low 50    40    0.346 V      period 17, 1.221 V  98.89      1.516 V 906 s
fast_hot_low 15    20    0.693 V      period 13, 1.235 V  98.89      1.516 V 611 s
============ ===== ===== ============ =================== ========== ======= ===========

The release column counts periods from the return. In every run START was asserted again during the
loss and released near the level at which it is released from rest. The gates switched once each
way in every period from the second period after the return in six runs, and from period 14 or 28
in the other three. The macro then settled where it settles
from rest, and engage scored what it scores from rest within 0.3 points. At slow_hot the comparators
are as late as from rest, and the bench misses there for the same reason as row rectify. The design
before the drain on PG gave 5.87 and 5.86 % there after the losses 50 periods after the release, in
the same bench, so the present one reads 0.19 points lower after the loss of 20 periods, judged
over the same periods, and 0.12 points higher after the loss of 40 periods, judged four periods
later.

A loss 15 periods after the release at slow, with the EMF removed in period 51 while DCOUT was still
at 1.438 V, recovers as one 50 periods after it does. Before the drain on PG the same bench on the
schematic left START at VSS through the loss and after the return, and DCOUT settled at 0.601 V with
engage 0 (bench note, Recovery after a loss of the field). The clamp carried no current before the
loss in any run and held the amplitude at 3.4077 Vpp or less after the return, against the clamp's
3.4068 Vpp.

Start-up mode and hand-over
---------------------------

While START is asserted each comparator's output stage, phase guard, arming chain and hold latch are
off, and its mode drive drives the switch gate (comparator note, Start-up mode). The mode drive
compares its own RF pin with DCOUT and takes G to VSS while the pin is above DCOUT, so the rectifier
behaves as a slow active rectifier from about 0.3 V of DCOUT up to the hand-over. The supervisor then
ends the mode for both sides at once.

Window
------

Both edges of the window were measured on the extracted core at each corner's own amplitude, in
scratch runs outside signoff on copies of the merged netlist (the extraction of the first detector,
whose only part in these runs is its load on DCOUT).

- Upper edge, the mode's own DCOUT. The supervisor's only pull-down of START, MN_INV2, was taken out
  of the copy, so START stays asserted and both comparators stay in the mode. The startup bench then
  ran from rest (``signoff sim`` on a scratch configuration with that copy as the extracted netlist),
  with its own search for the EMF that gives the amplitude in the mode. DCOUT was still rising by
  about 0.1 mV a period when the run stopped, so the settled level lies 1 to 3 mV above the mean of
  the last ten periods. At 3.4 Vpp the search's free run came down to within 3 mV from above, and at
  the other corners the level is extrapolated from the means of periods 50, 60 and 70.
- Lower edge, the climb level. In a second copy START was tied to VSS and START_B to DCOUT, and MN_INV2
  and MP_INV2 were taken out. DCOUT was held through 1 ohm at each level for 30 periods at the EMF that
  gives the amplitude with START released (from the rect bench on that copy), with the tank clamped as
  in the startup bench. The surplus is the current delivered into DCOUT less the 2 kohm load, over
  periods 20 to 30. The gates switched once each way in every period at every level.

============== ========= ============ ============ =================== ============ ==============
Corner         Amplitude Mode DCOUT   Settled near Climb level         Highest trip Lowest release
============== ========= ============ ============ =================== ============ ==============
slow           3.4 Vpp   1.3264 V     1.3289 V     0.85 to 0.9 V       1.231 V      1.112 V
slow_hot       3.4 Vpp   1.2975 V     1.3001 V     below 0.6 V         1.227 V      1.100 V
fast_hot_low   3.4 Vpp   1.3380 V     1.3406 V     below 0.6 V         1.129 V      1.006 V
typical_hot    3.4 Vpp   1.2957 V     1.2983 V     below 0.6 V         1.178 V      1.085 V
typical        4.0 Vpp   1.6450 V     1.646 V      below 0.6 V         1.153 V      1.068 V
fast           4.6 Vpp   1.9361 V     1.938 V      below 0.6 V         1.107 V      1.017 V
fast_cold      4.6 Vpp   1.9649 V     1.967 V      below 0.6 V         1.096 V      1.018 V
typical_wcs    4.0 Vpp   1.6486 V     1.650 V      below 0.6 V         1.139 V      1.054 V
typical_bcs    4.0 Vpp   1.6327 V     1.634 V      below 0.6 V         1.171 V      1.086 V
============== ========= ============ ============ =================== ============ ==============

The trip and release columns are the highest and lowest of the 20 samples at slow, slow_hot and
fast_hot_low, and the single run elsewhere (Results). The highest trip is 95 mV under the mode at
slow, 71 mV at slow_hot and 209 mV at fast_hot_low, against the 40 mV that the rows sup_trip,
sup_trip_slow_hot and sup_trip_fast_hot_low hold, and 118 mV at typical_hot. At 4.0 and 4.6 Vpp
the mode reaches 1.63 V or more, far above every trip. The release is 1.0 V or more at slow (row
sup_release, the level the first design held, above the 0.9 V measured) and 0.6 V or more at the
hot corners (rows sup_release_slow_hot and sup_release_fast_hot_low).

The surplus at each held level, in uA, with the reverse charge of the two sides in percent:

========== ======== ==================== ==================== ==================== ====================
DCOUT held Load uA  slow                 slow_hot             fast_hot_low         typical_hot
========== ======== ==================== ==================== ==================== ====================
0.6 V      300                           +372, 4.3 and 0.3    +835, 4.0 and 1.6    +452, 3.5 and 0.8
0.7 V      350      -330, 14.6 and 0.0   +533, 4.9 and 1.4    +810, 11.6 and 7.5   +651, 7.0 and 2.7
0.8 V      400      -111, 0.2 and 5.7    +326, 15.9 and 6.3   +721, 17.8 and 16.0  +594, 18.8 and 13.1
0.85 V     425      -77, 35.8 and 10.1
0.9 V      450      +207, 28.6 and 14.4  +339, 29.0 and 19.6  +668, 18.1 and 17.0  +545, 21.1 and 19.1
1.0 V      500      +310, 27.6 and 23.0  +302, 28.3 and 24.6  +598, 17.3 and 16.6  +495, 21.0 and 19.7
1.1 V      550      +272, 27.7 and 24.0  +259, 27.8 and 25.1  +503, 16.4 and 16.0  +425, 20.1 and 19.2
1.2 V      600      +249, 22.6 and 20.1  +216, 24.1 and 22.2  +395, 15.1 and 14.9  +330, 19.2 and 18.5
========== ======== ==================== ==================== ==================== ====================

At typical, fast, fast_cold, typical_wcs and typical_bcs the held runs at 0.6, 0.8 and 1.0 V
delivered 877 to 1830 uA more than the load, so the climb level there is below 0.6 V too.

At slow the two sides differ at 0.7 to 0.85 V, and at slow_hot the surplus is not monotonic below
0.9 V. We have not looked into either, since both lie below every release level. At fast_hot_low the
held rectifier loads the tank hard enough that the amplitude falls to 2.77 to 3.09 Vpp.

The first detector's window at slow was taken on the schematic in the same way: the mode reached
1.338 V and the climb level lay between 0.9 and 1.0 V (the comparator before its mode drive).

Hand-over at several phases
---------------------------

The hand-over was run at several phases of the RF cycle with the first detector and its first
output stage in place. DCOUT was held
at 1.20 V in the mode for 30 periods, the hold was stepped to 1.32 V at a chosen phase of the next
period and opened 0.5 ns later, and the run went on free to period 81 (scratch runs, schematic, slow).

=========== ========================================== ========== ============ ===========
Step phase  Gate edges after the hand-over             DCOUT      Vpp          Reverse %
=========== ========================================== ========== ============ ===========
0 degrees   one each way in every period from period 2 1.464 V    3.374        10.0
90 degrees  one each way in every period from period 2 1.462 V    3.372        10.1
180 degrees one each way in every period from period 2 1.464 V    3.374        10.0
270 degrees one each way in every period from period 2 1.462 V    3.372        10.1
=========== ========================================== ========== ============ ===========

DCOUT was still climbing at period 79 in every run, and the mode did not toggle. The runs at 0 and
180 degrees, and those at 90 and 270 degrees, agree to four digits, so the step phase moved the
hand-over instant little. The supervisor's own delay sets it, and a test that places the hand-over
at a chosen phase still needs a faster way to trip the supervisor.

Open items
----------

- The mode drive holds the start-up near 0.6 V of DCOUT until START reaches about 0.63 V, because
  XC_SHIFT lifts SHIFT with DCOUT. Tying XC_SHIFT to VSS in the comparator moved DCOUT past 0.7 V
  from period 37 to period 10, and past 1.242 V from beyond period 50 to period 34 (scratch runs 4
  and 5, slow, 200 fF). The change is the comparator's.
- The supervisor releases START 94 to 122 mV above its static trip when DCOUT creeps up slowly at
  3.4 Vpp, and at typical_hot the static trip lies 28 mV under the mode's own DCOUT (Start-up from
  rest).
- After the release the comparators are too slow at 85 C and 3.4 Vpp at ss and tt (engage 5.78 and
  14.93 % from rest, 5.68 to 5.98 % after a loss at ss).
- The supervisor bench's falls are block runs on the schematic, where TAP lacks the 134 fF that the
  drawn divider adds. In scratch runs of the whole macro at slow with DCOUT fed through 2 kohm, falls
  0 to 5.5 us after START's release brought START back to DCOUT at 0.97 to 1.19 V on the extracted
  core, against 1.05 to 1.19 V on the schematic.
- The bench loads the outputs with capacitors, not with the comparators. A scratch copy at the slow
  corner with two saverect_cmp attached and the first detector and output stage (RF pins at VSS
  through 10 ohm, wells at DCOUT, 1.2 pF on each G) read the ramp trip at 1.251 V and the release at
  1.153 V, within 0.4 mV of the capacitor load (schematic). Its dc sweeps found no operating point,
  the run took 3.5 CPU-minutes against 18 s, and the comparators' current through 1 kohm pulled the
  1.8 V plateau 7 mV low, so the bench keeps the capacitors.
- The hand-over at a chosen RF phase has not been shown with the present detector.
