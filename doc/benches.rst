Transistor benches
==================

Three benches drive the whole macro on transistors. ``rect`` measures
efficiency, reverse charge, Iq and device stress in steady state, ``startup``
judges the hand-over from passive to comparator-driven switching after a start
from rest, and ``recover`` judges the same hand-over after the field has been
lost and has returned. They are signoff command benches in Tcl
(``benches/rect.tcl``, ``benches/startup.tcl`` and ``benches/recover.tcl``)
that share a library in ``benches/lib``:

- ``netlist.tcl`` reads ``$SIGNOFF_NETLIST``, flattens saverect and finds its switches and low side,
- ``wave.tcl`` reads ``wrdata`` output and computes every figure,
- ``deck.tcl`` writes the test circuit and drives one ngspice session,
- ``bench.tcl`` runs the test circuit to a settled window, for every bench,
- ``fit.tcl``, ``blocks.tcl`` and ``model.tcl`` measure the model's parameters
  on the blocks and write its netlist, for the model and sweeps benches (model note),
- ``search.tcl`` finds the EMF and settles DCOUT.

Test circuit
------------

Every part below is an ideal bench part outside the macro.

============================  ==========================================================
Part                          Value
============================  ==========================================================
EMF                           sine at 13.56 MHz, set by the search
Source resistance             10 ohm
Coil                          1.0 uH with 4.26 ohm in series (Q of 20 at 13.56 MHz)
Tuning capacitor              137.8 pF across RFP and RFN
DC path of the coil           10 Mohm from RFN to ground
Load                          1 nF and 2 kohm from DCOUT to ground
DCOUT hold                    a bench source through 1 ohm, opened before any window
Amplitude clamp               a conductance of 10 S across the tank above the clamp voltage,
                              in startup and recover
============================  ==========================================================

The input amplitude is the peak-to-peak of V(RFP) - V(RFN). Zero-volt sources
in series with the RFP pin and the DCOUT pin measure the pin currents. The EMF is
a behavioural source whose amplitude follows a DC source, so that the search can
change it within a running transient.

The header that signoff writes carries the corner's models and
``.option seed=N method=gear reltol=1e-4``, the ``[spice]`` options of the
configuration, so the decks do not repeat them. Each deck loads PSP with
``pre_osdi`` in its control block and sets ``num_threads=1``. The grid step is
a period over 3687 (20.0 ps), so whole periods fall on the grid. Both
benches let the solver take steps of up to four grid steps, and read every
vector back on the grid by linear interpolation. At typical this cut a rect
run from 268 to 104 CPU-seconds and moved PCE by 0.02 points and Iq by 0.1 uA
(schematic), and from rest at slow it cut a period from 4.6 to 1.4
CPU-seconds and moved DCOUT by less than 0.1 mV after 24 periods. The solver
still refines its steps around each gate edge. Only the vectors that a figure, the search or a check reads
are saved.

Finding the EMF
---------------

The three benches find the EMF in one ngspice session and one transient, which
pauses at whole periods (``stop when time``) and resumes after each change
(``alter``).

1. The transient starts from an operating point with DCOUT held at 0.45 times
   the target amplitude and an EMF of a third of it.
2. With DCOUT held, only the tank has to settle, which takes a few periods.
   Every 6 periods the bench measures the amplitude and the mean hold current
   over the last 2 periods and moves the held voltage and the EMF by a Newton
   step. The step solves for an amplitude on target and a rectifier that
   delivers the current that the load draws at the held voltage. Its Jacobian
   starts from the circuit (the amplitude moves twice as far as the held
   voltage, and the rectifier current grows with the EMF above the threshold
   of the unloaded tank) and is corrected by Broyden's update.
3. Once the amplitude is within 0.1 % of the target and the currents agree
   within 0.1 % (0.25 % and 1 % after half the steps), the hold opens. It
   also opens after 12 steps without balance, and the free run settles the
   rest.
4. The free run goes on in steps of 2 periods until the last 10 whole periods
   have an amplitude within 0.5 % of the target and DCOUT has drifted by no
   more than 0.1 % across them. A miss of the amplitude by less than 2 % is
   trimmed by scaling the EMF, and the next window starts after the trim. A
   larger miss holds DCOUT again with the held target moved by the miss.

The search is limited by count, to three holds and 240 periods in all. A macro
that has not settled by then fails the run.

The operating point with DCOUT held fails to solve at a few isolated presets.
At typical and 4.6 Vpp on the extracted core it failed at 2.07 V while 1.98,
2.02 and 2.10 V solved (scratch operating points of the rect deck), so a run whose operating point fails starts again with
the preset 2 % lower, then 2 % higher, and reports it.

We preset DCOUT with a hold instead of restarting from ``.ic`` values, because
a restart with ``uic`` from the node voltages of the last run stopped at once
with "timestep too small": the inner nodes of the PSP devices start from 0 V
while their terminals do not. A restart with an operating point cannot preset
the coil current.

``rect`` measures over the last 10 periods of the search. Its run therefore
ends on a window that has the target amplitude and a settled DCOUT, with
nothing but the test circuit attached.

Other carriers and loads
------------------------

The model and sweeps benches (model note) run the same test circuit at other
loads and carriers. The load resistor and the search's load follow the point,
and the first guesses move with it, DCOUT as the load to the power 0.1 and the
EMF as the inverse square root of the load, each only away from 2 kohm in the
direction that needs it. The tuning capacitor is retuned to the carrier with
the same coil, so the coil's Q grows with the carrier. The tank and the load
settle over a fixed time, so above 13.56 MHz each held step, each measured span
and the period limit grow by the ratio of the carriers, rounded up.

Start-up from rest
------------------

``startup`` finds the EMF in the same way at the corner's own amplitude, then
opens the hold for good, resets the circuit (``alterparam`` and ``reset``) and
runs a transient with ``uic`` from every node at 0 V.

At the slow corner the tank has about 510 ohm of source resistance at
resonance, and a passive rectifier is a lighter load than the active one, so
the same EMF would lift the terminals well above the corner's amplitude while
the comparators are still unpowered, and a weak comparator could pass on the
extra DCOUT. We hold the terminals at the corner's amplitude with a clamp
across the tank. It conducts only while V(RFP,RFN) exceeds half the target
amplitude by 0.2 % in either direction, and then acts within the cycle. After
the hand-over the active rectifier loads the tank to the searched amplitude,
and the clamp carries nearly nothing.

We chose the clamp over an amplitude loop on the EMF. A loop that samples the
amplitude once a period reacts a period late, while DCOUT charging from rest
can move the amplitude by more than the 0.5 % bound within a period, so the
loop would overshoot before it could act, or it would have to stay so slow
that it fights the DCOUT time constant. The clamp is a bench part at the pins
and adds no dynamics of its own.

The run from rest lasts at least 60 periods and goes on in steps of 4 periods
until its last 10 periods have the corner's amplitude within 0.5 % and DCOUT
settled within 0.1 %, at most 200 periods. Clean gate edges begin in the
first period from which both gates fall and rise exactly once in every period
to the end of the run. A run whose amplitude over any period before that
exceeds the corner's by more than 0.5 % is rejected.

The mode drive can switch the gates cleanly on its own, so clean edges do not
show that the comparators took over. In the run from rest at typical on the
schematic, ``signoff sim signoff/saverect.toml startup --corner typical
--schematic --samples 0``, clean edges began in period 3 and START fell in
period 19. The hand-over is the release of START, the sample from which START
stays below half of DCOUT to the end of the run after having been above it. The
bench reports the period of the release, or that START was never released,
apart from the first period of clean edges.

Recovery after a loss of the field
----------------------------------

Once the supervisor has released START, the macro runs on comparator-driven
switching for as long as the field lasts. When the coil's field is lost,
DCOUT falls with the load, and when the field returns the macro must hand over
again as it does from rest. Below the climb level the comparators alone
deliver less than the load draws (start-up note, Window), so the supervisor
must assert START again before DCOUT gets there.

``recover`` runs these steps in one ngspice session.

1. The search finds the EMF at the corner's amplitude, as above.
2. The run starts again from rest at that EMF with the clamp on, as in
   ``startup``, and pauses at each period until START first falls below half
   of DCOUT after having been above it with DCOUT above 0.5 V. Each look
   covers the last two periods, so that a release at a pause is not missed. A
   run without that release in 100 periods fails.
3. ``after`` whole periods after the period of the release, the EMF falls to 0
   over 5 ns. It starts to rise back to the searched EMF ``loss`` periods
   after the start of the fall, again over 5 ns. This start of the rise is
   the return.
4. From the return the run goes on as the run from rest does, for at least 60
   periods and then in steps of 4 periods, until its last 10 periods have the
   corner's amplitude within 0.5 % and DCOUT settled within 0.1 %. A run that
   has not settled 200 periods after the return fails.

Row recover sets ``at = {loss = [20, 40], after = 50}`` and row recover_early
``at = {loss = 20, after = 15}``, and signoff passes them to the bench as
``SIGNOFF_LOSS`` and ``SIGNOFF_AFTER``. A missing value, or one that is no
whole number of periods above 0, fails the bench before ngspice starts.
Between the release and the loss the bench reports the amplitude, DCOUT at
the loss, the clamp's largest current and whether START stayed released. It
judges none of them, since the macro is still settling there.

The clamp of ``startup`` stays on through the loss and the return. While DCOUT
is low the rectifier is a light load, and the free tank would rise well above
the corner's amplitude, so a weak circuit could pass on the extra amplitude.
The bench rejects a run whose amplitude over any period from the return
exceeds the corner's by more than 0.5 %. The deck of
``recover`` takes the clamp's voltage and conductance from two DC sources,
which ``alter`` sets after the reset that starts the run from rest, and senses
the clamp's current with a zero-volt source in series. ``startup`` keeps its
clamp on parameters that ``alterparam`` sets before the reset. The loss is set
once the release is found, as a PWL ramp of the EMF's setpoint source, so that
its edges fall on breakpoints of the run.

engage_pct is judged as in ``startup``, over the 10 periods before the last
one, and counts only edges after START's last release. A release counts only
if START rose above half of DCOUT after the start of the loss, so a START that
stays released through the loss and the return scores 0, and the bench says
so in a report line.

We first ran the bench at slow on the design before the supervisor's
capacitors were moved and XC_TAP added (failure notes, Loss of the field), on
the extracted core and on the schematic, ``signoff sim signoff/saverect.toml
recover --corner slow --samples 0 --at loss=N``, with ``--schematic`` for the
schematic. The bench then started from its search with DCOUT held, so START
was released in the first periods and the loss came about 50 periods later. The lowest DCOUT after the return is a report line. CPU is that of
ngspice and of the bench's Tcl. The runs on the present design are in the
start-up note (Loss of the field).

========== ==== ========== ======= ======== =================== ==============
Netlist    Loss engage_pct dcout_v lowest_v Lowest after return CPU
========== ==== ========== ======= ======== =================== ==============
extracted  20   0          0.6239  0.7210   0.6093              439.6 + 8.6 s
extracted  40   0          0.6242  0.3457   0.3290              488.8 + 11.3 s
schematic  20   0          0.6008  0.7398   0.5955              406.1 + 11.0 s
schematic  40   0          0.6000  0.3546   0.3360              469.9 + 15.4 s
schematic  200  0          0.5820  0.0010   0.0010              715.5 + 23.9 s
========== ==== ========== ======= ======== =================== ==============

In every run START stayed below half of DCOUT from the start of the loss to
the end, so the supervisor never asserted it again, and DCOUT settled at 0.58
to 0.62 V, so the bench showed the fault. The gates crossed half of DCOUT once each way
in every period from period 4 to 10 after the return, which engage_pct does not
count without a new release. The clamp carried no current before the loss and
up to 11 mA after the return, and held the amplitude at 3.4090 Vpp or less
against the clamp's 3.4068 Vpp. The search settled in 36 periods on the
extracted core and in 42 on the schematic. These runs of the row took 7.5 and
8.3 CPU-minutes on the extracted core. The runs on the present design start
from rest and took 10 to 17, against the 30 minutes that the bench is given.

The loss of 200 periods lies outside the row. It took DCOUT down to 1 mV, and
the run after the return still settled near 0.58 V without a new assertion.
Read from that run's waveform (recover.txt), START was pulled to -0.29 V during
the loss, and after the return it came to 0.298 V, 10 mV under half of DCOUT.
From rest START starts at 0 V instead. In the runs of 20 and 40 periods on the
extracted core START stood at -0.01 and -0.16 V at the return.

A loss soon after the release was not run with that start, and it still left
the macro at 0.6 V once the supervisor had been mended for the late loss
(failure notes, Loss soon after the release). The bench now starts from rest,
and we ran it at slow on the schematic as row recover_early asks,
``signoff sim signoff/saverect.toml recover --corner slow --schematic
--samples 0 --at loss=20 --at after=15``, on the design before the drain on PG
and on the present one.

=========== ================ ============ ========== ============== ======= ========== ==============
Design      START released   EMF removed  lowest_v   After return   dcout_v engage_pct CPU
=========== ================ ============ ========== ============== ======= ========== ==============
before      period 45        period 61    0.7113     never asserted 0.6008  0          585.4 + 14.7 s
present     period 42        period 58    0.7083     period 25      1.5301  99.78      785.7 + 22.7 s
=========== ================ ============ ========== ============== ======= ========== ==============

Periods count from rest in the first two columns and from the return in the
fifth. On the design before, START stayed at VSS through the loss and after
the return, so the bench shows the fault. The extracted runs of both rows are
in the start-up note (Loss of the field).

Figures
-------

``rect`` judges the last 10 whole periods of its search. ``startup`` judges the
10 whole periods before the last one of its run from rest, and ``recover`` those
before the last one of its run after the return, so that every crossing has its
3 ns on either side.

==========================  ==============================================================================
Figure                      Definition
==========================  ==============================================================================
rect.pce_pct                mean of V(DCOUT) squared over 2 kohm, over the mean of V(RFP,RFN) times the
                            RFP pin current
rect.vce_pct                mean DCOUT over half of vin_pp
rect.rev_plus_pct           charge that the side A switch channel carries from DCOUT to RFP, over the charge
                            it carries from RFP to DCOUT
rect.rev_minus_pct          the same for side B and RFN
rect.iq_ua                  mean channel current of both switches into DCOUT, less the mean current out of
                            the DCOUT pin
rect.dcout_v                mean DCOUT
rect.vin_pp                 peak-to-peak of V(RFP,RFN)
rect.drift_pct              mean DCOUT of the last period less that of the first, over the mean DCOUT
rect.vmax_v                 largest voltage between any two terminals of any kit device of the macro
rect.start_released         1 if START stays below half of DCOUT at every sample of the window, else 0
startup.engage_pct          worst score over the 10 periods and both comparators, 0 unless START was
                            released before them (below)
startup.vin_pp              peak-to-peak of V(RFP,RFN) over the judged periods
startup.dcout_v             mean DCOUT over the judged periods
startup.junction_forward_v  largest forward bias over the whole run of the junctions on G and on the pins:
                            V(G) less V(DCOUT) for the p+ drains on G, less V(G) for the n+ drains on G,
                            V(RF) and V(DCOUT) less V(NW) for the switch's p+ terminals, less V(RF) for
                            the low-side n+, worst of both sides
startup.junction_active_v   the same from the first sample at which DCOUT passes 0.61 V, below which no
                            comparator device conducts and the gates are only coupled
recover.engage_pct          as startup.engage_pct, with a release that follows a new assertion of START
                            after the start of the loss
recover.dcout_v             mean DCOUT over the judged periods
recover.lowest_v            lowest DCOUT from the start of the loss to the return
recover.release_period      period of the release counted from the return, printed only where START was
                            released after the loss began
==========================  ==============================================================================

Each RF pin crossing of DCOUT gets a score. A rise is the first upward crossing
after the pin has been more than a tenth of DCOUT below it, and a fall is the
last downward crossing before it goes that far below again, so a short dip of
the pin while its switch closes is no crossing. At a rise the score is the
fall of the gate (G_A for RFP, G_B for RFN) from 3 ns before to 3 ns after the
crossing, over DCOUT at the crossing, and at a fall it is the rise of the gate,
each held between 0 and 1. A period in which either gate crosses half of DCOUT
other than exactly once down and once up scores 0 for both sides, which covers
a silent gate, a gate that skips periods and a chattering gate. A period
without a crossing of its RF pin also scores 0.

Engagement counts only edges that the comparators drive. ``engage_pct`` is 0
when START is never released in the run from rest, and also when it is released
later than 3 ns before the first judged period, since the first crossing of the
window reads the gate 3 ns back. Every edge that a score reads therefore lies
after the hand-over. We score a release inside the window as 0 rather than
judge only the periods after it, because the figure is defined over 10 periods,
and fewer would be a weaker judgement of the same row. A run that settles
before START is released scores 0 and is not extended. A START that never rises
above half of DCOUT counts as never released, since the supervisor must assert
it from rest and the bench could not tell which drive switched the gates. The
bench prints a report line whenever the release sets the score to 0.

``rect.start_released`` says whether the window's figures are those of
comparator-driven switching. ``rect`` starts with DCOUT held at 0.45 times the
amplitude, above every trip of the supervisor, so the figure shows only that
START stays released at the settled DCOUT. It does not show that the macro
reaches that state from rest, which ``startup`` judges. A window in which START
is above half of DCOUT at any sample still prints its figures, with
``start_released = 0`` and a report line that gives the number of such samples,
since no row reads the figure.

The plain R, C and L elements of the netlist (wire estimates, extracted
parasitics) are no devices for vmax_v.

``rect`` also prints the excursion of each switch's n-well. ``well_forward_v``
is the furthest that the RF pin or DCOUT rises above the well, which forward
biases a p+ junction of the switch, and ``well_over_v`` the furthest that the
well rises above the higher of the two. Each is the worse of the two sides.

Switch currents
---------------

The bench takes the switch current from the PSP channel current,
``@n.xdut.PATH.nsg13_hv_pmos[ids]``. PSP reports it without its sign, so the
bench multiplies it by the sign of V(RF) - V(DCOUT), the two nets on the
device's drain and source.

The switch finder flattens saverect from ``$SIGNOFF_NETLIST`` with the paths
and net names of ngspice. A switch device is an sg13_hv_pmos with an RF pin on
its drain or source and DCOUT on the other. Devices of one pin that share a
gate net form one switch and their currents add, which covers a switch drawn
as several devices in an extracted netlist. The gate net found this way is the
one that ``startup`` scores, so it works with renumbered devices and renamed
gate nets. No switch on a pin, or two gate nets on one pin, fails the run.

Failures
--------

A bench exits non-zero with a message, and prints no figure, when:

- a signoff variable is missing, or the netlist is missing, cannot be read,
  lacks saverect or its four ports, uses a cell that is neither defined nor a
  kit device, has no switch or two candidate switches on a pin, or has no START
  net on a MOS gate or two candidates for it;
- ngspice prints an error, a singular matrix, "timestep too small", an aborted
  or interrupted run that no stop condition caused, an ``.ic`` on a missing node
  or a missing vector, or ends;
- a waveform file holds anything but numbers, or a window reaches outside it;
- the search finds no EMF or DCOUT does not settle within its period counts;
- the measured window misses the amplitude or the drift bound;
- the amplitude before the hand-over exceeds the corner's by more than 0.5 %,
  or in ``recover`` the amplitude over any period from the return does;
- in ``recover``, SIGNOFF_LOSS is no whole number above 0, or before the loss
  START is asserted, the clamp conducts, or the window misses its bounds.

Every measure is computed in Tcl from ``wrdata`` output, so there is no
``meas`` whose failure could leave an old value behind.

Measured runs
-------------

All runs below are ``signoff sim signoff/saverect.toml BENCH --samples 0`` on
the schematic, ``rect`` at slow and fast with ``--at vdd=4.0``. CPU is that of
ngspice and of the bench's own Tcl, as the bench reports it. The budget is 2
CPU-minutes for a ``rect`` run and 4 for a ``startup`` run.

With the placeholder comparator, whose only device is the weak pull-up on the
gate, neither bench settles and both exit non-zero:

=======  ========  ========================================================  ================
Bench    Corner    Outcome                                                   CPU
=======  ========  ========================================================  ================
rect     typical   vin_pp 3.7114 V with DCOUT free after 3 holds             112.7 s + 6.7 s
rect     fast      not settled within 240 periods                            94.5 s + 5.6 s
startup  typical   vin_pp 3.7114 V with DCOUT free after 3 holds (search)    108.2 s + 6.5 s
startup  slow      not settled within 240 periods (search)                   102.5 s + 15.4 s
=======  ========  ========================================================  ================

The gate of the placeholder switch is pumped below DCOUT through its own
capacitance faster than the pull-up restores it. A transient of the placeholder
at typical with DCOUT held at 0.7 V and an EMF of 1.15 Vpp showed the mean of
G_A falling from 0.79 V in the first period to 0.10 V in period 72, still
moving, so no window of a few microseconds is settled. The bench reports that
rather than printing figures from a drifting window.

To exercise both benches through signoff on an active rectifier, we also ran
them in a scratch copy of the tree in which saverect_cmp was a behavioural
comparator (a B source that pulls G to VSS when RF is 10 mV above DCOUT,
through 300 ohm, and draws nothing from DCOUT). That comparator is not part of
the design, so only the CPU and the working of the benches count here.

=======  ========  =============================================================  ==============
Bench    Corner    Figures                                                        CPU
=======  ========  =============================================================  ==============
rect     typical   pce_pct 93.87, vin_pp 3.988, dcout_v 1.8455, drift_pct -0.005  18.3 s + 2.5 s
rect     slow      pce_pct 93.63, vin_pp 3.9885, dcout_v 1.8398                   15.6 s + 2.7 s
rect     fast      pce_pct 93.71, vin_pp 3.9885, dcout_v 1.8419                   15.2 s + 2.4 s
startup  typical   engage_pct 99.78, hand-over in period 0                        48.0 s + 8.4 s
startup  slow      engage_pct 99.80, vin_pp 3.3895, hand-over in period 2         53.1 s + 9.4 s
startup  fast      engage_pct 99.77, vin_pp 4.5818, hand-over in period 1         48.1 s + 8.4 s
=======  ========  =============================================================  ==============

Each ``rect`` run took 4 held steps and opened the hold at period 24. Its
iq_ua read within 0.001 uA of 0, as it must for a comparator that draws
nothing, which checks the signs of the channel and pin currents against each
other. signoff flags such an iq_ua as a unit slip, which the real comparator's
current will not trigger.

The clamp was checked on the placeholder at slow, from rest with an EMF of
0.9 Vpp for 60 periods. With the clamp at 3.4068 V the amplitude stayed
between 3.4086 and 3.4089 Vpp. Without it the amplitude reached 4.54 Vpp in
period 5 and was 3.87 Vpp in period 59, the false start-up condition that the
clamp removes.

With the comparator of the design, the ``signoff run signoff/saverect.toml`` run
made for this landing gave the CPU below on the schematic. Both benches are
over their budgets, which stands in the pending list.

=======  ===================  ==========================================  ==================
Bench    Corner               Outcome                                     CPU
=======  ===================  ==========================================  ==================
rect     typical              pce_pct 81.62, dcout_v 1.8098               184.4 s + 11.0 s
rect     slow, vdd=4.0        pce_pct 82.02, dcout_v 1.7956               187.1 s + 12.2 s
rect     fast, vdd=4.0        pce_pct 79.46, dcout_v 1.8086               191.8 s + 12.1 s
rect     20 samples, typical  pce_pct 81.28 to 81.71                      150 s to 183 s
startup  typical              engage_pct 99.42                            589.9 s + 10.7 s
startup  slow                 DCOUT not settled within 200 periods        1070.3 s + 26.7 s
startup  fast                 engage_pct 99.84                            570.6 s + 8.5 s
=======  ===================  ==========================================  ==================

The whole run took 1099 s on 8 cores, most of it the startup run at slow.

The core bench
--------------

``benches/core.sp`` is a plain deck on the drawn core, the row of the analog
configuration. It drives the coil test circuit with an EMF of 0.5 times the
amplitude and clamps the tank at the amplitude, holds DCOUT through 1 ohm at
0.4 times the amplitude, below its settled value, and prints the current that
the macro pushes into the hold beyond what the 2 kohm load draws
(``core.surplus_ua``). A positive surplus means that DCOUT climbs once the
comparators are in control. A run whose amplitude is off by more than 1% or
whose measure failed quits with an error.

Extracted netlist
-----------------

Magic extracts each finger of a transistor as a device of its own and each
rhigh segment as a resistor, which made a rect run four times slower than on
the schematic. ``layout/merge.tcl`` joins the fingers of each transistor into
one instance with ``ng`` fingers and summed junction areas, folds each chain
of rhigh segments into one resistor with its capacitors split between the
ends, adds parallel wiring capacitors and drops those below 0.1 fF. On the
first drawn core it went from 2045 elements to 870 and dropped 15 fF of
2363 fF of wiring capacitance. Four periods at typical then took 10 CPU-seconds
against 46 for Magic's netlist with the same small capacitors dropped, and DCOUT
agreed within 1 uV. ``make extract`` writes the merged netlist, and both
configurations simulate it.

Operating point
---------------

The supervisor's hysteresis makes the operating point bistable. With DCOUT
held, ngspice's gmin and source stepping often fail and its transient
operating point succeeds. A bench accepts a singular matrix or a failed
stepping once a later stepping or the transient operating point has found the
operating point, and fails on every other warning of that kind.

Tests
-----

``tclsh tests/run.tcl`` runs every ``tests/*.test`` file in its own tclsh and
prints ``N passed, N failed`` last. A test that fails and is listed in
``tests/misses`` with its reason does not fail the suite. The tests cover each
figure on a signal with a known answer, the engagement cases (a zero-crossing
gate below 90 %, a late gate, an inverted gate, a chattering, a silent and a
skipping gate at 0), the release of START (clean gates that score 0 when START
never falls or falls inside the judged periods, unchanged scores when it falls
before them, the 3 ns edge to one sample, and START waves of ``tests/cases``
that are missing or hold nan), the samples at which START is asserted, worst
picks in both orders, the switch finder on the hierarchical and the
extracted-style netlists of ``tests/cases``, missing and garbled netlists and
waveforms, a macro without START, the search steps on a rectifier model, and
one sg13_hv_pmos driven both ways at 13.56 MHz through ngspice with the kit's
typical models. For ``recover`` they cover the lowest sample, the largest
magnitude and the period of the highest span in both orders, the first period
of clean edges with either gate missing a period, engagement with the gates of
the two sides swapped, the loss count as the row and ``--at`` give it, missing
or garbled, and the run to settlement, which stops at the first settled window
and fails past its count. Each clamp of the deck is checked line by line.
