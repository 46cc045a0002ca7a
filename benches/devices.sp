* sg13_hv device figures for 10/0.45 um at the corner

* DEVICES
XN dn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
XP dp gp 0 0 sg13_hv_pmos w=10u l=0.45u ng=1
Vdn dn 0 0.05
Vgn gn 0 1.8
Vdp dp 0 -0.05
Vgp gp 0 -1.8

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi

* RON TIMES W AT 1.8 V
op
let nmos_ronw_ohm_um = -v(dn)/i(Vdn)*10
let pmos_ronw_ohm_um = -v(dp)/i(Vdp)*10
print nmos_ronw_ohm_um pmos_ronw_ohm_um

* THRESHOLD AT 100 NA TIMES W OVER L
alter Vdn dc=0.1
dc Vgn 0 1.5 0.002
meas dc nmos_vth_v when i(Vdn)=-2.22e-6
alter Vdp dc=-0.1
dc Vgp 0 -1.5 -0.002
let vg_p = -v(gp)
setscale vg_p
meas dc pmos_vth_v when i(Vdp)=2.22e-6
.endc
.end
