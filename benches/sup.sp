* saverect_sup trip, release, start-up and supply current

* SUPPLY
* DCOUT ramps at about 2 V/ms through 1 kohm into 1 nF, and stops at 1.48 V and 1.8 V for the supply
* current. Two steps from rest follow, one to 1.0 V, below every release level, and one to 1.8 V,
* above every trip level. The source then drops to 0 V for 1.2 us and returns to 0.62 V, so that
* DCOUT falls from 1.8 V to 0.54 V faster than the largest load of the specification can pull it.
* This is a lost field, and START must be asserted before DCOUT is too low for the outputs to
* conduct. Near the trip the detector runs on a fraction of a microamp, so the ramp
* reads the trip a little high and the release a little low. The figures come from dc sweeps of the
* same source, and the ramp has to agree with them.
Vsource source 0 pwl(
+ 0 0
+ 700u 1.48
+ 760u 1.48
+ 910u 1.8
+ 970u 1.8
+ 1110u 2.1
+ 1130u 2.1
+ 2130u 0
+ 2300u 0
+ 2300.1u 1.0
+ 2340u 1.0
+ 2340.1u 0
+ 2400u 0
+ 2400.1u 1.8
+ 2460u 1.8
+ 2460.01u 0
+ 2461.2u 0
+ 2461.21u 0.62
+ 2480u 0.62)
Rsource source dcout 1k
Cout dcout 0 1n
Vsense dcout dcout_sup 0

* DEVICE UNDER TEST
* Each output carries two capacitors of 100 fF in place of the START inputs of the two comparators,
* our estimate of one input, the gates of its mode drive and of its resets. With two saverect_cmp
* attached, the dc sweeps below found no operating point.
.include ../cells/saverect_sup.spice
xsup dcout_sup 0 start start_b saverect_sup
Cstart_1 start 0 100f
Cstart_2 start 0 100f
Cstart_b_1 start_b 0 100f
Cstart_b_2 start_b 0 100f

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save v(dcout) v(start) v(start_b) i(Vsense)

* A failed meas keeps the value it had, so every measure starts from a sentinel and is checked.
set measures = ( trip_v release_v t_up up_margin t_asserted asserted_v t_trip ramp_trip t_release
+ ramp_release t_search t_low_search t_high_search t_below below_margin start_below start_b_below start_above start_b_above dcout_above
+ t_released start_released start_b_released iq_mean iq_low_mean dcout_iq dcout_iq_low t_low_up
+ low_up_margin t_low_asserted low_margin t_high_up high_up_margin t_high_asserted t_high_off
+ start_settled start_b_settled dcout_settled t_fall fall_margin start_fallen start_b_fallen dcout_fallen )
foreach name $measures
  let $name = -1000
end

* STATIC LEVELS
* Each sweep starts from an operating point with a single state and carries its solution from point
* to point, so it follows the branch of the hysteresis loop that its direction meets. At 0 V and at
* 2.1 V the operating point needs the transient fallback, so the sweeps stop short of them.
dc Vsource 0.1 2 1m
let half = v(start) - v(dcout)/2
meas dc trip_v find v(dcout) when half=0 fall=last
set trip_v = "$&trip_v"
dc Vsource 2 0.1 -1m
let half = v(start) - v(dcout)/2
meas dc release_v find v(dcout) when half=0 rise=1
set release_v = "$&release_v"

tran 20n 2480u

* LEVELS ON THE RAMP
let half = v(start) - v(dcout)/2
let full = v(start) - 0.9*v(dcout)
* START counts as asserted from the first instant after DCOUT passes 0.5 V at which it is within 10%
* of DCOUT, and that instant may be the crossing itself. A when measure misses a crossing in the
* time step that holds its td, which happened on a fast step where START reached 90% just after
* 0.5 V, so the search for a later assertion starts at 0.4 V. The checks below hold START from there.
meas tran t_search when v(dcout)=0.4 rise=1
meas tran t_up when v(dcout)=0.5 rise=1
meas tran up_margin find full at=t_up
if up_margin ge 0
  let t_asserted = t_up
else
  meas tran t_asserted when full=0 rise=1 td=t_search
end
meas tran asserted_v find v(dcout) at=t_asserted
meas tran t_trip when half=0 fall=1 td=t_asserted
meas tran ramp_trip find v(dcout) at=t_trip
meas tran t_release when half=0 rise=1 td=1120u
meas tran ramp_release find v(dcout) at=t_release

* RAIL TO RAIL
* START must stay asserted from its first assertion until 30 mV below the trip. Both outputs are
* read there, at the 1.8 V plateau and 30 mV below the release.
meas tran t_below when v(dcout)=ramp_trip-30m rise=1
meas tran below_margin min full from=t_asserted+1u to=t_below
meas tran start_below find v(start) at=t_below
meas tran start_b_below find v(start_b) at=t_below
meas tran start_above find v(start) at=960u
meas tran start_b_above find v(start_b) at=960u
meas tran dcout_above find v(dcout) at=960u
meas tran t_released when v(dcout)=ramp_release-30m fall=1 td=1120u
meas tran start_released find v(start) at=t_released
meas tran start_b_released find v(start_b) at=t_released

* SUPPLY CURRENT
let supply = i(Vsense)
meas tran iq_mean avg supply from=950u to=970u
meas tran iq_low_mean avg supply from=740u to=760u
meas tran dcout_iq find v(dcout) at=960u
meas tran dcout_iq_low find v(dcout) at=750u
let iq_ua = iq_mean*1e6
let iq_low_ua = iq_low_mean*1e6

* STEPS FROM REST
* After the step to 1.0 V, START must be asserted and stay so. After the step to 1.8 V it is
* asserted first and then falls.
meas tran t_low_search when v(dcout)=0.4 rise=1 td=2300u
meas tran t_low_up when v(dcout)=0.5 rise=1 td=2300u
meas tran low_up_margin find full at=t_low_up
if low_up_margin ge 0
  let t_low_asserted = t_low_up
else
  meas tran t_low_asserted when full=0 rise=1 td=t_low_search
end
meas tran low_margin min full from=t_low_asserted+0.5u to=2340u
meas tran t_high_search when v(dcout)=0.4 rise=1 td=2400u
meas tran t_high_up when v(dcout)=0.5 rise=1 td=2400u
meas tran high_up_margin find full at=t_high_up
if high_up_margin ge 0
  let t_high_asserted = t_high_up
else
  meas tran t_high_asserted when full=0 rise=1 td=t_high_search
end
meas tran t_high_off when half=0 fall=1 td=t_high_asserted
meas tran start_settled find v(start) at=2445u
meas tran start_b_settled find v(start_b) at=2445u
meas tran dcout_settled find v(dcout) at=2445u

* FAST FALL
* START counts as asserted after the fall once it is within 10% of DCOUT, and it must stay so to
* the end. Where it never gets there, the fall figure is 0 V and start_ok is 0.
meas tran t_fall when v(dcout)=1.7 fall=1 td=2455u
let t_fall_asserted = -1000
meas tran t_fall_asserted when full=0 rise=1 td=t_fall
if t_fall_asserted gt 0
  meas tran fall_asserted_v find v(dcout) at=t_fall_asserted
  meas tran fall_margin min full from=t_fall_asserted+0.2u to=2479u
else
  echo "START is not asserted after the fast fall"
  let fall_asserted_v = 0
  let fall_margin = -1
end
meas tran start_fallen find v(start) at=2479u
meas tran start_b_fallen find v(start_b) at=2479u
meas tran dcout_fallen find v(dcout) at=2479u

* CHECKS
let failed = 0
foreach name $measures
  let failed = failed + ($name eq -1000)
end
if failed > 0
  echo Error: a measure failed or an edge is missing
  quit 1
end

let plateau_bad = (abs(dcout_iq - 1.8) gt 5m) + (abs(dcout_iq_low - 1.48) gt 5m)
let plateau_bad = plateau_bad + (abs(dcout_above - 1.8) gt 5m) + (abs(dcout_settled - 1.8) gt 5m)
let plateau_bad = plateau_bad + (abs(dcout_fallen - 0.62) gt 5m)
if plateau_bad > 0
  echo Error: DCOUT is off its plateau
  quit 1
end

* Each output must be within 2% of a rail at every reading.
let rail = 0.02
let below = ramp_trip - 30m
let back = ramp_release - 30m
let held = (below_margin ge 0) + (low_margin ge 0) + (t_asserted lt t_trip)
let held = held + (t_high_asserted lt t_high_off) + (t_high_off gt 2400u) + (fall_margin ge 0)
let railed = (start_below ge (1-rail)*below) + (start_b_below le rail*below)
let railed = railed + (start_above le rail*dcout_above) + (start_b_above ge (1-rail)*dcout_above)
let railed = railed + (start_released ge (1-rail)*back) + (start_b_released le rail*back)
let railed = railed + (start_settled le rail*dcout_settled)
let railed = railed + (start_b_settled ge (1-rail)*dcout_settled)
let railed = railed + (start_fallen ge (1-rail)*dcout_fallen) + (start_b_fallen le rail*dcout_fallen)
let start_ok = (held eq 6) * (railed eq 10)

* The ramp reads the trip high and the release low by the lag of the detector, which must be small.
let trip_v = $trip_v
let release_v = $release_v
let lag_bad = (ramp_trip - trip_v gt 20m) + (ramp_trip - trip_v lt -5m)
let lag_bad = lag_bad + (release_v - ramp_release gt 20m) + (release_v - ramp_release lt -5m)
if lag_bad > 0
  echo Error: the ramp and the static levels disagree
  quit 1
end
let hysteresis_mv = (trip_v - release_v)*1e3

echo "trip_v = $&trip_v"
echo "release_v = $&release_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "iq_ua = $&iq_ua"
echo "iq_low_ua = $&iq_low_ua"
echo "asserted_v = $&asserted_v"
echo "fall_asserted_v = $&fall_asserted_v"
echo "start_ok = $&start_ok"

* EARLY FALL
* The release lifts PG through XC_HOLD, so a fall soon after it is the hard case. The source steps
* from rest to 1.8 V, and a first run finds the release. The second run drops the source to 0 V half
* a microsecond after that release for 1.2 us and returns it to 0.62 V. The figure is 0 V where
* START never comes back to DCOUT or does not stay there.
set early_names = ( t_early_up t_early_release t_rerun_up t_rerun_release t_early_asserted early_margin dcout_early_end )
alter @vsource[pwl] = [ 0 0 1u 0 1.01u 1.8 20u 1.8 ]
tran 5n 6u
foreach name $early_names
  let $name = -1000
end
let half = v(start) - v(dcout)/2
meas tran t_early_up when v(dcout)=0.6 rise=1
meas tran t_early_release when half=0 fall=1 td=t_early_up
if (t_early_up eq -1000) + (t_early_release eq -1000) > 0
  echo Error: START was not released on the step from rest
  quit 1
end
let early_fall = t_early_release + 0.5u
let early_edge = early_fall + 10n
let early_end = early_fall + 1.2u
let early_back = early_end + 10n
alter @vsource[pwl] = [ 0 0 1u 0 1.01u 1.8 $&early_fall 1.8 $&early_edge 0 $&early_end 0 $&early_back 0.62 20u 0.62 ]
set early_fall = "$&early_fall"
set t_early_release = "$&t_early_release"
tran 5n 20u
foreach name $early_names
  let $name = -1000
end
let t_early_release = $t_early_release
let early_fall = $early_fall
let half = v(start) - v(dcout)/2
let full = v(start) - 0.9*v(dcout)
meas tran t_rerun_up when v(dcout)=0.6 rise=1
meas tran t_rerun_release when half=0 fall=1 td=t_rerun_up
meas tran t_early_asserted when full=0 rise=1 td=early_fall
if t_early_asserted gt 0
  meas tran early_fall_asserted_v find v(dcout) at=t_early_asserted
  meas tran early_margin min full from=t_early_asserted+0.2u to=19.9u
  if early_margin lt 0
    echo "START is asserted after the early fall, and drops again"
    let early_fall_asserted_v = 0
  end
else
  echo "START is not asserted after the early fall"
  let early_fall_asserted_v = 0
  let early_margin = 0
end
meas tran dcout_early_end find v(dcout) at=19.9u

* The second run must repeat the first one's release, so that the fall comes half a microsecond
* after it.
let failed = (t_rerun_up eq -1000) + (t_rerun_release eq -1000) + (early_margin eq -1000)
let failed = failed + (dcout_early_end eq -1000)
if failed > 0
  echo Error: a measure of the early fall failed or an edge is missing
  quit 1
end
if abs(t_rerun_release - t_early_release) gt 10n
  echo Error: the second run released START at another time
  quit 1
end
if abs(dcout_early_end - 0.62) gt 5m
  echo Error: DCOUT is off its plateau after the early fall
  quit 1
end
let early_wait_us = (early_fall - t_rerun_release)*1e6
echo "early_wait_us = $&early_wait_us"
echo "early_fall_asserted_v = $&early_fall_asserted_v"
.endc
.end
