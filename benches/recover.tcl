set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {netlist wave deck search bench} {
    source [file join $library $part.tcl]
}

set search_total 240 ;# periods
set first_check 60   ;# periods after the return
set check_every 4    ;# periods
set total 200        ;# periods after the return, most
set edge 5e-9        ;# fall and rise of the EMF, s

set deck::coarsening 4

# MACRO
lassign [bench::start recover] setting macro
set target [dict get $setting vdd]
set directory [dict get $setting directory]
if {[catch {
    set gates [lmap side {a b} {format v(%s) [deck::node [dict get $macro switches $side gate]]}]
    set start [format v(%s) [deck::node [netlist::start [dict get $macro devices]]]]
    set loss [deck::whole_parameter loss]
} message]} {
    fail $message
}
set vectors [lsort -unique [list v(rfp) v(rfn) v(dcout) i(vsense_clamp) {*}$gates $start]]

# SIMULATION
set period [deck::period]
set samples $deck::samples
set step [deck::step]
set window $search::window
set emf [expr {$target / 3.0}]
set guess [expr {0.45 * $target}]
set deck [file join $directory recover.sp]
set options [dict create title "saverect recover at [dict get $setting corner]" \
    header [dict get $setting header] netlist [dict get $setting netlist] ports [dict get $macro ports] \
    clamp source target $target vectors $vectors length [expr {$search_total + $window + $loss + $total}]]

bench::simulate {
    lassign [bench::held_search $deck $options $emf $guess $search_total] session result
    set emf [dict get $result emf]
    set lost [expr {[dict get $result periods] + $window}]
    set back [expr {$lost + $loss}]

    # The clamp comes on once the search has settled the macro. The loss is
    # set ahead as a ramp of the EMF's setpoint, so that its edges fall on
    # breakpoints of the run.
    set clamp [bench::clamp_voltage $target]
    deck::alter $session vclamp $clamp
    deck::alter $session vclamp_g $bench::clamp_conductance
    set level [format %.8g [expr {$emf / 2.0}]]
    set ramp [list [expr {$lost * $period}] $level [expr {$lost * $period + $edge}] 0 \
        [expr {$back * $period}] 0 [expr {$back * $period + $edge}] $level]
    deck::command $session "alter @vsetpoint\[pwl\] = \[ [join [lmap value $ramp {format %.10g $value}]] \]"
    report [format "tank clamped at %.4f V from period %d, EMF of %.4f V removed in period %d and restored\
        in period %d, each over %.0f ns" [expr {2 * $clamp}] [dict get $result periods] $emf $lost $back \
        [expr {1e9 * $edge}]]

    # BEFORE THE LOSS
    deck::advance $session $lost
    set begin [expr {($lost - $window) * $period}]
    set before [wave::named [deck::slice $session [file join $directory before.txt] $vectors $begin] \
        $vectors $begin $step [expr {$window * $samples}]]
    set before_dcout [dict get $before v(dcout)]
    set before_differential [wave::difference [dict get $before v(rfp)] [dict get $before v(rfn)]]
    set before_clamp [wave::largest_magnitude [dict get $before i(vsense_clamp)]]
    set asserted [wave::asserted [dict get $before $start] $before_dcout]
    set amplitude [wave::span $before_differential]
    set drift [wave::drift_pct $before_dcout $samples]
    report [format "before the loss, periods %d to %d: vin_pp %.4f V, dcout %.4f V, drift %+.3f %%,\
        clamp current at most %.3g A" [expr {$lost - $window}] $lost $amplitude [wave::mean $before_dcout] \
        $drift $before_clamp]
    if {$asserted} {
        error "START asserted in $asserted of [llength $before_dcout] samples before the loss"
    }
    report "START released over the whole window before the loss"
    if {$before_clamp > 0} {
        error [format "the clamp conducts before the loss, up to %.3g A, so the macro does not sit below it" \
            $before_clamp]
    }
    if {![search::within $amplitude $target] || ![search::settled $drift]} {
        error "the window before the loss left its bounds: vin_pp $amplitude V, drift $drift %"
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
set judged $window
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
