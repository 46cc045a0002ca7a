package require tcltest
namespace import tcltest::*
set library [file join [file dirname [file normalize [info script]]] .. benches lib]
source [file join $library wave.tcl]
source [file join $library deck.tcl]

set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set folder [file join /tmp saverect-device-[pid]]
file mkdir $folder

# One sg13_hv_pmos, on, with its drain swung 0.2 V either side of its source
# at 13.56 MHz. The drain source gives the channel current with its sign.
set deck [file join $folder device.sp]
set channel [open $deck w]
puts $channel "* sg13_hv_pmos channel current in both directions
.lib $kit/models/cornerMOShv.lib mos_tt
.option method=gear reltol=1e-4
.subckt switch rf g dcout nw
xm1 rf g dcout nw sg13_hv_pmos w=10u l=0.45u ng=1
.ends
Vrf rf 0 sin(1.5 0.2 13.56meg)
Vdcout dcout 0 1.5
Vg g 0 0
Vnw nw 0 2.0
xdut rf g dcout nw switch
.control
set num_threads=1
pre_osdi $kit/osdi/psp103.osdi
save v(rf) v(dcout) i(vrf) [deck::probe xm1]
tran 20p 147.5n
wrdata [file join $folder device.txt] v(rf) v(dcout) i(vrf) [deck::probe xm1]
.endc
.end"
close $channel

set failed [catch {exec ngspice -b $deck > [file join $folder device.log] 2>@1} message]
if {!$failed} {
    lassign [wave::read [file join $folder device.txt] 4] time rf dcout source magnitude
    set pin [lmap i $source {expr {-$i}}]
    set signed [wave::signed_current $magnitude $rf $dcout]
}

test device-ngspice-ran {ngspice simulated the device} -body {
    list $failed [expr {$failed ? $message : ""}]
} -result {0 {}}

test device-ids-unsigned {PSP reports the channel current without its sign} -body {
    list [expr {[tcl::mathfunc::min {*}$magnitude] > -1e-9}] [expr {[tcl::mathfunc::max {*}$magnitude] > 1e-4}]
} -result {1 1}

test device-sign-both-directions {the signed current follows the drain current both ways} -body {
    set forward [tcl::mathfunc::max {*}$pin]
    set reverse [tcl::mathfunc::min {*}$pin]
    set error 0.0
    foreach a $signed b $pin {
        set error [expr {max($error, abs($a - $b))}]
    }
    list [expr {$forward > 5e-5}] [expr {$reverse < -5e-5}] [expr {$error < 0.02 * $forward}]
} -result {1 1 1}

test device-sign-charge {the reverse charge of the signed current is that of the drain current} -body {
    set expected [wave::reverse_pct $pin]
    list [expr {$expected > 30}] [expr {abs([wave::reverse_pct $signed] - $expected) < 0.02 * $expected}] \
        [wave::reverse_pct $magnitude]
} -result {1 1 0.0}

file delete -force $folder
cleanupTests
