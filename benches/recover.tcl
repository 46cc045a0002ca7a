set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {netlist wave deck search bench} {
    source [file join $library $part.tcl]
}

set search_total 240 ;# periods
set release_total 100 ;# periods from rest, most
set first_check 60   ;# periods after the return
set check_every 4    ;# periods
set total 200        ;# periods after the return, most
set edge 5e-9        ;# fall and rise of the EMF, s
set floor 0.5        ;# DCOUT from which START counts as asserted, V

set deck::coarsening 4

# MACRO
lassign [bench::start recover] setting macro
set target [dict get $setting vdd]
set directory [dict get $setting directory]
if {[catch {
    set gates [lmap side {a b} {format v(%s) [deck::node [dict get $macro switches $side gate]]}]
    set start [format v(%s) [deck::node [netlist::start [dict get $macro devices]]]]
    set loss [deck::whole_parameter loss]
    set after [deck::whole_parameter after]
} message]} {
    fail $message
}
set vectors [lsort -unique [list v(rfp) v(rfn) v(dcout) i(vsense_clamp) {*}$gates $start]]

# Pauses at each period from rest until START falls below half of DCOUT after
# it has been above it with DCOUT above floor, and returns the period of that
# sample, counted from 0. Each look covers the last two periods, so that a
# release on the boundary between two pauses is seen.
proc first_release {session start limit floor directory} {
    set vectors [list $start v(dcout)]
    for {set period 1} {$period <= $limit} {incr period} {
        if {$period > 1} {
            deck::advance $session $period
        }
        set from [expr {max(0, $period - 2)}]
        set begin [expr {$from * [deck::period]}]
        set waves [wave::named [deck::slice $session [file join $directory rest.txt] $vectors $begin] \
            $vectors $begin [deck::step] [expr {($period - $from) * $deck::samples}]]
        set index [wave::first_release [dict get $waves $start] [dict get $waves v(dcout)] $floor]
        if {$index ne ""} {
            return [expr {$from + $index / $deck::samples}]
        }
    }
    error "START not released within $limit periods from rest"
}

# SIMULATION
set period [deck::period]
set samples $deck::samples
set step [deck::step]
set emf [expr {$target / 3.0}]
set guess [expr {0.45 * $target}]
set deck [file join $directory recover.sp]
set options [dict create title "saverect recover at [dict get $setting corner]" \
    header [dict get $setting header] netlist [dict get $setting netlist] ports [dict get $macro ports] \
    clamp source target $target vectors $vectors]

bench::simulate {
    lassign [bench::held_search $deck $options $emf $guess $search_total] session result
    set emf [dict get $result emf]
    set clamp [bench::clamp_voltage $target]
    bench::rest $session $emf $clamp source
    report [format "run from rest at an EMF of %.4f V, tank clamped at %.4f V" $emf [expr {2 * $clamp}]]
    deck::transient $session 1 [expr {$release_total + $after + $loss + $total}] uic
    set release [first_release $session $start $release_total $floor $directory]

    # The loss is set ahead as a ramp of the EMF's setpoint, so that its edges
    # fall on breakpoints of the run. It starts after whole periods.
    set lost [expr {$release + 1 + $after}]
    set back [expr {$lost + $loss}]
    set level [format %.8g [expr {$emf / 2.0}]]
    set ramp [list [expr {$lost * $period}] $level [expr {$lost * $period + $edge}] 0 \
        [expr {$back * $period}] 0 [expr {$back * $period + $edge}] $level]
    deck::command $session "alter @vsetpoint\[pwl\] = \[ [join [lmap value $ramp {format %.10g $value}]] \]"
    report [format "START first released in period %d from rest, EMF removed in period %d and restored in\
        period %d, each over %.0f ns" $release $lost $back [expr {1e9 * $edge}]]

    # BEFORE THE LOSS
    deck::advance $session $lost
    set begin [expr {($release + 1) * $period}]
    set before [wave::named [deck::slice $session [file join $directory before.txt] $vectors $begin] \
        $vectors $begin $step [expr {$after * $samples}]]
    set before_dcout [dict get $before v(dcout)]
    set before_differential [wave::difference [dict get $before v(rfp)] [dict get $before v(rfn)]]
    set asserted [wave::asserted [dict get $before $start] $before_dcout]
    report [format "before the loss, periods %d to %d: vin_pp %.4f V, dcout %.4f V at the loss, clamp\
        current at most %.3g A" [expr {$release + 1}] $lost [wave::span $before_differential] \
        [lindex $before_dcout end] [wave::largest_magnitude [dict get $before i(vsense_clamp)]]]
    if {$asserted} {
        report "START asserted again in $asserted of [llength $before_dcout] samples before the loss"
    } else {
        report "START released over the whole time before the loss"
    }

    # LOSS AND RETURN
    set periods [expr {$back + $first_check}]
    deck::advance $session $periods
    set periods [bench::settle $session $periods $target $check_every [expr {$back + $total}] $back \
        "after the return"]
    set data [deck::slice $session [file join $directory recover.txt] $vectors [expr {$lost * $period}]]
}

# PERIODS FROM THE LOSS
# Sample 0 is the start of the loss, and period loss that of the return.
set count [expr {$periods - $lost}]
set returned [expr {$loss * $samples}]
set judged $search::window
set first [expr {($count - $judged - 1) * $samples}]
if {[catch {
    set waves [wave::named $data $vectors [expr {$lost * $period}] $step [expr {$count * $samples}]]
    set rfp [dict get $waves v(rfp)]
    set rfn [dict get $waves v(rfn)]
    set dcout [dict get $waves v(dcout)]
    set current [dict get $waves i(vsense_clamp)]
    set gate_waves [lmap gate $gates {dict get $waves $gate}]

    set lowest [wave::lowest $dcout 0 $returned]
    set lowest_after [wave::lowest $dcout $returned [expr {[llength $dcout] - 1}]]
    set clamp_loss [wave::largest_magnitude [lrange $current 0 $returned-1]]
    set clamp_after [wave::largest_magnitude [lrange $current $returned end]]
    lassign [wave::highest_span [wave::difference $rfp $rfn] $samples $loss $count] highest highest_period
    set clean [wave::clean_from $gate_waves $dcout $samples $count]

    # START must be asserted again after the loss begins, so a release counts
    # only within these samples.
    set released [wave::released [dict get $waves $start] $dcout]
    set asserted [wave::asserted [dict get $waves $start] $dcout]
    set engage [wave::engagement $step $first $samples $judged [list $rfp $rfn] $gate_waves $dcout $released]
    set settled_dcout [wave::mean [lrange $dcout $first [expr {$first + $judged * $samples - 1}]]]
} message]} {
    fail $message
}

# The clamp holds the amplitude, so that a weak circuit cannot pass on a
# tank that rises while the rectifier is a light load.
if {$highest > $target * (1.0 + $search::tolerance)} {
    fail [format "vin_pp reached %.4f V in period %d after the return, more than %.1f %% above %.4f V" \
        $highest [expr {$highest_period - $loss}] [expr {100 * $search::tolerance}] $target]
}

if {$released ne ""} {
    bench::report_release $released $dcout $step $first $samples $loss "after the return"
} elseif {$asserted} {
    report "START asserted again after the loss began, and not released in [expr {$count - $loss}] periods\
        after the return"
    report "engage_pct scores 0, since the comparators never took over"
} else {
    report "START not asserted again after the loss began"
    report "engage_pct scores 0, since the start-up mode never ran again"
}
bench::report_clean $clean $count $loss "after the return"
report [format "lowest DCOUT %.4f V during the loss and %.4f V after the return" $lowest $lowest_after]
report [format "clamp current at most %.3g A during the loss and %.3g A after the return, highest vin_pp\
    after the return %.4f V, in period %d" $clamp_loss $clamp_after $highest [expr {$highest_period - $loss}]]
bench::report_cpu
puts [format "engage_pct = %.6g" $engage]
puts [format "dcout_v = %.6g" $settled_dcout]
puts [format "lowest_v = %.6g" $lowest]
if {$released ne ""} {
    puts [format "release_period = %d" [expr {$released / $samples - $loss}]]
}
