set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {netlist wave deck search bench fit blocks model} {
    source [file join $library $part.tcl]
}

set deck::coarsening 4

# POINTS
# Each sweep moves one quantity from the design point: the corner's amplitude,
# 2 kohm and 13.56 MHz. The transistors run at both ends of each sweep at
# typical, and at both ends of the amplitude sweep and one end of the others
# at slow and fast.
set sweeps {
    amplitude {3.4 3.7 4.0 4.3 4.6}
    load {500 1000 2000 5000 10000}
    frequency {6.78e6 10.17e6 13.56e6 20.34e6 27.12e6}
}
set checked {
    typical {amplitude {3.4 4.6} load {500 10000} frequency {6.78e6 27.12e6}}
    slow {amplitude {3.4 4.6} load 500 frequency 27.12e6}
    fast {amplitude {3.4 4.6} load 500 frequency 27.12e6}
}

# MACRO
lassign [bench::start sweeps] setting macro
set corner [dict get $setting corner]
set directory [dict get $setting directory]
set design [dict create amplitude [dict get $setting vdd] load 2000.0 frequency $deck::frequency]
if {[catch {model::compiled} osdi]} {
    fail $osdi
}
if {![dict exists $checked $corner]} {
    fail "no transistor points for the corner $corner"
}

# PARAMETERS
if {[catch {
    set measured [blocks::measure $directory [dict create \
        title "saverect blocks at $corner" header [dict get $setting header] \
        netlist [dict get $setting netlist] vdd [dict get $design amplitude] frequency $deck::frequency \
        macro $macro]]
    set card [model::card $measured]
} message]} {
    fail $message
}
model::write_netlist [file join $directory model.spice] $card

# Runs one point and returns pce, vce and dcout with the CPU seconds.
proc point {source setting point} {
    global directory osdi macro
    set name [join [list $source {*}[dict values $point]] _]
    set deck::frequency [dict get $point frequency]
    set model [expr {$source eq "model"}]
    set figures [bench::efficiency [file join $directory $name.sp] [dict create \
        title "saverect $source at [dict get $setting corner]" header [dict get $setting header] \
        netlist [expr {$model ? [file join $directory model.spice] : [dict get $setting netlist]}] \
        ports [expr {$model ? {rfp rfn dcout vss} : [dict get $macro ports]}] \
        osdi [list $osdi] target [dict get $point amplitude] load [dict get $point load] window $name.txt]]
    return [lmap figure {pce vce dcout seconds} {dict get $figures $figure}]
}

# SWEEPS
set lines [list "sweep value source pce_pct vce_pct dcout_v"]
set cpu [dict create model 0.0 extracted 0.0]
set gaps {}
set failed {}
dict for {sweep values} $sweeps {
    foreach value $values {
        set point [dict replace $design $sweep $value]
        set model_figures ""
        foreach source {model extracted} {
            if {$source eq "extracted" && $value ni [dict get $checked $corner $sweep]} {
                continue
            }
            # A point that fails is listed and the others still run. The bench
            # fails at the end, after writing what it has.
            if {[catch {point [expr {$source eq "model" ? "model" : "transistors"}] $setting $point} figures]} {
                report "$sweep $value $source failed: $figures"
                lappend failed "$sweep $value $source: $figures"
                continue
            }
            lassign $figures pce vce dcout seconds
            dict set cpu $source [expr {[dict get $cpu $source] + $seconds}]
            lappend lines [format "%s %s %s %.4f %.4f %.5f" $sweep $value $source $pce $vce $dcout]
            report [format "%s %s %s: pce %.2f %%, vce %.2f %%, dcout %.4f V, CPU %.1f s" \
                $sweep $value $source $pce $vce $dcout $seconds]
            if {$source eq "model"} {
                set model_figures $figures
            } elseif {$model_figures ne ""} {
                lappend gaps [expr {abs([lindex $model_figures 0] - $pce)}]
            }
        }
    }
}
set deck::frequency $deck::carrier

set channel [open [file join $directory sweeps.txt] w]
puts $channel [join $lines \n]
close $channel

set channel [open [file join $directory failed.txt] w]
puts -nonewline $channel [join [lmap line $failed {string cat $line \n}] {}]
close $channel

# FIGURES
if {[llength $gaps]} {
    puts [format "largest_gap_pts = %.6g" [tcl::mathfunc::max {*}$gaps]]
}
puts [format "model_cpu_s = %.6g" [dict get $cpu model]]
puts [format "transistor_cpu_s = %.6g" [dict get $cpu extracted]]
puts [format "blocks_cpu_s = %.6g" [dict get $measured seconds]]
if {[llength $failed]} {
    fail "[llength $failed] points failed: [join $failed {; }]"
}
