namespace eval bench {
    variable name bench
}

proc report {line} {
    puts "$bench::name: $line"
    flush stdout
}

proc fail {message} {
    global seconds
    if {[info exists seconds]} {
        report [format "CPU %.1f s in ngspice, %.1f s in Tcl" $seconds [deck::own_cpu_seconds]]
    }
    puts stderr "$bench::name: $message"
    exit 1
}

# The setting of the run and the macro read from its netlist, or a failed run.
proc bench::start {label} {
    variable name
    set name $label
    if {[catch {
        set setting [deck::environment]
        set macro [netlist::macro [dict get $setting netlist]]
    } message]} {
        fail $message
    }
    return [list $setting $macro]
}

# Every vector of a slice on the bench grid, n samples from start, keyed by name.
proc bench::waves {data vectors start n} {
    set waves [dict create]
    set resampled [wave::resample_all [lindex $data 0] [lrange $data 1 end] $start [deck::step] $n]
    foreach vector $vectors values $resampled {
        dict set waves $vector $values
    }
    return $waves
}

# Runs body in the caller with an ngspice session on deck, held in the
# caller's variable session, and ends the session whatever happens. An error
# in the body fails the bench.
proc bench::simulate {deck body} {
    global seconds
    upvar 1 session session
    set session ""
    if {[catch {
        set session [deck::start $deck [file dirname $deck]]
        uplevel 1 $body
        set seconds [deck::finish $session]
        set session ""
    } message]} {
        if {$session ne ""} {
            catch {set seconds [deck::finish $session]}
        }
        fail $message
    }
}
