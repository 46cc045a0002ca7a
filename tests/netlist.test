package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib netlist.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# SWITCH FINDER

test netlist-hierarchical-switches {one switch a side through the hierarchy} -body {
    set switches [dict get [netlist::macro [file join $cases hierarchical.spice]] switches]
    list [dict get $switches a devices] [dict get $switches a gate] [dict get $switches a wells] \
        [dict get $switches b devices] [dict get $switches b gate] [dict get $switches b wells]
} -result {xhsw_a.xm1 g_a nw_a xhsw_b.xm1 g_b nw_b}

test netlist-hierarchical-paths {internal nets and paths are dotted as in ngspice} -body {
    set devices [dict get [netlist::macro [file join $cases hierarchical.spice]] devices]
    lsearch -inline -index 0 $devices xcmp_b.xmn_pull
} -result {xcmp_b.xmn_pull sg13_hv_nmos {g_b rfp vss vss}}

test netlist-extracted-switches {a flat netlist with each switch split in two devices} -body {
    set macro [netlist::macro [file join $cases extracted.spice]]
    set switches [dict get $macro switches]
    list [dict get $macro ports] [dict get $switches a devices] [dict get $switches a gate] \
        [dict get $switches b devices] [dict get $switches b gate]
} -result {{dcout rfn rfp vss} {x0 x1} a_120_80# {x5 x6} a_900_80#}

test netlist-terminal-pairs {device stress pairs leave out capacitors} -body {
    set devices [dict get [netlist::macro [file join $cases extracted.spice]] devices]
    set pairs [netlist::terminal_pairs $devices]
    list [expr {{a_120_80# rfn} in $pairs}] [expr {{a_120_80# dcout} in $pairs}] [llength $pairs]
} -result {0 1 18}

# START

test netlist-start-hierarchical {START of a schematic is the top-level net} -body {
    netlist::start [dict get [netlist::macro [file join $cases supervised.spice]] devices]
} -result start

test netlist-start-extracted {START labelled inside the supervisor of a flat netlist} -body {
    netlist::start {
        {x3 sg13_hv_pmos {xsup_start a_20_10# dcout dcout}}
        {x7 sg13_hv_nmos {g_a xsup_start rfn vss}}
    }
} -result xsup_start

test netlist-start-missing {a macro without START fails} -body {
    netlist::start [dict get [netlist::macro [file join $cases hierarchical.spice]] devices]
} -returnCodes error -result {netlist: no START net (start, xsup.start or xsup_start)}

test netlist-start-two {two candidate START nets fail} -body {
    netlist::start {
        {x3 sg13_hv_nmos {g_a start vss vss}}
        {x7 sg13_hv_nmos {g_b xsup.start vss vss}}
    }
} -returnCodes error -result {netlist: 2 candidate START nets (start, xsup.start)}

test netlist-start-ungated {a START net on no gate fails} -body {
    netlist::start {{x3 sg13_hv_pmos {start vss dcout dcout}}}
} -returnCodes error -result {netlist: START net start reaches no MOS gate}

# LOW SIDE

test netlist-low-side {the low-side device of each pin has its gate on the other pin} -body {
    set hierarchical [dict get [netlist::macro [file join $cases hierarchical.spice]] low_side]
    set extracted [dict get [netlist::macro [file join $cases extracted.spice]] low_side]
    list [dict get $hierarchical a devices] [dict get $hierarchical b devices] \
        [dict get $extracted a devices] [dict get $extracted a gate] [dict get $extracted b devices]
} -result {xmn_a xmn_b x10 rfn x11}

test netlist-no-low-side {a macro without the low-side pair fails} -body {
    netlist::macro [file join $cases no_low_side.spice]
} -returnCodes error -result {netlist: no sg13_hv_nmos from RFP to VSS with its gate on RFN}

# INPUTS THAT MUST FAIL

test netlist-missing {a missing netlist fails} -body {
    netlist::macro [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist: cannot read *}

test netlist-garbled {a netlist cut short fails} -body {
    netlist::macro [file join $cases garbled.spice]
} -returnCodes error -result {netlist: .subckt saverect has no .ends}

test netlist-no-switch {a side without a switch fails} -body {
    netlist::macro [file join $cases no_switch.spice]
} -returnCodes error -result {netlist: no sg13_hv_pmos switch between RFN and DCOUT}

test netlist-two-switches {two candidate switches on one side fail} -body {
    netlist::macro [file join $cases two_switches.spice]
} -returnCodes error -match glob -result {netlist: 2 candidate switches between RFP and DCOUT*}

test netlist-unknown-cell {a cell neither defined nor in the kit fails} -body {
    netlist::macro [file join $cases unknown_cell.spice]
} -returnCodes error -match glob -result {*missing_hsw, which is neither defined nor a kit device}

test netlist-wrong-ports {a macro with other ports fails} -body {
    netlist::macro [file join $cases wrong_ports.spice]
} -returnCodes error -match glob -result {netlist: saverect has ports rfp rfn dcout vss vdd*}

test netlist-unparsed-line {an element that cannot be read fails} -body {
    netlist::parse ".subckt saverect RFP RFN DCOUT VSS\nQ1 RFP RFN VSS npn13G2\n.ends\n"
} -returnCodes error -match glob -result {netlist: unparsed line: *}

test netlist-no-macro {a netlist without saverect fails} -body {
    netlist::flatten [netlist::parse ".subckt other A B\nR1 A B 1k\n.ends\n"] saverect
} -returnCodes error -result {netlist: no subcircuit saverect}

cleanupTests
