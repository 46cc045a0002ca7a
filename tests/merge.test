package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root layout merge.tcl]

set cases [file join $root tests cases]
set folder [file join /tmp saverect-merge-[pid]]
file mkdir $folder

proc merged {} {
    global cases folder
    set path [file join $folder merged.spice]
    merge::run [file join $cases fingers.spice] $path
    lassign [merge::read $path] header elements
    set byname [dict create]
    foreach element $elements {
        dict set byname [dict get $element name] $element
    }
    return $byname
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected) ? "ok" : "$value against $expected"}
}

# FINGERS

test merge-fingers {three fingers of one device become one with their widths and ng} -body {
    set switch [dict get [merged] X0]
    set parameters [dict get $switch parameters]
    list [dict get $switch nodes] [near [merge::number [dict get $parameters w]] 30e-6] [dict get $parameters ng]
} -result {{RFP g_a DCOUT nw_a} ok 3}

test merge-flipped-finger {a finger drawn the other way round adds its drain to the source} -body {
    set parameters [dict get [merged] X0 parameters]
    list [near [merge::number [dict get $parameters ad]] 6e-12] [near [merge::number [dict get $parameters as]] 7e-12]
} -result {ok ok}

test merge-other-length {a finger of another length stays apart} -body {
    dict get [merged] X3 parameters ng
} -result 1

# RESISTORS

test merge-segments {a chain of three segments becomes one resistor between its outer nets} -body {
    set resistor [dict get [merged] X4]
    list [lsort [lrange [dict get $resistor nodes] 0 1]] [near [merge::number [dict get $resistor parameters l]] 20e-6]
} -result {{DCOUT bias} ok}

test merge-joint-capacitor {a capacitor on a folded net is split between the chain's ends} -body {
    set total 0.0
    foreach {name element} [merged] {
        if {[dict get $element model] eq "c" && [lsort [dict get $element nodes]] eq {DCOUT VSS}} {
            set total [expr {$total + [dict get $element parameters value]}]
        }
    }
    near $total 2e-15
} -result ok

# CAPACITORS

test merge-parallel-capacitors {capacitors on one pair of nets add in either order} -body {
    set total 0.0
    foreach {name element} [merged] {
        if {[dict get $element model] eq "c" && [lsort [dict get $element nodes]] eq {RFN RFP}} {
            set total [expr {$total + [dict get $element parameters value]}]
        }
    }
    near $total 4e-15
} -result ok

test merge-small-capacitor {a capacitor below 0.1 fF is dropped and counted} -body {
    set result [merge::run [file join $cases fingers.spice] [file join $folder merged.spice]]
    list [near [lindex $result 3] 0.05e-15] [near [lindex $result 2] 10.05e-15]
} -result {ok ok}

# FAILURES

test merge-missing {a missing netlist fails} -body {
    merge::run [file join $cases no_such.spice] [file join $folder merged.spice]
} -returnCodes error -match glob -result {merge: cannot read *}

test merge-garbled {an unparsed line fails} -body {
    merge::run [file join $cases garbled.spice] [file join $folder merged.spice]
} -returnCodes error -match glob -result {merge: *}

test merge-number {a value without a known unit fails} -body {
    merge::number 3.3q
} -returnCodes error -result {merge: not a number: 3.3q}

file delete -force $folder
cleanupTests
