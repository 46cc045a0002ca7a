namespace eval merge {
    variable least 1e-16 ;# F, smaller wiring capacitors are dropped
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# READING

proc merge::number {text} {
    variable suffixes
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    foreach {suffix scale} $suffixes {
        set stem [string range $text 0 end-[string length $suffix]]
        if {[string match *$suffix $text] && [string is double -strict $stem]} {
            return [expr {$stem * $scale}]
        }
    }
    error "merge: not a number: $text"
}

# One element of the extracted netlist: name, nodes, model and parameters
proc merge::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set nodes {}
    set parameters [dict create]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "merge: node after a parameter: $line"
        } else {
            lappend nodes $word
        }
    }
    switch -glob -- [string tolower $name] {
        x* {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        }
        c* - r* {
            if {[llength $nodes] != 3} {
                error "merge: element without two nodes and a value: $line"
            }
            set model [string tolower [string index $name 0]]
            dict set parameters value [number [lindex $nodes 2]]
            set nodes [lrange $nodes 0 1]
        }
        default {
            error "merge: unparsed line: $line"
        }
    }
    return [dict create name $name nodes $nodes model $model parameters $parameters]
}

# Returns the port line and the elements of the one subcircuit.
proc merge::read {path} {
    if {![file readable $path]} {
        error "merge: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set ports ""
    set elements {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            error "merge: continuation lines are not expected: $line"
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt"} {
            if {$ports ne ""} {
                error "merge: a second subcircuit: $line"
            }
            set ports $line
        } elseif {$keyword eq ".ends"} {
            set ended 1
        } elseif {$keyword eq ".end"} {
        } elseif {[string index $keyword 0] eq "."} {
            error "merge: unexpected control line: $line"
        } elseif {$ports eq "" || $ended} {
            error "merge: element outside the subcircuit: $line"
        } else {
            lappend elements [element $line]
        }
    }
    if {$ports eq "" || !$ended} {
        error "merge: no complete subcircuit in $path"
    }
    return [list $ports $elements]
}

# RESISTOR BODIES

# Magic extracts each rhigh body as a net of its own, which signoff ties off
# through an Rfloat resistor. The body is the second quoted node of the
# device's line in flat.ext, and its two terminals name the device's line in
# flat.spice, whose instance names the extracted netlist keeps. Returns each
# body's net, as named in the extracted netlist, with its resistor's name.
proc merge::bodies {folder} {
    foreach file {flat.ext flat.spice} {
        if {![file readable [file join $folder $file]]} {
            error "merge: cannot read [file join $folder $file]"
        }
    }
    set channel [open [file join $folder flat.spice]]
    set text [::read $channel]
    close $channel
    set names [dict create]
    foreach line [::split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 4]] eq "rhigh"} {
            set key [lsort [lrange $words 1 2]]
            if {[dict exists $names $key]} {
                error "merge: two rhigh segments between [join $key { and }]"
            }
            dict set names $key [lindex $words 0]
        }
    }

    set channel [open [file join $folder flat.ext]]
    set text [::read $channel]
    close $channel
    set unit ""
    set bodies [dict create]
    foreach line [::split $text \n] {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> lambda]} {
            set unit [expr {$lambda * 0.01}]
        }
        if {![string match "device rsubckt rhigh *" $line]} {
            continue
        }
        set quoted [regexp -all -inline {"[^"]*"} $line]
        if {[llength $quoted] < 4} {
            error "merge: unparsed rhigh device: $line"
        }
        lassign [lmap word [lrange $quoted 1 3] {string trim $word \"}] body first second
        set key [lsort [list $first $second]]
        if {![dict exists $names $key]} {
            error "merge: no rhigh in flat.spice between $first and $second"
        }
        if {![regexp {^a_(n?\d+)_(n?\d+)#$} $body -> x y] || $unit eq ""} {
            error "merge: unparsed rhigh body $body"
        }
        set net net
        foreach coordinate [list $x $y] {
            set value [expr {[string map {n -} $coordinate] * $unit}]
            append net _[string map {. _ - n} [format %.10g $value]]
        }
        dict set bodies $net [dict get $names $key]
    }
    if {![dict size $bodies]} {
        error "merge: no rhigh device in [file join $folder flat.ext]"
    }
    return $bodies
}

# Moves the capacitance of each body net onto its resistor's two ends, half
# to each, and drops the body's tie-off. Every tie-off must be a known body,
# and every body must have one.
proc merge::fold_bodies {elements bodies} {
    set nodes [dict create]
    set ties [dict create]
    foreach element $elements {
        dict set nodes [dict get $element name] [lrange [dict get $element nodes] 0 1]
        if {[string match -nocase rfloat* [dict get $element name]]} {
            dict set ties [lindex [dict get $element nodes] 0] 1
        }
    }
    set ends [dict create]
    dict for {net resistor} $bodies {
        if {![dict exists $ties $net]} {
            error "merge: rhigh body $net of $resistor has no tie-off in the netlist"
        }
        if {![dict exists $nodes $resistor]} {
            error "merge: no resistor $resistor in the netlist"
        }
        dict set ends $net [dict get $nodes $resistor]
    }
    dict for {net unused} $ties {
        if {![dict exists $ends $net]} {
            error "merge: tie-off on $net, which is no rhigh body"
        }
    }
    set result {}
    foreach element $elements {
        if {[string match -nocase rfloat* [dict get $element name]]} {
            continue
        }
        if {[dict get $element model] eq "c"} {
            lappend result {*}[spread $element $ends]
        } else {
            lappend result $element
        }
    }
    return $result
}

# PARALLEL FINGERS

# Fingers of one transistor share model, length, gate, body and the pair of
# drain and source nets, and become one instance with their widths added and
# ng fingers.
proc merge::fingers {elements} {
    set kept {}
    set groups [dict create]
    foreach element $elements {
        set model [dict get $element model]
        if {$model ni {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} {
            lappend kept $element
            continue
        }
        lassign [dict get $element nodes] drain gate source body
        set l [number [dict get $element parameters l]]
        set key [list $model $l $gate $body [lsort [list $drain $source]]]
        dict lappend groups $key $element
    }
    dict for {key members} $groups {
        set first [lindex $members 0]
        lassign [dict get $first nodes] drain gate source body
        set totals [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        set count 0
        foreach member $members {
            set parameters [dict get $member parameters]
            set flipped [expr {[lindex [dict get $member nodes] 0] ne $drain}]
            incr count [expr {[dict exists $parameters ng] ? int([number [dict get $parameters ng]]) : 1}]
            foreach {ours theirs} [expr {$flipped ? {w w ad as as ad pd ps ps pd} : {w w ad ad as as pd pd ps ps}}] {
                if {[dict exists $parameters $theirs]} {
                    dict set totals $ours [expr {[dict get $totals $ours] + [number [dict get $parameters $theirs]]}]
                }
            }
        }
        set parameters [dict get $first parameters]
        dict for {name value} $totals {
            if {$name eq "w" || [dict exists $parameters $name]} {
                dict set parameters $name [format %.6g $value]
            }
        }
        dict set parameters ng $count
        dict set first parameters $parameters
        lappend kept $first
    }
    return $kept
}

# Splits a capacitor whose end sits on a folded net evenly between the two
# nets that ends gives for it, on either side.
proc merge::spread {element ends} {
    set pieces [list [list {*}[dict get $element nodes] [dict get $element parameters value]]]
    foreach side {0 1} {
        set split {}
        foreach piece $pieces {
            lassign $piece p q value
            set node [lindex [list $p $q] $side]
            if {[dict exists $ends $node]} {
                foreach end [dict get $ends $node] {
                    lappend split [lreplace [list $p $q [expr {$value / 2.0}]] $side $side $end]
                }
            } else {
                lappend split $piece
            }
        }
        set pieces $split
    }
    if {[llength $pieces] == 1} {
        return [list $element]
    }
    set result {}
    set count 0
    foreach piece $pieces {
        lassign $piece p q value
        lappend result [dict create name [dict get $element name]_[incr count] nodes [list $p $q] \
            model c parameters [dict create value $value]]
    }
    return $result
}

# SERIES RESISTORS

# A net that joins exactly two rhigh segments of one width and body, and
# nothing else but wiring capacitors, is folded away. Each chain of segments
# becomes one resistor between its two outer nets, and each capacitor on a
# folded net is split evenly between the chain's two ends.
proc merge::segments {elements ports} {
    set users [dict create]
    set index 0
    foreach element $elements {
        set model [dict get $element model]
        if {$model ne "c"} {
            set nodes [dict get $element nodes]
            if {$model eq "rhigh"} {
                set nodes [lrange $nodes 0 1]
            }
            foreach node $nodes {
                dict lappend users $node $index
            }
        }
        incr index
    }

    # Nets to fold, each with the two segments it joins
    set joints [dict create]
    dict for {node list} $users {
        if {$node in $ports || [llength $list] != 2} {
            continue
        }
        lassign $list first second
        if {$first == $second} {
            continue
        }
        set one [lindex $elements $first]
        set two [lindex $elements $second]
        if {[dict get $one model] ne "rhigh" || [dict get $two model] ne "rhigh"} {
            continue
        }
        if {[number [dict get $one parameters w]] != [number [dict get $two parameters w]]
                || [lindex [dict get $one nodes] 2] ne [lindex [dict get $two nodes] 2]} {
            continue
        }
        dict set joints $node $list
    }

    # Walk each chain from a segment with an outer end
    set done [dict create]
    set chains {}
    set index 0
    foreach element $elements {
        if {[dict get $element model] ne "rhigh" || [dict exists $done $index]} {
            incr index
            continue
        }
        lassign [dict get $element nodes] a b
        if {[dict exists $joints $a] && [dict exists $joints $b]} {
            incr index
            continue
        }
        set start [expr {[dict exists $joints $a] ? $b : $a}]
        set node [expr {$start eq $a ? $b : $a}]
        set current $index
        set length [number [dict get $element parameters l]]
        set inner {}
        dict set done $index 1
        while {[dict exists $joints $node]} {
            lappend inner $node
            set next [lsearch -inline -not -exact [dict get $joints $node] $current]
            set segment [lindex $elements $next]
            set length [expr {$length + [number [dict get $segment parameters l]]}]
            dict set done $next 1
            set node [lsearch -inline -not -exact [lrange [dict get $segment nodes] 0 1] $node]
            set current $next
        }
        lappend chains [list $index $start $node $length $inner]
        incr index
    }
    if {[dict size $done] != [llength [lsearch -all -exact [lmap e $elements {dict get $e model}] rhigh]]} {
        error "merge: a ring of rhigh segments has no outer net"
    }

    # Rebuild
    set ends [dict create]
    set first_of [dict create]
    foreach chain $chains {
        lassign $chain index start finish length inner
        dict set first_of $index [list $start $finish $length]
        foreach node $inner {
            dict set ends $node [list $start $finish]
        }
    }
    set result {}
    set index 0
    foreach element $elements {
        set model [dict get $element model]
        if {$model eq "rhigh"} {
            if {[dict exists $first_of $index]} {
                lassign [dict get $first_of $index] start finish length
                dict set element nodes [list $start $finish [lindex [dict get $element nodes] 2]]
                dict set element parameters l [format %.6gu [expr {$length * 1e6}]]
                lappend result $element
            }
        } elseif {$model eq "c"} {
            lappend result {*}[spread $element $ends]
        } else {
            lappend result $element
        }
        incr index
    }
    return $result
}

# CAPACITORS

# Adds parallel wiring capacitors and drops those below the least value.
# Returns the elements and the capacitance kept and dropped.
proc merge::capacitors {elements} {
    variable least
    set kept {}
    set pairs [dict create]
    foreach element $elements {
        if {[dict get $element model] ne "c"} {
            lappend kept $element
            continue
        }
        set key [lsort [dict get $element nodes]]
        if {[lindex $key 0] eq [lindex $key 1]} {
            continue
        }
        if {![dict exists $pairs $key]} {
            dict set pairs $key 0.0
        }
        dict set pairs $key [expr {[dict get $pairs $key] + [dict get $element parameters value]}]
    }
    set total 0.0
    set dropped 0.0
    set index 0
    dict for {key value} $pairs {
        set total [expr {$total + $value}]
        if {$value < $least} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        lappend kept [dict create name Cw[incr index] nodes $key model c parameters [dict create value $value]]
    }
    return [list $kept $total $dropped]
}

# Wiring capacitance of each named net, to every other net
proc merge::wiring {elements nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set seen [dict create]
    foreach element $elements {
        foreach node [dict get $element nodes] {
            dict set seen $node 1
        }
        if {[dict get $element model] ne "c"} {
            continue
        }
        foreach node [lsort -unique [dict get $element nodes]] {
            if {[dict exists $totals $node]} {
                dict set totals $node [expr {[dict get $totals $node] + [dict get $element parameters value]}]
            }
        }
    }
    foreach net $nets {
        if {![dict exists $seen $net]} {
            error "merge: no net $net in the netlist"
        }
    }
    return $totals
}

# WRITING

proc merge::line {element} {
    set words [list [dict get $element name] {*}[dict get $element nodes]]
    if {[dict get $element model] in {c r}} {
        lappend words [format %.6g [dict get $element parameters value]]
    } else {
        lappend words [dict get $element model]
        dict for {key value} [dict get $element parameters] {
            lappend words $key=$value
        }
    }
    return [join $words]
}

proc merge::run {input folder output {nets {}}} {
    lassign [read $input] header elements
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    set before [llength $elements]
    set elements [fold_bodies $elements [bodies $folder]]
    set elements [segments [fingers $elements] $ports]
    lassign [capacitors $elements] elements total dropped
    set channel [open $output w]
    puts $channel "* saverect, extracted by Magic, with parallel fingers, series resistor segments and resistor bodies merged by layout/merge.tcl"
    puts $channel $header
    foreach element $elements {
        puts $channel [line $element]
    }
    puts $channel ".ends"
    close $channel
    return [list $before [llength $elements] $total $dropped [wiring $elements $nets]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh layout/merge.tcl EXTRACTED EXTRACTION_FOLDER MERGED ?NET ...?"
        exit 2
    }
    if {[catch {merge::run {*}[lrange $argv 0 2] [lrange $argv 3 end]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result before after total dropped wiring
    puts [format "merge: %d elements to %d, %.4g F of wiring capacitance, %.3g F of it dropped" \
        $before $after $total $dropped]
    dict for {net value} $wiring {
        puts [format "merge: wiring on %s %.2f fF" $net [expr {$value * 1e15}]]
    }
}
