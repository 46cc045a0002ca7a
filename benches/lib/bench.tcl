namespace eval bench {
    variable name bench
    variable clamp_margin 0.002   ;# of the target, above it
    variable clamp_conductance 10 ;# S
}

proc report {line} {
    puts "$bench::name: $line"
    flush stdout
}

proc fail {message} {
    global seconds
    if {[info exists seconds]} {
        bench::report_cpu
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

# Runs body in the caller, which opens an ngspice session in its variable
# session, and ends the session whatever happens. An error in the body fails
# the bench.
proc bench::simulate {body} {
    global seconds
    upvar 1 session session
    set session ""
    if {[catch {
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

# COIL TEST CIRCUIT

# Writes the coil test circuit, opens an ngspice session on it and runs the
# search from DCOUT held at guess and the EMF emf, for at most total periods.
# Returns the open session and the search's dict. Options are those of
# bench::coil. An error ends the session and passes on.
proc bench::held_search {path options emf guess total} {
    set target [dict get $options target]
    set vectors [dict get $options vectors]
    set report [expr {[dict exists $options report] ? [dict get $options report] : "report"}]

    # The operating point with DCOUT held fails to solve at a few isolated
    # presets (2.07 V at typical on the extracted core, where 2.02 and 2.10 V
    # solve), so a failed one is tried again 2 % lower, then 2 % higher.
    foreach scale {1.0 0.98 1.02} {
        set dcout [expr {$scale * $guess}]
        deck::write $path [dict merge $options [dict create emf [format %.4g $emf] dcout [format %.4g $dcout]]]
        set session [deck::start $path [file dirname $path]]
        if {[catch {
            deck::command $session "save [join [lsort -unique [list {*}$vectors i(vhold) v(load)]] { }]"
            set result [search::run $session $target [dict create emf $emf dcout $dcout total $total \
                report $report]]
        } message details]} {
            catch {deck::finish $session}
            if {[string match "search: *" $message] || ![regexp -nocase {operating point|stepping|initial timepoint} $message]
                    || $scale == 1.02} {
                return -options $details $message
            }
            {*}$report [format "no operating point with DCOUT held at %.4f V (%s), so it is held at another preset" \
                $dcout $message]
            continue
        }
        return [list $session $result]
    }
}

# Runs the coil test circuit around one netlist of saverect until the search
# settles it at the amplitude target, and returns the settled window: a dict of
# waves (each vector on the bench grid, keyed by name), result (the search's
# dict), start (s) and seconds (ngspice CPU). Options are those of deck::write
# less emf and dcout, plus target (Vpp), vectors, and optionally window (the
# file name of the slice) and report. An error ends the session and passes on.
proc bench::coil {path options} {
    set target [dict get $options target]
    set load [expr {[dict exists $options load] ? [dict get $options load] : 2000.0}]
    set vectors [dict get $options vectors]
    set window [expr {[dict exists $options window] ? [dict get $options window] : "window.txt"}]
    set report [expr {[dict exists $options report] ? [dict get $options report] : "report"}]
    set search::load $load

    # First guesses from the 2 kohm design point, scaled to the load
    set emf [expr {$target / 3.0 * max(1.0, pow(2000.0 / $load, 0.5))}]
    set guess [expr {0.45 * $target * min(1.0, pow($load / 2000.0, 0.1))}]

    lassign [held_search $path [dict merge $options [dict create load $load]] $emf $guess \
        [expr {240 * [search::stretch]}]] session result
    if {[catch {
        set count [dict get $result periods]
        set start [expr {($count - $search::window) * [deck::period]}]
        set data [deck::slice $session [file join [file dirname $path] $window] $vectors $start]
    } message details]} {
        catch {deck::finish $session}
        return -options $details $message
    }
    set seconds [deck::finish $session]
    set n [expr {$search::window * $deck::samples}]
    return [dict create waves [wave::named $data $vectors $start [deck::step] $n] result $result start $start \
        seconds $seconds]
}

# Runs the coil test circuit as bench::coil does, with the vectors that
# efficiency needs, and returns pce, vce, dcout, vin_pp and seconds.
proc bench::efficiency {path options} {
    set load [expr {[dict exists $options load] ? [dict get $options load] : 2000.0}]
    set run [coil $path [dict merge $options [dict create vectors {v(rfp) v(rfn) v(dcout) i(vsense_rf)}]]]
    set waves [dict get $run waves]
    set dcout [dict get $waves v(dcout)]
    set differential [wave::difference [dict get $waves v(rfp)] [dict get $waves v(rfn)]]
    return [dict create pce [wave::pce_pct $dcout $differential [dict get $waves i(vsense_rf)] $load] \
        vce [wave::vce_pct $dcout $differential] dcout [wave::mean $dcout] vin_pp [wave::span $differential] \
        seconds [dict get $run seconds]]
}

# AMPLITUDE CLAMP

# The clamp sits just inside the tolerance above the target, so that it
# bounds passive conduction and leaves the engaged amplitude alone.
proc bench::clamp_voltage {target} {
    variable clamp_margin
    return [expr {$target / 2.0 * (1.0 + $clamp_margin)}]
}

# FROM REST

# Sets the run that follows the search to start from rest at the EMF emf, with
# the tank clamped at clamp by a clamp of kind parameter or source (see
# deck::write). A parameter takes effect only through reset, which also undoes
# every alter, so a source clamp is set after it.
proc bench::rest {session emf clamp kind} {
    variable clamp_conductance
    set parameters [dict create hold 1e12 dcout_preset 0 emf [format %.6g $emf]]
    if {$kind eq "parameter"} {
        dict set parameters clamp [format %.6g $clamp]
        dict set parameters clamp_g $clamp_conductance
    }
    deck::command $session [join [lmap {name value} $parameters {format "alterparam %s=%s" $name $value}] \n]
    deck::command $session "reset"
    if {$kind eq "source"} {
        deck::alter $session vclamp $clamp
        deck::alter $session vclamp_g $clamp_conductance
    }
}

# RUN TO SETTLEMENT

# Goes on from periods, where the run has paused, in steps of every periods
# until its last window has the target amplitude and a settled DCOUT, at most
# to period total. Progress lines count periods from period origin and end in
# phrase. Returns the periods run.
proc bench::settle {session periods target every total origin phrase} {
    while {1} {
        lassign [search::window_figures $session $periods] amplitude mean drift
        report [format "period %d %s: vin_pp %.4f V, dcout %.4f V, drift %+.3f %%" \
            [expr {$periods - $origin}] $phrase $amplitude $mean $drift]
        if {[search::within $amplitude $target] && [search::settled $drift]} {
            return $periods
        }
        incr periods $every
        if {$periods > $total} {
            error "DCOUT not settled within [expr {$total - $origin}] periods $phrase"
        }
        deck::advance $session $periods
    }
}

# REPORT

# Lines on START's release at sample released of dcout, against judged periods
# from sample first. Sample 0 lies at period origin of the lines.
proc bench::report_release {released dcout step first samples origin phrase} {
    report [format "START released in period %d %s, at DCOUT %.4f V" \
        [expr {$released / $samples - $origin}] $phrase [lindex $dcout $released]]
    if {![wave::handed_over $released $step $first]} {
        report [format "engage_pct scores 0, since START was not released before the judged periods,\
            which begin in period %d %s" [expr {$first / $samples - $origin}] $phrase]
    }
}

proc bench::report_clean {clean periods origin phrase} {
    if {$clean < $periods} {
        report "clean gate edges from period [expr {$clean - $origin}] $phrase"
    } else {
        report "no period of clean gate edges in [expr {$periods - $origin}] periods $phrase"
    }
}

proc bench::report_cpu {} {
    global seconds
    report [format "CPU %.1f s in ngspice, %.1f s in Tcl" $seconds [deck::own_cpu_seconds]]
}
