package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root layout antenna.tcl]
set cases [file join $root tests cases]

test antenna-clean {a report with no items counts nothing} -body {
    antenna::count [file join $cases antenna_clean.lyrdb]
} -result {}

test antenna-rules {items count under their own rule, quoted or not} -body {
    set counts [antenna::count [file join $cases antenna_three.lyrdb]]
    list [dict get $counts Ant.a] [dict get $counts Ant.d_Via1]
} -result {2 1}

test antenna-cut {a report cut short fails} -body {
    antenna::count [file join $cases antenna_cut.lyrdb]
} -returnCodes error -match glob -result {antenna: * is not a whole report}

test antenna-missing {a missing report fails} -body {
    antenna::count [file join $cases no_such.lyrdb]
} -returnCodes error -match glob -result {antenna: no report at *}

cleanupTests
