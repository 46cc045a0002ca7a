saverect datasheet
==================

saverect is an active full-wave rectifier hard macro for the inductive power
receiver of an implantable sensor chip on IHP SG13G2. It takes the 13.56 MHz
voltage of the receiving coil, after the tuning capacitor, and gives an
unregulated DC rail for a following regulator. It uses sg13_hv devices only.
A cross-coupled NMOS pair clamps the low RF pin to VSS, and each high RF pin
reaches DCOUT through a PMOS switch that its own comparator closes while RF is
above DCOUT. A supervisor holds both comparators in a start-up mode until
DCOUT is high enough for them, and returns them to it when a lost field lets
DCOUT fall. There is no enable, no trim and no logic.

Block diagram
-------------

::

      RFP o---+-------------------------------+---[ switch A ]---+
              |  [ comparator A ] -- gate A   |   gate A, well A |
              |  [ well selector A ] -- well A|                  +----o DCOUT
      RFN o---+-------------------------------+---[ switch B ]---+
              |  [ comparator B ] -- gate B       gate B, well B
              |  [ well selector B ] -- well B
              +--[ low side: MN_A from RFP to VSS, gate RFN;
                             MN_B from RFN to VSS, gate RFP ]
                 [ supervisor: DCOUT level, START and START_B to both comparators ]
      VSS o------------------------------------------------------------

Pins
----

======  ==========  ===============================  ==========================================
Pin     Kind        Range                            Use
======  ==========  ===============================  ==========================================
RFP     analog      3.4 to 4.6 Vpp differential      coil terminal, after the tuning capacitor
RFN     analog      with RFP                         coil terminal
DCOUT   power out   1.49 to 2.11 V into 2 kohm       rail to the regulator, 1 nF off the macro
VSS     ground      0 V                              substrate, NMOS sources, comparator ground
======  ==========  ===============================  ==========================================

RFP, RFN and DCOUT are TopMetal1 buses under TopMetal2 labels, and VSS is a Metal5 strap that reaches the top edge between the RF buses (layout note, Ports).

Operating conditions
--------------------

The specification's three corners bound the conditions, and the project adds ss at 85 C and ff at
85 C and 3.4 Vpp. Every figure below is
taken in the coil test circuit of the benches note: a 1 uH coil with a Q of 20
at 13.56 MHz and 10 ohm of source resistance, tuned by 137.8 pF, feeding the
macro, with 1 nF and 2 kohm on DCOUT.

=============  =========  ===========  ======  =========  ===================
Corner         Process    Amplitude    Temp.   Passives   Use
=============  =========  ===========  ======  =========  ===================
typical        tt         4.0 Vpp      27 C    typical    design point
slow           ss         3.4 Vpp      0 C     wcs        weakest coupling
fast           ff         4.6 Vpp      85 C    bcs        strongest coupling
slow hot       ss         3.4 Vpp      85 C    wcs        slowest comparator
fast hot low   ff         3.4 Vpp      85 C    bcs        lowest hand-over
=============  =========  ===========  ======  =========  ===================

The efficiency rows run at 4.0 Vpp at every corner, and the start-up rows at
each corner's own amplitude.

Electrical characteristics
--------------------------

All figures come from the extracted core, Magic's extraction merged by
layout/merge.tcl, in the runs that the rows of signoff/saverect.toml make,
each run as ``signoff sim signoff/saverect.toml BENCH --corner NAME`` on the
design with the present supervisor, unless a line names another run. Where
the five corners give different values, the table gives the lowest, the
typical and the highest.

=======================================  ======================  ========  =========  ========  ============
Figure                                   Condition               Lowest    Typical    Highest   Limit
=======================================  ======================  ========  =========  ========  ============
PCE                                      4.0 Vpp, 2 kohm         77.27     80.43      81.76     70 % or more
VCE                                      4.0 Vpp, 2 kohm         89.45     91.68      91.68     80 % or more
Reverse charge, each side                4.0 Vpp, 2 kohm         0.0000    0.0000     3.40      5 % or less
DCOUT                                    4.0 Vpp, 2 kohm         1.786     1.829      1.829     1.6 V or more at typical
Iq                                       4.0 Vpp, 2 kohm         79.5      93.7       114.0     120 uA or less at typical
PCE, 20 mismatch samples                 typical, 4.0 Vpp        79.43     80.47      81.20     65 % or more
Engaged switching after start-up         own amplitude, slow                90.84                90 % or more
Engaged switching after start-up         typical and fast        99.78     99.79      99.79     90 % or more
Engaged switching after start-up         fast hot low, 3.4 Vpp              98.89                90 % or more
Engaged switching after start-up         slow hot, 3.4 Vpp       5.78                           90 % or more
Engaged switching after a field loss     slow, 3.4 Vpp           90.88                91.06     90 % or more
Engaged switching after a field loss     fast hot low, 3.4 Vpp   98.89                98.89     90 % or more
Engaged switching after a field loss     slow hot, 3.4 Vpp       5.68                 5.98      90 % or more
Largest voltage across a device          fast, 4.6 Vpp                                2.72      3.3 V or less
Supervisor trip, 20 samples              slow                    1.197                1.232     1.287 V or less
Supervisor trip, 20 samples              slow hot                1.191                1.227     1.258 V or less
Supervisor trip, 20 samples              fast hot low            1.092                1.130     1.299 V or less
Supervisor release, 20 samples           slow                    1.112                1.145     1.0 V or more
Supervisor release, 20 samples           slow hot                1.098                1.131     0.6 V or more
Supervisor release, 20 samples           fast hot low            1.005                1.037     0.6 V or more
START back on a fast fall, 20 samples    slow                    1.007                1.089     0.8 V or more
START back on a fast fall, 20 samples    slow hot                1.048                1.104     0.8 V or more
START back on a fast fall, 20 samples    fast hot low            0.910                0.954     0.8 V or more
START back on an early fall, 20 samples  slow                    1.098                1.160     0.8 V or more
START back on an early fall, 20 samples  slow hot                1.120                1.167     0.8 V or more
START back on an early fall, 20 samples  fast hot low            0.926                0.969     0.8 V or more
Model PCE less transistor PCE            typical, 4.0 Vpp                  1.49                 5 points or less
=======================================  ======================  ========  =========  ========  ============

Units are those of the limit. In the PCE, VCE, reverse, DCOUT and Iq lines
the lowest and highest are taken over the five corners at 4.0 Vpp, where fast
and fast hot low are the same. Iq is 79.5 uA at slow, 93.7 uA at typical,
114.0 uA at fast and 82.1 uA at slow hot. Reverse charge is 3.40 % at slow hot
and 2.62 % at fast, and below 0.0001 % at typical and slow. The mismatch line
gives the lowest, the mean and the highest of 20 fixed-seed samples, with a
sigma of 0.44 points. The supervisor lines, the fast-fall lines among them,
come from its schematic, since its bench runs the block alone. Each supervisor limit is the project's own,
40 mV under the start-up mode's own DCOUT for the trip and above the climb
level for the release (start-up note, Window), and the fast-fall lines give
DCOUT at which START is back at DCOUT when DCOUT falls from 1.8 V through
1 kohm into 1 nF. The early-fall lines give the same when the fall begins
half a microsecond after START's release on a step from rest to 1.8 V. The field-loss lines give the lowest and the highest of the
three runs in Recovery after a loss of the field, below. At slow hot and 3.4 Vpp the
comparators take over but switch too late (below).

Start-up from rest
------------------

The startup bench holds the terminals at the corner's amplitude from rest and
judges the last ten periods. The engaged share is the share of gate edges that
come within 3 ns of their RF crossing, counted only once START is released,
which is when the supervisor hands the gates to the comparators.

===========================  ==========  ================  ==========  =======
Run                          Amplitude   START released    DCOUT       Engaged
===========================  ==========  ================  ==========  =======
fast                         4.6 Vpp     period 11         2.110 V     99.78 %
typical                      4.0 Vpp     period 18         1.827 V     99.79 %
slow                         3.4 Vpp     period 35         1.490 V     90.84 %
fast hot low                 3.4 Vpp     period 21         1.516 V     98.89 %
slow hot                     3.4 Vpp     period 32         1.447 V     5.78 %
tt, 85 C, bcs passives       3.4 Vpp     period 26         1.486 V     14.93 %
===========================  ==========  ================  ==========  =======

The last line is a crossing, ``signoff sim benches/crossings.toml startup
--corner typical_hot``. At ss and at tt, 85 C and 3.4 Vpp the comparators take
over but turn off more than 3 ns after the crossing, so the engaged share
misses. That row stands in the pending list. No other amplitude was run from
rest on this core, so start-up below the corners' own amplitudes is not stated
here.

Recovery after a loss of the field
----------------------------------

When the field is lost the load discharges DCOUT. The supervisor asserts
START again while DCOUT falls, before its devices stop conducting near
0.65 V, however soon after START's release the fall begins, and when the field
returns the start-up mode lifts DCOUT and hands over as it does from rest.
The recover bench starts the extracted core from rest at the corner's
amplitude, removes the EMF with 5 ns edges, for 20 or 40 periods from 50
periods after START's first release or for 20 periods from 15 periods after
it, restores it with the terminals clamped at the amplitude, and judges the
last ten settled periods (``signoff sim signoff/saverect.toml recover
--corner NAME --at loss=N --at after=M``, which ``make recover`` runs at all
three corners).

============ ===== ==== ============ ============== ========== =======
Corner       After Loss Lowest DCOUT START released DCOUT      Engaged
============ ===== ==== ============ ============== ========== =======
slow         50    20   0.717 V      period 21      1.490 V    91.06 %
slow         50    40   0.343 V      period 26      1.490 V    90.88 %
slow         15    20   0.691 V      period 21      1.490 V    91.02 %
fast hot low 50    20   0.725 V      period 13      1.516 V    98.89 %
fast hot low 50    40   0.346 V      period 17      1.516 V    98.89 %
fast hot low 15    20   0.693 V      period 13      1.516 V    98.89 %
slow hot     50    20   0.695 V      period 22      1.447 V    5.68 %
slow hot     50    40   0.333 V      period 26      1.447 V    5.98 %
slow hot     15    20   0.669 V      period 22      1.447 V    5.82 %
============ ===== ==== ============ ============== ========== =======

After counts whole periods from START's first release to the loss, and the
release column periods from the return of the field. At slow hot the macro
starts again but the comparators switch too late, as from rest. Losses at typical
and fast, and losses of other lengths and at other times, were not run.

Quiescent current and area
--------------------------

Iq is the mean current that the macro draws from DCOUT beside what it
delivers, the charge of both switch gates included. It is 93.7 uA at typical,
4.0 Vpp. The model bench's block simulation reads 102.7 uA and finds it all
proportional to the carrier, so the model carries it as gate charge (model
note, Parameters).

The drawn core is 174.6 by 141.3 um, 0.0247 mm2 (``signoff run
signoff/saverect_core.toml``, saverect.area_um2). The hand estimate of metal
resistance in the power path, 0.20 ohm at most for any leg against about 18
ohm of switch resistance, was made on the first drawing and has not been
redone (layout note, Power path).

.. image:: layout.png

Curves
------

The plots are generated files. doc/plots.tcl draws them with gnuplot from the
runs that each footnote names (``make plots`` and ``make plots_sweeps``), and
layout/png.py draws the layout (``make layout_png``).

One period at typical, 4.0 Vpp, on the extracted core. Each gate falls soon
after its RF pin rises through DCOUT and rises as the switch current returns
to zero. Read from the plot, the side A switch current peaks near 5.7 mA.

.. image:: period.png

Start-up from rest at slow, 3.4 Vpp, on the extracted core, one point a
period. Read from the plot, the start-up mode carries DCOUT to about 1.33 V,
START is released in period 35, and DCOUT then settles near 1.49 V.

.. image:: startup.png

Recovery at slow, 3.4 Vpp, on the extracted core, after a loss of the field
for 40 periods from 50 periods after START's release, one point a period.
Read from the plot, START is asserted again about 0.8 us into the loss, with
DCOUT near 0.95 V, and released in period 26 after the return.

.. image:: recover.png

PCE and VCE against amplitude, load and frequency. The lines are the
Verilog-A model at each corner with its own parameters, and the points are
the extracted transistors in the same circuit (``make sweeps``).

.. image:: sweep_amplitude.png

.. image:: sweep_load.png

.. image:: sweep_frequency.png

Model
-----

model/saverect.va is a behavioural model of the four pins for system
simulation. It takes its switch resistances, comparator delays, Iq, RF pin
loss and pin capacitance from block simulations of the extracted core at a
corner. At typical it agrees with the extracted transistors within 1.49
points of PCE. Its error across the
sweeps and its limits are in the model note.

What the macro does not cover
-----------------------------

- Over-voltage at high coupling. Nothing in the macro limits the RF
  amplitude. Device stress reaches 2.72 V at 4.6 Vpp, fast, and grows with
  the amplitude above that. A shunt regulator or a detuning switch in front
  of the macro must hold the amplitude at 4.6 Vpp or below.
- ESD. The macro has no ESD devices. The RF pins connect straight to switch
  drains and gates and need the pad ring's protection.
- The regulator that follows DCOUT, its start-up and its load steps. DCOUT
  is unregulated and moves with the amplitude and the load.
- Back telemetry. The macro has no load modulation switch, and switching the
  load would move DCOUT as the load sweep shows.
- Carriers other than 13.56 MHz. Only the model and the sweep points cover
  them.
- Start-up below 3.4 Vpp, and at 3.4 Vpp at ss and 85 C, which the runs above do not show.
- Losses of the field at 4.0 and 4.6 Vpp, and dips of the field that leave DCOUT above the release, which no bench runs.

Open items
----------

signoff/pending holds what is still open, and the README lists each item.
Start-up from rest and after a loss of the field at ss and 85 C at 3.4 Vpp is not met. The sweeps and their plots
were made on the first drawn core and have not been rerun.
