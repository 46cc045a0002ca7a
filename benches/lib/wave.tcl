namespace eval wave {
    variable reach 3e-9 ;# look either side of an RF crossing, s
}

# READING

# Whether a list holds finite numbers only. One sum over them all rejects text
# and nan, and a sum that is not finite shows an inf.
proc wave::numeric {values} {
    expr {![catch {tcl::mathop::+ {*}$values} total] && $total == $total && abs($total) <= 1e300}
}

# Reads a wrdata file of count vectors. Each row holds time and value for every
# vector in turn. Returns the time list followed by one list per vector.
proc wave::read {path count} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    # The numbers of a wrdata file form a Tcl list.
    set width [expr {2 * $count}]
    set rows [llength [split [string trim $text] \n]]
    if {[catch {llength $text} size] || ![numeric $text]} {
        error "wave: $path holds something other than numbers"
    }
    if {$rows < 2} {
        error "wave: $path holds no waveform"
    }
    if {$size != $width * $rows} {
        error "wave: $path has $size fields in $rows rows, expected $width a row"
    }
    return [columns $text $count]
}

# Splits the rows into columns. A procedure is made for each vector count,
# so that its loop is compiled with plain local variables.
proc wave::columns {text count} {
    set name columns_$count
    if {[info commands $name] eq ""} {
        set names {}
        set body {}
        set result {list $time}
        for {set i 0} {$i < $count} {incr i} {
            lappend names time$i value$i
            append body "lappend column$i \$value$i\n"
            append result " \$column$i"
        }
        append body {lappend time $time0}
        set code "set time {}\n"
        for {set i 0} {$i < $count} {incr i} {
            append code "set column$i {}\n"
        }
        append code "foreach [list $names] \$text [list $body]\n"
        append code "return \[$result\]\n"
        proc $name {text} $code
    }
    return [$name $text]
}

# Samples waveforms at n points from start in steps of step, by linear
# interpolation. Times must rise, and the points must lie inside the waveform
# or within half a step of it. ngspice stores its first point a little after 0.
proc wave::resample {time values start step n} {
    return [lindex [resample_all $time [list $values] $start $step $n] 0]
}

proc wave::resample_all {time columns start step n} {
    set last [expr {$start + ($n - 1) * $step}]
    set tolerance [expr {0.5 * $step}]
    if {$start < [lindex $time 0] - $tolerance || $last > [lindex $time end] + $tolerance} {
        error "wave: window [format %.4g $start] to [format %.4g $last] s lies outside the\
            waveform, [format %.4g [lindex $time 0]] to [format %.4g [lindex $time end]] s"
    }
    set indices {}
    set fractions {}
    set j 1
    set size [llength $time]
    set t0 [lindex $time 0]
    set t1 [lindex $time 1]
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$start + $i * $step}]
        while {$j < $size - 1 && $t1 < $t} {
            incr j
            set t0 $t1
            set t1 [lindex $time $j]
        }
        lappend indices $j
        lappend fractions [expr {$t1 <= $t0 ? 1.0 : min(1.0, max(0.0, ($t - $t0) / ($t1 - $t0)))}]
    }
    set result {}
    foreach values $columns {
        lappend result [lmap j $indices fraction $fractions {
            set v1 [lindex $values $j]
            set v0 [lindex $values $j-1]
            expr {$v0 + $fraction * ($v1 - $v0)}
        }]
    }
    return $result
}

# Every vector of a slice sampled at n points from start in steps of step,
# keyed by name
proc wave::named {data vectors start step n} {
    set waves [dict create]
    foreach vector $vectors values [resample_all [lindex $data 0] [lrange $data 1 end] $start $step $n] {
        dict set waves $vector $values
    }
    return $waves
}

# BASIC MEASURES

proc wave::mean {values} {
    if {![llength $values]} {
        error "wave: mean of no samples"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc wave::span {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Lowest sample from index first to index last, both included
proc wave::lowest {values first last} {
    if {$first < 0 || $last < $first || $last >= [llength $values]} {
        error "wave: samples $first to $last lie outside a record of [llength $values]"
    }
    set range [lrange $values $first $last]
    if {![numeric $range]} {
        error "wave: a record holds something other than numbers"
    }
    return [tcl::mathfunc::min {*}$range]
}

# Largest magnitude of a record, such as a current of either sign
proc wave::largest_magnitude {values} {
    if {![llength $values] || ![numeric $values]} {
        error "wave: a record is empty or holds something other than numbers"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Highest peak-to-peak over any one period from period first up to, but not
# including, period last, as {highest period}. Period is -1 where no period
# spans more than 0.
proc wave::highest_span {values samples first last} {
    if {$first < 0 || $last * $samples > [llength $values]} {
        error "wave: periods $first to $last lie outside a record of [llength $values] samples"
    }
    set highest 0.0
    set period -1
    for {set k $first} {$k < $last} {incr k} {
        set span [span [lrange $values [expr {$k * $samples}] [expr {($k + 1) * $samples - 1}]]]
        if {$span > $highest} {
            set highest $span
            set period $k
        }
    }
    return [list $highest $period]
}

proc wave::difference {first second} {
    return [lmap a $first b $second {expr {$a - $b}}]
}

proc wave::product {first second} {
    return [lmap a $first b $second {expr {$a * $b}}]
}

proc wave::periods {values samples} {
    set result {}
    for {set i 0} {$i + $samples <= [llength $values]} {incr i $samples} {
        lappend result [lrange $values $i [expr {$i + $samples - 1}]]
    }
    return $result
}

# FIGURES

# PSP gives the channel current without its sign, so the sign comes from the
# voltage across the channel. Positive is forward, from the RF pin into DCOUT.
proc wave::signed_current {magnitude rf dcout} {
    return [lmap i $magnitude a $rf b $dcout {
        expr {$a > $b ? abs($i) : ($a < $b ? -abs($i) : 0.0)}
    }]
}

# Sum of the channel currents of a device group, each signed by the voltage
# from its high net to its low net
proc wave::channel {waves probes high low} {
    set total [lrepeat [llength $high] 0.0]
    foreach probe $probes {
        set current [signed_current [dict get $waves $probe] $high $low]
        set total [lmap a $total b $current {expr {$a + $b}}]
    }
    return $total
}

proc wave::pce_pct {dcout differential pin_current load} {
    set input [mean [product $differential $pin_current]]
    if {$input <= 0} {
        error "wave: no power enters the RF pins ([format %.4g $input] W)"
    }
    set output [expr {[mean [product $dcout $dcout]] / $load}]
    return [expr {100.0 * $output / $input}]
}

proc wave::vce_pct {dcout differential} {
    set peak [expr {[span $differential] / 2.0}]
    if {$peak <= 0} {
        error "wave: the RF pins do not swing"
    }
    return [expr {100.0 * [mean $dcout] / $peak}]
}

proc wave::reverse_pct {current} {
    set forward 0.0
    set reverse 0.0
    foreach i $current {
        if {$i > 0} {
            set forward [expr {$forward + $i}]
        } else {
            set reverse [expr {$reverse - $i}]
        }
    }
    if {$forward <= 0} {
        error "wave: the switch carries no forward charge"
    }
    return [expr {100.0 * $reverse / $forward}]
}

proc wave::iq_ua {switch_a switch_b output} {
    return [expr {1e6 * ([mean $switch_a] + [mean $switch_b] - [mean $output])}]
}

# Drift is the mean of the last period less that of the first, over the mean of
# the whole window.
proc wave::drift_pct {dcout samples} {
    set periods [periods $dcout $samples]
    if {[llength $periods] < 2} {
        error "wave: drift needs two whole periods"
    }
    set whole [mean $dcout]
    if {$whole == 0} {
        error "wave: DCOUT is zero"
    }
    return [expr {100.0 * ([mean [lindex $periods end]] - [mean [lindex $periods 0]]) / $whole}]
}

# Takes a dict of net waveforms and a list of net pairs. Returns the largest
# voltage across any pair.
proc wave::vmax {waves pairs} {
    if {![llength $pairs]} {
        error "wave: no device terminals to check"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair first second
        foreach name $pair {
            if {![dict exists $waves $name]} {
                error "wave: no waveform of net $name"
            }
        }
        foreach a [dict get $waves $first] b [dict get $waves $second] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

# N-well excursion of one switch: the furthest that either of its p+ terminals
# rises above the well (forward bias of its junctions), and the furthest that
# the well rises above the higher of them. Both are in volts, and either can
# be negative.
proc wave::well_excursion {well rf dcout} {
    if {![llength $well] || [llength $well] != [llength $rf] || [llength $well] != [llength $dcout]} {
        error "wave: well, RF and DCOUT records differ in length or are empty"
    }
    set forward -1e9
    set over -1e9
    foreach w $well a $rf b $dcout {
        set higher [expr {max($a, $b)}]
        set forward [expr {max($forward, $higher - $w)}]
        set over [expr {max($over, $w - $higher)}]
    }
    return [list $forward $over]
}

# Sample index from which a signal stays below half of DCOUT to the end, after
# having been above it, or an empty string if it ends above half or was never
# above it. Used for START, whose release is the supervisor's hand-over.
proc wave::released {signal dcout} {
    check_start $signal $dcout
    set index ""
    set i 0
    foreach s $signal d $dcout {
        if {$s > 0.5 * $d} {
            set index ""
            set high 1
        } elseif {$index eq "" && [info exists high]} {
            set index $i
        }
        incr i
    }
    return $index
}

# Sample index at which a signal first falls below half of DCOUT after having
# been above it with DCOUT above floor, or an empty string if it never does.
# Used for START's first release from rest, where START and DCOUT start near
# 0 V and cross each other's halves in the first nanoseconds.
proc wave::first_release {signal dcout floor} {
    check_start $signal $dcout
    set high 0
    set i 0
    foreach s $signal d $dcout {
        if {$s > 0.5 * $d} {
            if {$d > $floor} {
                set high 1
            }
        } elseif {$high} {
            return $i
        }
        incr i
    }
    return ""
}

# Number of samples at which START lies above half of DCOUT, that is, at which
# the start-up mode drives the gates
proc wave::asserted {signal dcout} {
    check_start $signal $dcout
    set count 0
    foreach s $signal d $dcout {
        if {$s > 0.5 * $d} {
            incr count
        }
    }
    return $count
}

proc wave::check_start {signal dcout} {
    if {![llength $signal] || [llength $signal] != [llength $dcout]} {
        error "wave: START and DCOUT records differ in length or are empty"
    }
    foreach record [list $signal $dcout] {
        if {![numeric $record]} {
            error "wave: a START or DCOUT record holds something other than numbers"
        }
    }
}

# Largest forward bias of the junctions on a switch gate and its pins, over
# sides given as dicts of gate, rf and well waveforms. The gate's drains are
# p+ in a well at DCOUT and n+ in the substrate, and the switch's p+ terminals
# sit in its own well. Returns the bias in volts, which can be negative.
proc wave::junction_forward {dcout sides} {
    if {![llength $sides]} {
        error "wave: no sides to check for forward bias"
    }
    set records [list $dcout]
    foreach side $sides {
        foreach name {gate rf well} {
            if {![dict exists $side $name]} {
                error "wave: a side has no $name waveform"
            }
            lappend records [dict get $side $name]
        }
    }
    set n [llength $dcout]
    foreach record $records {
        if {[llength $record] != $n || !$n} {
            error "wave: gate, RF, well and DCOUT records differ in length or are empty"
        }
        if {![numeric $record]} {
            error "wave: a junction record holds something other than numbers"
        }
    }

    set worst -1e9
    foreach side $sides {
        foreach d $dcout g [dict get $side gate] a [dict get $side rf] w [dict get $side well] {
            set worst [expr {max($worst, $g - $d, -$g, $a - $w, $d - $w, -$a)}]
        }
    }
    return $worst
}

# The same from the first sample at which DCOUT passes level. Below it no
# comparator device conducts and the gates are only coupled.
proc wave::junction_forward_above {dcout sides level} {
    set start -1
    set k 0
    foreach d $dcout {
        if {[string is double -strict $d] && $d > $level} {
            set start $k
            break
        }
        incr k
    }
    if {$start < 0} {
        error "wave: DCOUT never passes $level V"
    }
    set tail {}
    foreach side $sides {
        set cut {}
        dict for {name record} $side {
            dict set cut $name [lrange $record $start end]
        }
        lappend tail $cut
    }
    return [wave::junction_forward [lrange $dcout $start end] $tail]
}

# ENGAGEMENT

# Times at which the RF pin passes DCOUT, as {rise times} {fall times}. A rise
# is the first upward crossing after the pin has been more than a tenth of DCOUT
# below it. A fall is the last downward crossing before the pin goes that far
# below again. Short dips of the pin while its switch closes are not events.
proc wave::rf_crossings {step rf dcout} {
    set rises {}
    set falls {}
    set state unknown
    set last_down ""
    set previous ""
    set i 0
    foreach a $rf b $dcout {
        set x [expr {$a - $b}]
        set hysteresis [expr {0.1 * abs($b)}]
        if {$previous ne ""} {
            if {$state eq "low" && $previous <= 0 && $x > 0} {
                lappend rises [expr {($i - 1 + $previous / ($previous - $x)) * $step}]
                set state high
                set last_down ""
            } elseif {$state eq "high" && $previous > 0 && $x <= 0} {
                set last_down [expr {($i - 1 + $previous / ($previous - $x)) * $step}]
            }
        }
        if {$x < -$hysteresis} {
            if {$state eq "high" && $last_down ne ""} {
                lappend falls $last_down
            }
            set state low
        }
        set previous $x
        incr i
    }
    return [list $rises $falls]
}

# Gate edges through half of DCOUT between two sample indices, as {falls rises}.
proc wave::gate_edges {gate dcout first last} {
    set falls 0
    set rises 0
    for {set i [expr {max($first, 1)}]} {$i < $last} {incr i} {
        set before [expr {[lindex $gate [expr {$i - 1}]] - 0.5 * [lindex $dcout [expr {$i - 1}]]}]
        set after [expr {[lindex $gate $i] - 0.5 * [lindex $dcout $i]}]
        if {$before > 0 && $after <= 0} {
            incr falls
        } elseif {$before <= 0 && $after > 0} {
            incr rises
        }
    }
    return [list $falls $rises]
}

proc wave::at {values step time} {
    set position [expr {$time / $step}]
    set i [expr {int(floor($position))}]
    if {$i < 0 || $i + 1 >= [llength $values]} {
        error "wave: [format %.4g $time] s lies outside the samples"
    }
    set fraction [expr {$position - $i}]
    set a [lindex $values $i]
    return [expr {$a + $fraction * ([lindex $values [expr {$i + 1}]] - $a)}]
}

# Scores each period of one side. Samples start at index 0 with spacing step,
# and the judged periods start at index first, samples long each, with enough
# samples on either side for the 3 ns look around each crossing. Returns one
# score (0 to 1) a period, or "invalid" where the gate lacks exactly one falling
# and one rising edge.
proc wave::engage_side {step first samples count rf dcout gate} {
    variable reach
    lassign [rf_crossings $step $rf $dcout] rises falls
    set scores {}
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$first + $k * $samples}]
        set end [expr {$begin + $samples}]
        if {[gate_edges $gate $dcout $begin $end] ne {1 1}} {
            lappend scores invalid
            continue
        }
        set period_start [expr {$begin * $step}]
        set period_end [expr {$end * $step}]
        set worst ""
        foreach times [list $rises $falls] direction {1 -1} {
            foreach t $times {
                if {$t < $period_start || $t >= $period_end} {
                    continue
                }
                set early [at $gate $step [expr {$t - $reach}]]
                set late [at $gate $step [expr {$t + $reach}]]
                set share [expr {$direction * ($early - $late) / [at $dcout $step $t]}]
                set share [expr {min(1.0, max(0.0, $share))}]
                set worst [expr {$worst eq "" ? $share : min($worst, $share)}]
            }
        }
        lappend scores [expr {$worst eq "" ? 0.0 : $worst}]
    }
    return $scores
}

# Worst period over both sides, in percent. A period that either side leaves
# invalid scores 0.
proc wave::engage_pct {scores_a scores_b} {
    if {![llength $scores_a] || [llength $scores_a] != [llength $scores_b]} {
        error "wave: engagement needs the same periods on both sides"
    }
    set worst 1.0
    foreach a $scores_a b $scores_b {
        if {$a eq "invalid" || $b eq "invalid"} {
            set worst 0.0
        } else {
            set worst [expr {min($worst, $a, $b)}]
        }
    }
    return [expr {100.0 * $worst}]
}

# First period from which every gate falls and rises through half of DCOUT
# exactly once in each period to the end of periods, or periods if the last
# one is not clean.
proc wave::clean_from {gates dcout samples periods} {
    if {$periods * $samples > [llength $dcout]} {
        error "wave: $periods periods need [expr {$periods * $samples}] samples, the record has [llength $dcout]"
    }
    foreach gate $gates {
        if {[llength $gate] != [llength $dcout] || ![numeric $gate]} {
            error "wave: a gate record differs in length from DCOUT or holds something other than numbers"
        }
    }
    set clean $periods
    for {set k [expr {$periods - 1}]} {$k >= 0} {incr k -1} {
        set first [expr {$k * $samples}]
        set last [expr {$first + $samples}]
        foreach gate $gates {
            if {[gate_edges $gate $dcout $first $last] ne {1 1}} {
                return $clean
            }
        }
        set clean $k
    }
    return $clean
}

# Whether START fell for good (at sample released, from wave::released) no
# later than the reach before the first judged sample. The window's first crossing
# reads the gate that far back, so every edge that a score reads lies after the
# release.
proc wave::handed_over {released step first} {
    variable reach
    if {$released eq ""} {
        return 0
    }
    if {![string is integer -strict $released] || $released < 0} {
        error "wave: START release at \"$released\" is no sample index"
    }
    return [expr {$released * $step <= $first * $step - $reach}]
}

# Engagement of the comparators alone. Where START fell late or never, the
# start-up mode drove some or all of the judged edges, and engagement is 0.
proc wave::engage_released {released step first scores_a scores_b} {
    set engage [engage_pct $scores_a $scores_b]
    if {![handed_over $released $step $first]} {
        return 0.0
    }
    return $engage
}

# Engagement over count periods from sample first, with one RF pin and one gate
# for each side, counting only edges after START's release at sample released.
proc wave::engagement {step first samples count rfs gates dcout released} {
    if {[llength $rfs] != 2 || [llength $gates] != 2} {
        error "wave: engagement needs two RF pins and two gates"
    }
    set scores {}
    foreach rf $rfs gate $gates {
        lappend scores [engage_side $step $first $samples $count $rf $dcout $gate]
    }
    return [engage_released $released $step $first {*}$scores]
}
