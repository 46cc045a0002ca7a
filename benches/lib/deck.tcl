namespace eval deck {
    variable carrier 13.56e6      ;# of the design
    variable frequency $carrier   ;# of the test circuit, which a sweep moves
    variable inductance 1e-6      ;# coil
    variable coil_resistance 4.26 ;# Q of 20 at 13.56 MHz
    variable source_resistance 10
    variable samples 3687 ;# a period in steps of about 20 ps
    variable coarsening 1 ;# largest time step, in grid steps
    # ngspice expands PDK_ROOT from the environment, as the kit's own start-up file expects
    variable osdi {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}
    variable sessions
    array set sessions {}
}

proc deck::period {} {
    variable frequency
    return [expr {1.0 / $frequency}]
}

proc deck::step {} {
    variable samples
    return [expr {[period] / $samples}]
}

# The tuning capacitor resonates with the coil at the carrier.
proc deck::tuning {} {
    variable frequency
    variable inductance
    return [expr {1.0 / (pow(2 * acos(-1) * $frequency, 2) * $inductance)}]
}

proc deck::largest_step {} {
    variable coarsening
    return [expr {$coarsening * [step]}]
}

# ngspice name of a macro net as seen from the bench
proc deck::node {net} {
    if {$net in {vss 0}} {
        return 0
    }
    if {$net in {rfp rfn dcout}} {
        return $net
    }
    return xdut.$net
}

proc deck::probe {device} {
    return "@n.xdut.$device.nsg13_hv_pmos\[ids\]"
}

# ENVIRONMENT

# The variables that signoff sets for a command bench, checked
proc deck::environment {} {
    global env
    foreach name {PDK_ROOT SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd', not an amplitude"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            error "$name names $env($name), which cannot be read"
        }
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR names $env(SIGNOFF_DIR), which is no folder"
    }
    return [dict create header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] directory [file normalize $env(SIGNOFF_DIR)] \
        vdd $vdd corner $env(SIGNOFF_CORNER)]
}

# A signoff parameter of the row's at, which must be a whole number above 0.
# signoff gives it as 20 from the row and as 20.0 from --at.
proc deck::whole_parameter {name} {
    global env
    set variable SIGNOFF_[string toupper $name]
    if {![info exists env($variable)] || $env($variable) eq ""} {
        error "$variable is not set"
    }
    set value $env($variable)
    if {![regexp {^0*([1-9][0-9]*)(\.0*)?$} $value -> whole]} {
        error "$variable is '$value', not a whole number above 0"
    }
    return $whole
}

proc deck::own_cpu_seconds {} {
    set channel [open /proc/[pid]/stat]
    set fields [split [lindex [split [::read $channel] )] end]]
    close $channel
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}

# TEST CIRCUIT

# Writes the coil test circuit around the macro. Options: title, header,
# netlist, ports (of saverect, in order), emf (peak-to-peak EMF), dcout (the
# voltage that holds DCOUT), and optionally load (ohm, 2 kohm unless given),
# osdi (more compiled models to load) and clamp, which adds the amplitude
# clamp: "parameter" for one set by alterparam and reset, "source" for one set
# by alter within a running transient.
proc deck::write {path options} {
    variable frequency
    variable osdi
    variable inductance
    variable coil_resistance
    variable source_resistance
    set omega [format %.10g [expr {2 * acos(-1) * $frequency}]]
    set clamp [expr {[dict exists $options clamp] ? [dict get $options clamp] : ""}]
    if {$clamp ni {"" parameter source}} {
        error "deck: no clamp of kind '$clamp'"
    }
    set load [expr {[dict exists $options load] ? [dict get $options load] : 2000.0}]
    set models [list $osdi]
    if {[dict exists $options osdi]} {
        lappend models {*}[dict get $options osdi]
    }

    set text "* [dict get $options title]\n"
    append text ".include [dict get $options header]\n"
    append text ".include [dict get $options netlist]\n\n"

    append text "* TEST CIRCUIT\n"
    append text ".param emf=[dict get $options emf] dcout_preset=[dict get $options dcout] hold=1\n"
    append text "Vsetpoint setpoint 0 dc {emf/2}\n"
    append text "Bemf emf_p rfn v=v(setpoint)*sin($omega*time)\n"
    append text "Rsource emf_p coil_a [format %.4g $source_resistance]\n"
    append text "Lcoil coil_a coil_b [format %.4g $inductance]\n"
    append text "Rcoil coil_b tank [format %.4g $coil_resistance]\n"
    append text "Ctune tank rfn [format %.4gp [expr {1e12 * [tuning]}]]\n"
    append text "* The coil floats, so a large resistor gives it a DC path.\n"
    append text "Rfloat rfn 0 10meg\n"
    append text "Vsense_rf tank rfp 0\n"
    append text "xdut [lmap port [dict get $options ports] {node $port}] saverect\n"
    append text "Vsense_out dcout load 0\n"
    append text "Cload load 0 1n\n"
    append text "Rload load 0 [format %.6g $load]\n"
    append text "* The search holds DCOUT through Rhold, then opens it.\n"
    append text "Vhold hold 0 dc {dcout_preset}\n"
    append text "Rhold hold load {hold}\n"
    if {$clamp eq "parameter"} {
        append text "\n* AMPLITUDE CLAMP\n"
        append text "* A conductance across the tank above the clamp voltage, off while clamp_g is 0\n"
        append text ".param clamp=1 clamp_g=0\n"
        append text "Bclamp tank rfn i={clamp_g}*(max(v(tank,rfn)-{clamp},0)+min(v(tank,rfn)+{clamp},0))\n"
    } elseif {$clamp eq "source"} {
        append text "\n* AMPLITUDE CLAMP\n"
        append text "* A conductance across the tank above the clamp voltage, off while Vclamp_g is 0.\n"
        append text "* Parameters are fixed once a transient runs, so both follow sources that alter can set.\n"
        append text "Vclamp clamp 0 dc 1\n"
        append text "Vclamp_g clamp_g 0 dc 0\n"
        append text "Vsense_clamp tank clamp_tank 0\n"
        append text "Bclamp clamp_tank rfn i=v(clamp_g)*(max(v(clamp_tank,rfn)-v(clamp),0)+min(v(clamp_tank,rfn)+v(clamp),0))\n"
    }
    append text "\n.control\nset num_threads=1\n"
    foreach model $models {
        append text "pre_osdi $model\n"
    }
    append text ".endc\n.end\n"

    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# NGSPICE SESSION

proc deck::start {deck directory} {
    variable sessions
    set here [pwd]
    cd $directory
    set channel [open "|ngspice -p [file tail $deck] 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line
    set sessions($channel,log) [open [file join $directory ngspice.log] w]
    set sessions($channel,directory) $directory
    set sessions($channel,stop) ""
    command $channel "echo loaded"
    return $channel
}

proc deck::directory {session} {
    variable sessions
    return $sessions($session,directory)
}

# Sends commands and returns what ngspice printed. Any sign of a failed
# simulation is an error.
proc deck::command {session text} {
    variable sessions
    set log $sessions($session,log)
    puts $session $text
    puts $session "echo @@done"
    set lines {}
    while {1} {
        if {[gets $session line] < 0} {
            error "ngspice ended unexpectedly; see [file join $sessions($session,directory) ngspice.log]"
        }
        puts $log $line
        if {[regexp {^(ngspice \d+ -> )?@@done$} $line]} {
            break
        }
        # ngspice repeats each command after its prompt
        if {![regexp {^ngspice \d+ -> } $line]} {
            lappend lines $line
        }
    }
    flush $log
    set paused [expr {[lsearch -regexp $lines {condition met: stop}] >= 0}]
    set line [failed_line $lines $paused]
    if {$line ne ""} {
        error "ngspice: [string trim $line]"
    }
    return $lines
}

# The first line of a command's output that voids the run, or nothing. A
# singular matrix or a failed stepping counts as a step on the way to the
# operating point only before the line that reports it found. The
# supervisor's hysteresis makes the operating point bistable, so a stepping
# that fails before the transient one succeeds is the usual case. The same
# warning after that line comes from the run itself and voids it.
proc deck::failed_line {lines paused} {
    set found [lsearch -regexp $lines {(?i)stepping completed|transient op finished successfully}]
    set index 0
    foreach line $lines {
        if {[failure $line $paused [expr {$index < $found}]]} {
            return $line
        }
        incr index
    }
    return ""
}

# A run paused by a stop condition reports itself as interrupted, and the
# kit's RF models name a model type that this ngspice ignores. Warnings of the
# operating-point search pass only while it is still searching.
proc deck::failure {line paused {searching 0}} {
    if {[string match "@@*" $line]} {
        return 0
    }
    if {[regexp -nocase {unknown model type pspnqs103va} $line]} {
        return 0
    }
    if {$paused && [regexp -nocase {^\s*(tran )?simulation interrupted\s*$|pause requested} $line]} {
        return 0
    }
    if {$searching && [regexp -nocase {^\s*warning: ((dynamic |true )?gmin stepping failed|source stepping failed|singular matrix:.*)\s*$} $line]} {
        return 0
    }
    return [regexp -nocase {error|too small|singular|abort|interrupt|non-existent|no such|not found|cannot|can't|unknown|fail} $line]
}

# Values that ngspice printed as "name = number", leaving out nan and inf
proc deck::printed {lines} {
    set values [dict create]
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]
                && $value == $value && abs($value) < 1e300} {
            dict set values $name $value
        }
    }
    return $values
}

proc deck::value {session expression} {
    set values [printed [command $session "print $expression"]]
    if {![dict exists $values $expression]} {
        error "ngspice printed no value of $expression"
    }
    return [dict get $values $expression]
}

proc deck::cpu_seconds {session} {
    set channel [open /proc/[pid $session]/stat]
    set fields [split [lindex [split [::read $channel] )] end]]
    close $channel
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}

proc deck::finish {session} {
    variable sessions
    set seconds [cpu_seconds $session]
    puts $session quit
    while {[gets $session line] >= 0} {
        puts $sessions($session,log) $line
    }
    catch {close $session}
    close $sessions($session,log)
    array unset sessions $session,*
    return $seconds
}

# RUNNING

# Starts a transient of at most total periods that pauses after stop periods.
# Without uic, it starts from the operating point with DCOUT held. A pause
# comes at most one step after the start of a period.
proc deck::transient {session stop total {start ""}} {
    set step [format %.6g [step]]
    set commands [list [stop_command $stop]]
    lappend commands "tran $step [format %.9g [expr {$total * [period]}]] 0 [format %.6g [largest_step]] $start"
    paused $session [command $session [join $commands \n]]
}

# A stop condition stays set after it has paused the run. "delete all" would
# also drop the save list, so only the spent condition is deleted.
proc deck::advance {session stop} {
    variable sessions
    set commands {}
    if {$sessions($session,stop) ne ""} {
        lappend commands "delete $sessions($session,stop)"
    }
    lappend commands [stop_command $stop] resume
    paused $session [command $session [join $commands \n]]
}

proc deck::stop_command {stop} {
    return "stop when time > [format %.9g [expr {$stop * [period]}]]"
}

proc deck::paused {session lines} {
    variable sessions
    set sessions($session,stop) ""
    foreach line $lines {
        if {[regexp {^\s*(\d+)\s*:\s*condition met: stop} $line -> number]} {
            set sessions($session,stop) $number
        }
    }
}

# Whole periods simulated so far
proc deck::periods {session} {
    return [expr {int(floor([value $session {time[length(time)-1]}] / [period] + 1e-6))}]
}

proc deck::alter {session source value} {
    command $session "alter $source dc=[format %.8g $value]"
}

proc deck::release {session} {
    command $session "alter rhold 1e12"
}

proc deck::hold {session} {
    command $session "alter rhold 1"
}

proc deck::current_plot {session} {
    set lines [command $session {echo @@plot $curplot}]
    set line [lsearch -inline -regexp $lines {^@@plot \S+$}]
    if {$line eq ""} {
        error "ngspice named no current plot"
    }
    return [lindex $line 1]
}

# Writes the vectors from two steps before start onwards, so that a point lies
# before start, and reads them back. The slice goes through a plot of its own,
# so that wrdata writes the slice and not the whole run.
proc deck::slice {session path vectors start} {
    set run [current_plot $session]
    set commands [list \
        "let window_mask = time ge [format %.9g [expr {$start - 2 * [largest_step]}]]" \
        "let window_first = floor(length(time) - mean(window_mask) * length(time) + 0.5)" \
        "let window_last = length(time) - 1" \
        "let window_0 = time\[window_first,window_last\]"]
    set index 0
    foreach vector $vectors {
        incr index
        lappend commands "let window_$index = $vector"
        lappend commands "let window_$index = window_$index\[window_first,window_last\]"
    }
    lappend commands "setplot new"
    command $session [join $commands \n]
    set plot [current_plot $session]

    set commands {}
    set names {}
    for {set i 0} {$i <= [llength $vectors]} {incr i} {
        lappend commands "let window_$i = $run.window_$i"
        if {$i} {
            lappend names window_$i
        }
    }
    file delete $path
    lappend commands "setscale window_0" "wrdata [file tail $path] [join $names { }]" \
        "setplot $run" "destroy $plot"
    command $session [join $commands \n]

    # Column names beside the data, for the datasheet plots
    set channel [open [file rootname $path].columns w]
    puts $channel [join [list time {*}$vectors] \n]
    close $channel
    return [wave::read $path [llength $vectors]]
}
