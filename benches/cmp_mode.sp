* saverect_cmp start-up mode, pass path levels and DCOUT current

* SUPPLY AND SOURCE
* DCOUT is held at dcout_v, by default near the hand-over level at 3.4 Vpp, ss and 0 C. The free RF
* pins peak at half the corner's amplitude, as in the low-supply bench.
.param dcout_v=1.3 peak_v={vdd/2} freq=13.56meg
Vsupply supply 0 {dcout_v}
Rsupply supply dcout 10
Cout dcout 0 1n
Bfree_rf free_rf 0 v={peak_v*max(sin(2*pi*freq*time-pi), 0)}
Bfree_other free_other 0 v={peak_v*max(-sin(2*pi*freq*time-pi), 0)}
Bloop source rfother v=v(free_rf)-v(free_other)
Rsource source rf 10
Rlow free_other rfother 12

* DEVICE UNDER TEST
* The blocks come from their own files, since signoff supplies only the top cell to a deck.
.include ../cells/saverect_cmp.spice
.include ../cells/saverect_hsw.spice
.include ../cells/saverect_bbs.spice
Vsense dcout dcout_cmp 0
* START is held at DCOUT's source and START_B low, so the pass path drives the gate.
xcmp rf rfother dcout_cmp 0 g nw supply 0 saverect_cmp
xhsw rf dcout g nw saverect_hsw
xbbs rf dcout nw saverect_bbs
Cwire_g g 0 50f
Cwire_rf rf 0 150f

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save v(rf) v(rfother) v(dcout) v(g) i(Vsense) v(xcmp.gw) v(xcmp.force) v(xcmp.drive_p) v(xcmp.drive_n) v(xcmp.hold) v(xcmp.arm)

* A failed meas keeps the value it had before, so every measure starts out of range and is checked.
set measures = ( g_low g_high other_peak above_most below_most other_least forward_most supply_mean drive_p_least drive_n_most hold_most arm_most )
foreach m $measures
  let $m = 1e30
end

tran 20p 185n

* LEVELS IN THE SECOND PERIOD
* Low is G at the peak of the own RF pin and high is G at the peak of RFOTHER.
meas tran g_low find v(g) at=129.06n
meas tran g_high find v(g) at=165.94n
meas tran other_peak find v(rfother) at=165.94n
let gap_v = other_peak - g_high

* TRACKING
* Both pass devices are off while RFOTHER is within a threshold of VSS and of DCOUT at once, so G
* holds there for a few nanoseconds. Above is G over RFOTHER and below is RFOTHER over G.
let track = v(g) - v(rfother)
let track_b = v(rfother) - v(g)
meas tran above_most max track from=110.6n to=184.4n
meas tran below_most max track_b from=110.6n to=184.4n

* JUNCTIONS
* Forward is the largest excess of any p+ node of the gate well (G, RFOTHER, DCOUT, FORCE) over the
* well, and other_min_v the lowest RFOTHER, which forward biases the n+ of MN_PASS below 0 V.
let top = v(g)
let top = top*(top ge v(rfother)) + v(rfother)*(top lt v(rfother))
let top = top*(top ge v(dcout)) + v(dcout)*(top lt v(dcout))
let top = top*(top ge v(xcmp.force)) + v(xcmp.force)*(top lt v(xcmp.force))
let excess = top - v(xcmp.gw)
meas tran forward_most max excess from=110.6n to=184.4n
meas tran other_least min v(rfother) from=110.6n to=184.4n

* OUTPUT STAGE AND STATE
meas tran drive_p_least min v(xcmp.drive_p) from=110.6n to=184.4n
meas tran drive_n_most max v(xcmp.drive_n) from=110.6n to=184.4n
meas tran hold_most max v(xcmp.hold) from=110.6n to=184.4n
meas tran arm_most max v(xcmp.arm) from=110.6n to=184.4n

* SUPPLY CURRENT
* The mean current that the comparator draws from DCOUT over the second period. It is negative where
* the pass path returns more charge from RFOTHER to DCOUT than the comparator draws.
meas tran supply_mean avg i(Vsense) from=110.6n to=184.4n
let supply_ua = supply_mean*1e6

* MEASURE CHECK
foreach m $measures
  if $m > 1e29
    echo Error: measure $m failed
    quit 1
  end
end

let g_low_v = g_low
let g_high_v = g_high
let other_peak_v = other_peak
let above_v = above_most
let below_v = below_most
let forward_v = forward_most
let other_min_v = other_least
let drive_p_min_v = drive_p_least
let drive_n_max_v = drive_n_most
let hold_max_v = hold_most
let arm_max_v = arm_most
print g_low_v g_high_v other_peak_v gap_v above_v below_v forward_v other_min_v supply_ua drive_p_min_v drive_n_max_v hold_max_v arm_max_v
.endc
.end
