package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib fit.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# A triangle from 0 up to 1 V at 10 ns and back to 0 at 20 ns, in 0.1 ns steps
set time {}
set triangle {}
for {set i 0} {$i <= 200} {incr i} {
    lappend time [expr {$i * 0.1e-9}]
    lappend triangle [expr {$i <= 100 ? $i / 100.0 : (200 - $i) / 100.0}]
}

# EDGES

test fit-crossing-rise {a rising ramp crosses half way at 5 ns} -body {
    near [fit::crossing $time $triangle 0.5 rise 0.0] 5e-9 1e-12
} -result ok

test fit-crossing-fall {the falling side crosses at 15 ns, not at the rising 5 ns} -body {
    near [fit::crossing $time $triangle 0.5 fall 0.0] 15e-9 1e-12
} -result ok

test fit-crossing-between {a crossing between samples is interpolated} -body {
    near [fit::crossing $time $triangle 0.255 rise 0.0] 2.55e-9 1e-12
} -result ok

test fit-crossing-after {only crossings after the given time count} -body {
    fit::crossing $time $triangle 0.5 rise 6e-9
} -returnCodes error -result {fit: no rising crossing of 0.5 after 6e-09 s}

test fit-crossing-edge {an unknown edge fails} -body {
    fit::crossing $time $triangle 0.5 up 0.0
} -returnCodes error -result {fit: edge 'up' is neither rise nor fall}

# LINES

test fit-resistance {20 ohm comes back from its voltage and current} -body {
    set current [lmap i [lrange $time 0 49] {expr {$i * 1e6}}]
    near [fit::resistance [lmap i $current {expr {20.0 * $i}}] $current] 20.0 1e-9
} -result ok

test fit-resistance-order {current and voltage in the wrong order give the inverse} -body {
    set current [lmap i [lrange $time 0 49] {expr {$i * 1e6}}]
    near [fit::resistance $current [lmap i $current {expr {20.0 * $i}}]] 0.05 1e-9
} -result ok

test fit-line {slope and intercept of a known line} -body {
    lassign [fit::line {1 2 3 4} {1.5 2.5 3.5 4.5}] slope intercept
    list [near $slope 1.0 1e-12] [near $intercept 0.5 1e-12]
} -result {ok ok}

test fit-channel {threshold and resistance of a linear channel} -body {
    set gate {1.2 1.4 1.6 1.8 2.0 2.2}
    lassign [fit::channel $gate [lmap g $gate {expr {0.05 * ($g - 0.6)}}] 2.0] threshold resistance
    list [near $threshold 0.6 1e-9] [near $resistance [expr {1.0 / (0.05 * 1.4)}] 1e-9]
} -result {ok ok}

test fit-channel-falling {a conductance that falls with the gate fails} -body {
    fit::channel {1 2 3} {3 2 1} 2.0
} -returnCodes error -result {fit: the conductance does not rise with the gate}

test fit-charge {static current and charge per period from two carriers} -body {
    set static 30e-6
    set charge 4e-12
    lassign [fit::charge 13.56e6 [expr {$static + $charge * 13.56e6}] 6.78e6 \
        [expr {$static + $charge * 6.78e6}]] found_static found_charge
    list [near $found_static $static 1e-12] [near $found_charge $charge 1e-18]
} -result {ok ok}

test fit-charge-order {the carriers in either order give the same split} -body {
    lassign [fit::charge 6.78e6 57.12e-6 13.56e6 84.24e-6] found_static found_charge
    list [near $found_static 30e-6 1e-12] [near $found_charge 4e-12 1e-18]
} -result {ok ok}

test fit-knee {a delay going as 1 / (V - 0.8) gives back its knee, in either order} -body {
    set high [expr {1e-9 / (1.82 - 0.8)}]
    set low [expr {1e-9 / (1.55 - 0.8)}]
    list [near [fit::knee $high 1.82 $low 1.55] 0.8 1e-9] [near [fit::knee $low 1.55 $high 1.82] 0.8 1e-9]
} -result {ok ok}

test fit-knee-flat {a delay that does not grow as the supply falls has its knee at 0 V} -body {
    list [fit::knee 1e-9 1.82 1e-9 1.55] [fit::knee 1e-9 1.82 0.9e-9 1.55]
} -result {0.0 0.0}

test fit-knee-steep {the knee stays a tenth of the lower supply below it} -body {
    near [fit::knee 1e-9 1.82 100e-9 1.80] [expr {0.9 * 1.80}] 1e-9
} -result ok

# INPUTS THAT MUST FAIL

test fit-knee-one-supply {two delays at one supply fail} -body {
    fit::knee 1e-9 1.82 2e-9 1.82
} -returnCodes error -result {fit: two delays at one supply give no knee}

test fit-resistance-empty {no samples fail} -body {
    fit::resistance {} {}
} -returnCodes error -result {fit: voltage has 0 samples, fewer than 10}

test fit-resistance-garbled {a sample that is no number fails} -body {
    fit::resistance {1 2 3 4 5 6 7 8 9 nan} {1 2 3 4 5 6 7 8 9 10}
} -returnCodes error -result {fit: voltage holds 'nan', not a number}

test fit-resistance-lengths {lists of unequal length fail} -body {
    fit::resistance {1 2 3 4 5 6 7 8 9 10 11} {1 2 3 4 5 6 7 8 9 10}
} -returnCodes error -result {fit: 11 samples against 10}

test fit-resistance-no-current {no current fails} -body {
    fit::resistance {1 2 3 4 5 6 7 8 9 10} {0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -result {fit: no current to take a resistance from}

test fit-charge-no-static {a current that falls faster than the carrier keeps no static part, in either order} -body {
    lassign [fit::charge 13.56e6 90e-6 6.78e6 40e-6] first_static first_charge
    lassign [fit::charge 6.78e6 40e-6 13.56e6 90e-6] second_static second_charge
    list $first_static [near $first_charge [expr {90e-6 / 13.56e6}] 1e-18] \
        $second_static [near $second_charge [expr {90e-6 / 13.56e6}] 1e-18]
} -result {0.0 ok 0.0 ok}

test fit-charge-one-carrier {two runs at one carrier fail} -body {
    fit::charge 13.56e6 1e-4 13.56e6 1e-4
} -returnCodes error -result {fit: two runs at one frequency give no charge}

cleanupTests
