namespace eval fit {}

# CHECKS

proc fit::numbers {name values {least 2}} {
    if {[llength $values] < $least} {
        error "fit: $name has [llength $values] samples, fewer than $least"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "fit: $name holds '$value', not a number"
        }
    }
}

proc fit::same_length {first second} {
    if {[llength $first] != [llength $second]} {
        error "fit: [llength $first] samples against [llength $second]"
    }
}

# EDGES

# Time of the first crossing of level by values after time from, rising or
# falling, by linear interpolation between samples.
proc fit::crossing {time values level edge from} {
    numbers time $time
    numbers values $values
    same_length $time $values
    if {$edge ni {rise fall}} {
        error "fit: edge '$edge' is neither rise nor fall"
    }
    set previous ""
    foreach t $time v $values {
        set x [expr {$v - $level}]
        if {$previous ne "" && $t > $from} {
            lassign $previous t0 x0
            if {($edge eq "rise" && $x0 < 0 && $x >= 0) || ($edge eq "fall" && $x0 > 0 && $x <= 0)} {
                return [expr {$t0 + ($t - $t0) * $x0 / ($x0 - $x)}]
            }
        }
        set previous [list $t $x]
    }
    error "fit: no [expr {$edge eq "rise" ? "rising" : "falling"}] crossing of [format %.4g $level] after [format %.4g $from] s"
}

# LINES

# Resistance of voltage against current through the origin, by least squares
proc fit::resistance {voltage current} {
    numbers voltage $voltage 10
    numbers current $current 10
    same_length $voltage $current
    set vi 0.0
    set ii 0.0
    foreach v $voltage i $current {
        set vi [expr {$vi + $v * $i}]
        set ii [expr {$ii + $i * $i}]
    }
    if {$ii <= 0} {
        error "fit: no current to take a resistance from"
    }
    return [expr {$vi / $ii}]
}

# Slope and intercept of y against x, by least squares
proc fit::line {x y} {
    numbers x $x 3
    numbers y $y 3
    same_length $x $y
    set n [llength $x]
    set mean_x [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($n)}]
    set xx 0.0
    set xy 0.0
    foreach a $x b $y {
        set xx [expr {$xx + ($a - $mean_x) ** 2}]
        set xy [expr {$xy + ($a - $mean_x) * ($b - $mean_y)}]
    }
    if {$xx <= 0} {
        error "fit: x does not vary, so there is no slope"
    }
    set slope [expr {$xy / $xx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# A channel in its linear region conducts k (Vg - Vth). Returns the threshold
# and the resistance at gate voltage reference, from conductance against gate.
proc fit::channel {gate conductance reference} {
    lassign [line $gate $conductance] slope intercept
    if {$slope <= 0} {
        error "fit: the conductance does not rise with the gate"
    }
    set threshold [expr {-$intercept / $slope}]
    if {$reference <= $threshold} {
        error "fit: the reference gate [format %.4g $reference] V is below the threshold [format %.4g $threshold] V"
    }
    return [list $threshold [expr {1.0 / ($slope * ($reference - $threshold))}]]
}

# SUPPLY

# A delay that goes as 1 / (V - knee) of the supply, from the delay at two
# supplies. A delay that does not grow as the supply falls has no knee, which
# is taken as 0 V, and the knee stays at least a tenth of the lower supply
# below it.
proc fit::knee {first_delay first_supply second_delay second_supply} {
    numbers delays [list $first_delay $second_delay]
    numbers supplies [list $first_supply $second_supply]
    if {$first_supply == $second_supply} {
        error "fit: two delays at one supply give no knee"
    }
    lassign [lsort -real -index 1 [list [list $first_delay $first_supply] [list $second_delay $second_supply]]] \
        lower upper
    lassign $lower low_delay low_supply
    lassign $upper high_delay high_supply
    if {$low_delay <= $high_delay || $high_delay <= 0} {
        return 0.0
    }
    set knee [expr {($low_delay * $low_supply - $high_delay * $high_supply) / ($low_delay - $high_delay)}]
    return [expr {min(max($knee, 0.0), 0.9 * $low_supply)}]
}

# Iq taken at two carriers as static plus charge times frequency. Returns the
# static current and the charge per period. Where the current falls more than
# in proportion to the carrier, the line meets zero frequency below zero, which
# the model cannot take, so the whole current at the higher carrier is taken
# as charge and the static current as none.
proc fit::charge {first_frequency first_current second_frequency second_current} {
    numbers currents [list $first_current $second_current]
    if {$first_frequency == $second_frequency} {
        error "fit: two runs at one frequency give no charge"
    }
    set charge [expr {($first_current - $second_current) / ($first_frequency - $second_frequency)}]
    set static [expr {$first_current - $charge * $first_frequency}]
    if {$static < 0.0} {
        lassign [expr {$first_frequency > $second_frequency ? [list $first_frequency $first_current] \
            : [list $second_frequency $second_current]}] frequency current
        return [list 0.0 [expr {$current / $frequency}]]
    }
    return [list $static $charge]
}
