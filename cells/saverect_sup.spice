.subckt saverect_sup DCOUT VSS START START_B

* DIVIDER
* The detector trips where the drop on XR_PTAT lets MN_SENSE carry twice the diode current at an
* eighth of the size of MN_DIODE, a density ratio of 16 in weak inversion. At the trip DCOUT is the
* TAP voltage scaled by the divider of XR_UPPER and XR_LOWER, plus the drop scaled by XR_UPPER over
* XR_PTAT. Both are resistor ratios, and XR_LOWER sets how much of the falling diode voltage offsets
* the rising drop, so the trip stays flat with temperature and does not follow the rhigh corner.
XR_HYST DCOUT H VSS rhigh w=0.5u l=82u $ shorted once tripped, 85 mV hysteresis at slow
XMP_HYST H START DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ small beside XR_HYST at release
XR_UPPER H TAP VSS rhigh w=0.5u l=495u $ with XR_HYST, 3.5 times XR_PTAT, weight of the drop
XR_LOWER TAP VSS VSS rhigh w=0.5u l=1180u $ TAP gain 1.49 with XR_UPPER and XR_HYST, sets the temperature slope flat
XR_PTAT TAP D VSS rhigh w=0.5u l=165u $ diode current at the trip, 0.13 uA at slow
XMN_DIODE D D VSS VSS sg13_hv_nmos w=128u l=1u ng=16 $ 16 fingers of 8 um, 1 nA per square, deep weak inversion
XC_TAP TAP DCOUT cap_cmim w=10u l=10u $ compensates the divider, so TAP follows a fast fall of DCOUT

* SENSE PAIR AND LOAD
* XC_HOLD outweighs the gate coupling of the PMOS pair to DCOUT. Without it PG follows a fast rise,
* the load turns off and START drops for about a microsecond near 0.95 V at the slow corner. Its far
* plate is START_B, so PG lags low on a rise while START is asserted and follows a fall once
* released. Tied to VSS it held PG up as DCOUT fell after a lost field, the load turned off, and
* DCOUT passed below 0.65 V, where nothing here conducts, with START still released.
XMN_MIRROR PG D VSS VSS sg13_hv_nmos w=128u l=1u ng=16 $ copies the diode current, same as MN_DIODE
XMP_DIODE PG PG DCOUT DCOUT sg13_hv_pmos w=8u l=2u ng=1 $ 16 um2 for matching
XMP_LOAD SENSE PG DCOUT DCOUT sg13_hv_pmos w=16u l=2u ng=2 $ 2x, trip at 16x the density, 4x drew 5.6 uA at fast
XMN_SENSE SENSE TAP VSS VSS sg13_hv_nmos w=16u l=1u ng=2 $ an eighth of MN_DIODE, 16 nA per square at the trip
XC_HOLD PG START_B cap_cmim w=16u l=16u $ PG lags low on a rise while asserted, follows a fall once released

* KICK
* The release lifts START_B, and XC_HOLD with it lifts PG above DCOUT. On the mirror's current alone
* PG took 2.5 us to come back at the slow corner, and a fall of DCOUT in that time went unseen.
* XC_KICK passes the same edge to KICK, and MN_DRAIN takes sixteen times the charge that MN_KICK
* carries out of PG within about 0.1 us. Any excess comes back through MP_DIODE, and the load copies
* twice that into SENSE, so MN_MUTE holds SENSE low with three times the current of MN_DRAIN.
XC_KICK START_B KICK cap_cmim w=8u l=8u $ a quarter of XC_HOLD, the drain's gain makes up the rest
XMN_KICK KICK KICK VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ weak diode, sets the time and the scale of the drain
XMN_DRAIN PG KICK VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ 16x MN_KICK, 24x left PG 0.2 V low and lifted SENSE
XMN_MUTE SENSE KICK VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 3.3x MN_DRAIN, outweighs the load's copy
XMN_CLEAR KICK START VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ empties KICK while asserted, so each release starts from VSS

* OUTPUT
* Below about 0.65 V of DCOUT at the slow corner no device here conducts more than a few
* nanoamperes, so START and START_B take their asserted rails from rest by coupling. XC_START lifts
* START with DCOUT and XC_START_B holds START_B at VSS against the mode drive's gate coupling.
* MP_KEEP, on while START_B is low, closes the rest of the gap. Only MN_INV2, with its gate at the
* full DCOUT once the detector trips, can release START. XR_KEEP limits the keeper to a few
* microamperes while MN_INV2 overrides it. Without it the fight pulled DCOUT 17 mV down through the
* supervisor bench's source. The keeper is off after the release and draws nothing.
XMP_INV1 SENSE_B SENSE DCOUT DCOUT sg13_hv_pmos w=1u l=1u ng=1 $ long, limits crossover current
XMN_INV1 SENSE_B SENSE VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ long, limits crossover current
XMP_INV2 START SENSE_B DCOUT DCOUT sg13_hv_pmos w=4u l=0.45u ng=1 $ lifts START at the release
XMN_INV2 START SENSE_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ overrides XR_KEEP at the trip, the only pull-down of START
XMP_KEEP KEEP START_B DCOUT DCOUT sg13_hv_pmos w=40u l=0.45u ng=4 $ tens of nA below threshold lift START at low DCOUT, 10u was slower
XR_KEEP KEEP START VSS rhigh w=0.5u l=74u $ about 200 kohm, 6 uA at most against MN_INV2, no drop at nanoamperes
XC_START DCOUT START cap_cmim w=30u l=30u $ 1.35 pF, START follows a rise from rest past 200 fF of wiring
XMP_INV3 START_B START DCOUT DCOUT sg13_hv_pmos w=8u l=0.45u ng=1 $ lifts START_B and XC_START_B at the trip, ends the keeper fight
XMN_INV3 START_B START VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ holds START_B at VSS below threshold, 64u loads START more than it helps
XC_START_B START_B VSS cap_cmim w=30u l=30u $ 1.35 pF, 0.6 pF let the mode drive pump START_B to 0.1 V

.ends saverect_sup
