.subckt saverect_cmp RF RFOTHER DCOUT VSS G NW

* BIAS
XR_BIAS DCOUT BIAS VSS rhigh w=0.5u l=200u $ 2 uA at 1.84 V and about 0.35 uA at 0.95 V ss, so the comparator still decides at start-up
XMN_BIAS BIAS BIAS VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 $ unit device of every sink mirror, same L as the sinks

* MAIN STAGE
* The sense diode and its mirror share the n-well so that a floating NW shifts both thresholds alike.
XR_OFF RF SOURCE VSS rhigh w=1u l=12u $ early trip, offset is I(sense) x R, a ratio of rhigh, so it holds across corners
XMP_SHORT SOURCE ARM RF NW sg13_hv_pmos w=16u l=0.45u ng=2 $ shorts XR_OFF until armed, 16u keeps its drop near 15 mV at 30 uA
XMP_SENSE SENSE SENSE SOURCE NW sg13_hv_pmos w=4u l=0.5u ng=1 $ 30 uA in 2 um2, density for speed, 3 mV sigma
XMN_SENSE SENSE BIAS VSS VSS sg13_hv_nmos w=15u l=0.5u ng=3 $ 15x bias, the sense current is drawn from RF only
XMP_CORE CORE SENSE DCOUT NW sg13_hv_pmos w=2u l=0.5u ng=1 $ pull-up, half the sense current, falls as RF rises
XMN_CORE CORE X RFOTHER VSS sg13_hv_nmos w=1.75u l=0.5u ng=1 $ pull-down mirror of the X branch, 1.4x the pull-up so the plain trip leads by about 30 mV

* SPEED-UP HALF
XMP_REF REF REF DCOUT NW sg13_hv_pmos w=1u l=0.5u ng=1 $ DCOUT diode at the density of MP_X
XMN_REF REF BIAS RFOTHER VSS sg13_hv_nmos w=3u l=0.5u ng=1 $ 6 uA, source on RFOTHER so the branch is off in the other half-cycle
XMP_X X REF RF NW sg13_hv_pmos w=4u l=0.5u ng=1 $ 4x MP_REF, 24 uA from RF at the crossing and more above it
XMN_XD X X VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 $ diode load keeps X a low-impedance node that follows the X current
XC_XS X SENSE cap_cmim w=1.6u l=1.6u $ 4 fF, X rising lifts SENSE and cuts the pull-up, latch feedback
XC_CR CORE REF cap_cmim w=1.6u l=1.6u $ 4 fF, CORE falling pulls REF down and speeds MP_X, latch feedback

* HOLD LATCH
* Once armed, the first off decision holds the switch open until the other RF pin rises.
XMN_RESET HOLD RFOTHER VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ reset in the other half-cycle, 2x the keeper
XMP_SET1 SET DELAY DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ set only while armed
XMP_SET2 HOLD STAGE1 SET DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ set on the off decision, before G moves
XMP_HINV HOLD_B HOLD DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ latch inverter, minimum
XMN_HINV HOLD_B HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ latch inverter, minimum
XMP_HKEEP HOLD HOLD_B DCOUT DCOUT sg13_hv_pmos w=0.5u l=2u ng=1 $ weak keeper, set and reset override it
XMN_HKEEP HOLD HOLD_B VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ weak keeper, set and reset override it
XMP_HOLD CORE HOLD_B DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ holds CORE high against the pull-down mirror
XMN_HOLD X HOLD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ pulls X low, so the pull-down mirror is off while held

* ARMING DELAY
XMP_D1 DELAY_B G DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum, fast
XMN_D1 DELAY_B G VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, fast
XMP_D2 DELAY DELAY_B DCOUT DCOUT sg13_hv_pmos w=0.5u l=2u ng=1 $ long L sets about 1.4 ns of blanking after turn-on
XMN_D2 DELAY DELAY_B VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ long L sets about 1.4 ns of blanking after turn-on
XMP_D3 ARM DELAY DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum
XMN_D3 ARM DELAY VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum

* DRIVER
XMP_S1 STAGE1 CORE DCOUT DCOUT sg13_hv_pmos w=4u l=0.45u ng=1 $ 13 fF on CORE
XMN_S1 STAGE1 CORE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 13 fF on CORE
XMP_S2 STAGE2 STAGE1 DCOUT DCOUT sg13_hv_pmos w=12u l=0.45u ng=2 $ fan-out 3
XMN_S2 STAGE2 STAGE1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 $ fan-out 3
XMP_PRE_P DRIVE_P STAGE2 DCOUT DCOUT sg13_hv_pmos w=30u l=0.45u ng=3 $ turns MP_OUT off fast at turn-on
XMN_PRE_P DRIVE_P STAGE2 VSS VSS sg13_hv_nmos w=15u l=0.45u ng=2 $ turns MP_OUT on
XMP_PRE_N DRIVE_N STAGE2 DCOUT DCOUT sg13_hv_pmos w=8u l=0.45u ng=1 $ weaker than MN_PRE_N, so MN_OUT turns on after MP_OUT is off
XMN_PRE_N DRIVE_N STAGE2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ turns MN_OUT off before MP_OUT turns on
XMP_OUT G DRIVE_P DCOUT DCOUT sg13_hv_pmos w=100u l=0.45u ng=10 $ lifts 1.2 pF of switch gate in about 0.3 ns
XMN_OUT G DRIVE_N PULL VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ 120 ohm, pulls G past the switch threshold in 0.15 ns
XMP_WEAK G VSS DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1 $ holds G at DCOUT while the comparator is unpowered, about 1 uA

* PHASE GUARD
* Near 1 V of DCOUT at the slow corner the driver takes about 9 ns, so it would hold the switch on while
* RF falls, and DCOUT would discharge through the low side. Tie the pull-down to the own RF pin, and
* force G high while RF is low, so that start-up is not stalled by a late driver.
XMN_ENABLE PULL RF VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ 2x MN_OUT, adds 60 ohm, off once RF is below an NMOS threshold
XMP_FORCE G RF DCOUT DCOUT sg13_hv_pmos w=16u l=0.45u ng=2 $ pulls G to DCOUT once RF is a PMOS threshold below it, against the switch's Miller charge

.ends saverect_cmp
