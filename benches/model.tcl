set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {netlist wave deck search bench fit blocks model} {
    source [file join $library $part.tcl]
}

set deck::coarsening 4

# MACRO
lassign [bench::start model] setting macro
set target [dict get $setting vdd]
set directory [dict get $setting directory]
if {[catch {model::compiled} osdi]} {
    fail $osdi
}

# BLOCK SIMULATIONS
if {[catch {
    set measured [blocks::measure $directory [dict create \
        title "saverect blocks at [dict get $setting corner]" header [dict get $setting header] \
        netlist [dict get $setting netlist] vdd $target frequency $deck::frequency macro $macro]]
    set card [model::card $measured]
} message]} {
    fail $message
}
report [format "blocks: CPU %.1f s in ngspice" [dict get $measured seconds]]

# COIL TEST CIRCUIT
model::write_netlist [file join $directory model.spice] $card
set figures [dict create]
foreach source {transistors model} netlist [list [dict get $setting netlist] [file join $directory model.spice]] {
    if {[catch {
        dict set figures $source [bench::efficiency [file join $directory $source.sp] [dict create \
            title "saverect $source at [dict get $setting corner]" header [dict get $setting header] \
            netlist $netlist ports [expr {$source eq "model" ? {rfp rfn dcout vss} : [dict get $macro ports]}] \
            osdi [list $osdi] target $target window $source.txt]]
    } message]} {
        fail "$source: $message"
    }
    report [format "%s: CPU %.1f s in ngspice" $source [dict get $figures $source seconds]]
}

# FIGURES
set gap [expr {abs([dict get $figures model pce] - [dict get $figures transistors pce])}]
puts [format "pce_gap_pts = %.6g" $gap]
foreach source {transistors model} {
    foreach {name unit} {pce pct vce pct dcout v vin_pp {}} {
        puts [format "%s_%s%s = %.6g" $name $source [expr {$unit eq "" ? "" : "_$unit"}] \
            [dict get $figures $source $name]]
    }
}
foreach {name unit scale} {
    ron_high ohm 1 ron_low ohm 1 v_low v 1 vth_low v 1 t_on ns 1e9 t_late ns 1e9 v_knee v 1 t_on_lower ns 1e9 v_lower v 1
    iq ua 1e6 iq_static ua 1e6 c_gate pf 1e12 v_iq v 1 rf_loss uw 1e6 g_rf us 1e6 c_rf pf 1e12
} {
    puts [format "%s_%s = %.6g" $name $unit [expr {$scale * [dict get $measured $name]}]]
}
