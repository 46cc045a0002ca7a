set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {netlist wave deck search bench} {
    source [file join $library $part.tcl]
}

set first_check 60 ;# periods from rest
set check_every 4  ;# periods
set total 200      ;# periods from rest, most

# The time step may grow to four grid steps. From rest at slow this ran 3.4
# times faster and moved DCOUT by less than 0.1 mV after 24 periods, while
# the solver still refines the steps around each gate edge.
set deck::coarsening 4

# MACRO
lassign [bench::start startup] setting macro
set target [dict get $setting vdd]
set directory [dict get $setting directory]
set switches [dict get $macro switches]
if {[catch {
    set gates [lmap side {a b} {format v(%s) [deck::node [dict get $switches $side gate]]}]
    set wells [lmap side {a b} {
        set well [dict get $switches $side wells]
        if {[llength $well] != 1} {
            error "the side $side switch sits in [llength $well] wells ([join $well {, }])"
        }
        format v(%s) [deck::node [lindex $well 0]]
    }]
    set start [format v(%s) [deck::node [netlist::start [dict get $macro devices]]]]
} message]} {
    fail $message
}
set vectors [lsort -unique [list v(rfp) v(rfn) v(dcout) {*}$gates {*}$wells $start]]

# SIMULATION
set emf [expr {$target / 3.0}]
set guess [expr {0.45 * $target}]
set deck [file join $directory startup.sp]
set options [dict create title "saverect startup at [dict get $setting corner]" \
    header [dict get $setting header] netlist [dict get $setting netlist] ports [dict get $macro ports] \
    clamp parameter target $target vectors $vectors]

bench::simulate {
    lassign [bench::held_search $deck $options $emf $guess 240] session result
    set emf [dict get $result emf]

    set clamp [bench::clamp_voltage $target]
    bench::rest $session $emf $clamp parameter
    report [format "run from rest at an EMF of %.4f V, tank clamped at %.4f V" $emf [expr {2 * $clamp}]]
    deck::transient $session $first_check $total uic
    set periods [bench::settle $session $first_check $target $check_every $total 0 "from rest"]
    set data [deck::slice $session [file join $directory rest.txt] $vectors 0]
}

# PERIODS FROM REST
set samples $deck::samples
set step [deck::step]
set n [expr {$periods * $samples}]
set waves [wave::named $data $vectors 0.0 $step $n]
set rfp [dict get $waves v(rfp)]
set rfn [dict get $waves v(rfn)]
set dcout [dict get $waves v(dcout)]
set differential [wave::difference $rfp $rfn]

# Clean edges start in the first period from which both gates switch once each
# way in every period to the end. That can happen in the start-up mode too, so
# the hand-over itself is the release of START below.
if {[catch {
    set clean [wave::clean_from [lmap gate $gates {dict get $waves $gate}] $dcout $samples $periods]

    # Passive conduction must not see more amplitude than the corner's.
    lassign [wave::highest_span $differential $samples 0 $clean] highest highest_period
} message]} {
    fail $message
}
if {$highest > $target * (1.0 + $search::tolerance)} {
    fail [format "vin_pp reached %.4f V in period %d, before clean gate edges, more than %.1f %% above %.4f V" \
        $highest $highest_period [expr {100 * $search::tolerance}] $target]
}

# HAND-OVER
if {[catch {
    set released [wave::released [dict get $waves $start] $dcout]
} message]} {
    fail $message
}

# ENGAGEMENT
# The judged periods end one period before the run, so that every crossing has
# its 3 ns on either side. Only edges after START's release count, so a mode
# drive that switches cleanly on its own scores 0.
set judged $search::window
set first [expr {($periods - $judged - 1) * $samples}]
if {[catch {
    set engage [wave::engagement $step $first $samples $judged [list $rfp $rfn] \
        [lmap gate $gates {dict get $waves $gate}] $dcout $released]
    set window_dcout [lrange $dcout $first [expr {$first + $judged * $samples - 1}]]
    set window_differential [lrange $differential $first [expr {$first + $judged * $samples - 1}]]
} message]} {
    fail $message
}

# JUNCTIONS
# The junction bias covers the whole run from rest, the start-up mode as well
# as normal operation. It is also taken from where DCOUT first passes 0.61 V,
# below which no comparator device conducts and the gates are only coupled.
set active_level 0.61
if {[catch {
    set sides {}
    foreach gate $gates rf [list $rfp $rfn] well $wells {
        lappend sides [dict create gate [dict get $waves $gate] rf $rf well [dict get $waves $well]]
    }
    set junction [wave::junction_forward $dcout $sides]
    set junction_active [wave::junction_forward_above $dcout $sides $active_level]
} message]} {
    fail $message
}

if {$released ne ""} {
    bench::report_release $released $dcout $step $first $samples 0 "from rest"
} else {
    report "START not released in $periods periods from rest"
    report "engage_pct scores 0, since the comparators never took over"
}
bench::report_clean $clean $periods 0 "from rest"
if {$highest_period >= 0} {
    report [format "highest vin_pp before clean gate edges %.4f V, in period %d" $highest $highest_period]
}
bench::report_cpu
puts [format "engage_pct = %.6g" $engage]
puts [format "vin_pp = %.6g" [wave::span $window_differential]]
puts [format "dcout_v = %.6g" [wave::mean $window_dcout]]
puts [format "junction_forward_v = %.6g" $junction]
puts [format "junction_active_v = %.6g" $junction_active]
