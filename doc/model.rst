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

Before the hand-over the decision is taken against v_mode above DCOUT with
a lag of t_mode both ways, as the start-up mode drive does, and the drain
junctions carry the first charge from rest. A mode node follows a step of
DCOUT at v_handover through the lag t_handover and blends the two decisions.
These four start-up parameters are set by hand to 0.3 V, 5 ns, 1.2 V and 20 ns.
No bench measures them and no run compares the model's start-up with the
transistors, so the model is not fit for start-up studies.

Parameters
----------

The model bench takes every other parameter from block simulations of the
netlist it is given, at the corner it is given, in benches/lib/blocks.tcl. The
extracted netlist is flat, so the blocks are simulated in place with the
macro's pins driven from bench sources.

- **Drive deck.** A floating sine drives RFP against RFN through 10 ohm a side,
  and DCOUT is held at 0.455 times the amplitude through 1 ohm. The sine peaks
  0.34 V above DCOUT, so RF rises through DCOUT at about 100 mV/ns at 4.0 Vpp,
  as in the coil test circuit. Three periods run at the carrier and three at
  half of it, and the last period of each is measured.
- **Ramp deck.** RFN is held at -50 mV through 1 ohm and RFP ramps from 0 to
  2.5 V over 200 ns, so the low-side device of RFN conducts in its linear
  region with RFP as its gate.

=================  =============================================================================================================================================================
Parameter          Taken from
=================  =============================================================================================================================================================
t_on               time G falls through half of DCOUT less the time RF rises through DCOUT, mean of both sides
t_late             time G rises through half of DCOUT less the time the drive falls through DCOUT, where a closed switch's current reaches zero
ron_high           least-squares slope of RF less DCOUT against the switch channel current, over samples with G below a tenth of DCOUT and more than a fifth of the peak current
vth_low, ron_low   straight line of the low-side conductance against its gate from 1.2 to 2.2 V, its intercept, and its resistance at v_low = 2.0 V
iq_static, c_gate  Iq at the carrier and at half of it, split into a static part and a charge per period, c_gate being that charge over twice DCOUT
g_rf               power that enters both RF pins beside the switches, over the mean square of the positive pin voltages
c_rf               least-squares fit of that same current to the slope of the pin voltage
=================  =============================================================================================================================================================

Iq is the mean of both switch currents less the current into the hold, as in
the rect bench. A lag cannot be negative, so a t_on or t_late measured below
10 ps is taken as 10 ps and the edge is then early in the transistors and not
in the model. The tests in tests/blocks.test, tests/fit.test and
tests/model.test feed the measures signals with known delays, resistances,
charges and capacitances, at two sizes, and garbled or missing inputs.

Agreement at typical
--------------------

The model bench (``signoff sim signoff/saverect.toml model --corner typical
--samples 0``) measures the parameters, then runs the extracted transistors and
the model in the same coil test circuit with the same search, and prints the
gap in PCE. Row model_agreement holds it to 5 points at typical.

===================  =====================  =========
Figure               Extracted transistors  Model
===================  =====================  =========
PCE                  81.76 %                81.20 %
VCE                  91.18 %                91.25 %
DCOUT                1.8188 V               1.8182 V
RF amplitude         3.989 Vpp              3.985 Vpp
pce_gap_pts          0.56
CPU of the coil run  107 s                  0.6 s
===================  =====================  =========

The blocks took 54 CPU-seconds and the whole bench 2.8 CPU-minutes. The
parameters it measured were these.

=================  =========  =========  =======================
Parameter          Typical    Slow       Fast
=================  =========  =========  =======================
ron_high           17.64 ohm  23.22 ohm  14.82 ohm
t_on               1.63 ns    3.40 ns    0.72 ns
t_late             0.38 ns    2.89 ns    below 0, taken as 10 ps
ron_low at 2.0 V   10.09 ohm  9.84 ohm   11.49 ohm
vth_low            0.41 V     0.52 V     0.29 V
Iq at the carrier  86.9 uA
iq_static          31.7 uA    15.9 uA    5.7 uA
c_gate             1.12 pF    1.04 pF    2.13 pF
DCOUT held (v_iq)  1.820 V    1.547 V    2.093 V
g_rf               39.1 uS    34.7 uS    50.4 uS
c_rf               1.13 pF    1.19 pF    1.01 pF
=================  =========  =========  =======================

The slow and fast columns come from the block simulations of ``make sweeps``,
at each corner's own amplitude, 3.4 and 4.6 Vpp. At the fast corner the split
of Iq gives an unphysical 2.13 pF of gate charge, because at half the carrier
the turn-on lead closes the switch before RF reaches DCOUT and the comparator
draws more than its gate charge. The total at the carrier is still right.

Circuit fault
-------------

The fault bias_resistor_short draws each comparator's bias resistor 20 um long
in place of 200 um, in the schematic and the layout. Row iq catches it at
typical, and the model's Iq moves with it. Both runs are on the extracted core
at typical, 4.0 Vpp.

===================================  =================  ==============
Figure                               Without the fault  With the fault
===================================  =================  ==============
rect.iq_ua (row iq, 120 uA or less)  81.94 uA           142.78 uA
rect.pce_pct                         81.76 %            71.64 %
rect.rev_plus_pct                    0.13 %             14.58 %
model bench, Iq at the carrier       86.9 uA            152.0 uA
model bench, iq_static               31.7 uA            89.4 uA
model bench, t_late                  0.38 ns            2.81 ns
model bench, PCE of the model        81.20 %            71.07 %
model bench, pce_gap_pts             0.56               0.58
===================================  =================  ==============

The rect figures come from ``signoff sim signoff/saverect.toml rect --corner
typical --samples 0`` with the fault's patch applied to a copy and the copy
extracted, and the model figures from the model bench on the same copy. The
model follows the fault because its Iq, its lateness and its RF pin loss all
come from the blocks.
