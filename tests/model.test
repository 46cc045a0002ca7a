package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib model.tcl]

set folder [file join /tmp saverect-model-[pid]]
file mkdir $folder
set measured [dict create ron_high 17.6 t_on 1.6e-9 t_late 0.38e-9 v_knee 0.7 ron_low 10.1 v_low 2.0 vth_low 0.41 \
    iq_static 31.7e-6 c_gate 1.12e-12 v_iq 1.82 g_rf 21e-6 c_rf 1.5e-12 iq 86.9e-6 seconds 55]

# CARD

test model-card {the card holds the model's parameters and nothing else} -body {
    set card [model::card $measured]
    list [dict keys $card] [dict get $card t_on] [dict get $card ron_high]
} -result {{ron_high t_on t_late v_knee ron_low v_low vth_low iq_static c_gate v_iq g_rf c_rf} 1.6e-9 17.6}

test model-card-early {an early opening becomes the shortest lag} -body {
    dict get [model::card [dict replace $measured t_late -0.1e-9]] t_late
} -result 1e-11

test model-card-missing {a missing parameter fails} -body {
    model::card [dict remove $measured c_gate]
} -returnCodes error -result {model: no measured c_gate}

test model-card-garbled {a parameter that is no number fails} -body {
    model::card [dict replace $measured ron_low nan]
} -returnCodes error -result {model: ron_low is 'nan', not a number}

# NETLIST

test model-netlist {the netlist wraps the compiled model in saverect's ports} -body {
    set path [file join $folder model.spice]
    model::write_netlist $path [model::card $measured]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line -inline {^\.subckt .*$} $text] [regexp -line -inline {^N.*$} $text] \
        [regexp -line -inline {^\+ t_on=.*$} $text]
} -result {{{.subckt saverect RFP RFN DCOUT VSS}} {{Nrectifier RFP RFN DCOUT VSS saverect_fit}} {{+ t_on=1.6e-09}}}

test model-compiled-missing {a missing compiled model fails} -body {
    set model::compiled [file join $folder absent.osdi]
    model::compiled
} -returnCodes error -match glob -result {the compiled model * is missing, and make model builds it}

file delete -force $folder
cleanupTests
