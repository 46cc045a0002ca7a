package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
set cases [file join $root tests cases]
set folder [file join /tmp saverect-bench-[pid]]
file mkdir $folder

# Runs a bench on a netlist of tests/cases, with more signoff variables if
# given, and returns its exit code and the last line of its error output. These
# runs fail before ngspice starts.
proc bench {name netlist {more {}}} {
    global root folder env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env [list SIGNOFF_HEADER [file join $root tests cases hierarchical.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD 4.0 SIGNOFF_CORNER typical {*}$more]
    set code [catch {exec tclsh [file join $root benches $name.tcl] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

foreach name {rect startup recover} {
    test bench-$name-missing-netlist "$name fails on a missing netlist" -body {
        bench $name [file join $cases no_such_netlist.spice]
    } -match glob -result [list 1 "$name: SIGNOFF_NETLIST names *, which cannot be read"]

    test bench-$name-garbled-netlist "$name fails on a garbled netlist" -body {
        bench $name [file join $cases garbled.spice]
    } -result [list 1 "$name: netlist: .subckt saverect has no .ends"]

    test bench-$name-two-switches "$name fails on two candidate switches" -body {
        bench $name [file join $cases two_switches.spice]
    } -match glob -result [list 1 "$name: netlist: 2 candidate switches between RFP and DCOUT*"]

    test bench-$name-no-start "$name fails on a macro without START" -body {
        bench $name [file join $cases hierarchical.spice]
    } -result [list 1 "$name: netlist: no START net (start, xsup.start or xsup_start)"]
}

test bench-recover-no-loss {recover fails without the length of the loss} -body {
    bench recover [file join $cases supervised.spice]
} -result {1 {recover: SIGNOFF_LOSS is not set}}

test bench-recover-garbled-loss {recover fails on a loss that is no whole number of periods} -body {
    bench recover [file join $cases supervised.spice] {SIGNOFF_LOSS twenty}
} -result {1 {recover: SIGNOFF_LOSS is 'twenty', not a whole number above 0}}

test bench-recover-no-after {recover fails without the periods from the release to the loss} -body {
    bench recover [file join $cases supervised.spice] {SIGNOFF_LOSS 20}
} -result {1 {recover: SIGNOFF_AFTER is not set}}

test bench-recover-garbled-after {recover fails on periods after the release that are no whole number} -body {
    bench recover [file join $cases supervised.spice] {SIGNOFF_LOSS 20 SIGNOFF_AFTER 1.5}
} -result {1 {recover: SIGNOFF_AFTER is '1.5', not a whole number above 0}}

# PRESET RETRY
# The session and the search are stubbed, so each preset's outcome is chosen
# by the test. Each case records the held presets in order.

foreach part {netlist wave deck search bench} {
    source [file join $root benches lib $part.tcl]
}

proc retry {outcomes} {
    global folder tried
    set tried {}
    set ::outcomes $outcomes
    rename deck::write saved_write
    rename deck::start saved_start
    rename deck::command saved_command
    rename deck::finish saved_finish
    rename search::run saved_run
    proc deck::write {path options} {
        lappend ::tried [dict get $options dcout]
    }
    proc deck::start {deck directory} {
        return session
    }
    proc deck::command {session text} {
        return {}
    }
    proc deck::finish {session} {
        return 0.0
    }
    proc search::run {session target options} {
        set outcome [lindex $::outcomes [expr {[llength $::tried] - 1}]]
        if {$outcome ne "ok"} {
            error $outcome
        }
        return [dict create periods 36]
    }
    set code [catch {
        bench::held_search [file join $folder retry.sp] [dict create target 4.0 vectors v(dcout) \
            report {apply {{line} {}}}] 1.3 1.8 240
    } result]
    rename deck::write {}
    rename deck::start {}
    rename deck::command {}
    rename deck::finish {}
    rename search::run {}
    rename saved_write deck::write
    rename saved_start deck::start
    rename saved_command deck::command
    rename saved_finish deck::finish
    rename saved_run search::run
    return [list $code $tried [expr {$code ? $result : [lindex $result 1]}]]
}

test bench-retry-first {a preset that solves is used at once} -body {
    retry {ok}
} -result {0 1.8 {periods 36}}

test bench-retry-lower-higher {a failed operating point is held 2 % lower, then 2 % higher} -body {
    retry {{ngspice: Warning: Dynamic gmin stepping failed} {ngspice: Error: no convergence in the operating point} ok}
} -result {0 {1.8 1.764 1.836} {periods 36}}

test bench-retry-exhausted {a third failed operating point fails} -body {
    retry {{ngspice: gmin stepping failed} {ngspice: gmin stepping failed} {ngspice: gmin stepping failed}}
} -result {1 {1.8 1.764 1.836} {ngspice: gmin stepping failed}}

test bench-retry-search {a failed search is not retried} -body {
    retry {{search: not settled within 240 periods} ok}
} -result {1 1.8 {search: not settled within 240 periods}}

# SETTLEMENT
# The window's figures are stubbed, one list of amplitude, DCOUT and drift a
# check, and the pauses and report lines are recorded. The run has paused at
# period 130, 60 periods after the return at period 70, on a 3.4 Vpp target.

proc settle {figures total} {
    set ::figures $figures
    set ::advanced {}
    set ::lines {}
    rename search::window_figures saved_figures
    rename deck::advance saved_advance
    rename report saved_report
    proc search::window_figures {session periods} {
        set result [lindex $::figures 0]
        set ::figures [lrange $::figures 1 end]
        return $result
    }
    proc deck::advance {session periods} {
        lappend ::advanced $periods
    }
    proc report {line} {
        lappend ::lines $line
    }
    set code [catch {bench::settle session 130 3.4 4 $total 70 "after the return"} result]
    rename search::window_figures {}
    rename deck::advance {}
    rename report {}
    rename saved_figures search::window_figures
    rename saved_advance deck::advance
    rename saved_report report
    return [list $code $result $::advanced [lindex $::lines 0]]
}

test bench-settle {the first window on target and settled ends the run} -body {
    settle {{3.42 1.49 0.02} {3.40 1.49 0.3} {3.41 1.49 -0.05} {3.40 1.49 0.0}} 270
} -result {0 138 {134 138} {period 60 after the return: vin_pp 3.4200 V, dcout 1.4900 V, drift +0.020 %}}

test bench-settle-limit {a run that has not settled by its last period fails} -body {
    settle {{3.40 1.49 0.3} {3.40 1.49 -0.2} {3.40 1.49 0.15} {3.40 1.49 0.0}} 138
} -result {1 {DCOUT not settled within 68 periods after the return} {134 138} {period 60 after the return: vin_pp 3.4000 V, dcout 1.4900 V, drift +0.300 %}}

file delete -force $folder
cleanupTests
