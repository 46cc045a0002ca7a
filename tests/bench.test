package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
set cases [file join $root tests cases]
set folder [file join /tmp saverect-bench-[pid]]
file mkdir $folder

# Runs a bench on a netlist of tests/cases and returns its exit code and the
# last line of its error output. These netlists fail before ngspice starts.
proc bench {name netlist} {
    global root folder env
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $root tests cases hierarchical.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD 4.0 SIGNOFF_CORNER typical]
    set code [catch {exec tclsh [file join $root benches $name.tcl] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

foreach name {rect startup} {
    test bench-$name-missing-netlist "$name fails on a missing netlist" -body {
        bench $name [file join $cases no_such_netlist.spice]
    } -match glob -result [list 1 "$name: SIGNOFF_NETLIST names *, which cannot be read"]

    test bench-$name-garbled-netlist "$name fails on a garbled netlist" -body {
        bench $name [file join $cases garbled.spice]
    } -result [list 1 "$name: netlist: .subckt saverect has no .ends"]

    test bench-$name-two-switches "$name fails on two candidate switches" -body {
        bench $name [file join $cases two_switches.spice]
    } -match glob -result [list 1 "$name: netlist: 2 candidate switches between RFP and DCOUT*"]
}

file delete -force $folder
cleanupTests
