namespace eval search {
    variable tolerance 0.005     ;# amplitude, share of the target
    variable settling 0.1        ;# DCOUT drift over the window, percent
    variable window 10           ;# periods
    variable stride 6            ;# periods from one held step to the next
    variable span 2              ;# periods measured at the end of a step
    variable steps 12            ;# most steps each time DCOUT is held
    # Amplitude and current balance that open the hold. Slow inner nodes (a gate
    # on a weak pull-up) may never get there, so after half the steps the looser
    # pair applies and the free run settles the rest.
    variable release_tolerance {0.001 0.001}
    variable late_tolerance {0.0025 0.01}
    variable load 2000.0
    variable phases 3            ;# most times DCOUT is held
    variable trim_range 0.02     ;# amplitude error that the free run trims by EMF
}

# The tank and the load settle over a fixed time, so above the design carrier
# each held step and each measured span cover more periods, by the ratio of
# the carriers rounded up.
proc search::stretch {} {
    return [expr {max(1, int(ceil($deck::frequency / $deck::carrier - 1e-6)))}]
}

# Voltage gain of the unloaded tank at resonance
proc search::tank_gain {} {
    return [expr {2 * acos(-1) * $deck::frequency * $deck::inductance
        / ($deck::coil_resistance + $deck::source_resistance)}]
}

# RULES

proc search::within {amplitude target {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $search::tolerance
    }
    return [expr {abs($amplitude / $target - 1.0) <= $tolerance}]
}

proc search::settled {drift} {
    variable settling
    return [expr {abs($drift) <= $settling}]
}

# HELD STEPS

# First Jacobian of the amplitude error and the current error against the held
# voltage and the EMF. The amplitude moves twice as far as the held voltage,
# and the rectifier current grows with the EMF above the threshold at which
# the unloaded tank reaches the amplitude.
proc search::jacobian {emf amplitude current wanted} {
    variable load
    set tank_gain [tank_gain]
    set threshold [expr {$amplitude / $tank_gain}]
    if {$current > 0 && $emf > 1.1 * $threshold} {
        set slope [expr {$current / ($emf - $threshold)}]
    } else {
        set slope [expr {$wanted / (0.5 * $emf)}]
    }
    return [list 2.0 0.0 [expr {-2.0 * $slope / $tank_gain - 1.0 / $load}] $slope]
}

proc search::newton {jacobian residual} {
    lassign $jacobian a b c d
    lassign $residual f g
    set determinant [expr {$a * $d - $b * $c}]
    if {$determinant == 0} {
        error "search: singular Jacobian"
    }
    return [list [expr {-($d * $f - $b * $g) / $determinant}] \
        [expr {-($a * $g - $c * $f) / $determinant}]]
}

proc search::broyden {jacobian move change} {
    lassign $jacobian a b c d
    lassign $move x y
    lassign $change f g
    set norm [expr {$x * $x + $y * $y}]
    if {$norm == 0} {
        return $jacobian
    }
    set u [expr {($f - $a * $x - $b * $y) / $norm}]
    set v [expr {($g - $c * $x - $d * $y) / $norm}]
    return [list [expr {$a + $u * $x}] [expr {$b + $u * $y}] [expr {$c + $v * $x}] [expr {$d + $v * $y}]]
}

proc search::limit {move dcout emf target} {
    lassign $move x y
    set scale 1.0
    if {abs($x) > 0.05 * $target} {
        set scale [expr {min($scale, 0.05 * $target / abs($x))}]
    }
    if {abs($y) > 0.3 * $emf} {
        set scale [expr {min($scale, 0.3 * $emf / abs($y))}]
    }
    set x [expr {$x * $scale}]
    set y [expr {$y * $scale}]
    if {$dcout + $x < 0.1 * $target} {
        set x [expr {0.1 * $target - $dcout}]
    }
    return [list $x $y]
}

# SEARCH

# Options: emf and dcout (first guesses), total (most periods) and report
# (command prefix for progress lines).
proc search::run {session target options} {
    variable window
    variable steps
    variable phases
    variable load
    variable release_tolerance
    variable late_tolerance
    variable trim_range

    set stride [expr {$search::stride * [stretch]}]
    set span [expr {$search::span * [stretch]}]
    set emf [dict get $options emf]
    set dcout [dict get $options dcout]
    set total [dict get $options total]
    set held_target $target
    set count 0
    deck::transient $session $stride $total
    set periods $stride
    for {set phase 1} {$phase <= $phases} {incr phase} {
        set jacobian ""
        while {1} {
            incr count
            lassign [held_figures $session $periods] amplitude current_hold held
            set wanted [expr {$held / $load}]
            set current [expr {$wanted - $current_hold}]
            progress $options [format "period %d, DCOUT held at %.4f V: emf %.4f V, vin_pp %.4f V, rectifier %.2f uA, load %.2f uA" \
                $periods $held $emf $amplitude [expr {1e6 * $current}] [expr {1e6 * $wanted}]]
            lassign [expr {$count > $steps * ($phase - 1) + $steps / 2 ? $late_tolerance : $release_tolerance}] \
                amplitude_tolerance current_tolerance
            if {[within $amplitude $held_target $amplitude_tolerance]
                    && abs($current - $wanted) <= $current_tolerance * $wanted} {
                break
            }
            if {$count >= $steps * $phase} {
                progress $options "no balance after $count steps with DCOUT held, so the free run settles it"
                break
            }
            set residual [list [expr {$amplitude - $held_target}] [expr {$current - $wanted}]]
            # A step that made things worse restarts the Jacobian, because slow
            # inner nodes can feed Broyden's update a slope that is not there.
            set size [expr {hypot([lindex $residual 0] / $target, [lindex $residual 1] / $wanted)}]
            if {$jacobian eq "" || $size > $last_size} {
                set jacobian [jacobian $emf $amplitude $current $wanted]
            } else {
                set jacobian [broyden $jacobian $move \
                    [lmap new $residual old $last_residual {expr {$new - $old}}]]
            }
            set last_size $size
            set move [limit [newton $jacobian $residual] $dcout $emf $target]
            set last_residual $residual
            set dcout [expr {$dcout + [lindex $move 0]}]
            set emf [expr {$emf + [lindex $move 1]}]
            deck::alter $session vhold $dcout
            deck::alter $session vsetpoint [expr {$emf / 2.0}]
            incr periods $stride
            check_total $periods $total
            deck::advance $session $periods
        }

        # Free DCOUT ripples, which shifts the amplitude a little. A small shift
        # is trimmed by the EMF, a larger one holds DCOUT again.
        deck::release $session
        set released $periods
        set changed $periods
        incr periods [expr {$window + $span}]
        while {1} {
            check_total $periods $total
            deck::advance $session $periods
            lassign [window_figures $session $periods] amplitude mean drift
            progress $options [format "period %d, DCOUT free: emf %.4f V, vin_pp %.4f V, dcout %.4f V, drift %+.3f %%" \
                $periods $emf $amplitude $mean $drift]
            if {[within $amplitude $target] && [settled $drift]} {
                return [dict create emf $emf amplitude $amplitude dcout $mean drift $drift \
                    steps $count periods $periods released $released]
            }
            if {![within $amplitude $target $trim_range]} {
                break
            }
            if {![within $amplitude $target] && $periods - $changed >= $window + $span} {
                set emf [expr {$emf * $target / $amplitude}]
                deck::alter $session vsetpoint [expr {$emf / 2.0}]
                set changed $periods
                incr periods [expr {$window + $span}]
            } else {
                incr periods $span
            }
        }

        set held_target [expr {$held_target + $target - $amplitude}]
        set dcout [expr {$mean + ($target - $amplitude) / 2.0}]
        deck::alter $session vhold $dcout
        deck::hold $session
        incr periods $stride
        check_total $periods $total
        deck::advance $session $periods
    }
    error [format "search: vin_pp %.4f V with DCOUT free, more than %.1f %% from %.4f V after %d holds" \
        $amplitude [expr {100 * $search::tolerance}] $target $phases]
}

proc search::check_total {periods total} {
    if {$periods > $total} {
        error "search: not settled within $total periods"
    }
}

proc search::progress {options line} {
    if {[dict exists $options report]} {
        {*}[dict get $options report] $line
    }
}

proc search::held_figures {session periods} {
    set span [expr {$search::span * [stretch]}]
    set start [expr {($periods - $span) * [deck::period]}]
    set data [deck::slice $session [file join [deck::directory $session] search.txt] \
        {v(rfp) v(rfn) i(vhold) v(load)} $start]
    lassign $data time rfp rfn hold held
    set n [expr {$span * $deck::samples}]
    lassign [wave::resample_all $time [list [wave::difference $rfp $rfn] $hold $held] $start [deck::step] $n] \
        differential hold held
    return [list [wave::span $differential] [expr {-[wave::mean $hold]}] [wave::mean $held]]
}

proc search::window_figures {session periods} {
    variable window
    set start [expr {($periods - $window) * [deck::period]}]
    set data [deck::slice $session [file join [deck::directory $session] search.txt] \
        {v(rfp) v(rfn) v(dcout)} $start]
    lassign $data time rfp rfn dcout
    set n [expr {$window * $deck::samples}]
    lassign [wave::resample_all $time [list [wave::difference $rfp $rfn] $dcout] $start [deck::step] $n] \
        differential dcout
    return [list [wave::span $differential] [wave::mean $dcout] [wave::drift_pct $dcout $deck::samples]]
}
