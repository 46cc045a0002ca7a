namespace eval netlist {
    # Subcircuits of the kit that a macro netlist may use without defining them
    variable kit_devices {
        sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos
        cap_cmim cap_rfcmim rsil rppd rhigh ptap1 ntap1 dantenna dpantenna
    }
    variable ports {rfp rfn dcout vss}
}

# READING

proc netlist::logical_lines {text} {
    set lines {}
    foreach raw [split [string map [list \r {}] $text] \n] {
        set line [string trim $raw]
        regsub {\s;.*$} $line {} line
        regsub {\s\$\s.*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist: continuation line with nothing to continue: $raw"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc netlist::element {line} {
    regsub -all {\s*=\s*} [string tolower $line] = line
    set tokens [regexp -all -inline {\S+} $line]
    if {[llength $tokens] < 3} {
        error "netlist: unparsed line: $line"
    }
    set name [lindex $tokens 0]
    set positional {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} {
            break
        }
        lappend positional $token
    }

    switch -- [string index $name 0] {
        x {
            if {[llength $positional] < 2} {
                error "netlist: instance without nodes or subcircuit: $line"
            }
            set nodes [lrange $positional 0 end-1]
            set model [lindex $positional end]
        }
        m {
            if {[llength $positional] < 5} {
                error "netlist: transistor without four nodes and a model: $line"
            }
            set nodes [lrange $positional 0 3]
            set model [lindex $positional 4]
        }
        d {
            if {[llength $positional] < 3} {
                error "netlist: diode without two nodes and a model: $line"
            }
            set nodes [lrange $positional 0 1]
            set model [lindex $positional 2]
        }
        r - c - l - b - v - i {
            set nodes [lrange $positional 0 1]
            set model [string index $name 0]
        }
        e - g {
            if {[llength $positional] < 4} {
                error "netlist: controlled source without four nodes: $line"
            }
            set nodes [lrange $positional 0 3]
            set model [string index $name 0]
        }
        default {
            error "netlist: unparsed line: $line"
        }
    }
    return [list $name $nodes $model]
}

# Returns a dict of subcircuits, each a dict of ports and elements.
proc netlist::parse {text} {
    set subckts [dict create]
    set current ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        switch -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "netlist: .subckt $current has no .ends before $line"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "netlist: .subckt without a name"
                }
                if {[dict exists $subckts $current]} {
                    error "netlist: subcircuit $current is defined twice"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set subckts $current [dict create ports $ports elements {}]
            }
            .ends {
                if {$current eq ""} {
                    error "netlist: .ends without .subckt"
                }
                set current ""
            }
            .param - .model - .global - .end {
            }
            default {
                if {[string index $keyword 0] eq "."} {
                    error "netlist: unexpected control line: $line"
                }
                if {$current eq ""} {
                    error "netlist: element outside a subcircuit: $line"
                }
                dict with subckts $current {
                    lappend elements [element $line]
                }
            }
        }
    }
    if {$current ne ""} {
        error "netlist: .subckt $current has no .ends"
    }
    if {![dict size $subckts]} {
        error "netlist: no subcircuit found"
    }
    return $subckts
}

proc netlist::read {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text]
}

# FLATTENING

# Returns the leaf devices under top, each {path model nodes}. Paths and internal
# nets are dotted as ngspice names them (xhsw_a.xm1, xcmp_a.x), and nets of the
# top cell keep their port names.
proc netlist::flatten {subckts top} {
    set top [string tolower $top]
    if {![dict exists $subckts $top]} {
        error "netlist: no subcircuit $top"
    }
    set map [dict create 0 0]
    foreach port [dict get $subckts $top ports] {
        dict set map $port $port
    }
    set devices {}
    expand $subckts $top "" $map devices 0
    return $devices
}

proc netlist::expand {subckts cell prefix map devicesVar depth} {
    variable kit_devices
    upvar 1 $devicesVar devices
    if {$depth > 20} {
        error "netlist: subcircuit $cell nests too deep"
    }
    foreach element [dict get $subckts $cell elements] {
        lassign $element name nodes model
        set actual {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend actual [dict get $map $node]
            } else {
                lappend actual $prefix$node
            }
        }
        if {[string index $name 0] eq "x" && [dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $actual]} {
                error "netlist: $prefix$name has [llength $actual] nodes, $model has [llength $ports] ports"
            }
            set inner [dict create 0 0]
            foreach port $ports node $actual {
                dict set inner $port $node
            }
            expand $subckts $model $prefix$name. $inner devices [expr {$depth + 1}]
        } elseif {[string index $name 0] eq "x" && $model ni $kit_devices} {
            error "netlist: $prefix$name uses $model, which is neither defined nor a kit device"
        } else {
            lappend devices [list $prefix$name $model $actual]
        }
    }
}

# SWITCHES

# Finds the switch of each RF pin: the sg13_hv_pmos devices whose drain and source
# are that pin and DCOUT. A switch drawn as several devices shares one gate net,
# so devices are grouped by gate, and exactly one group is allowed per pin.
proc netlist::switches {devices} {
    set result [dict create]
    foreach side {a b} pin {rfp rfn} {
        set groups [dict create]
        foreach device $devices {
            lassign $device path model nodes
            if {$model ne "sg13_hv_pmos"} {
                continue
            }
            lassign $nodes drain gate source body
            if {[lsort [list $drain $source]] ne [lsort [list dcout $pin]]} {
                continue
            }
            dict lappend groups $gate [list $path [expr {$drain eq $pin ? "d" : "s"}] $body]
        }
        if {[dict size $groups] == 0} {
            error "netlist: no sg13_hv_pmos switch between [string toupper $pin] and DCOUT"
        }
        if {[dict size $groups] > 1} {
            error "netlist: [dict size $groups] candidate switches between [string toupper $pin] and DCOUT (gates [join [dict keys $groups] {, }])"
        }
        set gate [lindex [dict keys $groups] 0]
        set members [dict get $groups $gate]
        set bodies [lsort -unique [lmap member $members {lindex $member 2}]]
        dict set result $side [dict create pin $pin gate $gate wells $bodies \
            devices [lmap member $members {lindex $member 0}]]
    }
    return $result
}

# Finds the low-side device of each RF pin: the sg13_hv_nmos devices between
# that pin and VSS whose gate is the other pin.
proc netlist::low_side {devices} {
    set result [dict create]
    foreach side {a b} pin {rfp rfn} other {rfn rfp} {
        set members {}
        foreach device $devices {
            lassign $device path model nodes
            lassign $nodes drain gate source
            if {$model eq "sg13_hv_nmos" && $gate eq $other
                    && [lsort [list $drain $source]] eq [lsort [list $pin vss]]} {
                lappend members $path
            }
        }
        if {![llength $members]} {
            error "netlist: no sg13_hv_nmos from [string toupper $pin] to VSS with its gate on [string toupper $other]"
        }
        dict set result $side [dict create pin $pin gate $other devices $members]
    }
    return $result
}

# START

# Finds the supervisor's START output among the nets of the flattened macro.
# Extraction renumbers devices but keeps the schematic's net names, so START is
# start at the top, or xsup.start or xsup_start if the layout labels it inside
# the supervisor. It must reach the gate of at least one MOS device.
proc netlist::start {devices} {
    set names {}
    set gated 0
    foreach device $devices {
        lassign $device path model nodes
        foreach node $nodes {
            if {[regexp {^(xsup[._])?start$} $node]} {
                lappend names $node
            }
        }
        if {$model in {sg13_hv_nmos sg13_hv_pmos} && [regexp {^(xsup[._])?start$} [lindex $nodes 1]]} {
            set gated 1
        }
    }
    set names [lsort -unique $names]
    if {![llength $names]} {
        error "netlist: no START net (start, xsup.start or xsup_start)"
    }
    if {[llength $names] > 1} {
        error "netlist: [llength $names] candidate START nets ([join $names {, }])"
    }
    if {!$gated} {
        error "netlist: START net [lindex $names 0] reaches no MOS gate"
    }
    return [lindex $names 0]
}

# Every net of the macro, and the pairs of nets that share a device, for device
# stress. Plain R, C and L elements are wire estimates or parasitics, and
# sources are no devices of the kit, so neither counts.
proc netlist::nets {devices} {
    set nets {}
    foreach device $devices {
        lappend nets {*}[lindex $device 2]
    }
    return [lsort -unique $nets]
}

proc netlist::terminal_pairs {devices} {
    set pairs {}
    foreach device $devices {
        lassign $device path model nodes
        if {$model in {r c l b v i e g}} {
            continue
        }
        set unique [lsort -unique $nodes]
        foreach first $unique {
            foreach second $unique {
                if {[string compare $first $second] < 0} {
                    lappend pairs [list $first $second]
                }
            }
        }
    }
    return [lsort -unique $pairs]
}

proc netlist::check_ports {subckts top} {
    variable ports
    set found [dict get $subckts [string tolower $top] ports]
    if {[lsort $found] ne [lsort $ports]} {
        error "netlist: $top has ports [join $found { }], expected [string toupper [join $ports { }]]"
    }
    return $found
}

# Reads the macro saverect from a netlist file: its ports in order, its
# devices and its two switches
proc netlist::macro {path} {
    set subckts [read $path]
    set ports [check_ports $subckts saverect]
    set devices [flatten $subckts saverect]
    return [dict create ports $ports devices $devices switches [switches $devices] \
        low_side [low_side $devices]]
}
