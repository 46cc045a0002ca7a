* saverect_cmp turn-on delay, turn-off lateness, opening current and supply current

* SUPPLY AND SOURCE
* DCOUT is held near the settled value for this amplitude. The free RF pin peaks 0.34 V above it, so
* RF rises through DCOUT at about 100 mV/ns, and 10 + 12 ohm against the switch give a drop that falls
* at 35 to 40 mV/ns with a current slope of about 2.5 mA/ns, the slopes budgeted for the comparator.
.param dcout_v={0.46*vdd} peak_v={0.46*vdd+0.34} freq=13.56meg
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
Vgate g_cmp g 0
* START is held low and START_B at DCOUT's source, so the comparator drives the gate.
xcmp rf rfother dcout_cmp 0 g_cmp nw 0 supply saverect_cmp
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
save v(rf) v(dcout) v(g) v(free_rf) i(Vsense) i(Vgate) @n.xhsw.xm1.nsg13_hv_pmos[ids]

* A failed meas keeps the value it had before, so every measure starts out of range and is checked.
set measures = ( t_cross t_free t_on t_zero t_off over_a over_b drop_a drop_b closed supply_mean gate_mean open_current )
foreach m $measures
  let $m = 1e30
end

tran 10p 150n

* EDGES IN THE SECOND PERIOD
let over = v(rf) - v(dcout)
let free = v(free_rf) - v(dcout)
let share = v(g)/v(dcout)
meas tran t_cross when over=0 rise=1 td=100n
meas tran t_on when share=0.5 fall=1 td=100n
meas tran t_zero when free=0 fall=1 td=100n
meas tran t_off when share=0.5 rise=1 td=100n

* Turn-off lateness is the time G rises through half of DCOUT less the time the free RF source falls
* through DCOUT, which is where the current of a closed switch reaches zero. It is negative when the
* switch opens early.
let ton_ns = (t_on - t_cross)*1e9
let toff_late_ns = (t_off - t_zero)*1e9

* BENCH CONDITIONS
meas tran t_free when free=0 rise=1 td=100n
meas tran over_a find free at=t_free-0.2n
meas tran over_b find free at=t_free+0.2n
meas tran drop_a find over at=t_zero-1.5n
meas tran drop_b find over at=t_zero-0.75n
meas tran closed find share at=t_zero-0.75n
let rise_slope_mv_ns = (over_b - over_a)/0.4*1e3
let fall_slope_mv_ns = (drop_a - drop_b)/0.75*1e3

* OPENING CURRENT
* PSP gives the channel current without its sign, so it takes the sign of RF less DCOUT. Positive is
* forward current, still flowing when G passes half of DCOUT.
let channel = @n.xhsw.xm1.nsg13_hv_pmos[ids]*(2*(v(rf) gt v(dcout)) - 1)
meas tran open_current find channel at=t_off
let open_ma = open_current*1e3

* SUPPLY CURRENT
* Iq is the mean current from DCOUT over the second period, the switch gate charge included.
let supply = i(Vsense)
let into_gate = i(Vgate) * (i(Vgate) gt 0)
meas tran supply_mean avg supply from=73.75n to=147.5n
meas tran gate_mean avg into_gate from=73.75n to=147.5n
let iq_ua = supply_mean*1e6
let gate_ua = gate_mean*1e6

* GATE EDGES
let high = share gt 0.5
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let inside = time[1,n-1] gt 73.75n
let edges = mean(abs(step)*inside)*(n-1)

* MEASURE CHECK
foreach m $measures
  if $m > 1e29
    echo Error: measure $m failed
    quit 1
  end
end

* A run whose edges or source slopes are off measures nothing that the definitions cover. The rise
* slope is read on the free source, since a fast comparator clamps RF near its crossing. The drop
* slope is read from 1.5 to 0.75 ns before the zero instant, where the switch must still be closed.
let fall_bad = (fall_slope_mv_ns lt 30) + (fall_slope_mv_ns gt 45) + (closed gt 0.1)
let rise_bad = (rise_slope_mv_ns lt 80) + (rise_slope_mv_ns gt 120)
let bad = (abs(edges - 2) gt 0.5) + rise_bad + fall_bad
if bad > 0
  echo Error: bench conditions out of range
  quit 1
end

print ton_ns toff_late_ns open_ma iq_ua gate_ua edges rise_slope_mv_ns fall_slope_mv_ns
.endc
.end
