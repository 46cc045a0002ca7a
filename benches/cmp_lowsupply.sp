* saverect_cmp timing and gate share at a low supply

* SUPPLY AND SOURCE
* DCOUT is held at dcout_v, by default the settled active level at 3.4 Vpp, ss and 0 C. The free RF
* pin peaks at half the corner's amplitude, so RF rises through DCOUT at about 70 mV/ns there.
.param dcout_v=1.48 peak_v={vdd/2} freq=13.56meg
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
* START is held low and START_B at DCOUT's source, so the comparator drives the gate.
xcmp rf rfother dcout 0 g nw 0 supply saverect_cmp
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
save v(rf) v(dcout) v(g) v(free_rf) v(xcmp.x) v(xcmp.core) v(xcmp.stage1) v(xcmp.stage2n) v(xcmp.drive_n)

* A failed meas keeps the value it had before, so every measure starts out of range and is checked.
set measures = ( t_up t_down t_low t_on t_off gate_before gate_least gate_later on_early on_late off_early off_late low_time overlap_time at_x at_core at_stage1 at_stage2n at_drive_n )
foreach m $measures
  let $m = 1e30
end

tran 20p 221n

* EDGES IN THE SECOND PERIOD
* Turn-on is read from RF rising through DCOUT, turn-off lateness from the free RF source falling
* through it, which is where a closed switch would carry no current.
let over = v(rf) - v(dcout)
let free = v(free_rf) - v(dcout)
let share = v(g)/v(dcout)
meas tran t_up when over=0 rise=1 td=100n
meas tran t_down when free=0 fall=1 td=100n
meas tran t_on when share=0.5 fall=1 td=100n
meas tran t_off when share=0.5 rise=1 td=100n
let ton_ns = (t_on - t_up)*1e9
let toff_late_ns = (t_off - t_down)*1e9

* TURN-ON SPLIT
* Each inner node of the turn-on path is timed at the middle of its own swing over the pulse window,
* counted from RF rising through DCOUT. A node that leads the crossing gives a negative time.
foreach node x core stage1 stage2n drive_n
  meas tran low_$node min v(xcmp.$node) from=80n to=184.4n
  meas tran high_$node max v(xcmp.$node) from=80n to=184.4n
  let mid_$node = v(xcmp.$node) - (low_$node + high_$node)/2
end
meas tran at_x when mid_x=0 rise=1 td=t_up-10n
meas tran at_core when mid_core=0 fall=1 td=t_up-10n
meas tran at_stage1 when mid_stage1=0 rise=1 td=t_up-10n
meas tran at_stage2n when mid_stage2n=0 fall=1 td=t_up-10n
meas tran at_drive_n when mid_drive_n=0 rise=1 td=t_up-10n
let x_ns = (at_x - t_up)*1e9
let core_ns = (at_core - t_up)*1e9
let stage1_ns = (at_stage1 - t_up)*1e9
let stage2n_ns = (at_stage2n - t_up)*1e9
let drive_n_ns = (at_drive_n - t_up)*1e9
let g_ns = ton_ns

* GATE SHARE
* As in the startup bench, each edge is scored by the share of DCOUT that G covers from 3 ns before
* to 3 ns after its RF pin crosses DCOUT. The falling crossing is the last one before RF goes a tenth
* of DCOUT below it.
let below = over + 0.1*v(dcout)
meas tran t_low when below=0 fall=1 td=t_down
let n = length(over)
let downward = (over[0,n-2] gt 0) * (over[1,n-1] le 0)
let window = (time[1,n-1] gt t_up) * (time[1,n-1] lt t_low)
let t_fall = vecmax(time[1,n-1] * downward * window)
meas tran on_early find share at=t_up-3n
meas tran on_late find share at=t_up+3n
meas tran off_early find share at=t_fall-3n
meas tran off_late find share at=t_fall+3n
let on_share_pct = (on_early - on_late)*100
let off_share_pct = (off_late - off_early)*100

* GATE LEVELS
* Before is 1 ns ahead of the rising crossing, low is the least gate voltage inside the pulse, and after
* is half a period past the falling crossing.
meas tran gate_before find share at=t_up-1n
meas tran gate_least min share from=t_up to=t_down
meas tran gate_later find share at=t_down+36.87n
let gate_before_pct = gate_before*100
let gate_low_pct = gate_least*100
let gate_after_pct = gate_later*100

* OVERLAP
* The share of the time the gate is below half of DCOUT during which the free RF source is above DCOUT.
let low = share lt 0.5
let low_above = low * (free gt 0)
meas tran low_time integ low from=80n to=184.4n
meas tran overlap_time integ low_above from=80n to=184.4n
let overlap_pct = overlap_time/low_time*100

* MEASURE CHECK
foreach m $measures
  if $m > 1e29
    echo Error: measure $m failed
    quit 1
  end
end
if t_fall < t_up
  echo Error: no falling crossing of RF
  quit 1
end

print x_ns core_ns stage1_ns stage2n_ns drive_n_ns g_ns
print ton_ns toff_late_ns on_share_pct off_share_pct gate_before_pct gate_low_pct gate_after_pct overlap_pct
.endc
.end
