# Magic goes on after an error in a script and exits with 0. The script
# therefore runs itself under catch and exits with 1 on any error, and it
# removes the GDS of an earlier run first, so that none is left stale.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {uplevel #0 [list source [info script]]} message]} {
        puts stderr "layout/saverect.tcl: $message"
        exit 1
    }
    exit 0
}

# A fixed seed keeps the generated cell names, and so the GDS, the same
# from run to run.
random seed 1356
set build build/layout
file mkdir $build
file delete -force {*}[glob -nocomplain $build/*.gds]

# GEOMETRY HELPERS
# Every coordinate is in microns on the 5 nm grid.

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc metal {n} {
    return [lindex {_ metal1 metal2 metal3 metal4 metal5 metal6 metal7} $n]
}

# One cut from metal n to n+1, with the 0.05 um end cover on the two
# vertical sides that the kit's via rules ask for. Metal1 also needs
# 0.01 um on the other two (V1.c).
proc via {n x y} {
    set side [expr {$n == 1 ? 0.12 : 0.1}]
    rect [metal $n] [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}]
    rect [metal [expr {$n + 1}]] [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A cut from a vertical wire of metal n onto a horizontal track of metal
# n+1, or from a track onto a vertical wire above it. The track's pad
# lies along the track, so that it does not stand out of a 0.26 um track.
proc track_via {n x y {track up}} {
    set long [list [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]]
    set flat [list [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]]
    if {$track eq "up"} {
        rect [metal $n] {*}$long
        rect [metal [expr {$n + 1}]] {*}$flat
    } else {
        rect [metal $n] {*}$flat
        rect [metal [expr {$n + 1}]] {*}$long
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A cut array over a rectangle, metals on both sides grown by 0.05 um.
proc via_array {n x1 y1 x2 y2} {
    rect [metal $n] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect [metal [expr {$n + 1}]] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$n $x1 $y1 $x2 $y2
}

# Via stack from metal a up to metal b. Inner pads are 0.3 x 0.5 um so
# that a pad alone still has the minimum metal area.
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} {
            rect [metal $n] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

proc wire {n x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect [metal $n] [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect [metal $n] [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc pin {name n x1 y1 x2 y2} {
    global block pins
    set pins($block,$name) [list $n $x1 $y1 $x2 $y2]
    rect [metal $n] $x1 $y1 $x2 $y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c [metal $n]
    select area label
    port make
    select clear
}

# Tap ring of hv diffusion with contacts and metal1, 0.4 um wide.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    foreach {layer half} [list $diff 0.2 metal1 0.13 $contact 0.08] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Moves an instance by dx, dy.
proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [snap $dx]um} elseif {$dx < 0} {move w [snap [expr {-$dx}]]um}
    if {$dy > 0} {move n [snap $dy]um} elseif {$dy < 0} {move s [snap [expr {-$dy}]]um}
    select clear
}

proc bbox_of {name} {
    select cell $name
    set b [select bbox]
    select clear
    return $b
}

# GENERATED DEVICES
# Each device is generated at a staging place of its own far to the right,
# measured, and then moved. Two identical devices generated on the same
# spot would be refused. The array dev holds each child's origin and size
# so that terminals can be found.

set dev(count) 0

proc generate {cell name kind params} {
    global dev
    set stage [expr {1000.0 + 100.0 * [incr dev(count)]}]
    box values ${stage}um 0 ${stage}um 0
    magic::gencell sg13g2::$kind $name {*}$params
    measure $cell $name $stage
}

# Records the child origin and the size of instance name, placed with the
# lower left corner of its box at (stage, 0).
proc measure {cell name stage} {
    global dev
    select cell $name
    set child [lindex [what -list] 2 0 1]
    set outer [select bbox]
    select clear
    load $child
    select top cell
    set inner [box values]
    load $cell
    set dev($name,child) $child
    set dev($name,cx) [expr {-[lindex $inner 0]}]
    set dev($name,cy) [expr {-[lindex $inner 1]}]
    set dev($name,width) [expr {[lindex $outer 2] - [lindex $outer 0]}]
    set dev($name,height) [expr {[lindex $outer 3] - [lindex $outer 1]}]
    set dev($name,x) $stage
    set dev($name,y) 0
}

proc move_to {name x y} {
    global dev
    if {[info exists dev($name,parts)]} {
        foreach part $dev($name,parts) {
            move_to $part [expr {$dev($part,x) + $x - $dev($name,x)}] [expr {$dev($part,y) + $y - $dev($name,y)}]
        }
        set dev($name,x) $x
        set dev($name,y) $y
        return
    }
    shift $name [expr {$x - $dev($name,x)}] [expr {$y - $dev($name,y)}]
    if {[info exists dev($name,marks)]} {
        shift $dev($name,marks) [expr {$x - $dev($name,x)}] [expr {$y - $dev($name,y)}]
    }
    set dev($name,x) $x
    set dev($name,y) $y
}

# MOS with the gate contacts at the bottom only, one gate contact per
# finger. The generator's joined-gate option puts a metal2 bar 0.1 um from
# the source and drain strips (M2.b), so the fingers are joined here on
# metal1 instead.
proc mos {cell name model w l nf} {
    global dev
    set finger [expr {$w / double($nf)}]
    generate $cell $name $model [list w $finger l $l nf $nf m 1 guard 0 \
        conn_gates 0 topc 0 botc 1 full_metal 1]
    set dev($name,type) mos
    set dev($name,w) $finger
    set dev($name,l) $l
    set dev($name,nf) $nf
}

# Origin of the device in the parent, the centre of its diffusion.
proc origin {name} {
    global dev
    return [list [expr {$dev($name,x) + $dev($name,cx)}] [expr {$dev($name,y) + $dev($name,cy)}]]
}

proc pitch {name} {
    global dev
    return [expr {$dev($name,l) + 0.38}]
}

# Source and drain column k: even columns are drains, odd ones sources.
proc column_x {name k} {
    global dev
    lassign [origin $name] ox oy
    set p [pitch $name]
    set x0 [expr {-($dev($name,nf) - 1) * $p / 2.0}]
    return [expr {$ox + $x0 - ($dev($name,l) / 2.0 + 0.19) + $k * $p}]
}

proc gate_x {name i} {
    global dev
    lassign [origin $name] ox oy
    set p [pitch $name]
    return [expr {$ox - ($dev($name,nf) - 1) * $p / 2.0 + $i * $p}]
}

proc strip_top {name} {
    global dev
    lassign [origin $name] ox oy
    return [expr {$oy + $dev($name,w) / 2.0 - 0.03}]
}

proc strip_bottom {name} {
    global dev
    lassign [origin $name] ox oy
    return [expr {$oy - $dev($name,w) / 2.0 + 0.03}]
}

proc gate_y {name} {
    global dev
    lassign [origin $name] ox oy
    return [expr {$oy - $dev($name,w) / 2.0 - 0.22}]
}

# Joins the gate contacts of all fingers on metal1, and lengthens each
# finger's metal2 gate pad downwards to the minimum metal2 area.
proc join_gates {name} {
    global dev
    set y [gate_y $name]
    for {set i 0} {$i < $dev($name,nf)} {incr i} {
        set x [gate_x $name $i]
        rect metal2 [expr {$x - 0.115}] [expr {$y - 0.5}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
    if {$dev($name,nf) < 2} {return}
    set h [expr {$dev($name,l) / 2.0 + 0.19}]
    rect metal1 [expr {[gate_x $name 0] - $h}] [expr {$y - 0.105}] \
        [expr {[gate_x $name [expr {$dev($name,nf) - 1}]] + $h}] [expr {$y + 0.105}]
}

# rhigh as straight segments of at most segment_max in series, joined on
# metal1 alternately at the top and the bottom. The generator's own snake
# leaves a 0.13 um gap of poly at its last end. Magic extracts each
# segment's length in whole microns, so the segments are whole microns
# long, and the longer ones come in pairs that share a top link (an odd
# count leaves the last one alone, its top end being the terminal).
# Magic writes neither nSD nor EXTBlock on rhigh, and its pSD there only
# in the first GDS that a session writes, so each segment gets a cell of
# those three layers, kept as read-only GDS and placed over it.
proc segment_lengths {l} {
    global segment_max
    set count [expr {int(ceil($l / $segment_max))}]
    while 1 {
        set base [expr {int(floor($l / $count))}]
        set extra [expr {int(round($l - $count * $base))}]
        if {$extra % 2 == 0 || $count % 2 == 1} {break}
        incr count
    }
    set lengths [lrepeat $count $base]
    for {set i 0} {$i < $extra - ($extra % 2)} {incr i} {
        lset lengths $i [expr {$base + 1}]
    }
    if {$extra % 2} {
        lset lengths end [expr {$base + 1}]
    }
    return $lengths
}

proc resistor {cell name w l} {
    global dev build
    set dev($name,parts) {}
    set x 0
    set i 0
    foreach length [segment_lengths $l] {
        set part ${name}_$i
        generate $cell $part rhigh [list w $w l $length m 1 nx 1 guard 0 bar 0 vias 0]
        set structure marks_$dev($part,child)
        if {[lsearch [cellname list allcells] $structure] < 0} {
            set x1 [expr {-round($dev($part,cx) * 1000) - 180}]
            set y1 [expr {-round($dev($part,cy) * 1000) - 180}]
            set x2 [expr {$x1 + round($dev($part,width) * 1000) + 360}]
            set y2 [expr {$y1 + round($dev($part,height) * 1000) + 360}]
            write_marks $build/$structure.gds $structure [list 7 0 $x1 $y1 $x2 $y2 111 0 $x1 $y1 $x2 $y2 14 0 $x1 $y1 $x2 $y2]
            gds readonly true
            gds read $build/$structure.gds
            load $cell
        }
        box values 0 0 0 0
        getcell $structure child 0 0 parent [snap [expr {$dev($part,x) + $dev($part,cx)}]]um [snap $dev($part,cy)]um
        select cell [lindex [what -list] 2 0 0]
        identify ${part}_marks
        select clear
        set dev($part,marks) ${part}_marks
        if {$i == 0} {
            set x $dev($part,x)
        } else {
            move_to $part $x 0
        }
        set x [expr {$x + $dev($part,width) + 0.8}]
        lappend dev($name,parts) $part
        incr i
    }
    set dev($name,type) res
    set dev($name,w) $w
    set dev($name,segments) $i
    set dev($name,x) $dev(${name}_0,x)
    set dev($name,y) 0
    set dev($name,width) [expr {$x - 0.8 - $dev($name,x)}]
    set dev($name,height) 0
    foreach part $dev($name,parts) {
        set dev($name,height) [expr {max($dev($name,height), $dev($part,height))}]
    }
}

# Series links of a segmented resistor, alternately at the top and bottom.
proc resistor_links {name} {
    global dev
    set parts $dev($name,parts)
    for {set i 0} {$i < [llength $parts] - 1} {incr i} {
        set this [lindex $parts $i]
        set next [lindex $parts [expr {$i + 1}]]
        set x1 [expr {$dev($this,x) + 0.02}]
        set x2 [expr {$dev($next,x) + $dev($next,width) - 0.02}]
        if {$i % 2} {
            set y [expr {$dev($this,y) + 0.19}]
        } else {
            set y [expr {$dev($this,y) + $dev($this,height) - 0.19}]
        }
        rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    }
}

# MIM drawn by the generator's own drawing procedure, since its dialog
# refuses sides under 2 um while the kit's rule (Cmim.a) allows 1.14 um.
proc capacitor {cell name w l} {
    global dev
    set child cap_cmim_[string map {. p} $w]x[string map {. p} $l]
    if {[lsearch [cellname list allcells] $child] < 0} {
        load $child
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
        load $cell
    }
    set stage [expr {1000.0 + 100.0 * [incr dev(count)]}]
    box values ${stage}um 0 ${stage}um 0
    getcell $child
    select cell [lindex [what -list] 2 0 0]
    identify $name
    select clear
    measure $cell $name $stage
    set dev($name,type) cap
}

# GDS WRITER FOR THE RESISTOR MARKS
proc gds_record {type data} {
    return [binary format Sa*a* [expr {[string length $data] + 4}] [binary format H4 $type] $data]
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc write_marks {file structure boxes} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set out [gds_record 0002 [binary format S 600]]
    append out [gds_record 0102 $date] [gds_record 0206 [gds_string marks]]
    append out [gds_record 0305 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
    append out [gds_record 0502 $date] [gds_record 0606 [gds_string $structure]]
    foreach {layer datatype x1 y1 x2 y2} $boxes {
        append out [gds_record 0800 ""] [gds_record 0D02 [binary format S $layer]]
        append out [gds_record 0E02 [binary format S $datatype]]
        append out [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [gds_record 1100 ""]
    }
    append out [gds_record 0700 ""] [gds_record 0400 ""]
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}

# ROW BLOCKS
# A row block places its devices in rows. A row holds one or more groups
# side by side, each in its own tap ring. An n group (NMOS and resistors)
# sits in a p+ ring on VSS, a p group in an n-well with an n+ ring on the
# well's net. Between rows runs a channel of metal4 tracks. Sources,
# drains and top resistor ends rise on metal3 to the channel above their
# row, gates and bottom resistor ends drop on metal2 to the channel below.
# A net with tracks in more than one place has a metal5 spine, a port's at
# the right edge, any other near its terminals.

set track_pitch 0.5
set spine_pitch 0.5
set segment_max 20.0

# Nets in the list wide get 1 um tracks and spines.
set wide {}

# Spines keep spine_clear to each other. A device of at most
# ring_source_max um in all joins its terminals on its ring's net to the
# ring straight up on metal2, so that they take no stub beside its drain.
# The nets in critical take the channel tracks nearest their rows.
set spine_clear 0.3
set ring_source_max 0.0
set critical {}

proc extra {net} {
    global wide
    return [expr {[lsearch $wide $net] >= 0 ? 0.35 : 0.0}]
}

proc span {net} {
    return [expr {0.26 + 2.0 * [extra $net]}]
}

proc add_terminal {net channel half x y kind} {
    global terminals
    lappend terminals [list $net $channel $half $x $y $kind]
}

# Notes net as one with a track in the given half of a channel.
proc note {net channel half} {
    upvar halves halves
    if {[lsearch $halves($channel,$half) $net] < 0} {lappend halves($channel,$half) $net}
}

# Ports are named as NAME for a pin at the top edge, NAME/bottom for one
# at the bottom edge.
proc draw_rows {cell table rows ports} {
    global dev terminals track_pitch spine_pitch spine_clear ring_source_max critical
    set terminals {}

    # Devices
    set caps {}
    foreach entry $table {
        lassign $entry name model w l nf nets place
        switch $model {
            sg13_hv_nmos - sg13_hv_pmos {mos $cell $name $model $w $l $nf}
            rhigh {resistor $cell $name $w $l}
            cap_cmim {capacitor $cell $name $w $l}
        }
        set dev($name,nets) $nets
        set dev($name,place) $place
        if {$model eq "cap_cmim"} {
            lappend caps $name
            continue
        }
        # A place of two numbers names the group too, else the first
        # group of the device's kind takes it.
        lassign $place row group
        set kind [expr {$model eq "sg13_hv_pmos" ? [list p [lindex $nets 3]] : {n VSS}}]
        set kinds [lindex $rows $row]
        if {$group eq ""} {
            set group [lsearch -exact $kinds $kind]
        } elseif {[lindex $kinds $group] ne $kind} {
            set group -1
        }
        if {$group < 0} {
            error "$cell: row $place has no group for $name"
        }
        lappend members($row,$group) $name
    }

    # Row extents relative to the row base, the bottom of the diffusion.
    # Groups of a row stand side by side, each in its own ring.
    set width 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set x 0
        set low 0
        set high 0
        set members($r) {}
        for {set g 0} {$g < [llength [lindex $rows $r]]} {incr g} {
            set ring_x1($r,$g) $x
            set x [expr {$x + 1.0}]
            foreach name $members($r,$g) {
                set dev($name,ring) [lindex $rows $r $g 1]
                if {$dev($name,type) eq "mos"} {
                    set y [expr {$dev($name,w) / 2.0 - $dev($name,cy)}]
                } else {
                    set y -0.4
                }
                set dev($name,rx) $x
                set dev($name,ry) $y
                set x [expr {$x + $dev($name,width) + 1.0}]
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y + $dev($name,height))}]
                lappend members($r) $name
            }
            set x [expr {$x + 1.0}]
            set ring_x2($r,$g) $x
            set x [expr {$x + 4.5}]
        }
        set row_low($r) $low
        set row_high($r) $high
        set width [expr {max($width, $x - 4.5)}]
    }

    # Channel contents
    for {set r 0} {$r <= [llength $rows]} {incr r} {
        set halves($r,lo) {}
        set halves($r,hi) {}
    }
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set up [expr {$r + 1}]
        foreach group [lindex $rows $r] {
            note [lindex $group 1] $up lo
        }
        foreach name $members($r) {
            set nets $dev($name,nets)
            if {$dev($name,type) eq "mos"} {
                note [lindex $nets 0] $up lo
                note [lindex $nets 2] $up lo
                note [lindex $nets 1] $r hi
            } elseif {$dev($name,segments) % 2 == 0} {
                note [lindex $nets 0] $r hi
                note [lindex $nets 1] $r hi
            } else {
                note [lindex $nets 0] $r hi
                note [lindex $nets 1] $up lo
            }
        }
    }

    # In each channel the nets in the list critical take the tracks
    # nearest the rows, then the other local nets with tracks in both
    # halves, which cross the channel on their spines anyway, then the
    # nets of one half. The ports take the middle, and a local stub
    # crosses none of them.
    set busy {}
    foreach port $ports {lappend busy [lindex [split $port /] 0]}
    for {set r 0} {$r <= [llength $rows]} {incr r} {
        foreach half {lo hi} other {hi lo} {
            set order($half) {}
            set single {}
            set ports_in($half) {}
            foreach net $critical {
                if {[lsearch $halves($r,$half) $net] >= 0} {lappend order($half) $net}
            }
            foreach net $halves($r,$half) {
                if {[lsearch $critical $net] >= 0} {continue}
                if {[lsearch $busy $net] >= 0} {
                    lappend ports_in($half) $net
                } elseif {[lsearch $halves($r,$other) $net] >= 0} {
                    lappend order($half) $net
                } else {
                    lappend single $net
                }
            }
            lappend order($half) {*}$single
        }
        set halves($r,lo) [concat $order(lo) $ports_in(lo)]
        set halves($r,hi) [concat $ports_in(hi) [lreverse $order(hi)]]
    }

    # Row and channel heights. A channel keeps 0.4 um to the well or ring
    # on each side. Its tracks are metal4, which no ring or well touches.
    set y 0
    for {set r 0} {$r <= [llength $rows]} {incr r} {
        set channel_base($r) $y
        set tracks [expr {[llength $halves($r,lo)] + [llength $halves($r,hi)]}]
        set y [expr {$y + 1.0 + $track_pitch * max(0, $tracks - 1)}]
        foreach net [concat $halves($r,lo) $halves($r,hi)] {
            set y [expr {$y + 2.0 * [extra $net]}]
        }
        if {$r == [llength $rows]} {
            set height $y
            break
        }
        set margin [expr {[lsearch -index 0 [lindex $rows $r] p] >= 0 ? 0.9 : 0.2}]
        set row_base($r) [expr {$y + $margin + 1.0 - $row_low($r)}]
        set y [expr {$row_base($r) + $row_high($r) + 1.0 + $margin}]
    }

    # Placement
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach name $members($r) {
            move_to $name $dev($name,rx) [expr {$row_base($r) + $dev($name,ry)}]
        }
    }

    # Terminals
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set y1 [expr {$row_base($r) + $row_low($r) - 1.0}]
        set y2 [expr {$row_base($r) + $row_high($r) + 1.0}]
        for {set g 0} {$g < [llength [lindex $rows $r]]} {incr g} {
            lassign [lindex $rows $r $g] kind net
            set x1 $ring_x1($r,$g)
            set x2 $ring_x2($r,$g)
            ring [expr {$kind eq "p" ? "n" : "p"}] $x1 $y1 $x2 $y2
            if {$kind eq "p"} {
                rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
            }
            set tie [expr {$x2 - 0.6}]
            stack $tie $y2 1 3
            add_terminal $net [expr {$r + 1}] lo $tie $y2 sd
        }
        foreach name $members($r) {
            set nets $dev($name,nets)
            if {$dev($name,type) eq "mos"} {
                join_gates $name
                for {set k 0} {$k <= $dev($name,nf)} {incr k} {
                    set n [lindex $nets [expr {$k % 2 ? 2 : 0}]]
                    set x [column_x $name $k]
                    set top [strip_top $name]
                    if {$n eq $dev($name,ring) && $dev($name,w) * $dev($name,nf) <= $ring_source_max} {
                        rect metal2 [expr {$x - 0.1}] [expr {$top - 0.2}] [expr {$x + 0.1}] $y2
                        via 1 $x $y2
                        continue
                    }
                    set short [expr {0.9 - ($dev($name,w) - 0.06)}]
                    if {$short > 0} {
                        rect metal2 [expr {$x - 0.1}] [expr {$top - 0.2}] [expr {$x + 0.1}] [expr {$top + $short}]
                    }
                    via 2 $x [expr {$top - 0.145}]
                    add_terminal $n [expr {$r + 1}] lo $x [expr {$top - 0.145}] sd
                }
                add_terminal [lindex $nets 1] $r hi [gate_x $name 0] [gate_y $name] gate
            } else {
                resistor_links $name
                set first [lindex $dev($name,parts) 0]
                set last [lindex $dev($name,parts) end]
                set left [expr {$dev($first,x) + $dev($name,w) / 2.0}]
                set right [expr {$dev($last,x) + $dev($name,w) / 2.0}]
                set bottom [expr {$dev($first,y) + 0.19}]
                via 1 $left $bottom
                add_terminal [lindex $nets 0] $r hi $left $bottom gate
                if {$dev($name,segments) % 2 == 0} {
                    via 1 $right $bottom
                    add_terminal [lindex $nets 1] $r hi $right $bottom gate
                } else {
                    set top [expr {$dev($last,y) + $dev($last,height) - 0.19}]
                    via 1 $right $top
                    rect metal2 [expr {$right - 0.1}] [expr {$top - 0.145}] [expr {$right + 0.1}] [expr {$top + 0.6}]
                    via 2 $right $top
                    add_terminal [lindex $nets 1] [expr {$r + 1}] lo $right $top sd
                }
            }
        }
    }

    # Tracks, lower half first
    for {set c 0} {$c <= [llength $rows]} {incr c} {
        set y [expr {$channel_base($c) + 0.4}]
        foreach half {lo hi} {
            if {$half eq "hi"} {set y [expr {$y + 0.2}]}
            foreach net $halves($c,$half) {
                set y [expr {$y + [extra $net]}]
                set track($c,$half,$net) $y
                lappend places($net) $y
                set y [expr {$y + $track_pitch + [extra $net]}]
            }
        }
    }

    # Capacitors stacked over the row that their place names, on metal5
    # and TopMetal1 above the row's metal3, each centred on the terminals
    # of its two nets, with a metal4 lead from each plate to its spine
    foreach name $caps {
        set r [string range $dev($name,place) 3 end]
        if {![info exists cap_y($r)]} {set cap_y($r) [expr {$row_base($r) + $row_low($r)}]}
        set y $cap_y($r)
        set xs {}
        foreach t $terminals {
            if {[lsearch $dev($name,nets) [lindex $t 0]] >= 0} {lappend xs [lindex $t 3]}
        }
        set left 1.0
        if {[llength $xs]} {
            set xs [lsort -real $xs]
            set left [expr {max(1.0, [lindex $xs [expr {[llength $xs] / 2}]] - $dev($name,width) / 2.0 - 0.9)}]
        }
        move_to $name $left $y
        lassign $dev($name,nets) plate bottom
        set cx [expr {$left + $dev($name,width) / 2.0}]
        set cy [expr {$y + $dev($name,height) / 2.0}]
        set right [expr {$left + $dev($name,width)}]
        rect metal6 $cx [expr {$cy - 0.82}] [expr {$right + 1.65}] [expr {$cy + 0.82}]
        rect via5 [expr {$right + 0.6}] [expr {$cy - 0.31}] [expr {$right + 1.22}] [expr {$cy + 0.31}]
        rect metal5 [expr {$right + 0.6}] [expr {$cy - 0.31}] [expr {$right + 1.22}] [expr {$cy + 0.31}]
        via 4 [expr {$right + 0.91}] [expr {$cy + 0.2}]
        via 4 [expr {$left + 0.3}] [expr {$cy - 0.8}]
        set track(cap,$name,$plate) [expr {$cy + 0.2}]
        set track(cap,$name,$bottom) [expr {$cy - 0.8}]
        lappend places($plate) [expr {$cy + 0.2}]
        lappend places($bottom) [expr {$cy - 0.8}]
        set capx($name,$plate) [expr {$right + 0.91}]
        set capx($name,$bottom) [expr {$left + 0.3}]
        set cap_y($r) [expr {$y + $dev($name,height) + 3.0}]
    }

    # Spines. A port's spine stands at the right edge, 0.8 um clear of the
    # next, so that the 0.8 um pad of a TopVia1 or of a via4 array fits on
    # its end in the top cell. Any other spine stands near its net's
    # terminals, where metal5 is free of the capacitors and of the spines
    # placed before it.
    set side {}
    foreach port $ports {
        lassign [split $port /] net end
        dict set side $net [expr {$end eq "" ? "top" : $end}]
    }
    set spine_x [expr {$width + 1.5}]
    set spines {}
    foreach net [lsort [array names places]] {
        if {[dict exists $side $net]} {
            set spine_x [expr {$spine_x + 0.4 + [extra $net]}]
            set spine($net) $spine_x
            set spine_x [expr {$spine_x + 0.8 + [extra $net]}]
            lappend spines $net
        }
    }
    set taken {}
    foreach name $caps {
        lappend taken [list [expr {$dev($name,x) - 1.0}] [expr {$dev($name,x) + $dev($name,width) + 1.8}] \
            $dev($name,y) [expr {$dev($name,y) + $dev($name,height)}]]
    }
    foreach t $terminals {
        lappend near([lindex $t 0]) [lindex $t 3]
    }
    foreach name $caps {
        foreach net $dev($name,nets) {
            lappend near($net) $capx($name,$net)
        }
    }
    foreach net [lsort [array names places]] {
        if {[info exists spine($net)] || [llength $places($net)] < 2} {continue}
        set h [expr {[span $net] / 2.0 + $spine_clear}]
        set low [expr {[tcl::mathfunc::min {*}$places($net)] - 0.8}]
        set high [expr {[tcl::mathfunc::max {*}$places($net)] + 0.8}]
        set xs [lsort -real $near($net)]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        for {set step 0} {$step < 2.0 * $width} {incr step} {
            set x [snap [expr {$middle + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.5}]]
            if {$x < 1.0 || $x > $width - 1.0} {continue}
            set free 1
            foreach box $taken {
                lassign $box x1 x2 y1 y2
                if {$x + $h > $x1 && $x - $h < $x2 && $high > $y1 && $low < $y2} {
                    set free 0
                    break
                }
            }
            if {$free} {break}
        }
        if {!$free} {
            set x [expr {$spine_x + [extra $net]}]
            set spine_x [expr {$spine_x + $spine_pitch + 2.0 * [extra $net]}]
        }
        set spine($net) $x
        lappend spines $net
        lappend taken [list [expr {$x - $h + $spine_clear}] [expr {$x + $h - $spine_clear}] $low $high]
    }

    # Stubs and tracks
    foreach t $terminals {
        lassign $t net c half x y kind
        set ty $track($c,$half,$net)
        lappend reach($c,$half,$net) $x
        if {$kind eq "sd"} {
            wire 3 $x $y $x $ty 0.2
            track_via 3 $x $ty
        } else {
            wire 2 $x $y $x $ty 0.2
            via 2 $x $ty
            rect metal3 [expr {$x - 0.19}] [expr {$ty - 0.2}] [expr {$x + 0.19}] [expr {$ty + 0.2}]
            track_via 3 $x $ty
        }
    }

    # A track is at least 0.6 um long, for the minimum metal4 area.
    foreach key [array names reach] {
        lassign [split $key ,] c half net
        set xs $reach($key)
        if {[info exists spine($net)]} {lappend xs $spine($net)}
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}]
        wire 4 $x1 $track($key) $x2 $track($key) [span $net]
        if {![info exists spine($net)]} {continue}
        if {[extra $net] > 0} {
            set h [expr {[span $net] / 2.0 - 0.13}]
            via_array 4 [expr {$spine($net) - $h - 0.1}] [expr {$track($key) - $h - 0.1}] \
                [expr {$spine($net) + $h + 0.1}] [expr {$track($key) + $h + 0.1}]
        } else {
            track_via 4 $spine($net) $track($key) down
        }
    }
    foreach name $caps {
        foreach net $dev($name,nets) {
            if {[info exists spine($net)]} {
                wire 4 $capx($name,$net) $track(cap,$name,$net) $spine($net) $track(cap,$name,$net)
                via 4 $spine($net) $track(cap,$name,$net)
            }
        }
    }
    foreach net $spines {
        set low [tcl::mathfunc::min {*}$places($net)]
        set high [tcl::mathfunc::max {*}$places($net)]
        set x $spine($net)
        if {[dict exists $side $net] && [dict get $side $net] eq "top"} {
            set h [expr {[span $net] / 2.0}]
            set high [expr {$height - $h}]
            pin $net 5 [expr {$x - $h}] [expr {$height - 0.6}] [expr {$x + $h}] $height
        } elseif {[dict exists $side $net]} {
            set h [expr {[span $net] / 2.0}]
            set low $h
            pin $net 5 [expr {$x - $h}] 0 [expr {$x + $h}] 0.6
        }
        wire 5 $x $low $x $high [span $net]
    }
    return [list [expr {$spine_x + 0.5}] $height]
}

# POWER ARRAYS
# Drains join on plates of metal3 to metal5 on one side of the diffusion
# centre and sources on the other, each plate running out to its limit.

proc plate {x1 y1 x2 y2} {
    foreach n {3 4 5} {
        rect [metal $n] $x1 $y1 $x2 $y2
    }
    via_array 3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    via_array 4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc power_array {name drains drain_limit source_limit} {
    global dev
    lassign [origin $name] ox oy
    set top [strip_top $name]
    set bottom [strip_bottom $name]
    set x1 [expr {[column_x $name 0] - 0.2}]
    set x2 [expr {[column_x $name $dev($name,nf)] + 0.2}]
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        set x [column_x $name $k]
        set up [expr {($k % 2 == 0) == ($drains eq "up")}]
        if {$up} {
            via_array 2 [expr {$x - 0.1}] [expr {$oy + 0.5}] [expr {$x + 0.1}] [expr {$top - 0.1}]
        } else {
            via_array 2 [expr {$x - 0.1}] [expr {$bottom + 0.3}] [expr {$x + 0.1}] [expr {$oy - 0.5}]
        }
    }
    if {$drains eq "up"} {
        plate $x1 [expr {$oy + 0.35}] $x2 $drain_limit
        plate $x1 $source_limit $x2 [expr {$oy - 0.35}]
    } else {
        plate $x1 $drain_limit $x2 [expr {$oy - 0.35}]
        plate $x1 [expr {$oy + 0.35}] $x2 $source_limit
    }
    return [list $x1 $x2]
}

# Gate bar of a finger array, widened to 0.6 um below the contacts and
# run 0.6 um past both ends, where the gate leaves through a via1.
proc gate_bar {name} {
    global dev
    join_gates $name
    set y [gate_y $name]
    set h [expr {$dev($name,l) / 2.0 + 0.19}]
    set x1 [expr {[gate_x $name 0] - $h - 0.6}]
    set x2 [expr {[gate_x $name [expr {$dev($name,nf) - 1}]] + $h + 0.6}]
    rect metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.105}]
    return [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y - 0.3}]]
}

# SAVERECT_HSW
# One finger array beside its RF pin. The RF plates go up and the DCOUT
# plates down, the gate leaves to the left on metal2, and the n-well ring
# is on NW.

proc draw_hsw {} {
    global dev
    load saverect_hsw
    mos saverect_hsw XM1 sg13_hv_pmos 460 0.45 46
    set ring_left 0
    move_to XM1 2.0 2.5
    lassign [bbox_of XM1] bx1 by1 bx2 by2
    set right [expr {$bx2 + 1.0}]
    set ring_bottom [expr {[gate_y XM1] - 2.2}]
    set ring_top [expr {$by2 + 0.6}]
    ring n $ring_left $ring_bottom $right $ring_top
    rect nwell -0.9 [expr {$ring_bottom - 0.9}] [expr {$right + 0.9}] [expr {$ring_top + 0.9}]
    set height [expr {$ring_top + 2.5}]
    lassign [power_array XM1 up $height 0] x1 x2
    # The gate leaves through cut arrays, since it carries the 1 pF gate
    # charge in a fraction of a nanosecond.
    lassign [gate_bar XM1] g1 g2 gy
    set end [expr {$g1 - 0.2}]
    rect metal1 [expr {$end - 1.0}] [expr {$gy - 1.0}] [expr {$end + 0.3}] [expr {$gy + 0.2}]
    via_array 1 [expr {$end - 0.9}] [expr {$gy - 0.9}] [expr {$end + 0.2}] [expr {$gy + 0.1}]
    wire 2 $end [expr {$gy - 0.4}] -1.6 [expr {$gy - 0.4}] 1.0
    via_array 2 -2.1 [expr {$gy - 0.9}] -1.1 [expr {$gy + 0.1}]
    pin G 3 -2.2 [expr {$gy - 1.0}] -1.0 [expr {$gy + 0.2}]
    stack $ring_left [expr {$ring_top - 1.0}] 1 3
    wire 3 $ring_left [expr {$ring_top - 1.0}] -3.0 [expr {$ring_top - 1.0}] 0.6
    pin NW 3 -3.3 [expr {$ring_top - 1.3}] -2.7 [expr {$ring_top - 0.7}]
    pin RF 5 $x1 [expr {$height - 1.0}] $x2 $height
    pin DCOUT 5 $x1 0 $x2 1.0
    return [list -3.3 0 [expr {$right + 0.9}] $height]
}

# SAVERECT_LSN
# The pair side by side. The RF plates go down, the VSS plates up and
# join between the devices, and each gate runs on a metal2 line under the
# other device's RF plate.

proc draw_lsn {} {
    global dev
    load saverect_lsn
    mos saverect_lsn XMN_A sg13_hv_nmos 200 0.45 20
    mos saverect_lsn XMN_B sg13_hv_nmos 200 0.45 20
    move_to XMN_A 1.0 4.0
    lassign [bbox_of XMN_A] ax1 ay1 ax2 ay2
    move_to XMN_B [expr {$ax2 + 2.0}] 4.0
    lassign [bbox_of XMN_B] bx1 by1 bx2 by2
    set ring_bottom [expr {[gate_y XMN_A] - 2.6}]
    set ring_top [expr {$ay2 + 0.6}]
    set right [expr {$bx2 + 1.0}]
    ring p 0 $ring_bottom $right $ring_top
    set height [expr {$ring_top + 2.0}]
    lassign [power_array XMN_A down 0 $height] a1 a2
    lassign [power_array XMN_B down 0 $height] b1 b2
    plate $a2 [expr {[lindex [origin XMN_A] 1] + 0.35}] $b1 $height
    foreach {x1 x2} [list $a1 $a2 $b1 $b2] {
        via_array 1 [expr {$x1 + 0.3}] [expr {$ring_top - 0.1}] [expr {$x2 - 0.3}] [expr {$ring_top + 0.1}]
        via_array 2 [expr {$x1 + 0.3}] [expr {$ring_top - 0.1}] [expr {$x2 - 0.3}] [expr {$ring_top + 0.1}]
    }

    # Cross-coupled gates
    lassign [gate_bar XMN_A] g1 g2 gy
    set line_a [expr {$gy - 0.8}]
    set line_b [expr {$gy - 1.6}]
    via 1 $g2 $gy
    wire 2 $g2 $gy $g2 $line_a 0.4
    wire 2 $g2 $line_a [expr {($b1 + $b2) / 2.0}] $line_a 0.4
    via_array 2 [expr {$b1 + 0.4}] [expr {$line_a - 0.1}] [expr {($b1 + $b2) / 2.0}] [expr {$line_a + 0.1}]
    lassign [gate_bar XMN_B] g1 g2 gy
    via 1 $g2 $gy
    wire 2 $g2 $gy $g2 $line_b 0.4
    wire 2 $g2 $line_b [expr {($a1 + $a2) / 2.0}] $line_b 0.4
    via_array 2 [expr {($a1 + $a2) / 2.0}] [expr {$line_b - 0.1}] [expr {$a2 - 0.4}] [expr {$line_b + 0.1}]

    pin RFP 5 $a1 0 $a2 1.0
    pin RFN 5 $b1 0 $b2 1.0
    pin VSS 5 $a1 [expr {$height - 1.0}] $b2 $height
    return [list 0 0 $right $height]
}

# SAVERECT_BBS
# Same columns as the comparator's table below.
set bbs_table {
    {MP_RF sg13_hv_pmos 10 0.45 1 {RF DCOUT NW NW} 0}
    {MP_DC sg13_hv_pmos 10 0.45 1 {DCOUT RF NW NW} 0}
}

set block saverect_bbs
load saverect_bbs
set size(saverect_bbs) [draw_rows saverect_bbs $bbs_table {{{p NW}}} {RF DCOUT/bottom NW/bottom}]
gds write $build/saverect_bbs.gds

set block saverect_hsw
set size(saverect_hsw) [draw_hsw]
gds write $build/saverect_hsw.gds

set block saverect_lsn
set size(saverect_lsn) [draw_lsn]
gds write $build/saverect_lsn.gds

# SAVERECT_CMP
# One line a device: name, model, w and l in um, fingers, nets in the
# netlist's order, place. The rows follow the signal upwards, since a
# row's drains rise into the channel where the next row's gates drop. Row
# 0 holds the input pairs in one n-well between their NMOS, row 1 the
# first stage, the hold latch and the arming delay, row 2 the second
# stage beside R_BIAS, row 3 the pre-drivers and the mode drive's
# reference, row 4 the output devices. A place is a row, or a row and a
# group. A device without a group goes into the row's first group of its
# kind, a PMOS by its well net. A capacitor's place is capN, a stack over
# row N. Dummies carry all four terminals on their well and are dropped
# by LVS.
set cmp_table {
    {R_OFF          rhigh           1   22  1 {RF SOURCE VSS}                {0 0}}
    {MN_BIAS        sg13_hv_nmos    1  0.5  1 {BIAS BIAS VSS VSS}            {0 0}}
    {MN_SENSE       sg13_hv_nmos   15  0.5  3 {SENSE BIAS VSS VSS}           {0 0}}
    {MP_SHORT       sg13_hv_pmos   16 0.45  2 {SOURCE ARM RF NW}             0}
    {DUMMY_1        sg13_hv_pmos    2  0.5  1 {NW NW NW NW}                  0}
    {MP_SENSE       sg13_hv_pmos    4  0.5  1 {SENSE SENSE SOURCE NW}        0}
    {MP_CORE        sg13_hv_pmos    2  0.5  1 {CORE SENSE DCOUT NW}          0}
    {DUMMY_2        sg13_hv_pmos    2  0.5  1 {NW NW NW NW}                  0}
    {MP_X           sg13_hv_pmos    4  0.5  1 {X REF RF NW}                  0}
    {MP_REF         sg13_hv_pmos  0.5  0.5  1 {REF REF LEAD NW}              0}
    {DUMMY_3        sg13_hv_pmos    2  0.5  1 {NW NW NW NW}                  0}
    {MP_LEAD        sg13_hv_pmos    2 0.45  1 {LEAD DELAY DCOUT NW}          0}
    {MN_CORE        sg13_hv_nmos 1.75  0.5  1 {CORE X RFOTHER VSS}           {0 2}}
    {MN_XD          sg13_hv_nmos    2  0.5  1 {X X VSS VSS}                  {0 2}}
    {MN_HOLD        sg13_hv_nmos    2 0.45  1 {X HOLD VSS VSS}               {0 2}}
    {MN_REF         sg13_hv_nmos  1.5  0.5  1 {REF BIAS RFOTHER VSS}         {0 2}}
    {R_LEAD         rhigh         0.5   16  1 {DCOUT LEAD VSS}               {0 2}}
    {C_XS           cap_cmim      1.6  1.6  1 {X SENSE}                      cap0}
    {C_CR           cap_cmim      1.6  1.6  1 {CORE REF}                     cap0}
    {MN_D1_MODE     sg13_hv_nmos    1 0.45  1 {DELAY_B START VSS VSS}        {1 0}}
    {MN_D1          sg13_hv_nmos    1 0.45  1 {DELAY_B G VSS VSS}            {1 0}}
    {MN_D2          sg13_hv_nmos  0.5    2  1 {DELAY DELAY_B VSS VSS}        {1 0}}
    {MN_D3          sg13_hv_nmos    1 0.45  1 {ARM DELAY VSS VSS}            {1 0}}
    {MP_D3          sg13_hv_pmos    1 0.45  1 {ARM DELAY DCOUT DCOUT}        {1 1}}
    {MP_D2          sg13_hv_pmos  0.5    2  1 {DELAY DELAY_B DCOUT DCOUT}    {1 1}}
    {MP_D1          sg13_hv_pmos    2 0.45  1 {DELAY_B G D1 DCOUT}           {1 1}}
    {MP_D1_MODE     sg13_hv_pmos    2 0.45  1 {D1 START DCOUT DCOUT}         {1 1}}
    {MP_SET1        sg13_hv_pmos    2 0.45  1 {SET DELAY DCOUT DCOUT}        {1 1}}
    {MN_RESET       sg13_hv_nmos    1 0.45  1 {HOLD RFOTHER VSS VSS}         {1 2}}
    {MN_CLEAR       sg13_hv_nmos    1 0.45  1 {HOLD START VSS VSS}           {1 2}}
    {MN_HKEEP       sg13_hv_nmos  0.5    2  1 {HOLD HOLD_B VSS VSS}          {1 2}}
    {MN_HINV        sg13_hv_nmos    1 0.45  1 {HOLD_B HOLD VSS VSS}          {1 2}}
    {MN_S1_MODE     sg13_hv_nmos  2.5 0.45  1 {S1 START_B VSS VSS}           {1 2}}
    {MN_S1          sg13_hv_nmos 1.25 0.45  1 {STAGE1 CORE S1 VSS}           {1 2}}
    {MP_S1          sg13_hv_pmos    3 0.45  1 {STAGE1 CORE DCOUT DCOUT}      {1 3}}
    {MP_HOLD        sg13_hv_pmos    2 0.45  1 {CORE HOLD_B DCOUT DCOUT}      {1 3}}
    {MP_SET2        sg13_hv_pmos    2 0.45  1 {HOLD STAGE1 SET DCOUT}        {1 3}}
    {MP_HINV        sg13_hv_pmos    1 0.45  1 {HOLD_B HOLD DCOUT DCOUT}      {1 3}}
    {MP_HKEEP       sg13_hv_pmos  0.5    2  1 {HOLD HOLD_B DCOUT DCOUT}      {1 3}}
    {MP_S1_MODE     sg13_hv_pmos  0.5 0.45  1 {STAGE1 START_B DCOUT DCOUT}   {1 3}}
    {R_BIAS         rhigh         0.5  200  1 {DCOUT BIAS VSS}               2}
    {MN_S2N_MODE    sg13_hv_nmos    8 0.45  1 {S2N START_B VSS VSS}          2}
    {MN_S2N         sg13_hv_nmos    4 0.45  1 {STAGE2N STAGE1 S2N VSS}       2}
    {MN_S2P         sg13_hv_nmos    8 0.45  1 {STAGE2P STAGE1 VSS VSS}       2}
    {MP_S2P         sg13_hv_pmos    8 0.45  1 {STAGE2P STAGE1 DCOUT DCOUT}   2}
    {MP_S2N         sg13_hv_pmos    2 0.45  1 {STAGE2N STAGE1 DCOUT DCOUT}   2}
    {MP_S2N_MODE    sg13_hv_pmos    1 0.45  1 {STAGE2N START_B DCOUT DCOUT}  2}
    {R_SHIFT        rhigh         0.5   60  1 {SHIFT SHIFT_SINK VSS}         {3 0}}
    {MN_SHIFT_ON    sg13_hv_nmos    1 0.45  1 {SHIFT_SINK START VSS VSS}     {3 0}}
    {R_DETECT       rhigh         0.5    4  1 {DETECT VSS VSS}               {3 0}}
    {MN_DETECT_OFF  sg13_hv_nmos    1 0.45  1 {DETECT START_B VSS VSS}       {3 0}}
    {MP_DETECT      sg13_hv_pmos    8 0.45  1 {DETECT SHIFT RF NW}           3}
    {MP_SHIFT       sg13_hv_pmos    1 0.45  1 {SHIFT SHIFT DCOUT DCOUT}      3}
    {MP_SHIFT_OFF   sg13_hv_pmos    1 0.45  1 {SHIFT START DCOUT DCOUT}      3}
    {MP_PRE_N       sg13_hv_pmos   10 0.45  1 {DRIVE_N STAGE2N DCOUT DCOUT}  3}
    {MP_PRE_P       sg13_hv_pmos   40 0.45  4 {DRIVE_P STAGE2P DCOUT DCOUT}  3}
    {MN_PRE_P       sg13_hv_nmos   12 0.45  2 {DRIVE_P STAGE2P VSS VSS}      {3 3}}
    {MN_PRE_N       sg13_hv_nmos    8 0.45  1 {DRIVE_N STAGE2N VSS VSS}      {3 3}}
    {C_SHIFT        cap_cmim       12   12  1 {SHIFT DCOUT}                  cap3}
    {MP_TIE         sg13_hv_pmos   10 0.45  1 {GW TIE_B DCOUT GW}            4}
    {MP_TIE_OFF     sg13_hv_pmos    1 0.45  1 {TIE_B START_B GW GW}          4}
    {MP_WELL        sg13_hv_pmos    8 0.45  1 {GW RFOTHER DCOUT GW}          4}
    {MP_FOLLOW      sg13_hv_pmos    1 0.45  1 {FOLLOW RF RFOTHER GW}         4}
    {MP_FOLLOW_MODE sg13_hv_pmos    1 0.45  1 {GW START_B FOLLOW GW}         4}
    {MP_WEAK        sg13_hv_pmos  0.5   10  1 {G VSS DCOUT GW}               4}
    {MP_FORCE_MODE  sg13_hv_pmos   24 0.45  3 {FORCE START DCOUT GW}         4}
    {MP_FORCE       sg13_hv_pmos   12 0.45  2 {G RF FORCE GW}                4}
    {MP_UP_ON       sg13_hv_pmos   40 0.45  4 {G START_B UP GW}              4}
    {MP_UP          sg13_hv_pmos   40 0.45  4 {UP DETECT DCOUT GW}           4}
    {MP_OUT         sg13_hv_pmos   70 0.45  7 {G DRIVE_P DCOUT GW}           4}
    {MN_OUT         sg13_hv_nmos   26 0.45  3 {G DRIVE_N PULL VSS}           4}
    {MN_ENABLE      sg13_hv_nmos   80 0.45  8 {PULL RF VSS VSS}              4}
    {MN_DOWN        sg13_hv_nmos   20 0.45  2 {G DETECT VSS VSS}             4}
    {MN_LIFT        sg13_hv_nmos   20 0.45  2 {G RFOTHER DCOUT VSS}          4}
    {MN_TIE_ON      sg13_hv_nmos    1 0.45  1 {TIE_B START_B VSS VSS}        4}
}
set cmp_rows {
    {{n VSS} {p NW} {n VSS}}
    {{n VSS} {p DCOUT} {n VSS} {p DCOUT}}
    {{n VSS} {p DCOUT}}
    {{n VSS} {p NW} {p DCOUT} {n VSS}}
    {{p GW} {n VSS}}
}
set cmp_ports {RF RFOTHER DCOUT VSS G NW START START_B}

# The nodes of the input pairs and of the speed-up half carry a few uA
# and slow the comparator by every fF of wire, so they take the tracks
# nearest the rows, and the channels are spaced wider than the minimum.
# X and REF are kept apart, since MP_X amplifies their coupling.
set block saverect_cmp
load saverect_cmp
set segment_max 5.0
set track_pitch 0.75
set spine_clear 0.8
set ring_source_max 10.0
set critical {X LEAD REF CORE}
set wide {DCOUT VSS G DRIVE_P DRIVE_N PULL}
set size(saverect_cmp) [draw_rows saverect_cmp $cmp_table $cmp_rows $cmp_ports]
gds write $build/saverect_cmp.gds

# SAVERECT_SUP
# Same columns as the comparator's table. Row 0 holds the resistors, rows 1
# and 2 the NMOS, row 3 the PMOS on DCOUT.
set sup_table {
    {R_HYST    rhigh         0.5  180  1 {DCOUT H VSS}              0}
    {R_UPPER   rhigh         0.5 1005  1 {H TAP VSS}                0}
    {R_PTAT    rhigh         0.5  345  1 {TAP D VSS}                0}
    {MN_DIODE  sg13_hv_nmos   32    4  8 {D D VSS VSS}              1}
    {MN_SENSE  sg13_hv_nmos    4    4  1 {SENSE TAP VSS VSS}        1}
    {MN_INV1   sg13_hv_nmos    1    1  1 {SENSE_B SENSE VSS VSS}    1}
    {MN_MIRROR sg13_hv_nmos   32    4  8 {PG D VSS VSS}             2}
    {MN_INV2   sg13_hv_nmos    2 0.45  1 {START SENSE_B VSS VSS}    2}
    {MN_INV3   sg13_hv_nmos    2 0.45  1 {START_B START VSS VSS}    2}
    {MP_HYST   sg13_hv_pmos    2 0.45  1 {H START DCOUT DCOUT}      3}
    {MP_DIODE  sg13_hv_pmos    8    2  1 {PG PG DCOUT DCOUT}        3}
    {MP_LOAD   sg13_hv_pmos   32    2  4 {SENSE PG DCOUT DCOUT}     3}
    {MP_INV1   sg13_hv_pmos    1    1  1 {SENSE_B SENSE DCOUT DCOUT} 3}
    {MP_INV2   sg13_hv_pmos    4 0.45  1 {START SENSE_B DCOUT DCOUT} 3}
    {MP_INV3   sg13_hv_pmos    4 0.45  1 {START_B START DCOUT DCOUT} 3}
    {C_LEAD    cap_cmim        8    8  1 {DCOUT D}                  cap0}
    {C_HOLD    cap_cmim       16   16  1 {PG VSS}                   cap0}
}
set sup_rows {{{n VSS}} {{n VSS}} {{n VSS}} {{p DCOUT}}}
set sup_ports {DCOUT VSS START START_B}

set block saverect_sup
load saverect_sup
set segment_max 40.0
set track_pitch 0.75
set spine_clear 0.8
set ring_source_max 10.0
set critical {TAP SENSE SENSE_B H}
set wide {DCOUT VSS}
set size(saverect_sup) [draw_rows saverect_sup $sup_table $sup_rows $sup_ports]
gds write $build/saverect_sup.gds

# SAVERECT
# Side A on the left, side B its mirror image on the right. The two
# comparators and the supervisor between them stand at the bottom with
# their ports facing a channel of metal4 lines. Above the channel run the
# DCOUT bus, the power blocks and the RFP and RFN buses.

proc place {cell name x y {orient ""}} {
    global placed
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    }
    select cell [lindex [what -list] 2 0 0]
    identify $name
    select clear
    set placed($name) [list $cell $x $y $orient]
}

# Pin rectangle of a placed block: layer x1 y1 x2 y2 in the top cell.
proc pin_of {name net} {
    global placed pins
    lassign $placed($name) cell tx ty orient
    lassign $pins($cell,$net) n x1 y1 x2 y2
    if {$orient eq "h"} {
        lassign [list [expr {$tx - $x2}] [expr {$tx - $x1}]] x1 x2
    } else {
        lassign [list [expr {$tx + $x1}] [expr {$tx + $x2}]] x1 x2
    }
    if {$orient eq "v"} {
        lassign [list [expr {$ty - $y2}] [expr {$ty - $y1}]] y1 y2
    } else {
        lassign [list [expr {$ty + $y1}] [expr {$ty + $y2}]] y1 y2
    }
    return [list $n $x1 $y1 $x2 $y2]
}

proc pin_x {name net} {
    lassign [pin_of $name $net] n x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# TopVia1 array over a rectangle of metal5. Magic sets the cuts 0.1 um
# inside the rectangle, so a single cut needs 0.62 um of it.
proc top_via {x1 y1 x2 y2} {
    rect via5 $x1 $y1 $x2 $y2
}

# Port of a block at the bottom up to its channel line
proc rise {name port net} {
    global line line_width reach
    lassign [pin_of $name $port] n x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set h [expr {max(0.1, min($x2 - $x1, $line_width($net)) / 2.0 - 0.05)}]
    rect metal5 $x1 $y2 $x2 [expr {$line($net) + $line_width($net) / 2.0}]
    via_array 4 [expr {$x - $h}] [expr {$line($net) - $h}] [expr {$x + $h}] [expr {$line($net) + $h}]
    lappend reach($net) $x
}

# DCOUT of a block at the bottom up past the lines into the DCOUT bus
proc rise_to_bus {name} {
    global bus_bottom
    lassign [pin_of $name DCOUT] n x1 y1 x2 y2
    rect metal5 $x1 $y2 $x2 [expr {$bus_bottom + 1.5}]
    top_via $x1 [expr {$bus_bottom + 0.5}] $x2 [expr {$bus_bottom + 1.5}]
}

set block saverect
load saverect
lassign $size(saverect_cmp) cmp_width cmp_height
lassign $size(saverect_sup) sup_width sup_height
set width [expr {2 * $cmp_width + $sup_width + 8.0}]
set middle [expr {$width / 2.0}]

place saverect_cmp xcmp_a 0 0
place saverect_cmp xcmp_b $width 0 h
place saverect_sup xsup [expr {$middle - $sup_width / 2.0}] [expr {$cmp_height - $sup_height}]

# CHANNEL LINES
# The gate and VSS lines are 1 um wide, the others 0.4 um.
set line_y [expr {$cmp_height + 1.5}]
foreach net {G_A G_B NW_A NW_B START START_B RFP RFN VSS} {
    set line_width($net) [expr {[string match G_* $net] || $net eq "VSS" ? 1.0 : 0.4}]
    set line_y [expr {$line_y + $line_width($net) / 2.0}]
    set line($net) $line_y
    set line_y [expr {$line_y + $line_width($net) / 2.0 + 0.6}]
}
set bus_bottom [expr {$line_y + 1.0}]
set band [expr {$bus_bottom + 6.0}]

# POWER BAND
lassign $size(saverect_bbs) bbs_width bbs_height
lassign $size(saverect_hsw) hsw_left hsw_bottom hsw_right hsw_height
lassign $size(saverect_lsn) lsn_left lsn_bottom lsn_right lsn_height
# The selector stands beside its switch with the two n-wells overlapping
# by 1 um, so that the side has one n-well for both.
set hsw_x [expr {5.5 - $hsw_left}]
set bbs_x [expr {$hsw_x + $hsw_right - 0.1}]
place saverect_bbs xbbs_a $bbs_x $band
place saverect_bbs xbbs_b [expr {$width - $bbs_x}] $band h
place saverect_hsw xhsw_a $hsw_x $band
place saverect_hsw xhsw_b [expr {$width - $hsw_x}] $band h
place saverect_lsn xlsn [expr {$middle - $lsn_right / 2.0}] [expr {$band + $lsn_height}] v
set bus_top [expr {$band + $bbs_height + 5.0}]

# Each side in turn, with the mirror of an x on its side
foreach side {a b} rf {RFP RFN} other {RFN RFP} {
    set mirror [expr {$side eq "a" ? 1 : -1}]
    set origin [expr {$side eq "a" ? 0 : $width}]
    set up [string toupper $side]

    # RF bus of TopMetal1 and TopMetal2 over the switch, the selector and
    # its low-side device, labelled between the two. The plates of both
    # rise on metal5 under the whole bus. TopMetal2 stops 0.5 um short of
    # the bus's inner end, since the two buses are only 1.9 um apart.
    lassign [pin_of xhsw_$side RF] n x1 y1 x2 y2
    rect metal5 $x1 $y1 $x2 [expr {$bus_top - 0.5}]
    top_via $x1 $y1 $x2 [expr {$bus_top - 0.5}]
    lassign [pin_of xlsn $rf] n x1 ly1 x2 ly2
    rect metal5 $x1 $ly1 $x2 [expr {$bus_top - 0.5}]
    if {$side eq "a"} {
        set edge $x2
        set x2 [expr {$x2 - 0.5}]
    } else {
        set edge $x1
        set x1 [expr {$x1 + 0.5}]
    }
    top_via $x1 $ly1 $x2 [expr {$bus_top - 0.5}]
    rect metal6 $origin [expr {$y1 - 0.4}] $edge $bus_top
    set inner [expr {$edge - 0.5 * $mirror}]
    rect via6 $origin [expr {$y1 - 0.4}] $inner $bus_top
    set pin_x [expr {($hsw_x + $hsw_right + [lindex [pin_of xlsn $rf] 1]) / 2.0}]
    if {$side eq "b"} {set pin_x [expr {$width - $pin_x}]}
    pin $rf 6 [expr {$pin_x - 1.0}] [expr {$bus_top - 2.0}] [expr {$pin_x + 1.0}] $bus_top
    set x [pin_x xbbs_$side RF]
    rect metal5 [expr {$x - 0.4}] [expr {$band + $bbs_height - 0.8}] [expr {$x + 0.4}] [expr {$band + $bbs_height}]
    top_via [expr {$x - 0.4}] [expr {$band + $bbs_height - 0.8}] [expr {$x + 0.4}] [expr {$band + $bbs_height}]

    # RF down to its channel line, at the outer edge
    set x [expr {$origin + 1.5 * $mirror}]
    rect metal5 [expr {$x - 0.5}] [expr {$line($rf) - 0.3}] [expr {$x + 0.5}] [expr {$bus_top - 0.5}]
    top_via [expr {$x - 0.5}] [expr {$bus_top - 2.5}] [expr {$x + 0.5}] [expr {$bus_top - 0.5}]
    via 4 $x $line($rf)
    lappend reach($rf) $x

    # DCOUT from the switch plate, extended down over the whole bus, and
    # from the selector
    lassign [pin_of xhsw_$side DCOUT] n x1 y1 x2 y2
    rect metal5 $x1 $bus_bottom $x2 $y2
    top_via $x1 [expr {$bus_bottom + 0.4}] $x2 $y2
    lassign [pin_of xbbs_$side DCOUT] n x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal5 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$y1 + 0.8}]
    top_via [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$y1 + 0.8}]

    # Gate and well of the switch down on metal3
    foreach net {G NW} {
        lassign [pin_of xhsw_$side $net] n x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set h [expr {min($x2 - $x1, $line_width(${net}_$up)) / 2.0}]
        rect metal3 [expr {$x - $h}] [expr {$line(${net}_$up) - $h}] [expr {$x + $h}] $y2
        via_array 3 [expr {$x - $h + 0.1}] [expr {$line(${net}_$up) - $h + 0.1}] \
            [expr {$x + $h - 0.1}] [expr {$line(${net}_$up) + $h - 0.1}]
        lappend reach(${net}_$up) $x
    }
    lassign [pin_of xbbs_$side NW] n x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    wire 5 $x $y1 $x $line(NW_$up) 0.3
    via 4 $x $line(NW_$up)
    lappend reach(NW_$up) $x

    # Comparator ports up to their lines, DCOUT past them to the bus
    foreach port {RF RFOTHER VSS G NW START START_B} net [list $rf $other VSS G_$up NW_$up START START_B] {
        rise xcmp_$side $port $net
    }
    rise_to_bus xcmp_$side

    # p+ ring on VSS around the side's wells
    set outer [expr {$bbs_x + $bbs_width + 2.0}]
    ring p [expr {$origin - 2.0 * $mirror}] [expr {$band - 2.0}] [expr {$origin + $outer * $mirror}] [expr {$band + $bbs_height + 1.0}]
}

# Supervisor ports up to their lines, DCOUT past them to the bus
foreach port {VSS START START_B} {
    rise xsup $port $port
}
rise_to_bus xsup

# DCOUT bus on TopMetal1 and TopMetal2
rect metal6 0 $bus_bottom $width [expr {$band + 1.5}]
rect via6 0 $bus_bottom $width [expr {$band + 1.5}]
pin DCOUT 6 [expr {$middle - 1.0}] $bus_bottom [expr {$middle + 1.0}] [expr {$band + 1.5}]

# VSS from the low side down to its line
lassign [pin_of xlsn VSS] n x1 y1 x2 y2
rect metal5 [expr {$middle - 3.0}] [expr {$line(VSS) - 0.5}] [expr {$middle + 3.0}] $y2
via_array 4 [expr {$middle - 2.8}] [expr {$line(VSS) - 0.3}] [expr {$middle + 2.8}] [expr {$line(VSS) + 0.3}]
pin VSS 5 [expr {$middle - 3.0}] [expr {$bus_bottom + 1.0}] [expr {$middle + 3.0}] [expr {$bus_bottom + 3.0}]
lappend reach(VSS) $middle

foreach net [array names reach] {
    wire 4 [tcl::mathfunc::min {*}$reach($net)] $line($net) [tcl::mathfunc::max {*}$reach($net)] $line($net) $line_width($net)
}

gds write $build/saverect.gds
