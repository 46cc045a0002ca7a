Start-up
========

From rest the comparators have no supply, and at the slow corner the passive rectifier leaves DCOUT
where they answer too late to switch. saverect therefore starts in a start-up mode, in which each
switch gate follows the other RF pin and each comparator's output stage is held off. The start-up
supervisor saverect_sup watches DCOUT and ends the mode for both sides at once. This note covers the
supervisor. All figures are from the schematic, with the kit's sg13_hv, rhigh and cap_cmim models.

Supervisor
----------

saverect_sup is a DCOUT level detector with hysteresis. It runs from DCOUT alone, has no bias input,
and gives START and its complement START_B to both comparators.

The threshold is a diode voltage plus a resistor ratio times a voltage that rises with temperature.
A divider of three rhigh resistors (XR_HYST, XR_UPPER, XR_PTAT) feeds the NMOS diode MN_DIODE. The
sense device MN_SENSE has its gate at the top of XR_PTAT and is one unit of the eight that make up
MN_DIODE. Its load is a PMOS current source, MP_LOAD, which copies the divider current four times
through MN_MIRROR and MP_DIODE. MN_SENSE therefore wins, and SENSE falls, once the drop on XR_PTAT
lets it run at 32 times the current density of MN_DIODE. That drop is set by the device ratio and
grows with temperature, and it fixes the divider current at the trip, about 0.1 uA at the slow corner.
DCOUT at the trip is then the diode voltage plus that drop scaled by the divider ratio. The diode
voltage falls with temperature and the scaled drop rises, so the two cancel in part.

Three inverters follow. The first has long devices to limit its crossover current while SENSE is
slow near the trip. START is high while DCOUT is below the trip and falls to VSS above it, and
START_B is its complement. Both swing rail to rail.

Hysteresis comes from MP_HYST, which shorts XR_HYST once START is low. The divider current at the
release is the same as at the trip, so the hysteresis is that current times XR_HYST, a resistor ratio
times the same temperature-dependent drop. It is about 80 mV at the slow corner and grows with
temperature.

As DCOUT rises from 0 V the drop on XR_PTAT is small, so MN_SENSE carries about an eighth of the
divider current against four times it in the load, and SENSE stays high. START is therefore asserted
as DCOUT rises, never the other way. It is within 10% of DCOUT once the inverters conduct, from
0.55 V at the slow corner (slow run of the sup bench below).

Near the trip the detector runs on a fraction of a microamp, so its large devices lag a fast DCOUT.
Two capacitors make every lag err toward START asserted. XC_HOLD holds PG low on a fast rise, so the
load is strong until the mirror settles, and it outweighs the gate coupling of the PMOS pair to
DCOUT. XC_LEAD lifts D with DCOUT, which weakens MN_SENSE against the load.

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
XR_HYST    rhigh 0.5/180      shorted after the trip, about 80 mV of hysteresis at the slow corner
MP_HYST    2/0.45             small on-resistance beside XR_HYST at the release level
XR_UPPER   rhigh 0.5/1005     sets the trip level, 1.24 V at the slow corner
XR_PTAT    rhigh 0.5/345      sets the divider current at the trip, about 0.1 uA at the slow corner
MN_DIODE   32/4, 8 f          eight units of MN_SENSE, weak inversion, 128 um2 for matching
XC_LEAD    cmim 8/8           D follows a fast rise of DCOUT, so START errs asserted
MN_MIRROR  32/4, 8 f          copies the divider current, same as MN_DIODE
MP_DIODE   8/2                16 um2 for matching, small enough to follow the ramp
MP_LOAD    32/2, 4 f          four times MP_DIODE, so the sense pair trips at a density ratio of 32
MN_SENSE   4/4                one unit of MN_DIODE
XC_HOLD    cmim 16/16         outweighs the PMOS gate coupling to DCOUT, so PG lags low on a fast rise
INV1       1/1 and 1/1        long devices limit the crossover current near the trip
INV2       4/0.45 and 2/0.45  drives START of both comparators and MP_HYST
INV3       4/0.45 and 2/0.45  drives START_B of both comparators
========== ================== ==================================================================

The divider is 1530 um of 0.5 um rhigh in all.

Levels
------

The hand-over level has a window at every corner and sample (saverect architecture, Start-up). At the slow
corner its upper edge is the start-up mode's own DCOUT at 3.4 Vpp, about 1.33 V with the comparators
loading it, and its lower edge is the climb level, below 1.25 V. We aim the trip at 1.24 V at the
slow corner, with the highest of 20 mismatch samples at or below 1.30 V. The release stays at least
60 mV below the trip, which covers 35 mV of DCOUT ripple and the 25 mV dip of one lost pulse, and the
lowest sample stays at or above 1.10 V. At typical and fast the mode reaches 1.6 V or more, so a
different trip there is fine as long as the hysteresis holds and the release stays above about 1.0 V.

A plain divider into one threshold would carry the comparator pairs' 12 mV sigma through a ratio
of 2, as 24 mV at DCOUT (saverect design review, S4). It also follows the threshold voltage over corners. A
scratch dc sweep of a divider into one NMOS with a resistor load tripped at 1.42 V at ss and 0 C and
at 1.16 V at ff and 85 C (schematic), so a trip set to 1.24 V at the slow corner would release below
1.0 V at the fast corner. In saverect_sup the threshold voltage enters once, not divided, and the
mismatch of the sense pair enters through the scaled drop on XR_PTAT with large devices.

Bench
-----

The block bench is ``benches/sup.sp``, a plain deck that ``signoff sim`` runs. A source feeds DCOUT
through 1 kohm into 1 nF. It ramps DCOUT at about 2 V/ms from 0 V to 2.1 V, with stops at 1.48 V
and 1.8 V, and back to 0 V. Two steps from rest follow, to 1.0 V, below every release level, and to
1.8 V, above every trip level. Each step has a 0.1 us edge, and DCOUT then settles with the 1 us time
constant of the source. Each output carries two capacitors of 100 fF in place of the START inputs of
the two comparators, our estimate of one input, the gates of its mode drive and of its resets.

Near the trip the detector lags the ramp, so the ramp reads the trip a little high and the release a
little low. The trip and release figures therefore come from dc sweeps of the same source, up from
0.1 V and down from 2.0 V, each carrying its solution from point to point so that it follows its
branch of the loop. The ramp may read the trip up to 20 mV above the sweep and the release up to
20 mV below it, and neither more than 5 mV the other way. The sweeps stop short of 0 V and 2.1 V,
where the operating point needed the transient fallback.

============= ==================================================================================
Figure        Definition
============= ==================================================================================
trip_v        DCOUT where START falls through half of DCOUT on the dc sweep up
release_v     DCOUT where START rises through half of DCOUT on the dc sweep down
hysteresis_mv trip_v less release_v
iq_ua         mean current into the DCOUT pin over 20 us at 1.8 V on the ramp up
iq_low_ua     the same at 1.48 V
asserted_v    DCOUT where START first reaches 90% of DCOUT once DCOUT has passed 0.5 V
start_ok      1 when START is asserted from then until 30 mV below the trip, stays asserted after
              the step to 1.0 V, is asserted and then falls after the step to 1.8 V, and both
              outputs are within 2% of a rail below the trip, at 1.8 V, below the release and
              after the step to 1.8 V
============= ==================================================================================

A failed measure, a missing edge, DCOUT off a plateau by more than 5 mV, or a ramp that disagrees
with the sweeps ends the run with an error.

Results
-------

Each row of the first table is one ``signoff sim signoff/saverect.toml sup`` run with the corner
and samples named, on the schematic. The slow corner is ss, 0 C, passives wcs, typical is tt, 27 C,
and fast is ff, 85 C, passives bcs. The 20 samples use signoff's fixed seeds.

=========================== ========= ========== ========= ===== ========= ========== ======== ========
Run                         Trip V    Release V  Hyst. mV  Iq uA Iq 1.48   Asserted V start_ok Netlist
=========================== ========= ========== ========= ===== ========= ========== ======== ========
``--corner slow``           1.242     1.162      79.9      1.28  0.95      0.549      1        schematic
``--corner typical``        1.293     1.200      93.8      1.79  1.35      0.500      1        schematic
``--corner fast``           1.491     1.359      131.4     2.94  2.11      0.500      1        schematic
=========================== ========= ========== ========= ===== ========= ========== ======== ========

The run ``--corner slow --samples 20`` gave the spread below, on the schematic. START was asserted
and released rail to rail in every sample.

============= ======== ======== ========
Figure        Lowest   Highest  Sigma
============= ======== ======== ========
trip_v        1.215    1.262    13.2 mV
release_v     1.138    1.179    11.6 mV
hysteresis_mv 76.9     82.9
iq_ua         1.24     1.34
iq_low_ua     0.91     0.99
asserted_v    0.545    0.553
start_ok      1        1
============= ======== ======== ========

The highest trip is 38 mV under 1.30 V and the lowest release 38 mV over 1.10 V. The hysteresis
moves by 6 mV over the samples, since it is a resistor ratio times the drop on XR_PTAT.

At typical and fast START is already within 10% of DCOUT when DCOUT passes 0.5 V. At the fast corner
1.48 V is below the trip, so iq_low_ua there is taken with START still asserted.

The crossings were run once outside CI, each with a scratch copy of the deck whose corner was set by
hand (schematic). The passives of ss at 85 C are those of the slow corner and those of ff at 0 C
those of the fast corner.

=========================== ========= ========== ========= ===== ========= ========== ========
Run                         Trip V    Release V  Hyst. mV  Iq uA Iq 1.48   Asserted V start_ok
=========================== ========= ========== ========= ===== ========= ========== ========
ss, 85 C, passives wcs      1.418     1.307      111.9     1.68  1.28      0.500      1
ff, 0 C, passives bcs       1.259     1.168      90.7      2.27  1.71      0.500      1
tt, 27 C, passives wcs      1.234     1.146      87.8      1.44  1.09      0.500      1
tt, 27 C, passives bcs      1.388     1.285      102.7     2.37  1.78      0.500      1
=========================== ========= ========== ========= ===== ========= ========== ========

In the same signoff runs the ramp read the trip at 1.251 V, 1.299 V and 1.488 V and the release at
1.153 V, 1.194 V and 1.354 V (slow, typical, fast), against the sweeps above.

Scratch copies of the deck (schematic) add the following.

- At the slow corner, with the step to 1.0 V replaced by a step to 1.2 V or 1.22 V, or by rises to
  1.2 V over 2, 6 and 20 us, START stayed asserted.
- At the fast corner the mean current at the 2.1 V stop was 3.58 uA.

Start-up mode and hand-over
---------------------------

While START is asserted each comparator's output stage, phase guard, arming chain and hold latch are
off, and its mode drive drives the switch gate (comparator note, Start-up mode). The mode drive
compares its own RF pin with DCOUT and takes G to VSS while the pin is above DCOUT, so the rectifier
behaves as a slow active rectifier from about 0.3 V of DCOUT up to the hand-over. The supervisor then
ends the mode for both sides at once.

The hand-over level has to lie inside a window. Both edges were taken at the slow corner, ss and 0 C,
in the coil test circuit with the tank clamped at 3.4 Vpp and the EMF that the active rectifier needs
there (0.8618 V, from the startup bench's search), all on the schematic in scratch runs outside
signoff.

- Upper edge. With both comparators held in the mode and the supervisor in place, DCOUT rises from
  rest to 1.338 V at 3.408 Vpp, with 30% reverse charge and 63% PCE. It passes 1.262 V, the highest
  trip of the 20 samples, at about period 45 and 1.32 V at about period 55. At typical (EMF 1.0 V)
  and fast (1.2106 V) the mode alone reaches 1.665 V and 1.989 V, above the trip at those corners.
- Lower edge. With DCOUT held through 1 ohm and both comparators out of the mode, the macro delivered
  more than the 2 kohm load draws from 1.0 V up, and less at 0.9 V. The runs used the comparator
  before the mode drive was added, whose normal path is the same.

================ ============== ============= ============= =============
DCOUT held at    Delivered uA   Load uA       Surplus uA    Reverse %
================ ============== ============= ============= =============
0.8 V            409            400           +9            1.8
0.9 V            289            450           -161          67.6
1.0 V            964            500           +463          31.4
1.1 V            1116           550           +565          25.4
1.2 V            1170           600           +570          21.0
1.3 V            1186           650           +536          15.4
================ ============== ============= ============= =============

The window at the slow corner is therefore 1.0 V to 1.338 V. The rows sup_trip and sup_release of the
project's configuration hold the 20 samples of the supervisor bench inside it, with the upper edge
taken as 1.33 V. The supervisor takes microseconds to follow DCOUT, so the hand-over comes later
than the static trip, near 1.35 V in the runs below.

The hand-over was run at several phases of the RF cycle with the supervisor in place. DCOUT was held
at 1.20 V in the mode for 30 periods, the hold was stepped to 1.32 V at a chosen phase of the next
period and opened 0.5 ns later, and the run went on free to period 81 (scratch runs, schematic, slow).

=========== ========================================= ========== ============ ===========
Step phase  Gate edges after the hand-over            DCOUT      Vpp          Reverse %
=========== ========================================= ========== ============ ===========
0 degrees   one each way in every period from period 2 1.464 V   3.374        10.0
90 degrees  one each way in every period from period 2 1.462 V   3.372        10.1
180 degrees one each way in every period from period 2 1.464 V   3.374        10.0
270 degrees one each way in every period from period 2 1.462 V   3.372        10.1
=========== ========================================= ========== ============ ===========

DCOUT was still climbing at period 79 in every run, and the mode did not toggle. The runs at 0 and
180 degrees, and those at 90 and 270 degrees, agree to four digits, so the step phase moved the
hand-over instant little. The supervisor's own delay sets it, and a test that places the hand-over
at a chosen phase still needs a faster way to trip the supervisor.

Open items
----------

- The bench loads the outputs with capacitors, not with the comparators. A scratch copy at the slow
  corner with two saverect_cmp attached (RF pins at VSS through 10 ohm, wells at DCOUT, 1.2 pF on
  each G) read the ramp trip at 1.251 V and the release at 1.153 V, within 0.4 mV of the capacitor
  load, and START was asserted from 0.52 V and held and released rail to rail (schematic). Its dc
  sweeps found no operating point, the run took 3.5 CPU-minutes against 18 s, and the comparators'
  current through 1 kohm pulled the 1.8 V plateau 7 mV low, so the bench keeps the capacitors.
- The trip rises with temperature and with the bcs resistors, to 1.49 V at the fast corner, which
  is about 0.1 V inside the fast window (1.6 V or more). At the slow trip MN_SENSE runs in moderate
  inversion, with gm/Id of 15 /V against 30 /V for MN_DIODE (scratch operating point at 1.23 V,
  schematic). A scratch copy with the NMOS devices at L = 2 um, MN_SENSE at 4/2 and MN_DIODE and
  MN_MIRROR at 64/2 in 16 fingers, tripped at 1.217 V at the slow corner and 1.385 V at the fast
  corner (dc sweeps, schematic), but it halves the area of MN_SENSE. A copy at twice that width
  released at 0.29 V at the slow corner, which we have not explained, so neither is adopted.
- The upper and lower edges of the window at the slow corner are still to be measured on the whole
  rectifier with the comparators in start-up mode, and the hand-over runs follow in this note.
- The block is not drawn, so no extracted figure exists.
