Design failures
===============

Each failure met while building saverect, with its cause and the fix we made. Runs are on the schematic unless a line says otherwise.

Benches
-------

- **A restarted search stopped at once.** Each search step restarted with ``uic`` from the last run's node voltages and ngspice stopped with "timestep too small". The inner nodes of the PSP devices start at 0 V while their terminals do not. The search now runs in one transient that pauses at whole periods and holds DCOUT through a bench source until the tank has settled.
- **A secant search on the EMF took 205 periods.** It chased the slow settling of DCOUT. Holding DCOUT and taking Newton steps on the EMF and the held voltage together cut it to 36 periods.
- **``delete all`` dropped the save list.** The bench removed its stop condition with ``delete all``, which also wiped the saved vectors. It now deletes only the spent stop condition.
- **Pipe mode tripped the error check.** ngspice echoes every command in pipe mode and prints "simulation interrupted" at each pause. Echoed lines are dropped, and a pause message is accepted only after "condition met".
- **The first sample is not at time 0.** ngspice stores its first point at 0.2 ps, so resampling allows half a step at each edge of the record.
- **Reading a whole waveform took 22 s of Tcl.** A faster parser and one shared interpolation brought it to 8 or 9 s.
- **The startup clamp sat too close to the bound.** A clamp 0.4% above the target let the amplitude reach +0.46%, next to the 0.5% rejection bound. The clamp now acts 0.2% above the target.
- **The placeholder gate never settled.** With only a weak pull-up on the switch gate, the gate was pumped below DCOUT through the switch's overlap capacitance faster than the pull-up restored it, so no window ever settled. The comparator's driver now holds the gate.

Comparator
----------

- **Delays of 4 to 5 ns.** A first core with a voltage-mode node X and a CORE pull-down limited by its bias current was slow, because microamp currents in thick-oxide devices charge their nodes slowly. The core is now push-pull, with X as the gate of the pull-down mirror, and the branches fed from RF carry the current density.
- **The n-well floats.** NW sat 0.2 V above the higher of RF and DCOUT while RF rose, and 0.27 V below it during conduction, through the gate coupling of the switch. The selector's devices conduct only once RF and DCOUT differ by a threshold. MP_CORE and MP_REF moved into NW, so each input pair shares one well and the shift moves both devices alike.
- **The unbalanced pull-up gave an offset that grew with overdrive.** It tripped 59 mV early at slow and 116 mV at fast, and opened the switch 2 to 5.7 ns early at fast while it was still late at slow. The early trip is now a rhigh resistor in the sense path, shorted until armed, which cut the spread of turn-off time between slow and fast from 2.9 ns to 0.7 ns in the delay bench.
- **The first hold latch let the gate close again.** Set from G through the arming delay and holding CORE alone, it gave four gate edges per period at fast in the delay bench. It is now set from STAGE1 while armed and also clamps X low.
- **Start-up stalled at slow with the amplitude free.** From rest DCOUT stuck at 0.80 V with 37% reverse charge, because near 1 V of DCOUT the driver is about 9 ns late and held the switch on into the falling half of RF. The phase guard (MN_ENABLE and MP_FORCE, both gated by the own RF pin) fixed it while the tank amplitude was free to grow.

Start-up at the slow corner
---------------------------

With the terminals held at 3.4 Vpp from rest, RF peaks at 1.70 V, so the passive DCOUT can reach about 0.95 V at most. There the first comparator answered 10 to 12 ns late, so G was neither held at DCOUT nor driven in phase, and DCOUT stalled near 0.75 V. The attempts, numbered as recorded:

1. The phase guard. It lets the rectifier start when the amplitude is free to grow (DCOUT 1.52 V after 7 us at slow from rest, scratch run, schematic), but not with the terminals held at 3.4 Vpp (startup bench at slow: DCOUT 0.750 V after 200 periods, no hand-over).
2. An NMOS from DCOUT to G gated by RFOTHER, to hold the gate off during the other half-cycle. It made the stall worse (DCOUT 0.36 V, scratch run, schematic), because G then rose above DCOUT with RF and the switch stayed off.
3. The start-up mode of the plan, with the supervisor and a pass path from RFOTHER to G (an NMOS gated by START and a PMOS gated by START_B). From rest at slow with the EMF that the active rectifier needs for 3.4 Vpp (0.8618 V), DCOUT stalled at 0.62 V (scratch run, schematic). The NMOS of the pass path has DCOUT on its gate and barely conducts below 0.8 V, so G lagged RFOTHER by about a quarter period. Driving that NMOS from the own RF pin instead gave 1.02 V, but the amplitude fell to 2.63 Vpp with 60% reverse charge and 35% PCE. On the falling side the own pin hovered 0.1 to 0.2 V below DCOUT for about 20 ns while G stayed near 0.1 V, so DCOUT fed the pin and the low side. A gate that follows the other RF pin cannot tell its own pin from DCOUT. A PMOS-only pass path (0.90 V, 9% reverse) was too weak, and a diode clamp holding G above DCOUT less a threshold (1.12 V at 2.78 Vpp, 51% reverse) fought the pull-down (scratch runs, schematic).
4. A mode drive that compares its own RF pin with DCOUT. MP_DETECT, whose source is the RF pin and whose gate sits a PMOS threshold below DCOUT, lifts DETECT while the pin is above DCOUT. DETECT turns on MN_DOWN, which takes G to VSS, or MP_UP, which takes it to DCOUT, and MN_LIFT holds G at DCOUT while RFOTHER is high, so that RF cannot pull it below VSS. Without MN_LIFT DCOUT stalled at 0.63 V, and without the capacitor on the threshold reference at 0.3 V. With both, at slow and the same EMF, the mode alone reaches 1.338 V at 3.408 Vpp with 30% reverse charge, and with the supervisor in place the rectifier hands over and settles at 1.498 V (scratch runs, schematic). The startup bench results are in the README.

Comparator, second design
-------------------------

- **Skewing the first two driver stages for turn-on made turn-off late.** At 1.48 V of DCOUT, slow, the turn-off edge came 1.5 ns later and the switch stayed closed past the crossing. We retuned XR_OFF and moved the anticipation into the switched lead resistor XR_LEAD.
- **A series PMOS gating the mode into STAGE2P added 1.2 ns to turn-off.** The mode gating moved into STAGE1, as a NAND with START_B.
- **Anticipation from a larger MN_CORE to MN_XD ratio left X falling slowly.** Turn-off came 1.9 to 3 ns late. It was replaced by XR_LEAD, shorted once the comparator is armed.
- **A large XR_OFF raised Iq to 57.7 uA per side.** The armed offset raises MP_CORE's current while the switch conducts. XR_OFF is now 22 um with a smaller ratio.
- **The pre-drivers turned MN_OUT on before MP_OUT was off.** That cost 3 uA of crossover current. A stronger MN_S2P and MP_PRE_P and a weaker MP_PRE_N brought it to 0.5 uA.
- **The first gate well leaked.** MP_TIE gated by START conducted the gate well into DCOUT, and MP_PASS's drain was forward biased by 0.77 V at fast with DCOUT at 0.6 V. A selector gated by G then let the well sag 0.31 V below DCOUT. Both led to the present well scheme.
- **MN_REF cut to 1 um to save Iq killed the turn-on lead at 1.48 V.** The lead is the REF current times XR_LEAD, so MN_REF went back to 1.5 um.
- **cmp_delay's drop-slope check failed once the switch opened early.** The slope is now read from 1.5 to 0.75 ns before the zero, and the bench checks that the switch was still closed there.

Start-up supervisor
-------------------

- **A divider into one NMOS with a resistor load spread from 1.42 V to 1.16 V over the corners.** The trip was a threshold divided by a ratio. The diode now sits in the divider, so the threshold enters once.
- **A resistor load gave no gain.** Its current scaled with DCOUT. The load is now a PMOS mirror carrying a fixed multiple of the divider current.
- **The first mirror never tripped, or tripped at once.** Its devices were in moderate inversion, so the current ratio never built up. The diode is now wide and in weak inversion.
- **START fell at 0.8 to 0.9 V on a 20 us ramp at the slow corner.** The mirror gate followed DCOUT through its gate capacitance while the mirror carried tens of nanoamps. A hold capacitor on that gate and a lead capacitor on the diode node make every lag err toward START asserted.
- **A hold capacitor of 6 by 6 um let a step to 1.0 V drop START for 0.9 us.** It was smaller than the gate coupling. It is now 16 by 16 um.
- **Trip and release moved 10 to 20 mV with the ramp rate.** The block runs on about 0.1 uA. The bench takes both levels from dc sweeps and checks the ramp against them.

Low supply on the drawn core
----------------------------

The first drawn core started from rest at slow but settled at 1.360 V with every gate edge about 5 ns late, so engage scored 0 (attempts 1 to 4 above, and the design review's cases D1 to D3). Runs here are on the schematic unless a line says extracted.

5. Start-up attempt 5, a comparator about 1 ns faster at low supply, a supervisor that holds the mode on while undecided, and the comparator's input stage drawn as one cluster. The REF branch carries 1.5 times the current (MN_REF 2.25 um) through a longer lead resistor (XR_LEAD 24 um), which raises the turn-on lead from 0.27 to about 0.6 V, and XR_OFF doubles to 44 um to pay back the turn-off. G reaches half of DCOUT 0.92 ns sooner at 1.36 V and 1.18 ns sooner at 1.49 V (cmp_lowsupply at slow with estimated wiring). From rest at slow the schematic scores 99.78 % and settles at 1.526 V (``signoff sim signoff/saverect.toml startup --corner slow --schematic --samples 0``). On the extracted core it still missed: the supervisor released START in period 44 at 1.339 V and DCOUT settled at 1.457 V, but G reached half of DCOUT 3.47 ns after RF rose through DCOUT and rose 2.6 ns after RF fell through it, so engage scored 0 (``signoff run signoff/saverect.toml`` on the hand-drawn core). The cluster carries 10.5 fF on CORE and 5.5 to 6.6 fF on SENSE, X, REF and LEAD against the 4 fF planned. Three scratch runs of the same bench on copies of the extracted netlist split the cause: with those five nets' wiring at 40 % engage scored 99.67 % at 1.505 V, with XR_BIAS at 140 um 91.04 % at 1.490 V, and at 100 um 97.95 % at 1.498 V. The last two cost PCE at typical, 80.47 % and 78.93 % against 81.45 % (rect at typical on the same copies).
6. XR_BIAS at 140 um, drawn so. The bias and every mirror rise by about 1.4 times. From rest at slow on the extracted core the supervisor releases START in period 42 at 1.347 V, DCOUT settles at 1.490 V, and engage scores 91.66 %, so the row is met. The price is PCE at typical, 80.47 % against 81.45 %, and Iq, 93.2 against 83.7 uA (``signoff run signoff/saverect.toml``, extracted, both commits). The cluster wiring of attempt 5 remains the better lever and stands in the pending list.

- **Twice the bias cost PCE at typical.** XR_BIAS at 100 um cut turn-on at 1.36 V by 0.89 ns, but the sense branches drawn from RF doubled with it, and the review had seen 79.93 % PCE at typical. The REF branch alone gave the same speed for 4.9 uA more Iq per side.
- **A wider MP_X was slower.** MP_X at 8 um loaded X more than it added current, and G came 0.88 ns later than with MN_REF raised.
- **A lead of 32 um opened the switch early at typical.** The comparator turned on before RF reached DCOUT. The lead stays at 24 um.
- **The delay bench rejected a fast comparator.** It read the rise slope on RF near the crossing, where the switch, now on within 0.3 ns, clamps RF, and read 48 mV/ns. The slope is now read on the free source.
- **The delay bench still rejects ff and 0 C.** Its drop slope reads 29.4 mV/ns against its 30 mV/ns bound, because the switch starts to open inside the window. The whole rectifier at that crossing is judged by the rect bench instead (Crossings in the port note).
- **G fell to -0.46 V in the mode at 0.6 V of DCOUT, slow.** With the gate well gone, the n+ drains on G face the substrate. While RF falls, DETECT releases MN_DOWN, and the switch's gate capacitance takes G down with RF, because MP_UP and MP_UP_ON are two PMOS below threshold in series there. MN_UP_ON, an NMOS beside MP_UP_ON gated by START, conducts once G falls a threshold below UP and holds G at -0.38 V (cmp_mode at slow). A clamp from DCOUT gated by START fought MN_DOWN at 1.3 V, and one gated by BIAS cost 7.5 uA of Iq at typical.
- **The supervisor's outputs floated from rest.** Below about 0.65 V of DCOUT at slow nothing in the supervisor conducts more than nanoamperes, and with 200 fF of wiring on START and START_B both sat at 0.13 to 0.29 V while DCOUT stalled at 0.595 V. The old bench called this a hand-over in period 7, from the first clean gate edges. START is now lifted from rest by XC_START on DCOUT and topped up by a keeper, START_B is held at VSS by XC_START_B, and only MN_INV2, with the full DCOUT on its gate after the trip, can release START. The bench now reports START's release.
- **The first keeper fought the trip.** MP_KEEP straight onto START pulled DCOUT down through the supervisor bench's source and read the trip 10 mV low at slow. XR_KEEP, about 200 kohm, now limits it to about 6 uA.
- **2.4 pF on START failed the supervisor bench at fast, and 0.6 pF on START_B let the mode drive pump it to 0.1 V.** Both are now 1.35 pF.
- **The supervisor's trip lies above the mode at ss and 85 C.** The fourth corner's run from rest at 3.4 Vpp settles in the mode at 1.327 V, while the detector trips at 1.418 V there (sup at the slow_hot crossing), so START is never released (startup at slow_hot, extracted). The trip rose with temperature, and the window's upper edge had been set at ss and 0 C only. The detector was redesigned (Hand-over when hot, below).
- **The model bench stopped on a negative static current.** With the new comparator the Iq drawn at half the carrier fell to less than half of that at the carrier, and the straight line through both met zero frequency at -5.2 uA, which the model's parameter range refuses. fit::charge now takes the whole current at the carrier as gate charge when the line meets zero below zero, and the model agrees within 1.49 points at typical.

Hand-over when hot
------------------

At 3.4 Vpp and 85 C the first detector never released START, at any process (saverect design review,
E1). Runs are on the extracted core from rest unless a line says otherwise. The attempts at the
slow_hot corner (ss, 85 C, 3.4 Vpp, wcs passives), numbered from the first:

1. The first detector. Its sense device ran in moderate inversion, so the drop on XR_PTAT followed
   1/(mobility x R) and the divider ratio of 4.4 multiplied it, and its trip rose to 1.418 V at
   slow_hot. The mode settled at 1.327 V, START was never released and engage scored 0.003 %
   (``signoff run signoff/saverect.toml`` on the commit that drew XR_BIAS 140 um long).
2. A detector whose trip is flat with temperature, with the sense pair in weak inversion on 8/1 um
   fingers and XR_LOWER from TAP to VSS (start-up note, Supervisor). It trips at 1.205 V at slow_hot
   (sup, schematic), and START is released in period 34 at 1.323 V. DCOUT then settles at 1.447 V,
   but the comparators turn on 2.72 ns and off 3.35 ns after their crossings (G at half of DCOUT,
   read from the run's waveform), so engage scores 5.92 % (``signoff sim signoff/saverect.toml
   startup --corner slow_hot``). At slow the same run scores 91.09 %, with 2.35 and 2.07 ns. The
   window is met at every corner. What misses is the comparator's speed at 85 C and low supply.
3. XR_OFF at 60 um in place of 44 um, for more early trip, on a scratch copy of the extracted netlist
   and the schematic. Turn-off came 3.30 ns late in place of 3.35 ns and engage scored 9.49 % at
   slow_hot, with 91.30 % at slow, and PCE at typical and reverse charge at fast barely moved
   (80.48 % and 2.42 and 2.26 %, rect at 4.0 Vpp). The early trip is not what holds the edge back,
   so XR_OFF stays at 44 um. The comparator's bias follows DCOUT through XR_BIAS, which slows it at
   low supply and high temperature together (design review, E2).
4. XR_BIAS at 110 um in place of 140 um, more bias for both comparators, on a scratch copy of the
   extracted netlist and the schematic. Turn-on came sooner, 2.46 ns, but turn-off later, 3.65 ns, and
   engage scored 0 at slow_hot, while PCE at typical fell to 79.37 %, under the 80 % stretch row, and
   Iq rose to 99.9 uA (startup at slow_hot and rect at typical, 4.0 Vpp). A bias from DCOUT cannot buy
   the speed at 85 C and low supply without the cost at typical, so XR_BIAS stays at 140 um, and row
   rectify at slow_hot stays in the pending list with the figure of attempt 2.

- **A load ratio of four drew 5.6 uA at the fast corner.** With the diode current no longer held down
  by a large XR_PTAT, four times it in MP_LOAD took the supervisor over the plan's 5 uA at 1.8 V, and
  its drop through the bench's 1 kohm moved DCOUT off the 1.8 V plateau by more than 5 mV. The load
  and the sense device were halved, which keeps the density ratio at 16, and the current is 3.8 uA (sup at fast, schematic).
- **The supervisor bench missed an assertion.** In one sample at fast_hot_low START reached 90 % of
  DCOUT just after DCOUT passed 0.5 V on the step to 1.8 V. The search for that instant began at the
  0.5 V crossing, and a when measure misses a crossing in the time step that holds its start, so the
  run ended with a failed measure. The search now begins at 0.4 V.
- **TAP shorted to H in the layout.** With the sense pair redrawn, TAP's riser at the first gate of
  MN_SENSE stood over the riser from the top of XR_UPPER, and LVS found one net. TAP now rises at
  the second gate.

Loss of the field
-----------------

Once the macro had run and the field was lost for 20 or 40 periods at slow, DCOUT fell to 0.72 or
0.34 V and, when the field came back, the macro sat as a passive rectifier at 0.62 V with START
released and engage at 0 (recover at slow, extracted, on the design before this section). The
supervisor bench never showed it, because it ramps DCOUT down at 2 V/ms and steps it only from rest.

The cause was the two capacitors that make the detector err toward START asserted on a rise. On a
fall they err the other way. XC_HOLD, from PG to VSS, held the mirror gate up while DCOUT fell, so
the load turned off, and XC_LEAD, from DCOUT to D, pulled the diode node down with it. SENSE stayed
low while DCOUT passed the release and went on below 0.65 V, where nothing in the supervisor conducts,
and START was held at VSS from then on. XC_START also pulled START below VSS on the fall.

The scratch runs below put the whole macro on the slow header with both RF pins at VSS and DCOUT fed
from a source through 1 kohm into 1 nF. DCOUT rose to 1.49 V, which released START, then fell to
0.45 V in 1.2 us and came back to 0.62 V (schematic). Each was also run on the supervisor bench.

- **XC_HOLD to DCOUT.** PG followed the fall and SENSE went high near 0.7 V, but the bench's step from
  rest to 1.0 V released START at once and its ramp dipped START, since PG then also followed a rise.
- **XC_HOLD to START_B.** It is a capacitor to VSS while START is asserted and to DCOUT once released,
  so it errs toward START asserted in both states. The bench passed and SENSE rose through half of
  DCOUT at 0.81 V on the fall, but START then took 11 us to follow, as MP_INV2 is below threshold there.
- **XC_LEAD from START as well.** D is held up on a fall once START is released. SENSE rose at 0.87 V,
  still too late for START.
- **MP_INV2 at 16 um in place of 4 um.** START passed half of DCOUT at 0.67 V during the fall, and
  START_B only 6 us after it. We kept MP_INV2 at 4 um.
- **150 fF from TAP to START_B.** The divider's lag kept MN_SENSE strong on a fall. With the lead on TAP
  START passed half of DCOUT at 1.06 V on the fall, but the capacitor lags TAP on a rise while START is
  asserted, and from rest at slow START was released in period 51 at 1.330 V against period 45 at
  1.306 V (startup, schematic).
- **294 fF from TAP to DCOUT.** The divider was overcompensated, and on the bench's fall from 1.8 V
  START was asserted at 1.31 V, above the trip.
- **150 fF from TAP to DCOUT (XC_TAP), kept.** START passes half of DCOUT at 1.07 V on the fall and the
  supervisor alone, ramped at 80 mV/us, releases START at 1.269 V against 1.296 V before (scratch
  runs). From rest at slow START was released in period 45 at 1.301 V (startup, schematic).

The supervisor bench now drops DCOUT from 1.8 V through 1 kohm and back to 0.62 V, and row sup_fall
holds the level at which START is back at DCOUT. The recover bench runs the same loss on the whole
macro in the coil test circuit.

Loss soon after the release
---------------------------

A loss that began soon after START's release still left the macro at 0.6 V. At slow, with the
terminals clamped at 3.4 Vpp, START was released in period 45 from rest and the EMF was removed for
20 periods from period 61. START stayed at VSS through the loss and after the return, and DCOUT
settled at 0.601 V with engage at 0 (recover from rest with the loss 15 periods after the release,
schematic). Our benches missed it because every fall came microseconds after the
release. The recover bench held DCOUT during its search, so START was released in the first periods
and the loss came about 50 periods later, and the supervisor bench's fall came 60 us after its step.

At the release START_B rises by about 1.3 V, and XC_HOLD, then from PG to START_B, lifted PG from
0.54 V to 1.55 V, above DCOUT. MP_DIODE was then off, and only the mirror's 0.13 uA brought PG back.
A fall that began in the next 2.5 us carried PG down with START_B, so MP_LOAD never conducted and
SENSE stayed low.

The scratch runs below put the whole macro on a corner header with both RF pins at VSS and DCOUT fed
from a source through 2 kohm into 1 nF, the time constant of the lost field. The source steps to
1.6 V, START is released near 1.3 V, and after a wait the source drops to 0 V for 2.1 us and returns
to 0.62 V. At slow the design before this section never brought START back for waits of 0 to 2.1 us
and brought it back at 0.97 V after 2.5 us and 1.06 V after 5.5 us. Each attempt also ran the
supervisor bench at slow, slow_hot, fast_hot_low and typical (schematic).

1. **XC_HOLD to a plate that floats once released.** An NMOS gated by START held the far plate at
   VSS while START was asserted, so the release moved nothing. With XC_LEAD in place START chattered
   four times at the release, since XC_LEAD pulled D and with it TAP down as START fell, and PG was
   no longer held up. Without XC_LEAD every wait recovered, at 0.94 to 1.01 V. But PG then followed
   a fall only through the pair's gates, and on the supervisor bench's fall from 1.8 V START never
   came back at slow and dropped again 6 us after the fall at typical, as the plate, pulled below VSS
   by the fall, came back when the switch closed. A larger XC_TAP raised the fall levels but START
   still dropped at three corners.
2. **XC_HOLD to DCOUT and XC_TAP to START_B.** PG followed both ways and TAP gave the push at the
   release. The fall levels were those of the design before, but the bench's step from rest to 1.0 V
   released START at once, and at slow the ramp released it at 0.69 V.
3. **A drain on PG driven by the release.** XC_KICK takes START_B's edge to KICK, which a weak
   diode MN_KICK carries to VSS, and MN_DRAIN mirrors that current from PG. With XC_LEAD in place,
   a drain of 4 to 8 times left PG high for 1.3 to 2 us, and one of 16 to 24 times asserted START
   again 0.15 to 0.3 us after the release, as D and TAP were still low. Without XC_LEAD, 16 times
   brought START back for every wait from 0.3 us, but on the bench's ramp at slow_hot the supervisor
   oscillated at the trip, released and asserted every 2.3 us. The drain took PG below its bias,
   MP_DIODE made up the difference, and the load copied twice that into SENSE. At 20 times the bench
   stopped at slow with DCOUT off a plateau.
4. **The drain with a mute on SENSE, kept.** MN_MUTE, gated by KICK, sinks from SENSE more than the
   load can copy of MN_DRAIN's current, and XC_LEAD is gone. MN_KICK is 0.5/4 um, MN_DRAIN 2/1 um and
   MN_MUTE 3/0.45 um. With MN_KICK at 1/2 um, a drain and mute of 8/1 and 10/0.45 um lowered the fall
   levels by 0.02 to 0.09 V through their capacitance on PG and SENSE, and with XC_LEAD kept as well
   the bench stopped at slow and slow_hot with DCOUT off a plateau. With the kept sizes PG is back within 0.1 us of the release, SENSE stays below
   0.07 V, and START comes back for every wait at 1.11 V (wait 0), 1.20 V (0.1 us), 1.19 V (0.3 us),
   1.09 V (0.8 us), 1.07 V (1.3 us) and 1.05 V (5.5 us). At slow_hot, fast_hot_low and typical waits
   of 0, 0.3, 1.3 and 5.5 us bring it back at 0.95 V or more.

Layout
------

- **The kit's rhigh snake left a poly gap at its last end.** LVS found no resistor. Each resistor is now straight segments joined on Metal1.
- **Magic writes no nSD or EXTBlock on rhigh, and its pSD only in the first GDS of a session.** The top cell then held no rhigh for LVS. The script writes a small read-only GDS cell of those layers over each segment.
- **Magic extracts each rhigh segment's length in whole microns.** 1005 um came out as 988 um. Segments are now whole microns long.
- **The generator's joined-gate option puts a Metal2 bar 0.1 um from the strips (M2.b).** Gates are joined on Metal1.
- **TopVia1 regions under 0.62 um give no cut.** DRC stayed clean while LVS saw opens. Pads are now 0.62 um or more.
- **Wide Metal5 plates 0.5 um apart failed M5.f.** They are now 0.7 um apart.
- **The hand-drawn comparator shorted nets that DRC passed.** Shapes of two nets that overlap merge, so only LVS saw them: the ARM and DELAY risers at one x, a gate drop on an NMOS strip (G to DELAY_B), START and START_B on one track level, comparator A under its side's RF strap, the selector's well wire on the comparator's DCOUT riser and the supervisor's D and DCOUT tracks at one height. Each was moved by hand.
- **A resistor's far end shorted its last segment.** With an even number of segments the far end of R_OFF lies at the bottom, and a Metal1 lead running up from it shorted the last segment (LVS read 37 um for 44 um). The end now leaves on a track below the resistor, R_LEAD uses three segments, and the script stops when a lead would cross its own resistor.
- **The new VSS strap first floated above the low side's plate.** LVS reported an untied substrate. The strap now runs down over the plate.
- **A procedure named port replaced Magic's own command.** It was renamed.

- **The first drawn comparator was slow on the extracted core.** Each net had its own track across the whole comparator, so CORE carried 35 fF of wiring and REF, SENSE and the driver nodes 20 to 43 fF, against about 10 to 15 fF of devices. At typical PCE fell to 74.5% with 21% reverse charge, and at slow with DCOUT held at 1.5 V the switch turned on about 10 ns late (rect bench and climb run, extracted). Removing the comparators' wiring capacitors from the netlist restored it, and most of the damage on X, REF and CORE was coupling to the RF nets and to each other. The comparator is now drawn in five rows that follow the signal, with each net's devices side by side and the slow nets on the tracks nearest the rows. CORE is now 12.9 fF and REF 10.5 fF, and the rect bench gives 81.76% PCE with 0.13% reverse charge at typical (signoff run, extracted). At slow the extracted core still hands over late and scores 0 on engage, which stands in the pending list.

- **The rhigh bodies floated in the extraction.** Magic extracts each rhigh body as a net of its own, and signoff ties it off through a 1e15 ohm resistor, so 165 nets holding 258 fF never reached the resistors, 200 fF of it on the supervisor's divider, and the supervisor's timing came out optimistic. layout/merge.tcl now finds each body's resistor through Magic's own device list (flat.ext and flat.spice of the extraction) and moves the body's capacitance half to each end of its segment, and from there along the chain. It fails when a tie-off names no body or a body has no tie-off.
- **KLayout exited with 0 when the antenna deck could not write its report.** A report path relative to the working folder was taken relative to the GDS, the deck stopped with an error, and the exit status said nothing. layout/antenna.tcl passes absolute paths and counts only what the report holds, so a missing or cut report fails.

Benches
-------

- **A failed gmin stepping voided runs whose operating point source stepping had found.** The supervisor's hysteresis makes the operating point bistable, and at typical with DCOUT held at 1.8 V every stepping fails and the transient operating point is the one that succeeds. The bench now accepts those warnings once a later step has found the operating point, and still fails on any other.
- **The run from rest took 4.6 CPU-seconds a period at slow.** The time step was held at the 20 ps grid. With a largest step of four grid steps the same run took 1.4 seconds a period and DCOUT moved by less than 0.1 mV after 24 periods.

Behavioural model
-----------------

The runs in this section are the model bench and ``make sweeps`` on the extracted core, or scratch runs of their decks on it. A PCE figure is the model's unless the line says transistors.

- **The model stopped with "timestep too small" within the first periods.** The RF pins had no capacitance of their own, so their common mode had no state, and the cross-coupled low side left it without a solution as the first gate passed its threshold. Each pin now has the capacitance to VSS that the block simulation measures, 1.13 pF at typical.
- **First-order lags alone gave 39.6% PCE at slow.** With 2.9 ns of lateness at slow, the exponential tail of the opening lag held the switch partly closed far into the reverse current. The lag now sets only when the switch moves, and a steep step of the lag's state sets how fast. The agreement at typical went from 1.20 to 0.56 points.
- **A softplus written with an if and else stopped the model at 250 ns.** The same function written as max(x, 0) plus the logarithm of the remainder ran through. We kept the second form and did not find the cause.
- **The block deck found no operating point.** With DCOUT on an ideal source the operating point failed at every stepping. DCOUT is now held through 1 ohm, as in the coil test circuit.
- **A reset dropped the saved vectors.** After alterparam and reset the probes read as scalars. The save list is now sent again after each reset.
- **The switch closed before its crossing at half the carrier.** At the fast corner, and with the bias resistor fault at typical, the turn-on lead closed the switch before RF reached DCOUT in the run at half the carrier, where RF rises half as fast. The delay search looked for the gate edge only after the crossing and found none. It now looks from an eighth of a period before the crossing, so an early edge gives a negative delay.
- **The operating point failed at one preset.** At typical and 4.6 Vpp the coil test circuit found no operating point with DCOUT held at 2.07 V on the extracted core, while 1.98, 2.02 and 2.10 V solved. The coil run now tries 2% lower and then 2% higher before it gives up.
- **The model was 10.7 points optimistic at slow and 3.4 Vpp.** Its delays were fixed at the DCOUT held in the block simulation, 1.547 V, while the transistors settled at 1.357 V, where the comparators are slower. The delays now go as 1 / (DCOUT - v_knee), with the knee taken from a third drive run with DCOUT 15% lower. The gap there fell to 9.0 points, and at typical and 3.4 Vpp from 2.8 to 2.1.
- **The search did not settle at 27.12 MHz.** Each held step of 6 periods lasted half as long at twice the carrier, shorter than the tank's settling. Steps, spans and the period limit now grow with the carrier. At typical the transistor point still does not settle, because the current that the macro delivers with DCOUT held jumps between 52 and 932 uA from one step to the next. That point stays in the results as failed.
