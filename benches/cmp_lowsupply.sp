* saverect_cmp decision at the start-up supply of 0.95 V

* SUPPLY AND SOURCE
* DCOUT is held at the passive start-up level. The free RF pin peaks at half the corner's amplitude, so
* RF clears DCOUT by about a PMOS threshold, as it does before the comparators take over.
.param dcout_v=0.95 peak_v={vdd/2} freq=13.56meg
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
xcmp rf rfother dcout 0 g nw saverect_cmp
xhsw rf dcout g nw saverect_hsw
xbbs rf dcout nw saverect_bbs
Cwire_g g 0 50f
Cwire_rf rf 0 150f

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save v(rf) v(dcout) v(g) v(free_rf)
tran 20p 221n

* EDGES IN THE SECOND PERIOD
* The pulse is read between RF rising through DCOUT and the free RF source falling through it, which
* is where a closed switch would carry no current.
let over = v(rf) - v(dcout)
let free = v(free_rf) - v(dcout)
let share = v(g)/v(dcout)
meas tran t_up when over=0 rise=1 td=100n
meas tran t_down when free=0 fall=1 td=100n
meas tran t_on when share=0.5 fall=1 td=100n
meas tran t_off when share=0.5 rise=1 td=100n
let ton_ns = (t_on - t_up)*1e9
let toff_late_ns = (t_off - t_down)*1e9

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

print ton_ns toff_late_ns gate_before_pct gate_low_pct gate_after_pct overlap_pct
.endc
.end
