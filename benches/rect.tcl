set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {netlist wave deck search bench} {
    source [file join $library $part.tcl]
}

# The time step may grow to four grid steps. At typical this cut the CPU time
# from 268 s to 104 s and moved PCE by 0.02 points and Iq by 0.1 uA.
set deck::coarsening 4

# MACRO
lassign [bench::start rect] setting macro
set target [dict get $setting vdd]
set directory [dict get $setting directory]
set devices [dict get $macro devices]
set switches [dict get $macro switches]
set nets [lsearch -all -inline -not -regexp [netlist::nets $devices] {^(vss|0)$}]
if {[catch {
    set start [format v(%s) [deck::node [netlist::start $devices]]]
} message]} {
    fail $message
}

# VECTORS
set probes [dict create]
dict for {side switch} $switches {
    dict set probes $side [lmap device [dict get $switch devices] {deck::probe $device}]
}
set net_vectors [lmap net $nets {format v(%s) [deck::node $net]}]
set vectors [lsort -unique [list v(rfp) v(rfn) v(dcout) i(vsense_rf) i(vsense_out) $start \
    {*}[dict get $probes a] {*}[dict get $probes b] {*}$net_vectors]]

# SIMULATION
if {[catch {
    set run [bench::coil [file join $directory rect.sp] [dict create \
        title "saverect rect at [dict get $setting corner]" header [dict get $setting header] \
        netlist [dict get $setting netlist] ports [dict get $macro ports] target $target vectors $vectors]]
} message]} {
    fail $message
}
set seconds [dict get $run seconds]
set result [dict get $run result]
set count [dict get $result periods]
set waves [dict get $run waves]
set samples $deck::samples
set n [expr {$search::window * $samples}]

# FIGURES
if {[catch {
    set rfp [dict get $waves v(rfp)]
    set rfn [dict get $waves v(rfn)]
    set dcout [dict get $waves v(dcout)]
    set differential [wave::difference $rfp $rfn]
    set channel [dict create]
    foreach side {a b} rf [list $rfp $rfn] {
        dict set channel $side [wave::channel $waves [dict get $probes $side] $rf $dcout]
    }
    set stress [dict create 0 [lrepeat $n 0.0] vss [lrepeat $n 0.0]]
    foreach net $nets vector $net_vectors {
        dict set stress $net [dict get $waves $vector]
    }

    set figures [dict create]
    dict set figures pce_pct [wave::pce_pct $dcout $differential [dict get $waves i(vsense_rf)] 2000.0]
    dict set figures vce_pct [wave::vce_pct $dcout $differential]
    dict set figures rev_plus_pct [wave::reverse_pct [dict get $channel a]]
    dict set figures rev_minus_pct [wave::reverse_pct [dict get $channel b]]
    dict set figures iq_ua [wave::iq_ua [dict get $channel a] [dict get $channel b] \
        [dict get $waves i(vsense_out)]]
    dict set figures dcout_v [wave::mean $dcout]
    dict set figures vin_pp [wave::span $differential]
    dict set figures drift_pct [wave::drift_pct $dcout $samples]
    dict set figures vmax_v [wave::vmax $stress [netlist::terminal_pairs $devices]]

    set forward {}
    set over {}
    foreach side {a b} rf [list $rfp $rfn] {
        set wells [dict get $switches $side wells]
        if {[llength $wells] != 1} {
            error "the side $side switch sits in [llength $wells] wells ([join $wells {, }])"
        }
        lassign [wave::well_excursion [dict get $stress [lindex $wells 0]] $rf $dcout] up down
        lappend forward $up
        lappend over $down
    }
    dict set figures well_forward_v [tcl::mathfunc::max {*}$forward]
    dict set figures well_over_v [tcl::mathfunc::max {*}$over]

    # The figures describe comparator-driven switching only where START stays
    # released over the whole window.
    set asserted [wave::asserted [dict get $waves $start] $dcout]
    dict set figures start_released [expr {$asserted == 0}]
} message]} {
    fail $message
}

if {![search::within [dict get $figures vin_pp] $target] || ![search::settled [dict get $figures drift_pct]]} {
    fail "the window left its bounds: vin_pp [dict get $figures vin_pp] V, drift [dict get $figures drift_pct] %"
}

report [format "%d steps with DCOUT held, hold opened at period %d, window ends at period %d" \
    [dict get $result steps] [dict get $result released] $count]
if {$asserted} {
    report [format "START asserted in %d of %d samples of the window, so these figures are not those of\
        comparator-driven switching alone" $asserted $n]
} else {
    report "START released over the whole window"
}
report [format "CPU %.1f s in ngspice, %.1f s in Tcl" $seconds [deck::own_cpu_seconds]]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
