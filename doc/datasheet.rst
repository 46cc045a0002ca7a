saverect datasheet
==================

saverect is an active full-wave rectifier hard macro for the inductive power
receiver of an implantable sensor chip on IHP SG13G2. It takes the 13.56 MHz
voltage of the receiving coil, after the tuning capacitor, and gives an
unregulated DC rail for a following regulator. It uses sg13_hv devices only.
A cross-coupled NMOS pair clamps the low RF pin to VSS, and each high RF pin
reaches DCOUT through a PMOS switch that its own comparator closes while RF is
above DCOUT. A supervisor holds both comparators in a start-up mode until
DCOUT is high enough for them. There is no enable, no trim and no logic.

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
DCOUT   power out   1.36 to 2.11 V into 2 kohm       rail to the regulator, 1 nF off the macro
VSS     ground      0 V                              substrate, NMOS sources, comparator ground
======  ==========  ===============================  ==========================================

RFP, RFN and DCOUT are TopMetal1 shapes and VSS is a Metal5 strap (layout note, Ports).

Operating conditions
--------------------

The specification's three corners bound the conditions. Every figure below is
taken in the coil test circuit of the benches note: a 1 uH coil with a Q of 20
at 13.56 MHz and 10 ohm of source resistance, tuned by 137.8 pF, feeding the
macro, with 1 nF and 2 kohm on DCOUT.

===========  =========  ===========  ======  =========  ===================
Corner       Process    Amplitude    Temp.   Passives   Use
===========  =========  ===========  ======  =========  ===================
typical      tt         4.0 Vpp      27 C    typical    design point
slow         ss         3.4 Vpp      0 C     wcs        weakest coupling
fast         ff         4.6 Vpp      85 C    bcs        strongest coupling
===========  =========  ===========  ======  =========  ===================

The efficiency rows run at 4.0 Vpp at every corner, and the start-up rows at
each corner's own amplitude.

Electrical characteristics
--------------------------

All figures come from the extracted core, Magic's extraction merged by
layout/merge.tcl, in ``signoff run signoff/saverect.toml`` on the commit that
added the model, unless a line names another run. Where the three corners give
different values, the table gives the lowest, the typical and the highest.

=======================================  ======================  ========  =========  ========  ============
Figure                                   Condition               Lowest    Typical    Highest   Limit
=======================================  ======================  ========  =========  ========  ============
PCE                                      4.0 Vpp, 2 kohm         80.13     81.76      81.76     70 % or more
VCE                                      4.0 Vpp, 2 kohm         89.73     91.18      91.31     80 % or more
Reverse charge, each side                4.0 Vpp, 2 kohm         0.0006    0.13       4.24      5 % or less
DCOUT                                    4.0 Vpp, 2 kohm         1.790     1.819      1.821     1.6 V or more at typical
Iq                                       4.0 Vpp, 2 kohm         72.7      81.9       95.8      120 uA or less at typical
PCE, 20 mismatch samples                 typical, 4.0 Vpp        81.31     81.63      81.81     65 % or more
Engaged switching after start-up         own amplitude, slow     0                              90 % or more
Engaged switching after start-up         typical and fast        99.79     99.79      99.80     90 % or more
Largest voltage across a device          fast, 4.6 Vpp                                2.74      3.3 V or less
Supervisor trip, 20 samples              slow                    1.215                1.262     1.33 V or less
Supervisor release, 20 samples           slow                    1.138                1.179     1.0 V or more
Model PCE less transistor PCE            typical, 4.0 Vpp                  0.58                 5 points or less
=======================================  ======================  ========  =========  ========  ============

Units are those of the limit. In the PCE, VCE, reverse, DCOUT and Iq lines
the lowest and highest are taken over the three corners at 4.0 Vpp.
Iq is 72.7 uA at slow, 81.9 uA at typical and 95.8 uA at fast. The mismatch
line gives the lowest, the mean and the highest of 20 fixed-seed samples, with
a sigma of 0.13 points. The supervisor lines come from its schematic, since
its bench runs the block alone. At the fast corner's own 4.6 Vpp the rectifier
gives 2.112 V at 79.86 % PCE with 118.3 uA of Iq.

Start-up from rest
------------------

The startup bench holds the terminals at the corner's amplitude from rest and
judges the last ten periods. The engaged share is the share of gate edges that
come within 3 ns of their RF crossing.

===========================  ==========  ================  ==========  =======
Run                          Amplitude   Hand-over period  DCOUT       Engaged
===========================  ==========  ================  ==========  =======
fast                         4.6 Vpp     2                 2.110 V     99.80 %
typical                      4.0 Vpp     8                 1.816 V     99.79 %
typical, extra run           3.4 Vpp     14                1.478 V     50.00 %
slow                         3.4 Vpp     116               1.360 V     0 %
typical, extra run           3.0 Vpp     none in 200       1.151 V     not judged
===========================  ==========  ================  ==========  =======

The first and fourth lines come from the sign-off run above. The extra runs
are ``signoff sim signoff/saverect.toml startup --corner typical --samples 0
--at vdd=3.0,3.4`` on the same extracted core. The macro therefore starts from
rest and hands over at 3.4 Vpp at every process corner, but it switches in
time only from 4.0 Vpp at typical. At 3.4 Vpp its comparators close each
switch late, by about 5 ns at slow, which is the open row engage. At 3.0 Vpp
DCOUT was still climbing, at 1.151 V, when the run ended after 200 periods.

Quiescent current and area
--------------------------

Iq is the mean current that the macro draws from DCOUT beside what it
delivers, the charge of both switch gates included. It is 81.9 uA at typical,
4.0 Vpp. In the model bench's block simulation, which reads 86.9 uA, 31.7 uA
is static and the rest is the gate charge of 1.12 pF a side at each opening,
so Iq grows with the carrier (model note, Parameters).

The drawn core is 279.1 by 188.9 um, 0.0527 mm2 (``signoff run
signoff/saverect_core.toml``, saverect.area_um2). The hand estimate of metal
resistance in the power path is 0.20 ohm at most for any leg, against about
18 ohm of switch resistance (layout note, Power path, and model note).

.. image:: layout.png

Curves
------

The plots are generated files. doc/plots.tcl draws them with gnuplot from the
runs that each footnote names (``make plots`` and ``make plots_sweeps``), and
layout/png.py draws the layout (``make layout_png``).

One period at typical, 4.0 Vpp, on the extracted core. Each gate falls soon
after its RF pin rises through DCOUT and rises as the switch current returns
to zero. Read from the plot, the side A switch current peaks near 6.3 mA.

.. image:: period.png

Start-up from rest at slow, 3.4 Vpp, on the extracted core, one point a
period. Read from the plot, the start-up mode holds DCOUT near 0.65 V until
the hand-over in period 116, and DCOUT then settles at 1.36 V with late
switching.

.. image:: startup.png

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
corner. At typical it agrees with the extracted transistors within 0.58
points of PCE, and it runs about 150 times faster. Its error across the
sweeps and its limits are in the model note.

What the macro does not cover
-----------------------------

- Over-voltage at high coupling. Nothing in the macro limits the RF
  amplitude. Device stress reaches 2.74 V at 4.6 Vpp, fast, and grows with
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
- Start-up below 3.4 Vpp, which no run has shown.

Open items
----------

signoff/pending holds what is still open. The rows engage and rectify at the
slow corner are not met, as above. The start-up run at slow costs more CPU
than planned, the comparator's turn-on at slow is above its budget, and the
core is 2.6 times the planned area. The README lists each item.
