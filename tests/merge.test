package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root layout merge.tcl]

set cases [file join $root tests cases]

# Magic's device list is kept under another name, since the project ignores
# .ext files, and is laid out under its own name for each run.
set folder [file join /tmp saverect-merge-[pid]]
set extraction [file join $folder extraction]
file mkdir $extraction
file copy [file join $cases extraction flat_ext.txt] [file join $extraction flat.ext]
file copy [file join $cases extraction flat.spice] [file join $extraction flat.spice]

proc merged {} {
    global cases extraction folder
    set path [file join $folder merged.spice]
    merge::run [file join $cases fingers.spice] $extraction $path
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
    set result [merge::run [file join $cases fingers.spice] $extraction [file join $folder merged.spice]]
    list [near [lindex $result 3] 0.05e-15] [near [lindex $result 2] 12.05e-15]
} -result {ok ok}

# RESISTOR BODIES

proc pair_total {byname pair} {
    set total 0.0
    foreach {name element} $byname {
        if {[dict get $element model] eq "c" && [lsort [dict get $element nodes]] eq $pair} {
            set total [expr {$total + [dict get $element parameters value]}]
        }
    }
    return $total
}

test merge-body-nets {each body is named as the extracted netlist names it, negative coordinates too} -body {
    set bodies [merge::bodies $extraction]
    lmap net [lsort [dict keys $bodies]] {list $net [dict get $bodies $net]}
} -result {{net_1_5_2 X4} {net_3_2_5 X5} {net_n0_5_4 X6}}

test merge-body-capacitor {a body's capacitance goes half to each end of its own segment, then along the chain} -body {
    set byname [merged]
    list [near [pair_total $byname {DCOUT RFN}] 1.5e-15] [near [pair_total $byname {RFN bias}] 0.5e-15]
} -result {ok ok}

test merge-body-ties {no tie-off of a body is left} -body {
    lsearch -all -inline [dict keys [merged]] Rfloat*
} -result {}

test merge-stray-tie {a tie-off on a net that is no body fails} -body {
    lassign [merge::read [file join $cases fingers.spice]] header elements
    lappend elements [merge::element "Rfloat9 stray 0 1e15"]
    merge::fold_bodies $elements [merge::bodies $extraction]
} -returnCodes error -result {merge: tie-off on stray, which is no rhigh body}

test merge-untied-body {a body with no tie-off fails} -body {
    lassign [merge::read [file join $cases fingers.spice]] header elements
    merge::fold_bodies [lsearch -all -inline -not -regexp $elements {Rfloat1 }] [merge::bodies $extraction]
} -returnCodes error -result {merge: rhigh body net_3_2_5 of X5 has no tie-off in the netlist}

test merge-body-unknown-segment {a body whose terminals name no segment of flat.spice fails} -setup {
    set other [file join $folder other]
    file mkdir $other
    file copy -force [file join $extraction flat.ext] $other
    set channel [open [file join $other flat.spice] w]
    puts $channel "X4 label1x a_1_1# label0x rhigh l=7u w=0.5u"
    close $channel
} -body {
    merge::bodies $other
} -returnCodes error -match glob -result {merge: no rhigh in flat.spice between *}

test merge-body-missing {a missing extraction folder fails} -body {
    merge::bodies [file join $folder none]
} -returnCodes error -match glob -result {merge: cannot read *flat.ext}

# WIRING REPORT

test merge-wiring {the wiring of a named net adds every capacitor on it, in either order} -body {
    set result [merge::run [file join $cases fingers.spice] $extraction [file join $folder merged.spice] {RFP RFN}]
    set wiring [lindex $result 4]
    list [near [dict get $wiring RFP] 6e-15] [near [dict get $wiring RFN] 6e-15]
} -result {ok ok}

test merge-wiring-missing {a named net that is not in the netlist fails} -body {
    merge::run [file join $cases fingers.spice] $extraction [file join $folder merged.spice] {nosuch}
} -returnCodes error -result {merge: no net nosuch in the netlist}

# FAILURES

test merge-missing {a missing netlist fails} -body {
    merge::run [file join $cases no_such.spice] $extraction [file join $folder merged.spice]
} -returnCodes error -match glob -result {merge: cannot read *}

test merge-garbled {an unparsed line fails} -body {
    merge::run [file join $cases garbled.spice] $extraction [file join $folder merged.spice]
} -returnCodes error -match glob -result {merge: *}

test merge-number {a value without a known unit fails} -body {
    merge::number 3.3q
} -returnCodes error -result {merge: not a number: 3.3q}

file delete -force $folder
cleanupTests
