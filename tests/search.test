package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches lib search.tcl]

# CARRIER

test search-stretch {steps grow by the ratio to the design carrier, rounded up, never below 1} -body {
    set result {}
    foreach frequency {6.78e6 13.56e6 20.34e6 27.12e6} {
        set deck::frequency $frequency
        lappend result [search::stretch]
    }
    set deck::frequency $deck::carrier
    set result
} -result {1 1 2 2}

# BOUNDS

test search-within {0.475 % is in, 0.525 % is out, on either side} -body {
    list [search::within 4.019 4.0] [search::within 3.981 4.0] [search::within 4.021 4.0] [search::within 3.979 4.0]
} -result {1 1 0 0}

test search-settled {0.1 % of drift is settled, either way} -body {
    list [search::settled 0.1] [search::settled -0.1] [search::settled 0.11] [search::settled -0.11]
} -result {1 1 0 0}

# HELD STEPS

# A rectifier model: the amplitude sits 0.3 V above twice the held DCOUT, and
# the current grows by 2 mA a volt of EMF above the threshold of a tank whose
# gain is 20 % below the one that the search assumes. It balances a 2 kohm load
# at 4.0 Vpp with DCOUT at 1.85 V.
proc model {dcout emf} {
    set gain [expr {0.8 * [search::tank_gain]}]
    set amplitude [expr {2.0 * $dcout + 0.3}]
    set current [expr {max(0.0, 2e-3 * ($emf - $amplitude / $gain))}]
    return [list $amplitude $current]
}

proc solve {dcout emf} {
    set jacobian ""
    for {set count 1} {$count <= 20} {incr count} {
        lassign [model $dcout $emf] amplitude current
        set wanted [expr {$dcout / 2000.0}]
        set residual [list [expr {$amplitude - 4.0}] [expr {$current - $wanted}]]
        if {abs([lindex $residual 0]) < 1e-4 && abs([lindex $residual 1]) < 1e-8} {
            return [list $count [format %.4f $dcout]]
        }
        if {$jacobian eq ""} {
            set jacobian [search::jacobian $emf $amplitude $current $wanted]
        } else {
            set jacobian [search::broyden $jacobian $move \
                [lmap new $residual old $last {expr {$new - $old}}]]
        }
        set move [search::limit [search::newton $jacobian $residual] $dcout $emf 4.0]
        set last $residual
        set dcout [expr {$dcout + [lindex $move 0]}]
        set emf [expr {$emf + [lindex $move 1]}]
    }
    return [list $count [format %.4f $dcout]]
}

test search-converges-from-above {the held steps balance the model from a high guess} -body {
    lassign [solve 1.8 1.6] count dcout
    list [expr {$count <= 10}] $dcout
} -result {1 1.8500}

test search-converges-from-below {the held steps balance the model from a rectifier that delivers nothing} -body {
    lassign [solve 1.6 0.5] count dcout
    list [expr {$count <= 12}] $dcout
} -result {1 1.8500}

test search-newton {a Newton step on a known Jacobian} -body {
    search::newton {2.0 0.0 1.0 4.0} {2.0 -3.0}
} -result {-1.0 1.0}

test search-broyden {Broyden's update matches the step it saw} -body {
    set jacobian [search::broyden {2.0 0.0 0.0 1.0} {1.0 0.0} {3.0 0.5}]
    lmap value [search::newton $jacobian {3.0 0.5}] {format %.6f [expr {$value + 0.0}]}
} -result {-1.000000 0.000000}

test search-limit {a long step is scaled down on both axes} -body {
    search::limit {1.0 0.1} 1.8 1.0 4.0
} -result {0.2 0.020000000000000004}

test search-limit-floor {DCOUT is never held below a tenth of the target} -body {
    search::limit {-0.2 0.0} 0.45 1.0 4.0
} -result {-0.04999999999999999 0.0}

test search-newton-singular {a singular Jacobian fails} -body {
    search::newton {1.0 2.0 2.0 4.0} {1.0 1.0}
} -returnCodes error -result {search: singular Jacobian}

cleanupTests
