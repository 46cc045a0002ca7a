.subckt saverect_cmp RF RFOTHER DCOUT VSS G NW START START_B

* BIAS
XR_BIAS DCOUT BIAS VSS rhigh w=0.5u l=140u $ about 2.9 uA at 1.84 V and 0.5 uA at 0.95 V ss, 200u left the drawn comparator 1.4 ns late at 1.46 V slow
XMN_BIAS BIAS BIAS VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 $ unit device of every sink mirror, same L as the sinks

* MAIN STAGE
* The sense diode and its mirror share the n-well so that a floating NW shifts both thresholds alike.
XR_OFF RF SOURCE VSS rhigh w=1u l=44u $ early trip, 1.05 ns late at slow and 85 C, opens on 0.6 mA or less at fast
XMP_SHORT SOURCE ARM RF NW sg13_hv_pmos w=16u l=0.45u ng=4 $ shorts XR_OFF until armed, 16u keeps its drop near 15 mV at 30 uA
XMP_SENSE SENSE SENSE SOURCE NW sg13_hv_pmos w=4u l=0.5u ng=4 $ 30 uA in 2 um2, density for speed, 3 mV sigma
XMN_SENSE SENSE BIAS VSS VSS sg13_hv_nmos w=15u l=0.5u ng=6 $ 15x bias, the sense current is drawn from RF only
XMP_CORE CORE SENSE DCOUT NW sg13_hv_pmos w=2u l=0.5u ng=2 $ pull-up, half the sense current, falls as RF rises
XMN_CORE CORE X RFOTHER VSS sg13_hv_nmos w=1.75u l=0.5u ng=1 $ pull-down mirror of the X branch, 1.4x the pull-up at the crossing

* SPEED-UP HALF
* While disarmed, XR_LEAD lowers REF by the REF current times its value (about 0.6 V at typical), so MP_X
* conducts and X rises before RF reaches DCOUT. MP_LEAD shorts it once armed, so the early trip is
* unchanged.
XR_LEAD DCOUT LEAD VSS rhigh w=0.5u l=24u $ turn-on lead, a ratio of rhigh like the early trip
XMP_LEAD LEAD DELAY DCOUT NW sg13_hv_pmos w=2u l=0.45u ng=1 $ shorts XR_LEAD while armed
XMP_REF REF REF LEAD NW sg13_hv_pmos w=0.5u l=0.5u ng=1 $ DCOUT diode at the density of MP_X
XMN_REF REF BIAS RFOTHER VSS sg13_hv_nmos w=2.25u l=0.5u ng=1 $ 4.5 uA, source on RFOTHER so the branch is off in the other half-cycle
XMP_X X REF RF NW sg13_hv_pmos w=4u l=0.5u ng=8 $ 8x MP_REF, its current is drawn from RF, 8u was slower
XMN_XD X X VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 $ diode load keeps X a low-impedance node that follows the X current
XC_XS X SENSE cap_cmim w=1.6u l=1.6u $ 4 fF, X rising lifts SENSE and cuts the pull-up, latch feedback
XC_CR CORE REF cap_cmim w=1.6u l=1.6u $ 4 fF, CORE falling pulls REF down and speeds MP_X, latch feedback

* HOLD LATCH
* Once armed, the first off decision holds the switch open until the other RF pin rises.
XMN_RESET HOLD RFOTHER VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ reset in the other half-cycle, 2x the keeper
XMN_CLEAR HOLD START VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ held reset in start-up mode
XMP_SET1 SET DELAY DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ set only while armed
XMP_SET2 HOLD STAGE1 SET DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ set on the off decision, before G moves
XMP_HINV HOLD_B HOLD DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ latch inverter, minimum
XMN_HINV HOLD_B HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ latch inverter, minimum
XMP_HKEEP HOLD HOLD_B DCOUT DCOUT sg13_hv_pmos w=0.5u l=2u ng=1 $ weak keeper, set and reset override it
XMN_HKEEP HOLD HOLD_B VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ weak keeper, set and reset override it
XMP_HOLD CORE HOLD_B DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ holds CORE high against the pull-down mirror
XMN_HOLD X HOLD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ pulls X low, so the pull-down mirror is off while held

* ARMING DELAY
* The first inverter is a NOR with START, so start-up mode holds the chain disarmed.
XMP_D1 DELAY_B G D1 DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ 2x for the series pair
XMP_D1_MODE D1 START DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ 2x for the series pair
XMN_D1 DELAY_B G VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, fast
XMN_D1_MODE DELAY_B START VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds DELAY high in start-up mode
XMP_D2 DELAY DELAY_B DCOUT DCOUT sg13_hv_pmos w=0.5u l=2u ng=1 $ long L sets about 1.4 ns of blanking after turn-on
XMN_D2 DELAY DELAY_B VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ long L sets about 1.4 ns of blanking after turn-on
XMP_D3 ARM DELAY DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum
XMN_D3 ARM DELAY VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum

* DRIVER
* STAGE1 is a NAND with START_B, held high in start-up mode, so STAGE2P holds MP_OUT off. STAGE2N is a
* NAND with START_B too and holds MN_OUT off. The turn-on edge runs through the strong devices of each
* stage (MP_S1, MN_S2N, MP_PRE_N), and the early trip pays for the slower turn-off edge.
XMP_S1 STAGE1 CORE DCOUT DCOUT sg13_hv_pmos w=3u l=0.45u ng=1 $ trip point high, so CORE has less to fall at turn-on
XMP_S1_MODE STAGE1 START_B DCOUT DCOUT sg13_hv_pmos w=0.5u l=0.45u ng=1 $ static, minimum
XMN_S1 STAGE1 CORE S1 VSS sg13_hv_nmos w=1.25u l=0.45u ng=1 $ CORE sees 4.25 um of gate against 6 um before
XMN_S1_MODE S1 START_B VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 $ 2x MN_S1, so the stack costs little
XMP_S2N STAGE2N STAGE1 DCOUT DCOUT sg13_hv_pmos w=2u l=0.45u ng=1 $ turn-off edge, MN_OUT only has to let go
XMP_S2N_MODE STAGE2N START_B DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ static
XMN_S2N STAGE2N STAGE1 S2N VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ turn-on edge
XMN_S2N_MODE S2N START_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 2x MN_S2N, so the stack costs little
XMP_S2P STAGE2P STAGE1 DCOUT DCOUT sg13_hv_pmos w=8u l=0.45u ng=2 $ fan-out 3 into PRE_P
XMN_S2P STAGE2P STAGE1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ fast fall, so MP_OUT turns off about when MN_OUT turns on
XMP_PRE_P DRIVE_P STAGE2P DCOUT DCOUT sg13_hv_pmos w=40u l=0.45u ng=8 $ turns MP_OUT off fast at turn-on
XMN_PRE_P DRIVE_P STAGE2P VSS VSS sg13_hv_nmos w=12u l=0.45u ng=3 $ turns MP_OUT on
XMP_PRE_N DRIVE_N STAGE2N DCOUT DCOUT sg13_hv_pmos w=10u l=0.45u ng=2 $ turns MN_OUT on, after the stack in STAGE2N
XMN_PRE_N DRIVE_N STAGE2N VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ turns MN_OUT off before MP_OUT turns on
XMP_OUT G DRIVE_P DCOUT DCOUT sg13_hv_pmos w=70u l=0.45u ng=7 $ lifts 1.2 pF of switch gate, 70u leaves driver charge for the turn-on edge
XMN_OUT G DRIVE_N PULL VSS sg13_hv_nmos w=26u l=0.45u ng=3 $ in series with MN_ENABLE, sized for the turn-on edge at 1.48 V slow
XMP_WEAK G VSS DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1 $ holds G at DCOUT while the comparator is unpowered, about 1 uA

* PHASE GUARD
* Near 1 V of DCOUT at the slow corner the driver takes about 9 ns, so it would hold the switch on while
* RF falls, and DCOUT would discharge through the low side. Tie the pull-down to the own RF pin, and
* force G high while RF is low, so that a late driver cannot hold the switch on. MP_FORCE_MODE turns the
* guard off in start-up mode, where the mode drive lifts G itself.
XMN_ENABLE PULL RF VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 $ 3x MN_OUT, gate charge comes from RF, off once RF is below an NMOS threshold
XMP_FORCE G RF FORCE DCOUT sg13_hv_pmos w=12u l=0.45u ng=2 $ pulls G to DCOUT once RF is a PMOS threshold below it, against the switch's Miller charge
XMP_FORCE_MODE FORCE START DCOUT DCOUT sg13_hv_pmos w=24u l=0.45u ng=3 $ 2x MP_FORCE for the series pair

* MODE DRIVE
* In start-up mode G is pulled to VSS while the own RF pin is above DCOUT and lifted to DCOUT once it
* falls below. MP_DETECT compares RF with DCOUT by its gate at SHIFT, a PMOS threshold below DCOUT, so the
* decision needs no overdrive beyond the threshold and draws its current from RF while RF is high.
XMP_SHIFT SHIFT SHIFT DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ threshold reference of MP_DETECT, about 2 uA at 1.2 V slow
XR_SHIFT SHIFT SHIFT_SINK VSS rhigh w=0.5u l=60u $ sink of the reference, holds SHIFT at VSS while DCOUT is below a threshold
XMN_SHIFT_ON SHIFT_SINK START VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ no reference current in normal operation, minimum
XMP_SHIFT_OFF SHIFT START DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1 $ SHIFT at DCOUT in normal operation, so MP_DETECT is off
XC_SHIFT SHIFT DCOUT cap_cmim w=12u l=12u $ 0.2 pF, ten times the gate of MP_DETECT, so RF cannot couple SHIFT up
XMP_DETECT DETECT SHIFT RF NW sg13_hv_pmos w=8u l=0.45u ng=2 $ 8x the reference, 16u turns on sooner and off later
XR_DETECT DETECT VSS VSS rhigh w=0.5u l=4u $ detect threshold, 3u starts slowly from rest and 6u turns off later
XMN_DETECT_OFF DETECT START_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds the drive off in normal operation, minimum
XMN_DOWN G DETECT VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ pulls G to VSS, 40u with MP_UP at 80u was no faster
* MP_UP_ON sits on G, so that in normal operation G carries one drain and not the whole pull-up. With
* the order reversed the pair added 2.3 uA of Iq and 0.03 ns of turn-on at typical.
XMP_UP UP DETECT DCOUT DCOUT sg13_hv_pmos w=40u l=0.45u ng=4 $ lifts G past DCOUT less a threshold as DETECT falls
XMP_UP_ON G START_B UP DCOUT sg13_hv_pmos w=40u l=0.45u ng=4 $ off in normal operation, as wide as MP_UP
XMN_UP_ON UP START G VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ takes G from UP once G falls toward VSS, 20u left G at -0.40 V at 0.6 V slow
XMN_LIFT G RFOTHER DCOUT VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ G to DCOUT while RFOTHER is high, so RF cannot couple G below VSS

.ends saverect_cmp
