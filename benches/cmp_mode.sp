* saverect_cmp start-up mode, gate levels, edges, reverse charge and DCOUT current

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
* START is held at DCOUT's source and START_B low, so the mode drive sets the gate.
xcmp rf rfother dcout_cmp 0 g nw supply 0 saverect_cmp
xhsw rf dcout g nw saverect_hsw
xbbs rf dcout nw saverect_bbs
Cwire_g g 0 50f
Cwire_rf rf 0 150f

* ESTIMATED WIRING
* Estimated wiring of the hand-placed comparator: 4 fF on each node of the input cluster, about 10 fF
* on the other inner nodes. G carries 50 fF above.
Cwire_sense xcmp.sense 0 4f
Cwire_core xcmp.core 0 4f
Cwire_x xcmp.x 0 4f
Cwire_ref xcmp.ref 0 4f
Cwire_lead xcmp.lead 0 4f
Cwire_bias xcmp.bias 0 10f
Cwire_source xcmp.source 0 10f
Cwire_arm xcmp.arm 0 10f
Cwire_delay xcmp.delay 0 10f
Cwire_delay_b xcmp.delay_b 0 10f
Cwire_d1 xcmp.d1 0 10f
Cwire_hold xcmp.hold 0 10f
Cwire_hold_b xcmp.hold_b 0 10f
Cwire_set xcmp.set 0 10f
Cwire_s1 xcmp.s1 0 10f
Cwire_stage1 xcmp.stage1 0 10f
Cwire_s2n xcmp.s2n 0 10f
Cwire_stage2n xcmp.stage2n 0 10f
Cwire_stage2p xcmp.stage2p 0 10f
Cwire_drive_p xcmp.drive_p 0 10f
Cwire_drive_n xcmp.drive_n 0 10f
Cwire_pull xcmp.pull 0 10f
Cwire_force xcmp.force 0 10f
Cwire_shift xcmp.shift 0 10f
Cwire_shift_sink xcmp.shift_sink 0 10f
Cwire_detect xcmp.detect 0 10f
Cwire_up xcmp.up 0 10f

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save v(rf) v(rfother) v(dcout) v(g) v(free_rf) i(Vsense) @n.xhsw.xm1.nsg13_hv_pmos[ids] v(xcmp.force) v(xcmp.up) v(xcmp.drive_p) v(xcmp.drive_n) v(xcmp.hold) v(xcmp.arm)

* A failed meas keeps the value it had before, so every measure starts out of range and is checked.
set measures = ( g_low g_high t_cross t_on t_zero t_off g_least g_above_most g_below_most forward_most charge_forward charge_reverse supply_mean drive_p_least drive_n_most hold_most arm_most )
foreach m $measures
  let $m = 1e30
end

tran 20p 185n

* LEVELS IN THE SECOND PERIOD
* Low is G at the peak of the own RF pin and high is G at the peak of RFOTHER.
meas tran g_low find v(g) at=129.06n
meas tran g_high find v(g) at=165.94n

* EDGES
* Turn-on is G falling through half of DCOUT less the free RF source rising through DCOUT, lateness is
* G rising through half of DCOUT less the free source falling through DCOUT, as in the delay bench.
let free = v(free_rf) - v(dcout)
let share = v(g)/v(dcout)
meas tran t_cross when free=0 rise=1 td=100n
meas tran t_on when share=0.5 fall=1 td=100n
meas tran t_zero when free=0 fall=1 td=100n
meas tran t_off when share=0.5 rise=1 td=t_zero-5n
let on_ns = (t_on - t_cross)*1e9
let late_ns = (t_off - t_zero)*1e9

* REVERSE CHARGE
* PSP gives the channel current without its sign, so it takes the sign of RF less DCOUT. Reverse is
* charge that the switch returns from DCOUT to its RF pin, as a share of the forward charge.
let channel = @n.xhsw.xm1.nsg13_hv_pmos[ids]*(2*(v(rf) gt v(dcout)) - 1)
let forward_current = channel*(channel gt 0)
let reverse_current = -channel*(channel lt 0)
meas tran charge_forward integ forward_current from=110.6n to=184.4n
meas tran charge_reverse integ reverse_current from=110.6n to=184.4n

* JUNCTIONS
* The PMOS on G sit in a well on DCOUT, so their p+ nodes (G, FORCE, UP) are forward biased by their
* excess over DCOUT. The n+ drains on G are forward biased by G below VSS.
let top = v(g)
let top = top*(top ge v(xcmp.force)) + v(xcmp.force)*(top lt v(xcmp.force))
let top = top*(top ge v(xcmp.up)) + v(xcmp.up)*(top lt v(xcmp.up))
let excess = top - v(dcout)
let g_over = v(g) - v(dcout)
let g_under = -v(g)
meas tran forward_most max excess from=110.6n to=184.4n
meas tran g_least min v(g) from=110.6n to=184.4n
meas tran g_above_most max g_over from=110.6n to=184.4n
meas tran g_below_most max g_under from=110.6n to=184.4n

* OUTPUT STAGE AND STATE
meas tran drive_p_least min v(xcmp.drive_p) from=110.6n to=184.4n
meas tran drive_n_most max v(xcmp.drive_n) from=110.6n to=184.4n
meas tran hold_most max v(xcmp.hold) from=110.6n to=184.4n
meas tran arm_most max v(xcmp.arm) from=110.6n to=184.4n

* SUPPLY CURRENT
* The mean current that the comparator draws from DCOUT over the second period, the gate charge included.
meas tran supply_mean avg i(Vsense) from=110.6n to=184.4n
let supply_ua = supply_mean*1e6

* MEASURE CHECK
foreach m $measures
  if $m > 1e29
    echo Error: measure $m failed
    quit 1
  end
end
if charge_forward <= 0
  echo Error: the switch carried no forward charge
  quit 1
end

let reverse_pct = charge_reverse/charge_forward*100
let g_low_v = g_low
let g_high_v = g_high
let forward_v = forward_most
let g_pplus_v = g_above_most
let g_nplus_v = g_below_most
let drive_p_min_v = drive_p_least
let drive_n_max_v = drive_n_most
let hold_max_v = hold_most
let arm_max_v = arm_most
print g_low_v g_high_v on_ns late_ns reverse_pct forward_v g_pplus_v g_nplus_v supply_ua drive_p_min_v drive_n_max_v hold_max_v arm_max_v
.endc
.end
