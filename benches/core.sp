* saverect core with DCOUT held, current delivered over the load

* TEST CIRCUIT
* The coil test circuit of the rect bench with a stronger EMF, and the tank clamped at the corner's
* amplitude, so the amplitude does not depend on how hard the macro loads the coil. DCOUT is held
* through 1 ohm at 0.4 times the amplitude, below its settled value, and the current that the macro
* pushes into the hold beyond the 2 kohm load is the surplus that makes DCOUT climb.
.param emf={0.5*vdd} clamp={0.501*vdd} freq=13.56meg dcout_v={0.4*vdd}
Bemf emf_p rfn v={emf/2}*sin(2*pi*freq*time)
Rsource emf_p coil_a 10
Lcoil coil_a coil_b 1u
Rcoil coil_b tank 4.26
Ctune tank rfn 137.8p
Rfloat rfn 0 10meg
Bclamp tank rfn i=10*(max(v(tank,rfn)-{clamp},0)+min(v(tank,rfn)+{clamp},0))
Vsense_rf tank rfp 0
xdut rfp rfn dcout 0 saverect
Cload dcout 0 1n
Rload dcout 0 2k
Vhold hold 0 {dcout_v}
Vamplitude amplitude 0 {vdd}
Rhold hold dcout 1

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save v(rfp) v(rfn) v(dcout) i(Vhold) v(amplitude)
tran 20p 2.2124u 0 80p

* LAST FOUR PERIODS
* A failed meas keeps its old value, so each one starts from a sentinel and is checked.
let into_hold = -1000
let vin_low = 1000
let vin_high = -1000
let dcout_mean = -1000
let amp_v = -1000
let differential = v(rfp) - v(rfn)
meas tran into_hold avg i(Vhold) from=1.9174u to=2.2124u
meas tran vin_low min differential from=1.9174u to=2.2124u
meas tran vin_high max differential from=1.9174u to=2.2124u
meas tran dcout_mean avg v(dcout) from=1.9174u to=2.2124u
meas tran amp_v avg v(amplitude) from=1.9174u to=2.2124u
let vin_pp = vin_high - vin_low
let surplus_ua = into_hold*1e6
let load_ua = dcout_mean/2000*1e6
let bad = (into_hold eq -1000) + (vin_low eq 1000) + (vin_high eq -1000) + (dcout_mean eq -1000) + (amp_v eq -1000)
let off_amplitude = abs(vin_pp/amp_v - 1) gt 0.01
if bad + off_amplitude > 0
  echo Error: a measure failed or the amplitude is off
  quit 1
end
echo "surplus_ua = $&surplus_ua"
echo "load_ua = $&load_ua"
echo "vin_pp = $&vin_pp"
.endc
.end
