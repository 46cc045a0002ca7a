Behavioural model
=================

model/saverect.va describes the macro's four pins in Verilog-A with smooth
switching and no events. OpenVAF compiles it into build/model/saverect.osdi
(``make model``). It carries the sweeps against frequency, load and amplitude,
which would take hours on the extracted transistors, and the model bench holds
it to the extracted core at typical.

Equations
---------

Each high-side switch is a conductance from its RF pin to DCOUT. A decision
follows tanh of the RF to DCOUT voltage less the comparator's offset, with a
width of 5 mV. A state node follows the decision through a first-order lag,
written with ``ddt`` on the node. The lag's time constant is t_on / ln 2 while
the state rises and t_late / ln 2 while it falls, so the state passes half way
t_on after RF rises through DCOUT and t_late after the current reaches zero.
The switch conductance is a steep tanh step of the state around one half, so
the lag sets when the switch moves and the step sets how fast, as a comparator
that decides late and then drives its gate quickly.

Both delays go as 1 / (V(DCOUT) - v_knee) about v_iq, the DCOUT at which they
were measured, since the comparator's currents fall with its supply. A tenth
in the denominator bounds them at 11 times the measured delays far below the
knee.

================  =======================================================================
Part              Current
================  =======================================================================
high-side switch  step(state - 0.5) (V(RF) - V(DCOUT)) / ron_high
low-side device   softplus(V(other RF) - vth_low) / (v_low - vth_low) V(RF) / ron_low
drain junction    is_junction (exp(-V(RF) / Vt) - 1), from VSS into RF
RF pin loss       g_rf softplus(V(RF)), from RF to VSS
pin capacitance   c_rf dV(RF)/dt, from RF to VSS
static Iq         iq_static V(DCOUT) / v_iq, from DCOUT to VSS
gate charge       c_gate V(DCOUT) times the falling rate of each state, from DCOUT to VSS
================  =======================================================================

The low side conducts in its linear region with the other RF pin as its gate.
The RF pin loss stands for the comparators' sense branches, which draw their
current from whichever RF pin is high. The gate charge is drawn once a period
for each side, as the driver lifts the switch gate to DCOUT, so the model's Iq
grows with the carrier as the transistors' does. The pin capacitance also gives
the common mode of the pins a state, without which the cross-coupled low side
can leave the solver without a solution (failure notes, Behavioural model).

Before the hand-over the decision is taken against v_mode above DCOUT with a
lag of t_mode both ways, as the start-up mode drive does, and the drain
junctions carry the first charge from rest. A mode node follows a step of
DCOUT at v_handover through the lag t_handover and blends the two decisions.
These four start-up parameters are set by hand to 0.3 V, 5 ns, 1.2 V and 20 ns,
and is_junction to 10 fA. No bench measures them and no run compares the
model's start-up with the transistors, so the model is not fit for start-up
studies, and it is wrong wherever DCOUT stays below the hand-over (Sweeps).

Parameters
----------

The model bench takes every other parameter from block simulations of the
netlist it is given, at the corner it is given, in benches/lib/blocks.tcl. The
extracted netlist is flat, so the blocks are simulated in place with the
macro's pins driven from bench sources.

- **Drive deck.** A floating sine drives RFP against RFN through 10 ohm a side,
  and DCOUT is held at 0.455 times the amplitude through 1 ohm. The sine peaks
  0.34 V above DCOUT, so RF rises through DCOUT at about 100 mV/ns at 4.0 Vpp,
  as in the coil test circuit. Three periods run at the carrier, three at half
  of it, and three at the carrier with DCOUT and the peak 15 % lower. The last
  period of each run is measured.
- **Ramp deck.** RFN is held at -50 mV through 1 ohm and RFP ramps from 0 to
  2.5 V over 200 ns, so the low-side device of RFN conducts in its linear
  region with RFP as its gate.

=================  ====================================================================
Parameter          Taken from
=================  ====================================================================
t_on               G falling through half of DCOUT, less RF rising through DCOUT
t_late             G rising through half of DCOUT, less the drive falling through DCOUT
v_knee             t_on at the held DCOUT and 15 % below it
ron_high           slope of RF less DCOUT against the switch current
vth_low, ron_low   line of the low-side conductance against its gate
iq_static, c_gate  Iq at the carrier and at half of it
g_rf               power into the RF pins beside the switches
c_rf               the same current against the slope of the pin voltage
=================  ====================================================================

- The edges are taken on both sides and averaged. The drive falls through
  DCOUT where a closed switch's current reaches zero, so t_late is the net
  lateness of the opening, negative when the switch opens early. The closing
  edge is sought from an eighth of a period before the crossing, since the
  comparator's turn-on lead can close the switch before RF reaches DCOUT.
- v_knee makes t_on go as 1 / (V - v_knee) through both points. A t_on that
  does not grow as DCOUT falls gives 0 V, and the knee is kept at least a
  tenth of the lower DCOUT below it.
- ron_high is a least-squares fit through the origin over the samples with G
  below a tenth of DCOUT and more than a fifth of the peak current.
- The low-side conductance is fitted as a straight line from 1.2 to 2.2 V of
  gate. Its intercept gives vth_low and its value at v_low = 2.0 V gives
  ron_low.
- Iq is the mean of both switch currents less the current into the hold, as
  in the rect bench. Its values at the two carriers split into iq_static and a
  charge per period, and c_gate is that charge over twice DCOUT.
- g_rf is the power that enters both RF pins beside the switch and low-side
  channels, over the mean square of the positive pin voltages. The reactive
  part of that current averages out of the power, and c_rf is its
  least-squares fit to the slope of the pin voltage.

A lag cannot be negative, so a t_on or t_late measured below 10 ps is taken as
10 ps, and the edge is then early in the transistors and not in the model. The
tests in tests/blocks.test, tests/fit.test and tests/model.test feed these
measures signals with known delays, resistances, charges, knees and
capacitances, at two sizes and in both orders, and garbled or missing inputs.

Agreement at typical
--------------------

The model bench measures the parameters, then runs the extracted transistors
and the model in the same coil test circuit with the same search, and prints
the gap in PCE. Row model_agreement holds it to 5 points at typical. The
figures are from the bench's run in ``signoff run signoff/saverect.toml`` on
the commit that added the model.

===================  =====================  =========
Figure               Extracted transistors  Model
===================  =====================  =========
PCE                  81.76 %                81.19 %
VCE                  91.18 %                91.22 %
DCOUT                1.8188 V               1.8183 V
RF amplitude         3.989 Vpp              3.987 Vpp
CPU of the coil run  101 s                  0.7 s
===================  =====================  =========

pce_gap_pts is 0.58. The block simulations took 93 CPU-seconds, and the
whole bench about 3.3 CPU-minutes against the plan's 6. The parameters below
come from that run at typical and from the block simulations of ``make
sweeps`` at slow and fast, each at its corner's own amplitude.

====================  =========  =========  =======================
Parameter             Typical    Slow       Fast
====================  =========  =========  =======================
ron_high              17.64 ohm  23.22 ohm  14.82 ohm
t_on                  1.63 ns    3.40 ns    0.72 ns
t_late                0.38 ns    2.89 ns    below 0, taken as 10 ps
v_knee                1.10 V     0.95 V     1.42 V
ron_low at 2.0 V      10.09 ohm  9.84 ohm   11.49 ohm
vth_low               0.41 V     0.52 V     0.29 V
iq_static             31.7 uA    15.9 uA    5.7 uA
c_gate                1.12 pF    1.04 pF    2.13 pF
v_iq, the DCOUT held  1.820 V    1.547 V    2.093 V
g_rf                  39.1 uS    34.7 uS    50.4 uS
c_rf                  1.13 pF    1.19 pF    1.01 pF
====================  =========  =========  =======================

Iq at the carrier is 86.9 uA at typical in the drive deck, against 81.9 uA in
the rect bench. At the fast corner the split of Iq gives 2.13 pF of gate
charge, about twice the gate, because at half the carrier the turn-on lead
closes the switch before RF reaches DCOUT and the comparator draws more than
its gate charge. The total at the carrier is still the measured one.

Circuit fault
-------------

The fault bias_resistor_short draws each comparator's bias resistor 20 um
long in place of 200 um, in the schematic and the layout. Row iq catches it
at typical, and the model's Iq moves with it. Both columns are on the
extracted core at typical, 4.0 Vpp.

===================================  =================  ==============
Figure                               Without the fault  With the fault
===================================  =================  ==============
rect.iq_ua (row iq, 120 uA or less)  81.94 uA           142.78 uA
rect.pce_pct                         81.76 %            71.64 %
rect.rev_plus_pct                    0.13 %             14.58 %
model bench, Iq at the carrier       86.9 uA            152.0 uA
model bench, iq_static               31.7 uA            89.4 uA
model bench, t_late                  0.38 ns            2.81 ns
model bench, PCE of the model        81.19 %            71.00 %
model bench, pce_gap_pts             0.58               0.65
===================================  =================  ==============

The rect figures come from ``signoff sim signoff/saverect.toml rect --corner
typical --samples 0`` on a copy with the fault's patch applied and the copy
extracted. The model figures with the fault come from ``signoff sim
signoff/saverect.toml model --corner typical --samples 0`` on such a copy, and
those without it from the sign-off run above. The model follows the fault because its Iq,
its lateness and its RF pin loss all come from the blocks. In
``signoff run signoff/saverect.toml`` the fault check applies the patch,
builds with ``make extract`` and finds row iq failed.

Sweeps
------

``make sweeps`` runs the sweeps bench at typical, slow and fast in parallel,
one thread each, and copies each corner's results into build/sweeps. At each
corner the bench measures the model's parameters on the blocks at the
corner's own amplitude, then moves one quantity at a time from the corner's
design point (its own amplitude, 2 kohm, 13.56 MHz). The tuning capacitor is
retuned at each carrier with the same coil. The transistors run at both ends
of each sweep at typical, and at both ends of the amplitude sweep and one end
of the others at slow and fast. Each cell below is PCE / VCE in percent, on
the model or on the extracted transistors in the same coil test circuit. The
curves are in the datasheet.

===============  =============  ===================  =============  ================  =============  ================
Amplitude (Vpp)  Typical model  Typical transistors  Slow model     Slow transistors  Fast model     Fast transistors
===============  =============  ===================  =============  ================  =============  ================
3.4              80.14 / 89.31  78.05 / 87.19        76.51 / 84.56  67.49 / 79.64     75.15 / 80.51  72.36 / 81.06
3.7              80.78 / 90.59                       79.07 / 87.35                    78.53 / 91.08
4.0              81.18 / 91.22                       80.35 / 88.79                    78.97 / 91.72
4.3              81.48 / 91.62                       81.14 / 89.63                    79.26 / 92.06
4.6              81.72 / 91.91  82.13 / 92.37        81.69 / 90.18  82.74 / 91.86     79.46 / 92.30  79.86 / 92.12
===============  =============  ===================  =============  ================  =============  ================

==========  =============  ===================  =============  ================  =============  ================
Load (ohm)  Typical model  Typical transistors  Slow model     Slow transistors  Fast model     Fast transistors
==========  =============  ===================  =============  ================  =============  ================
500         80.25 / 80.87  78.04 / 78.81        66.21 / 64.23  37.72 / 34.55     82.03 / 83.40  80.58 / 82.44
1000        82.86 / 87.13                       68.79 / 69.14                    82.91 / 88.71
2000        81.18 / 91.22                       76.51 / 84.56                    79.46 / 92.30
5000        71.27 / 94.50                       71.26 / 90.47                    66.89 / 95.16
10000       58.04 / 95.94  60.43 / 96.22        60.78 / 92.86                    52.05 / 96.40
==========  =============  ===================  =============  ================  =============  ================

===============  =============  ===================  =============  ================  =============  ================
Frequency (MHz)  Typical model  Typical transistors  Slow model     Slow transistors  Fast model     Fast transistors
===============  =============  ===================  =============  ================  =============  ================
6.78             84.00 / 91.79  85.24 / 91.55        83.29 / 89.68                    83.81 / 92.45
10.17            82.58 / 91.61                       80.36 / 88.18                    81.56 / 92.39
13.56            81.18 / 91.22                       76.51 / 84.56                    79.46 / 92.30
20.34            78.33 / 88.48                       65.48 / 68.69                    75.51 / 92.01
27.12            75.04 / 83.09                       62.26 / 64.79  30.58 / 29.59     71.85 / 91.23  67.51 / 81.61
===============  =============  ===================  =============  ================  =============  ================

Where both ran, the model is within 2.9 points of PCE of the transistors at
9 of the 13 points, and within 5 points at 10. The misses are these.

- **Slow at 500 ohm and at 27.12 MHz, 28.5 and 31.7 points.** The transistors
  hold DCOUT at 0.59 V and 0.50 V, below the supervisor's release, so the
  start-up mode drives the switches for good. The model's hand-over and mode
  are set by hand, and at 1.09 V and 1.10 V of DCOUT it still takes the
  comparators to run. A model of the mode drive measured on the blocks would be
  needed to follow the macro there.
- **Slow at 3.4 Vpp, 9.0 points.** The comparators are late by about 5 ns at
  1.36 V of DCOUT, the open row engage, and the model's delays, measured at
  1.547 V and 1.31 V and scaled through the knee, come out shorter.
- **Typical at 27.12 MHz, no transistor figure.** With DCOUT held, the current
  that the extracted macro delivered jumped between 52 and 932 uA from one
  held step to the next, and the search did not settle after three holds
  (build/sweeps/typical.failed). The model gives 75.04 % there.

At fast and 27.12 MHz the gap is 4.3 points. At fast and 3.4 Vpp, where
DCOUT is near 1.37 V and the knee of 1.42 V slows the model's comparators
most, it is 2.8 points.

The sweeps took, in ngspice, 13.8, 12.2 and 14.8 CPU-seconds for the 15 model
points at typical, slow and fast, against 649, 904 and 571 CPU-seconds for
the 5, 4 and 4 transistor points that settled, and 78, 82 and 77
CPU-seconds for the block simulations. One model run in the coil test circuit
takes 0.6 to 1.5 CPU-seconds, and one transistor run 99 to 454.
