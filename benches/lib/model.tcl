namespace eval model {
    variable names {ron_high t_on t_late v_knee ron_low v_low vth_low iq_static c_gate v_iq g_rf c_rf}
    variable shortest 10e-12 ;# s, the shortest lag the model takes
    variable compiled build/model/saverect.osdi
}

# The compiled model, from the project's root, or an error
proc model::compiled {} {
    variable compiled
    set path [file normalize $compiled]
    if {![file readable $path]} {
        error "the compiled model $compiled is missing, and make model builds it"
    }
    return $path
}

# The model's parameters from the measured ones. A lag cannot be negative, so
# an edge measured early is taken as the shortest lag.
proc model::card {measured} {
    variable names
    variable shortest
    set card [dict create]
    foreach name $names {
        if {![dict exists $measured $name]} {
            error "model: no measured $name"
        }
        set value [dict get $measured $name]
        if {![string is double -strict $value] || $value != $value} {
            error "model: $name is '$value', not a number"
        }
        if {$name in {t_on t_late}} {
            set value [expr {max($value, $shortest)}]
        }
        dict set card $name $value
    }
    return $card
}

# Writes a netlist of saverect that is the model alone
proc model::write_netlist {path card} {
    set text ".subckt saverect RFP RFN DCOUT VSS\nNrectifier RFP RFN DCOUT VSS saverect_fit\n.ends saverect\n\n"
    append text ".model saverect_fit saverect_model"
    dict for {name value} $card {
        append text "\n+ $name=[format %.6g $value]"
    }
    append text "\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
