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

# A fixed seed keeps the generated cell names and so the GDS the same.
random seed 1356
set build build/layout
file mkdir $build
file delete -force {*}[glob -nocomplain $build/*.gds]

# GEOMETRY HELPERS
# Every coordinate is in microns on the 5 nm grid.
proc snap {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}
proc metal {n} {return [lindex {_ metal1 metal2 metal3 metal4 metal5 metal6 metal7} $n]}

# One cut from metal n to n+1, with the 0.05 um end cover on the two
# vertical sides that the kit's via rules ask for. Metal1 also needs
# 0.01 um on the other two (V1.c).
proc via {n x y} {
    set side [expr {$n == 1 ? 0.12 : 0.1}]
    rect [metal $n] [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}]
    rect [metal [expr {$n + 1}]] [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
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

# Tap ring of hv diffusion with contacts and metal1, 0.4 um wide, with
# only the given sides of b r t l
proc tap {kind x1 y1 x2 y2 sides} {
    set diff [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    foreach {layer h} [list $diff 0.2 metal1 0.13 $contact 0.08] {
        foreach side $sides {
            switch $side {
                b {rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]}
                t {rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]}
                l {rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]}
                r {rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]}
            }
        }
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
# since the generator refuses two identical devices on one spot, then
# measured and moved. The array dev holds each child's origin and size.

set dev(count) 0

proc generate {cell name kind params} {
    global dev
    set stage [expr {1000.0 + 100.0 * [incr dev(count)]}]
    box values ${stage}um 0 ${stage}um 0
    magic::gencell sg13g2::$kind $name {*}$params
    measure $cell $name $stage
}

# Child origin and size of an instance whose box starts at (stage, 0)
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

# MOS with one gate contact per finger, at the bottom. The fingers are
# joined on metal1, since the generator's joined-gate option puts a metal2
# bar 0.1 um from the source and drain strips (M2.b).
proc mos {cell name model w l nf {vias 1}} {
    global dev
    set finger [expr {$w / double($nf)}]
    set params [list w $finger l $l nf $nf m 1 guard 0 conn_gates 0 topc 0 botc 1 full_metal 1]
    if {!$vias} {lappend params viasrc 0 viadrn 0 viagate 0}
    generate $cell $name $model $params
    set dev($name,type) mos
    set dev($name,model) $model
    set dev($name,w) $finger
    set dev($name,l) $l
    set dev($name,nf) $nf
}

# Origin of the device in the parent, the centre of its diffusion. Source
# and drain column k lies half a pitch left of gate k.
proc ox {name} {expr {$::dev($name,x) + $::dev($name,cx)}}
proc oy {name} {expr {$::dev($name,y) + $::dev($name,cy)}}
proc origin {name} {list [ox $name] [oy $name]}
proc pitch {name} {expr {$::dev($name,l) + 0.38}}
proc gate_x {name i} {expr {[ox $name] + ($i - ($::dev($name,nf) - 1) / 2.0) * [pitch $name]}}
proc column_x {name k} {expr {[gate_x $name $k] - [pitch $name] / 2.0}}
proc strip_top {name} {expr {[oy $name] + $::dev($name,w) / 2.0 - 0.03}}
proc strip_bottom {name} {expr {[oy $name] - $::dev($name,w) / 2.0 + 0.03}}
proc gate_y {name} {expr {[oy $name] - $::dev($name,w) / 2.0 - 0.22}}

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
# metal1 alternately at the top and the bottom, since the generator's
# snake leaves a 0.13 um gap of poly at its end. Magic extracts lengths in
# whole microns, so the segments are whole microns long, and the longer
# ones come in pairs (an odd count ends at the top of the last one).
# Magic writes neither nSD nor EXTBlock on rhigh, and pSD only in a
# session's first GDS, so each segment gets a read-only GDS cell of them.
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
proc gds_record {type data} {return [binary format Sa*a* [expr {[string length $data] + 4}] [binary format H4 $type] $data]}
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
# HAND-PLACED BLOCKS
# The comparator, the supervisor and the selector are placed device by
# device. Their devices are drawn without the generator's via1 and metal2,
# so that metal2 tracks may cross them. Metal1 carries the strips, the
# gate bars and short drops, metal2 the tracks, metal3 the risers and the
# port spines. A device's place is the lower left corner of its diffusion.

# The generator draws the diffusion 0.095 um above the cell's origin.
proc fet {name model w l {nf 1}} {
    mos $::block $name $model $w $l $nf 0
    set ::dev($name,cy) [expr {$::dev($name,cy) + 0.095}]
}
proc pad {name} {expr {$::dev($name,l) / 2.0 - 0.02}}
proc half {name} {expr {$::dev($name,nf) * [pitch $name] / 2.0 + 0.15}}
proc up {y k} {expr {$y + 0.25 + 0.5 * $k}}
proc tallest {args} {tcl::mathfunc::max {*}[lmap name $args {edge $name top}]}
proc down {y k} {expr {$y - 0.8 - 0.5 * $k}}
proc edge {name side} {
    set h [dict get {left -1 right 1 bottom 0 top 0} $side]
    set v [dict get {left 0 right 0 bottom -0.5 top 0.5} $side]
    expr {$h ? [ox $name] + $h * [half $name] : [oy $name] + $v * $::dev($name,w)}
}

# Places a device and joins its gate contacts on a metal1 bar.
proc put {name x y} {
    global dev
    move_to $name [expr {$x + [half $name] - $dev($name,cx)}] [expr {$y + $dev($name,w) / 2.0 - $dev($name,cy)}]
    set y [gate_y $name]
    rect metal1 [expr {[gate_x $name 0] - [pad $name]}] [expr {$y - 0.08}] \
        [expr {[gate_x $name [expr {$dev($name,nf) - 1}]] + [pad $name]}] [expr {$y + 0.08}]
}
proc first {name model w l nf x y} {
    fet $name $model $w $l $nf
    put $name $x $y
}

# Places a device to the right of another, on the same diffusion bottom.
proc beside {name of model w l {nf 1} {gap 1.0}} {
    fet $name $model $w $l $nf
    put $name [expr {[edge $of right] + $gap}] [edge $of bottom]
}

# Dummy finger abutted on the end strip of a device, of the same width
# and length. Its gate and its far strip are tied to the shared strip, so
# that LVS drops it.
proc dummy {name of side} {
    global dev
    fet $name $dev($of,model) $dev($of,w) $dev($of,l)
    if {$side eq "left"} {
        put $name [expr {[edge $of left] - [pitch $of]}] [edge $of bottom]
        set far 0
    } else {
        put $name [expr {[edge $of right] - 0.3}] [edge $of bottom]
        set far 1
    }
    set xf [column_x $name $far]
    set xs [column_x $name [expr {1 - $far}]]
    set top [expr {[edge $name top] - 0.07}]
    set gy [gate_y $name]
    set gx [gate_x $name 0]
    rect metal1 [expr {min($xf, $xs) - 0.13}] [expr {$top - 0.26}] [expr {max($xf, $xs) + 0.13}] $top
    rect metal1 [expr {$xf - 0.13}] [expr {$gy - 0.08}] [expr {$xf + 0.13}] $top
    rect metal1 [expr {min($xf - 0.13, $gx - [pad $name])}] [expr {$gy - 0.08}] [expr {max($xf + 0.13, $gx + [pad $name])}] [expr {$gy + 0.08}]
}

# Drain strip of a diode joined to its gate below it. With one finger the
# strip turns along the gate contact's level to the contact.
proc diode {name column} {
    set x [column_x $name $column]
    set gy [gate_y $name]
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.08}] [expr {$x + 0.13}] [expr {[edge $name bottom] + 0.1}]
    set gx [gate_x $name [expr {max($column - 1, 0)}]]
    rect metal1 [expr {min($x, $gx) - 0.13}] [expr {$gy - 0.08}] [expr {max($x, $gx) + 0.13}] [expr {$gy + 0.08}]
}

# Columns of a device: e for the even ones, o for the odd ones, or a list.
proc columns {name which} {
    if {$which ni {e o}} {return $which}
    for {set k [expr {$which eq "o"}]} {$k <= $::dev($name,nf)} {incr k 2} {lappend list $k}
    return $list
}

# Joins strips of a device to a metal2 track at height y, with a via on
# the strip or on a metal1 extension above it. Returns the strips' x.
proc strips {name which y} {
    set low [expr {[edge $name bottom] + 0.07}]
    set high [expr {[edge $name top] - 0.07}]
    if {$y - 0.145 < $low} {error "$name: track at $y is below its strips"}
    set xs {}
    foreach k [columns $name $which] {
        set x [column_x $name $k]
        if {$y + 0.145 > $high} {
            rect metal1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] [expr {$y + 0.145}]
        }
        via 1 $x $y
        lappend xs $x
    }
    return $xs
}

# Drops the gate bar of a device at a finger to a metal2 track below,
# shifted sideways along the gate contact's level where another drop or
# strip stands in the way.
proc gate {name y {finger 0} {shift 0}} {
    set x [gate_x $name $finger]
    set gy [gate_y $name]
    rect metal1 [expr {min($x, $x + $shift) - 0.13}] [expr {$gy - 0.08}] [expr {max($x, $x + $shift) + 0.13}] [expr {$gy + 0.08}]
    set x [expr {$x + $shift}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] $gy
    via 1 $x $y
    return $x
}

# Segmented rhigh with its lower left corner at x, y, or its top at y
proc rhigh {name w l most x y {from bottom}} {
    set ::segment_max $most
    resistor $::block $name $w $l
    if {$from eq "top"} {set y [expr {$y - $::dev($name,height)}]}
    move_to $name $x $y
    resistor_links $name
}

# End a or b of a segmented resistor, joined on metal1 to a track at y.
proc end {name which y} {
    global dev
    set part [lindex $dev($name,parts) [expr {$which eq "a" ? 0 : "end"}]]
    set x [expr {$dev($part,x) + $dev($name,w) / 2.0}]
    if {$which eq "b" && $dev($name,segments) % 2} {
        set head [expr {$dev($part,y) + $dev($part,height) - 0.19}]
        if {$y < $head} {error "$name: end b is at the top"}
    } else {
        set head [expr {$dev($part,y) + 0.19}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {min($head, $y) - 0.145}] [expr {$x + 0.13}] [expr {max($head, $y) + 0.145}]
    via 1 $x $y
    return $x
}
proc track {y args} {
    set xs [concat {*}$args]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.1, $x1 + 0.8)}]
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Metal3 riser between two tracks of one net
proc riser {x y1 y2} {
    via 2 $x $y1
    via 2 $x $y2
    rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
    return $x
}

# MIM with its lower left corner at x, y, or its top plate's pad at x.
# The top plate leaves on TopMetal1 to the right, the bottom plate at its
# lower left corner, both down to metal3 pads, top plate's first.
proc mim {name w l x y {from left}} {
    global dev
    capacitor $::block $name $w $l
    if {$from eq "pad"} {set x [expr {$x - 0.91 - $dev($name,width)}]}
    move_to $name $x $y
    set cy [expr {$y + $dev($name,height) / 2.0}]
    set right [expr {$x + $dev($name,width)}]
    rect metal6 [expr {$x + $dev($name,width) / 2.0}] [expr {$cy - 0.82}] [expr {$right + 1.65}] [expr {$cy + 0.82}]
    rect via5 [expr {$right + 0.6}] [expr {$cy - 0.31}] [expr {$right + 1.22}] [expr {$cy + 0.31}]
    rect metal5 [expr {$right + 0.6}] [expr {$cy - 0.31}] [expr {$right + 1.22}] [expr {$cy + 0.31}]
    set top [list [expr {$right + 0.91}] [expr {$cy + 0.2}]]
    set bottom [list [expr {$x + 0.3}] [expr {$cy - 0.8}]]
    foreach point [list $top $bottom] {
        lassign $point px py
        via 4 $px $py
        stack $px $py 3 4
        rect metal4 [expr {$px - 0.15}] [expr {$py - 0.25}] [expr {$px + 0.15}] [expr {$py + 0.25}]
    }
    return [list {*}$top {*}$bottom]
}

# Metal3 from a pad down or up to a track at y
proc lead {x y1 y} {
    via 2 $x $y
    set low [expr {min($y1, $y) - 0.145}]
    rect metal3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {max(max($y1, $y) + 0.145, $low + 0.75)}]
    return $x
}

# Joins a track at y to the spine of a port net, and returns its x.
proc hook {net y} {
    global spine reach
    via 2 $spine($net) $y
    lappend reach($net) $y
    return $spine($net)
}

# Taps of a band: a p+ tap on VSS on three sides of its NMOS, and its
# n-well with an n+ tap on three sides, joined to the well net's spine
proc taps {w low mid p top net args} {
    tap p 3.0 $low $w $mid {b l r}
    rect nwell 2.1 [expr {$p - 1.0}] [expr {$w + 0.9}] [expr {$top + 0.9}]
    tap n 3.0 [expr {$p - 0.1}] $w $top {l t r}
    via 1 $w $top
    track $top $w [hook $net $top] {*}$args
}

# Strips of a device on its tap's net, run on metal1 up to the tap at y
proc tie {name which y} {
    foreach k [columns $name $which] {
        set x [column_x $name $k]
        rect metal1 [expr {$x - 0.13}] [expr {[edge $name top] - 0.3}] [expr {$x + 0.13}] $y
    }
}

# Spine of a port net on metal3, from its lowest hook up to the top edge,
# where the pin is a metal5 pad of the spine's width.
proc spine_pin {net width top} {
    global spine reach
    set x $spine($net)
    set h [expr {$width / 2.0}]
    rect metal3 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] [expr {$x + $h}] $top
    if {$width > 0.5} {
        via_array 3 [expr {$x - $h + 0.1}] [expr {$top - 1.1}] [expr {$x + $h - 0.1}] [expr {$top - 0.3}]
        via_array 4 [expr {$x - $h + 0.1}] [expr {$top - 1.1}] [expr {$x + $h - 0.1}] [expr {$top - 0.3}]
    } else {
        stack $x [expr {$top - 0.6}] 3 5
    }
    set h [expr {max($h, 0.15)}]
    rect metal4 [expr {$x - $h}] [expr {$top - 1.2}] [expr {$x + $h}] [expr {$top - 0.2}]
    pin $net 5 [expr {$x - $h}] [expr {$top - 1.2}] [expr {$x + $h}] $top
}

# Metal2 track of two rows of vias, for the nets that carry the gate
# charge of the switch and the driver's output stage
proc wide {y args} {
    set xs [concat {*}$args]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$y + 0.6}]
}
proc strips2 {name which y} {
    strips $name $which [expr {$y + 0.5}]
    return [strips $name $which $y]
}
# POWER ARRAYS
# Drains join on plates of metal3 to metal5 on one side of the diffusion
# centre and sources on the other, each plate running out to its limit.

proc plate {x1 y1 x2 y2} {
    foreach n {3 4 5} {rect [metal $n] $x1 $y1 $x2 $y2}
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
    tap n $ring_left $ring_bottom $right $ring_top {b r t l}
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
    move_to XMN_B [expr {$ax2 + 7.0}] 4.0
    lassign [bbox_of XMN_B] bx1 by1 bx2 by2
    set ring_bottom [expr {[gate_y XMN_A] - 2.6}]
    set ring_top [expr {$ay2 + 0.6}]
    set right [expr {$bx2 + 1.0}]
    tap p 0 $ring_bottom $right $ring_top {b r t l}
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
# The two selector devices in one n-well on NW. RF leaves at the top
# edge, DCOUT and NW at the bottom edge.
set block saverect_bbs
load saverect_bbs
first MP_RF sg13_hv_pmos 10 0.45 1 1.5 4.0
beside MP_DC MP_RF sg13_hv_pmos 10 0.45 1
set right [expr {[edge MP_DC right] + 1.0}]
set top [expr {[edge MP_DC top] + 1.5}]
tie MP_RF 1 $top
tie MP_DC 0 $top
set rf_x [column_x MP_RF 0]
set dc_x [column_x MP_DC 1]
track 3.2 [gate MP_RF 3.2] $dc_x
track 2.7 [gate MP_DC 2.7] $rf_x
track 4.25 [strips MP_RF 0 4.25]
track 4.75 [strips MP_DC 1 4.75]
riser $rf_x 2.7 4.25
rect metal3 [expr {$rf_x - 0.1}] 4.0 [expr {$rf_x + 0.1}] [expr {$top + 1.5}]
stack $rf_x [expr {$top + 1.0}] 3 5
pin RF 5 [expr {$rf_x - 0.15}] [expr {$top + 0.9}] [expr {$rf_x + 0.15}] [expr {$top + 1.5}]
riser $dc_x 3.2 4.75
rect metal3 [expr {$dc_x - 0.1}] 0.0 [expr {$dc_x + 0.1}] 3.2
stack $dc_x 0.5 3 5
pin DCOUT 5 [expr {$dc_x - 0.15}] 0.0 [expr {$dc_x + 0.15}] 0.6
tap n 0.0 1.0 $right $top {b r t l}
rect nwell -0.9 0.1 [expr {$right + 0.9}] [expr {$top + 0.9}]
set nw_x [expr {$right / 2.0}]
stack $nw_x 1.0 1 5
rect metal5 [expr {$nw_x - 0.15}] 0.0 [expr {$nw_x + 0.15}] 1.0
pin NW 5 [expr {$nw_x - 0.15}] 0.0 [expr {$nw_x + 0.15}] 0.6
set size(saverect_bbs) [list [expr {$right + 0.9}] [expr {$top + 1.5}]]
gds write $build/saverect_bbs.gds

set block saverect_hsw
set size(saverect_hsw) [draw_hsw]
gds write $build/saverect_hsw.gds

set block saverect_lsn
set size(saverect_lsn) [draw_lsn]
gds write $build/saverect_lsn.gds

# SAVERECT_CMP
# Four bands from the bottom up, in signal order: the input stage, the
# hold latch with the arming delay and the first stage, the second stage
# with the pre-drivers and the mode reference, and the output devices.
# RF and RFOTHER run on metal3 spines at the left edge, DCOUT and VSS at
# the right edge, and every port rises to the top edge.

set block saverect_cmp
load saverect_cmp
array set spine {RF 0.6 RFOTHER 1.2 START 47.6 VSS 48.7 START_B 49.8 DCOUT 50.9 G 52.4 NW 53.5}

# INPUT STAGE
# One n-well row: MP_SHORT, the sense pair with MP_CORE between the two
# halves of MP_SENSE, the X pair with MP_REF between the two halves of
# MP_X, then MP_LEAD and MP_DETECT. Each pair is built from unit fingers
# with an abutted dummy at each end of each diffusion. The NMOS row
# below shares a channel of metal2 tracks with the PMOS gates, so that
# SENSE and REF are each one track.
set p1 8.0
set n1 [expr {$p1 - 4.6}]

proc island {name of w l nf} {
    beside $name $of sg13_hv_pmos $w $l $nf [expr {1.0 + [pitch $of]}]
    dummy ${name}_DL $name left
    dummy ${name}_DR $name right
    return ${name}_DR
}

first MP_SHORT sg13_hv_pmos 16 0.45 4 4.0 $p1
set sense_half {2 0.5 2}
set x_half {2 0.5 4}
set right [island MP_SENSE_1 MP_SHORT {*}$sense_half]
set right [island MP_CORE $right 2 0.5 2]
set right [island MP_SENSE_2 $right {*}$sense_half]
set right [island MP_X_1 $right {*}$x_half]
set right [island MP_REF $right 0.5 0.5 1]
set right [island MP_X_2 $right {*}$x_half]
beside MP_LEAD $right sg13_hv_pmos 2 0.45 1
beside MP_DETECT MP_LEAD sg13_hv_pmos 8 0.45 2

diode MP_SENSE_1 1
diode MP_SENSE_2 1
track [up $p1 0] [strips MP_SHORT o [up $p1 0]] [strips MP_SENSE_1 e [up $p1 0]] [strips MP_SENSE_2 e [up $p1 0]]
set x_riser [expr {[edge MP_X_1 left] + 1.7}]
track [up $p1 0] $x_riser [strips MP_X_1 o [up $p1 0]] [strips MP_X_2 o [up $p1 0]]
track [up $p1 1] [strips MP_CORE o [up $p1 1]]
track [up $p1 1] [strips MP_REF 1 [up $p1 1]] [set ref_jog [expr {[edge MP_REF_DR right] + 0.5}]]
riser $ref_jog [up $p1 1] [down $p1 0]
track [up $p1 2] [strips MP_REF 0 [up $p1 2]] [strips MP_LEAD 0 [up $p1 2]]
track [up $p1 1] [strips MP_DETECT o [up $p1 1]]
track [up $p1 3] [hook RF [up $p1 3]] [strips MP_SHORT e [up $p1 3]] [strips MP_X_1 e [up $p1 3]] [strips MP_X_2 e [up $p1 3]] [strips MP_DETECT e [up $p1 3]]
track [up $p1 4] [strips MP_CORE e [up $p1 4]] [strips MP_LEAD 1 [up $p1 4]] [hook DCOUT [up $p1 4]]

rhigh R_OFF 1 44 7.5 4.0 [expr {$p1 - 2.3}] top
first MN_BIAS sg13_hv_nmos 1 0.5 1 [expr {max([edge MP_SENSE_1_DL left] + 0.5, $dev(R_OFF,x) + $dev(R_OFF,width) + 1.0)}] $n1
beside MN_SENSE MN_BIAS sg13_hv_nmos 15 0.5 6
beside MN_HOLD MN_SENSE sg13_hv_nmos 2 0.45 1
first MN_XD sg13_hv_nmos 2 0.5 1 [expr {max([edge MP_X_1 left], [edge MN_HOLD right] + 1.0)}] $n1
beside MN_CORE MN_XD sg13_hv_nmos 1.75 0.5 1
beside MN_REF MN_CORE sg13_hv_nmos 2.25 0.5 1

lassign [mim C_XS 1.6 1.6 [expr {[edge MP_X_1_DL left] - 3.2}] [expr {$p1 - 0.4}]] xs_top_x xs_top_y xs_bottom_x xs_bottom_y
lassign [mim C_CR 1.6 1.6 [expr {[gate_x MP_X_1 0] + 0.2}] [expr {$p1 - 4.5}]] cr_top_x cr_top_y cr_bottom_x cr_bottom_y
track [up $p1 0] [lead $xs_top_x $xs_top_y [up $p1 0]] $x_riser
# The gate of MP_SENSE_2 drops onto the nearest SENSE strip of MN_SENSE,
# since the two vias would stand closer than V1.b allows.
set sense_shift 10.0
foreach k [columns MN_SENSE o] {
    set d [expr {[column_x MN_SENSE $k] - [gate_x MP_SENSE_2 0]}]
    if {abs($d) < abs($sense_shift)} {set sense_shift $d}
}
track [down $p1 0] [lead $xs_bottom_x $xs_bottom_y [down $p1 0]] [gate MP_SENSE_2 [down $p1 0] 0 $sense_shift]
track [down $p1 2] [lead $cr_top_x $cr_top_y [down $p1 2]] [strips MN_CORE 0 [down $p1 2]]
track [down $p1 0] [lead $cr_bottom_x $cr_bottom_y [down $p1 0]] [gate MP_X_1 [down $p1 0]]

diode MN_BIAS 0
diode MN_XD 0
rect metal1 [gate_x MN_BIAS 0] [expr {[gate_y MN_BIAS] - 0.08}] [gate_x MN_SENSE 0] [expr {[gate_y MN_BIAS] + 0.08}]
rect metal1 [gate_x MN_XD 0] [expr {[gate_y MN_XD] - 0.08}] [gate_x MN_CORE 0] [expr {[gate_y MN_XD] + 0.08}]
track [down $p1 0] [gate MP_SHORT [down $p1 0]] [gate MP_SHORT [down $p1 0] 1]
track [down $p1 0] [gate MP_SENSE_1 [down $p1 0]] [gate MP_CORE [down $p1 0] 1] [gate MP_SENSE_2 [down $p1 0] 0 $sense_shift] [strips MN_SENSE o [down $p1 0]]
track [down $p1 0] [gate MP_X_1 [down $p1 0]] [gate MP_REF [down $p1 0]] [gate MP_X_2 [down $p1 0]] [strips MN_REF 0 [down $p1 0]] $ref_jog
track [down $p1 0] [gate MP_LEAD [down $p1 0]]
track [down $p1 0] [gate MP_DETECT [down $p1 0]]
track [down $p1 1] [strips MN_HOLD 0 [down $p1 1]] [strips MN_XD 0 [down $p1 1]] [riser $x_riser [down $p1 1] [up $p1 0]]
set core_riser [column_x MP_CORE 1]
track [down $p1 2] [strips MN_CORE 0 [down $p1 2]] [riser $core_riser [down $p1 2] [up $p1 1]]
rhigh R_LEAD 0.5 24 8.0 [expr {[edge MN_REF right] + 1.0}] [expr {$p1 - 2.3}] top
set w1 [expr {[edge MP_DETECT right] + 1.0}]
set low1 [expr {min([down $n1 2] - 0.6, $dev(R_OFF,y) - 1.2, $dev(R_LEAD,y) - 1.2)}]
track [expr {$dev(R_OFF,y) - 0.5}] [end R_OFF a [expr {$dev(R_OFF,y) - 0.5}]] [hook RF [expr {$dev(R_OFF,y) - 0.5}]]
set y [expr {$dev(R_OFF,y) - 0.5}]
track $y [riser [end R_OFF b $y] $y [up $p1 0]]
track [expr {$dev(R_LEAD,y) - 0.5}] [end R_LEAD a [expr {$dev(R_LEAD,y) - 0.5}]] [hook DCOUT [expr {$dev(R_LEAD,y) - 0.5}]]
track [down $p1 1] [riser [end R_LEAD b [down $p1 1]] [down $p1 1] [up $p1 2]]
via 1 3.0 [up $n1 0]
via 1 $w1 [up $n1 0]
track [up $n1 0] 3.0 [hook VSS [up $n1 0]] [strips MN_BIAS 1 [up $n1 0]] [strips MN_SENSE e [up $n1 0]] [strips MN_HOLD 1 [up $n1 0]] [strips MN_XD 1 [up $n1 0]]
track [up $n1 1] [hook RFOTHER [up $n1 1]] [strips MN_CORE 1 [up $n1 1]] [strips MN_REF 1 [up $n1 1]]
track [down $n1 0] [gate MN_SENSE [down $n1 0]] [gate MN_REF [down $n1 0]]
track [down $n1 1] [gate MN_HOLD [down $n1 1]]
set top1 [expr {max([up $p1 5], [tallest MP_SHORT MP_LEAD MP_DETECT]) + 0.9}]
taps $w1 $low1 [expr {[down $p1 2] - 0.3}] $p1 $top1 NW

# R_BIAS stands right of the second and third bands, outside their wells.
rhigh R_BIAS 0.5 140 30.0 [expr {$w1 - 7.5}] [expr {$top1 + 2.6}]
set y [expr {$top1 + 1.6}]
track $y [set bias_x [end R_BIAS a $y]]
track [down $n1 0] [riser $bias_x $y [down $n1 0]] [gate MN_SENSE [down $n1 0]]

# HOLD LATCH, ARMING DELAY AND FIRST STAGE
# The NMOS row shares a channel with the PMOS gates above it, as in the
# input stage. CORE comes up from MP_CORE on one riser to the gates of
# the first stage and to MP_HOLD.
set n2 [expr {$top1 + 0.9 + 1.0 + 0.6 + 0.8 + 4.0}]
set p2 [expr {$n2 + 8.1}]
first MN_D3 sg13_hv_nmos 1 0.45 1 4.0 $n2
beside MN_S1 MN_D3 sg13_hv_nmos 1.25 0.45 1
beside MN_S1_MODE MN_S1 sg13_hv_nmos 2.5 0.45 1
beside MN_RESET MN_S1_MODE sg13_hv_nmos 1 0.45 1
beside MN_CLEAR MN_RESET sg13_hv_nmos 1 0.45 1
beside MN_HKEEP MN_CLEAR sg13_hv_nmos 0.5 2 1
beside MN_HINV MN_HKEEP sg13_hv_nmos 1 0.45 1
beside MN_D2 MN_HINV sg13_hv_nmos 0.5 2 1
beside MN_D1 MN_D2 sg13_hv_nmos 1 0.45 1
beside MN_D1_MODE MN_D1 sg13_hv_nmos 1 0.45 1
first MP_D3 sg13_hv_pmos 1 0.45 1 4.0 $p2
beside MP_S1_MODE MP_D3 sg13_hv_pmos 0.5 0.45 1
beside MP_S1 MP_S1_MODE sg13_hv_pmos 3 0.45 1
beside MP_HOLD MP_S1 sg13_hv_pmos 2 0.45 1
beside MP_SET2 MP_HOLD sg13_hv_pmos 2 0.45 1
beside MP_SET1 MP_SET2 sg13_hv_pmos 2 0.45 1
beside MP_HKEEP MP_SET1 sg13_hv_pmos 0.5 2 1
beside MP_HINV MP_HKEEP sg13_hv_pmos 1 0.45 1
beside MP_D2 MP_HINV sg13_hv_pmos 0.5 2 1
beside MP_D1 MP_D2 sg13_hv_pmos 2 0.45 1
beside MP_D1_MODE MP_D1 sg13_hv_pmos 2 0.45 1

set w2 [expr {max([edge MN_D1_MODE right], [edge MP_D1_MODE right]) + 1.0}]
set top2 [expr {max([up $p2 3], [tallest MP_S1 MP_HOLD MP_SET2 MP_SET1 MP_D1 MP_D1_MODE]) + 0.9}]
foreach name {MP_D3 MP_S1_MODE MP_S1 MP_HOLD MP_SET1 MP_HKEEP MP_HINV MP_D2 MP_D1_MODE} {
    tie $name 1 $top2
}
via 1 3.0 [up $n2 0]
via 1 $w2 [up $n2 0]
track [up $n2 0] 3.0 [hook VSS [up $n2 0]] [strips MN_D3 1 [up $n2 0]] [strips MN_S1_MODE 1 [up $n2 0]] [strips MN_RESET 1 [up $n2 0]] \
    [strips MN_CLEAR 1 [up $n2 0]] [strips MN_HKEEP 1 [up $n2 0]] [strips MN_HINV 1 [up $n2 0]] [strips MN_D2 1 [up $n2 0]] \
    [strips MN_D1 1 [up $n2 0]] [strips MN_D1_MODE 1 [up $n2 0]]
track [up $n2 1] [strips MN_S1 1 [up $n2 1]] [strips MN_S1_MODE 0 [up $n2 1]]

track [up $p2 0] [strips MP_SET2 1 [up $p2 0]] [strips MP_SET1 0 [up $p2 0]]
track [up $p2 0] [strips MP_D1 1 [up $p2 0]] [strips MP_D1_MODE 0 [up $p2 0]]
track [down $p2 9] [strips MN_D3 0 [down $p2 9]] [riser [gate_x MP_SHORT 1] [down $p1 0] [down $p2 9]] [riser [strips MP_D3 0 [up $p2 1]] [up $p2 1] [down $p2 9]]
track [up $p2 1] [strips MP_D3 0 [up $p2 1]]
track [up $p2 1] [strips MP_S1_MODE 0 [up $p2 1]] [set stage1_x [strips MP_S1 0 [up $p2 1]]]
track [down $p2 2] [strips MN_S1 0 [down $p2 2]] [gate MP_SET2 [down $p2 2]] [riser $stage1_x [up $p2 1] [down $p2 2]]
track [up $p2 1] [set core_x [strips MP_HOLD 0 [up $p2 1]]]
track [down $p2 1] [gate MP_S1 [down $p2 1]] [riser $core_x [up $p2 1] [down $p2 1]] [riser $core_riser [up $p1 1] [down $p2 1]]
track [down $n2 1] [gate MN_S1 [down $n2 1]] [via 2 $core_riser [down $n2 1]] $core_riser
track [up $p2 1] [strips MP_SET2 0 [up $p2 1]] [set hold_x [strips MP_HKEEP 0 [up $p2 1]]]
track [down $p2 4] [strips MN_RESET 0 [down $p2 4]] [strips MN_CLEAR 0 [down $p2 4]] [strips MN_HKEEP 0 [down $p2 4]] [gate MP_HINV [down $p2 4]] \
    [riser $hold_x [up $p2 1] [down $p2 4]] [riser [gate MN_HINV [down $n2 6]] [down $n2 6] [down $p2 4]] [riser [gate MN_HOLD [down $n1 1]] [down $n1 1] [down $p2 4]]
track [down $n2 6] [gate MN_HINV [down $n2 6]]
track [up $p2 2] [set hold_b_x [strips MP_HINV 0 [up $p2 2]]]
track [down $p2 3] [strips MN_HINV 0 [down $p2 3]] [gate MP_HOLD [down $p2 3]] [gate MP_HKEEP [down $p2 3] 0 -0.6] [riser $hold_b_x [up $p2 2] [down $p2 3]] \
    [riser [gate MN_HKEEP [down $n2 5]] [down $n2 5] [down $p2 3]]
track [down $n2 5] [gate MN_HKEEP [down $n2 5]]
track [up $p2 1] [set delay_x [strips MP_D2 0 [up $p2 1]]]
track [down $p2 6] [strips MN_D2 0 [down $p2 6]] [gate MP_D3 [down $p2 6]] [gate MP_SET1 [down $p2 6] 0 0.5] [riser $delay_x [up $p2 1] [down $p2 6]] \
    [riser [gate MN_D3 [down $n2 0]] [down $n2 0] [down $p2 6]] [riser [gate MP_LEAD [down $p1 0]] [down $p1 0] [down $p2 6]]
track [down $n2 0] [gate MN_D3 [down $n2 0]]
track [up $p2 1] [set delay_b_x [strips MP_D1 0 [up $p2 1]]]
track [down $p2 5] [strips MN_D1 0 [down $p2 5]] [strips MN_D1_MODE 0 [down $p2 5]] [gate MP_D2 [down $p2 5] 0 -0.6] [riser $delay_b_x [up $p2 1] [down $p2 5]] \
    [riser [gate MN_D2 [down $n2 7]] [down $n2 7] [down $p2 5]]
track [down $n2 7] [gate MN_D2 [down $n2 7]]
track [down $p2 0] [gate MP_S1_MODE [down $p2 0]] [hook START_B [down $p2 0]]
track [down $n2 2] [gate MN_S1_MODE [down $n2 2]] [hook START_B [down $n2 2]]
track [down $n2 3] [hook RFOTHER [down $n2 3]] [gate MN_RESET [down $n2 3]]
track [down $p2 4] [gate MP_D1 [down $p2 4]] [hook G [down $p2 4]]
track [down $n2 8] [gate MN_D1 [down $n2 8]] [hook G [down $n2 8]]
track [down $p2 8] [gate MP_D1_MODE [down $p2 8]] [hook START [down $p2 8]]
track [down $n2 4] [gate MN_CLEAR [down $n2 4]] [gate MN_D1_MODE [down $n2 4]] [hook START [down $n2 4]]
taps $w2 [expr {[down $n2 8] - 0.6}] [expr {[down $p2 9] - 0.3}] $p2 $top2 DCOUT

# SECOND STAGE, PRE-DRIVERS AND MODE REFERENCE
set n3 [expr {$top2 + 0.9 + 1.0 + 0.6 + 0.8 + 3.0}]
set p3 [expr {$n3 + 8.0 + 0.3 + 0.8 + 3.5}]
first MN_S2N_MODE sg13_hv_nmos 8 0.45 2 4.0 $n3
beside MN_S2N MN_S2N_MODE sg13_hv_nmos 4 0.45 1
beside MN_S2P MN_S2N sg13_hv_nmos 8 0.45 2
beside MN_PRE_N MN_S2P sg13_hv_nmos 8 0.45 2
beside MN_PRE_P MN_PRE_N sg13_hv_nmos 12 0.45 3
beside MN_DETECT_OFF MN_PRE_P sg13_hv_nmos 1 0.45 1
beside MN_SHIFT_ON MN_DETECT_OFF sg13_hv_nmos 1 0.45 1
rhigh R_SHIFT 0.5 60 8.0 [expr {[edge MN_SHIFT_ON right] + 1.0}] $n3
rhigh R_DETECT 0.5 4 8.0 [expr {$dev(R_SHIFT,x) + $dev(R_SHIFT,width) + 1.0}] $n3

first MP_S2N_MODE sg13_hv_pmos 1 0.45 1 4.0 $p3
beside MP_S2N MP_S2N_MODE sg13_hv_pmos 2 0.45 1
beside MP_S2P MP_S2N sg13_hv_pmos 8 0.45 2
beside MP_PRE_N MP_S2P sg13_hv_pmos 10 0.45 2
beside MP_PRE_P MP_PRE_N sg13_hv_pmos 40 0.45 8
beside MP_SHIFT_OFF MP_PRE_P sg13_hv_pmos 1 0.45 1
beside MP_SHIFT MP_SHIFT_OFF sg13_hv_pmos 1 0.45 1
diode MP_SHIFT 0

set w3 [expr {max($dev(R_DETECT,x) + $dev(R_DETECT,width), [edge MP_SHIFT right]) + 1.0}]
set top3 [expr {[tallest MP_S2N MP_S2P MP_PRE_N MP_PRE_P] + 0.9}]
foreach {name which} {MP_S2N_MODE 1 MP_S2N 1 MP_S2P e MP_PRE_N e MP_PRE_P e MP_SHIFT_OFF 1 MP_SHIFT 1} {
    tie $name $which $top3
}
via 1 3.0 [up $n3 0]
via 1 $w3 [up $n3 0]
track [up $n3 0] 3.0 [hook VSS [up $n3 0]] [strips MN_S2N_MODE e [up $n3 0]] [strips MN_S2P e [up $n3 0]] [strips MN_PRE_N e [up $n3 0]] \
    [strips MN_PRE_P e [up $n3 0]] [strips MN_DETECT_OFF 1 [up $n3 0]] [strips MN_SHIFT_ON 1 [up $n3 0]] [end R_DETECT a [up $n3 0]]
track [up $n3 1] [strips MN_S2N_MODE o [up $n3 1]] [strips MN_S2N 1 [up $n3 1]]

track [up $p3 0] [strips MP_S2N_MODE 0 [up $p3 0]] [set stage2n_x [strips MP_S2N 0 [up $p3 0]]]
track [up $p3 0] [set stage2p_x [lindex [strips MP_S2P o [up $p3 0]] 0]]
track [up $p3 0] [set drive_n_x [strips MP_PRE_N o [up $p3 0]]]
track [up $p3 0] [set drive_p_x [strips MP_PRE_P o [up $p3 0]]]
track [up $p3 0] [strips MP_SHIFT_OFF 0 [up $p3 0]] [set shift_x [strips MP_SHIFT 0 [up $p3 0]]]
track [down $p3 0] [gate MP_S2N_MODE [down $p3 0]] [hook START_B [down $p3 0]]
track [down $p3 1] [gate MP_S2N [down $p3 1]] [gate MP_S2P [down $p3 1]] [riser $stage1_x [up $p2 1] [down $p3 1]]
track [down $n3 1] [gate MN_S2N [down $n3 1]] [gate MN_S2P [down $n3 1]] [via 2 $stage1_x [down $n3 1]] $stage1_x
track [down $p3 2] [strips MN_S2N 0 [down $p3 2]] [gate MP_PRE_N [down $p3 2]] [riser $stage2n_x [up $p3 0] [down $p3 2]] \
    [riser [gate MN_PRE_N [down $n3 2]] [down $n3 2] [down $p3 2]]
track [down $n3 2] [gate MN_PRE_N [down $n3 2]]
track [down $p3 3] [strips MN_S2P o [down $p3 3]] [gate MP_PRE_P [down $p3 3]] [riser $stage2p_x [up $p3 0] [down $p3 3]] \
    [riser [gate MN_PRE_P [down $n3 3]] [down $n3 3] [down $p3 3]]
track [down $n3 3] [gate MN_PRE_P [down $n3 3]]
track [down $p3 4] [set drive_n [strips MN_PRE_N o [down $p3 4]]] [riser [lindex $drive_n_x 0] [up $p3 0] [down $p3 4]]
track [down $p3 5] [set drive_p [strips MN_PRE_P o [down $p3 5]]] [riser [lindex $drive_p_x 0] [up $p3 0] [down $p3 5]]
track [down $n3 0] [gate MN_S2N_MODE [down $n3 0]] [gate MN_DETECT_OFF [down $n3 0]] [hook START_B [down $n3 0]]
track [down $n3 4] [gate MN_SHIFT_ON [down $n3 4]] [hook START [down $n3 4]]
track [down $p3 9] [gate MP_SHIFT_OFF [down $p3 9]] [hook START [down $p3 9]]
track [down $p3 6] [strips MN_DETECT_OFF 0 [down $p3 6]] [end R_DETECT b [down $p3 6]] \
    [set detect_x [riser [lindex [strips MP_DETECT o [up $p1 1]] 0] [up $p1 1] [down $p3 6]]]
track [down $n3 5] [set sink_x [end R_SHIFT a [down $n3 5]]]
track [down $p3 7] [strips MN_SHIFT_ON 0 [down $p3 7]] [riser $sink_x [down $n3 5] [down $p3 7]]
track [down $n3 6] [set shift_end [end R_SHIFT b [down $n3 6]]]
track [down $p3 8] [riser $shift_end [down $n3 6] [down $p3 8]] [riser $shift_x [up $p3 0] [down $p3 8]] [riser [gate MP_DETECT [down $p1 0]] [down $p1 0] [down $p3 8]]
taps $w3 [expr {[down $n3 6] - 0.6}] [expr {[down $p3 8] - 0.3}] $p3 $top3 DCOUT [end R_BIAS b $top3]

lassign [mim C_SHIFT 12 12 $shift_x [expr {$top3 - 6.0}] pad] shift_top_x shift_top_y dc_x dc_y
lead $shift_top_x $shift_top_y [up $p3 0]
via 1 $dc_x $top3
track $top3 [lead $dc_x $dc_y $top3]

# OUTPUT DEVICES
set n4 [expr {$top3 + 0.9 + 1.0 + 0.6 + 0.8 + 3.0}]
set p4 [expr {$n4 + 10.0 + 0.3 + 0.8 + 3.5}]
first MN_ENABLE sg13_hv_nmos 80 0.45 8 4.0 $n4
beside MN_OUT MN_ENABLE sg13_hv_nmos 26 0.45 3
beside MN_DOWN MN_OUT sg13_hv_nmos 20 0.45 2
beside MN_LIFT MN_DOWN sg13_hv_nmos 20 0.45 2
beside MN_UP_ON MN_LIFT sg13_hv_nmos 40 0.45 4
first MP_FORCE_MODE sg13_hv_pmos 24 0.45 3 4.0 $p4
beside MP_FORCE MP_FORCE_MODE sg13_hv_pmos 12 0.45 2
beside MP_OUT MP_FORCE sg13_hv_pmos 70 0.45 7
beside MP_UP_ON MP_OUT sg13_hv_pmos 40 0.45 4
beside MP_UP MP_UP_ON sg13_hv_pmos 40 0.45 4
beside MP_WEAK MP_UP sg13_hv_pmos 0.5 10 1

set w4 [expr {max([edge MN_UP_ON right], [edge MP_WEAK right]) + 1.0}]
set top4 [expr {[tallest MP_FORCE_MODE MP_FORCE MP_OUT MP_UP_ON MP_UP] + 0.9}]
foreach {name which} {MP_FORCE_MODE e MP_OUT e MP_UP e MP_WEAK 1} {
    tie $name $which $top4
}
via 1 3.0 [up $n4 0]
via 1 $w4 [up $n4 0]
track [up $n4 0] 3.0 [hook VSS [up $n4 0]] [strips MN_ENABLE e [up $n4 0]] [strips MN_DOWN e [up $n4 0]]
wide [up $n4 1] [strips2 MN_ENABLE o [up $n4 1]] [strips2 MN_OUT e [up $n4 1]]
track [up $n4 3] [strips MN_LIFT e [up $n4 3]] [hook DCOUT [up $n4 3]]

wide [up $p4 0] [strips2 MP_FORCE o [up $p4 0]] [strips2 MP_OUT o [up $p4 0]] [strips2 MP_UP_ON o [up $p4 0]] [set g_x [hook G [up $p4 0]]]
track [up $p4 2] [strips MP_FORCE_MODE o [up $p4 2]] [strips MP_FORCE e [up $p4 2]]
set up_x [column_x MN_UP_ON 4]
track [up $p4 2] [strips MP_UP_ON e [up $p4 2]] [strips MP_UP o [up $p4 2]] $up_x
track [up $n4 4] [strips MN_UP_ON e [up $n4 4]] [riser $up_x [up $n4 4] [up $p4 2]]
track [up $p4 3] [strips MP_WEAK 0 [up $p4 3]] [hook G [up $p4 3]]
wide [down $p4 1] [set g_low [strips MN_OUT o [down $p4 1]]] [strips MN_DOWN o [down $p4 1]] [strips MN_LIFT o [down $p4 1]] [strips2 MN_UP_ON o [down $p4 1]] [hook G [down $p4 1]] [hook G [down $p4 0]]
foreach x [lrange $g_low 0 end] {
    riser $x [down $p4 1] [up $p4 0]
}
track [down $p4 2] [gate MP_FORCE_MODE [down $p4 2]] [hook START [down $p4 2]]
track [down $p4 3] [gate MP_FORCE [down $p4 3]] [gate MP_FORCE [down $p4 3] 1] [hook RF [down $p4 3]]
track [down $p4 4] [gate MP_OUT [down $p4 4]] [gate MP_OUT [down $p4 4] 5] [riser [lindex $drive_p 0] [down $p3 5] [down $p4 4]]
track [down $p4 5] [gate MP_UP_ON [down $p4 5]] [hook START_B [down $p4 5]]
track [down $p4 6] [gate MP_UP [down $p4 6] 0 [expr {[column_x MN_UP_ON 2] - [gate_x MP_UP 0]}]] [riser $detect_x [down $p3 6] [down $p4 6]]
track [down $p4 7] [gate MP_WEAK [down $p4 7]] [hook VSS [down $p4 7]]
track [down $n4 0] [gate MN_ENABLE [down $n4 0]] [gate MN_ENABLE [down $n4 0] 7] [hook RF [down $n4 0]]
track [down $n4 1] [gate MN_OUT [down $n4 1]] [riser [lindex $drive_n 0] [down $p3 4] [down $n4 1]]
track [down $n4 2] [gate MN_DOWN [down $n4 2]] [riser $detect_x [down $p3 6] [down $n4 2]]
track [down $n4 3] [hook RFOTHER [down $n4 3]] [gate MN_LIFT [down $n4 3]]
track [down $n4 4] [gate MN_UP_ON [down $n4 4]] [gate MN_UP_ON [down $n4 4] 3] [hook START [down $n4 4]]
taps $w4 [expr {[down $n4 4] - 0.6}] [expr {[down $p4 7] - 0.3}] $p4 $top4 DCOUT

# PORTS
# Each port's spine runs from its lowest track to the top edge. G, VSS
# and DCOUT are 1 um wide.
set top_edge [expr {$top4 + 2.5}]
foreach {net width} {RF 0.2 RFOTHER 0.2 START 0.2 START_B 0.2 NW 0.2 G 1.0 VSS 1.0 DCOUT 1.0} {
    spine_pin $net $width $top_edge
}
gds write $build/saverect_cmp.gds
set size(saverect_cmp) [list [expr {$spine(NW) + 0.5}] $top_edge [expr {$low1 - 0.4}]]

# SAVERECT_SUP
# The divider at the bottom under the capacitors, then two NMOS rows and
# the PMOS row with the output inverters at its right end. XR_LOWER goes
# on in a field of taller segments right of the rows, beside XR_HYST and
# XR_KEEP, and the port spines run over that field. The sense pair is one
# diffusion of 8 um fingers, MN_DIODE and MN_SENSE in the finger pairs
# D D D D S D D D D, so that it is common-centroid. MN_MIRROR has a
# diffusion of its own, and MP_DIODE is the last finger of the diffusion
# of MP_LOAD. Each of the three diffusions has a dummy on either end.
# The kick row stands over XR_UPPER under XC_HOLD, left of the H drop,
# with MN_KICK, MN_MUTE and MN_DRAIN side by side in one orientation.

# Pieces of one diffusion from x, each a name and a finger count, abutted
# on their end strips, with a dummy at each end
proc chain {model w l x y pieces} {
    set of [lindex $pieces 0]
    first $of $model [expr {$w * [lindex $pieces 1]}] $l [lindex $pieces 1] [expr {$x + $l + 0.38}] $y
    dummy ${of}_DL $of left
    foreach {name nf} [lrange $pieces 2 end] {
        beside $name $of $model [expr {$w * $nf}] $l $nf -0.3
        set of $name
    }
    dummy ${of}_DR $of right
}

set block saverect_sup
load saverect_sup
array unset reach
rhigh R_UPPER 0.5 495 52.0 4.0 2.0
rhigh R_PTAT 0.5 165 52.0 [expr {$dev(R_UPPER,x) + $dev(R_UPPER,width) + 0.8}] 2.0
rhigh R_LOWER_1 0.5 520 52.0 [expr {$dev(R_PTAT,x) + $dev(R_PTAT,width) + 0.8}] 2.0
set rtop [expr {2.0 + $dev(R_LOWER_1,height)}]

set na [expr {$rtop + 0.6 + 2.5}]
set nb [expr {$na + 8.0 + 0.3 + 3.0}]
set ps [expr {$nb + 8.0 + 0.3 + 3.5}]
set pair {MN_DIODE_1 8 MN_SENSE 2 MN_DIODE_2 8}
chain sg13_hv_nmos 8 1 4.0 $na $pair
chain sg13_hv_nmos 8 1 4.0 $nb {MN_MIRROR 16}
beside MN_INV1 MN_MIRROR_DR sg13_hv_nmos 1 1 1
beside MN_INV2 MN_INV1 sg13_hv_nmos 4 0.45 1
beside MN_INV3 MN_INV2 sg13_hv_nmos 16 0.45 2
chain sg13_hv_pmos 8 2 4.0 $ps {MP_LOAD 3}
beside MP_HYST MP_LOAD_DR sg13_hv_pmos 2 0.45 1
beside MP_INV1 MP_HYST sg13_hv_pmos 1 1 1
beside MP_INV2 MP_INV1 sg13_hv_pmos 4 0.45 1
beside MP_INV3 MP_INV2 sg13_hv_pmos 8 0.45 1
beside MP_KEEP MP_INV3 sg13_hv_pmos 40 0.45 4
set kick [expr {2.0 + $dev(R_UPPER,height) + 3.0}]
first MN_CLEAR sg13_hv_nmos 1 0.45 1 4.0 $kick
beside MN_KICK MN_CLEAR sg13_hv_nmos 0.5 4 1
beside MN_MUTE MN_KICK sg13_hv_nmos 3 0.45 1
beside MN_DRAIN MN_MUTE sg13_hv_nmos 2 1 1
diode MN_KICK 0
foreach name {MN_DIODE_1 MN_DIODE_2} {
    foreach k [columns $name o] {diode $name $k}
}
# The gate bar of the right dummy stands 0.08 um from the diode's drop,
# so the two are joined.
diode MP_LOAD 3
rect metal1 [column_x MP_LOAD 3] [expr {[gate_y MP_LOAD] - 0.08}] [gate_x MP_LOAD_DR 0] [expr {[gate_y MP_LOAD] + 0.08}]

# The p+ tap closes right of the NMOS rows and the divider, and the
# n-well ends at the PMOS row, clear of the tall field. XR_KEEP starts
# 3 um higher than its neighbours, so that its START track runs below it
# clear of the tracks at the bottom.
set ws [expr {max([edge MN_INV3 right], [edge MP_KEEP right], $dev(R_LOWER_1,x) + $dev(R_LOWER_1,width)) + 1.2}]
set wn [expr {[edge MP_KEEP right] + 1.0}]
rhigh R_LOWER_2 0.5 660 83.0 [expr {$ws + 1.2}] 2.0
rhigh R_HYST 0.5 82 82.0 [expr {$dev(R_LOWER_2,x) + $dev(R_LOWER_2,width) + 0.8}] 2.0
rhigh R_KEEP 0.5 74 74.0 [expr {$dev(R_HYST,x) + $dev(R_HYST,width) + 0.8}] 5.0
foreach {net x} {START 2.0 VSS 3.1 START_B 4.2 DCOUT 5.3} {
    set spine($net) [expr {$ws + $x}]
}
set tops [expr {[tallest MP_LOAD MP_INV2 MP_INV3 MP_KEEP] + 0.9}]
foreach {name which} {MP_LOAD e MP_HYST 1 MP_INV1 1 MP_INV2 1 MP_INV3 1 MP_KEEP e} {
    tie $name $which $tops
}
# C_HOLD's top plate lands on a drain of MN_MIRROR. A via beside the
# drain's own would leave a metal2 notch under 0.21 um.
lassign [mim C_HOLD 16 16 [column_x MN_MIRROR 13] [expr {$rtop - 18.0}] pad] hold_x hold_y hold_start_b_x hold_start_b_y
lassign [mim C_KICK 8 8 26.0 [expr {$rtop - 11.0}]] kick_start_b_x kick_start_b_y kick_x kick_y

# Divider
# TAP rises from the bottom ends to MN_SENSE, H from the top of XR_UPPER
# to MP_HYST and XR_HYST, and XR_LOWER is two resistors in series.
track 1.4 [end R_UPPER a 1.4] [end R_PTAT a 1.4] [end R_LOWER_1 a 1.4] [riser [gate_x MN_SENSE 1] 1.4 [down $na 1]]
track [down $na 1] [gate MN_SENSE [down $na 1] 1]
track 1.4 [end R_LOWER_1 b 1.4] [end R_LOWER_2 a 1.4]
track 1.4 [end R_LOWER_2 b 1.4] [hook VSS 1.4]
track 0.9 [end R_HYST a 0.9] [hook DCOUT 0.9]
set y [expr {$rtop + 0.6}]
track $y [set h_x [end R_UPPER b $y]]
track [up $ps 8] [riser $h_x $y [up $ps 8]] [strips MP_HYST 0 [up $ps 8]] [end R_HYST b [up $ps 8]]
track [down $na 0] [set d_x [gate MN_DIODE_1 [down $na 0]]] [gate MN_DIODE_2 [down $na 0]] [end R_PTAT b [down $na 0]]
track [down $nb 0] [gate MN_MIRROR [down $nb 0]] [riser $d_x [down $na 0] [down $nb 0]]

# Mirror and load
foreach {y pieces} [list [up $na 0] $pair [up $nb 0] {MN_MIRROR 16}] {
    via 1 3.0 $y
    via 1 $ws $y
    track $y 3.0 {*}[lmap {name nf} $pieces {strips $name e $y}] [hook VSS $y]
}
track [up $nb 1] [strips MN_MIRROR o [up $nb 1]] [lead $hold_x $hold_y [up $nb 1]]
track [down $ps 0] [gate MP_LOAD [down $ps 0]] [riser [column_x MN_MIRROR 1] [up $nb 1] [down $ps 0]]
track [up $na 1] [set sense_x [strips MN_SENSE 1 [up $na 1]]]
riser $sense_x [up $na 1] [down $ps 1]
track [down $nb 1] [gate MN_INV1 [down $nb 1]] [via 2 $sense_x [down $nb 1]] $sense_x
track [up $ps 0] [strips MP_LOAD 1 [up $ps 0]]
track [down $ps 1] [gate MP_INV1 [down $ps 1]] $sense_x [riser [column_x MP_LOAD 1] [up $ps 0] [down $ps 1]]

# Kick
# SENSE rises beside the TAP riser to its track in the sense pair, and PG
# lands on the lead of XC_HOLD's top plate. The START track of MN_CLEAR
# skips a pitch, since 0.3 um beside the KICK track it coupled 3 fF onto
# KICK.
via 1 3.0 [up $kick 0]
track [up $kick 0] 3.0 [strips MN_CLEAR 0 [up $kick 0]] [strips MN_KICK 1 [up $kick 0]] [strips MN_MUTE 0 [up $kick 0]] [strips MN_DRAIN 0 [up $kick 0]]
track [up $kick 1] [strips MN_CLEAR 1 [up $kick 1]] [strips MN_KICK 0 [up $kick 1]]
track [down $kick 0] [gate MN_KICK [down $kick 0]] [gate MN_MUTE [down $kick 0]] [gate MN_DRAIN [down $kick 0]] [lead $kick_x $kick_y [down $kick 0]]
track [down $kick 2] [gate MN_CLEAR [down $kick 2]] [hook START [down $kick 2]]
track [up $kick 5] [strips MN_MUTE 1 [up $kick 5]] [riser $sense_x [up $kick 5] [up $na 1]]
track [up $kick 1] [strips MN_DRAIN 1 [up $kick 1]] [via 2 $hold_x [up $kick 1]] $hold_x

# Output inverters
track [up $nb 0] [strips MN_INV1 1 [up $nb 0]] [strips MN_INV2 1 [up $nb 0]] [strips MN_INV3 1 [up $nb 0]]
track [down $ps 2] [strips MN_INV1 0 [down $ps 2]] [gate MP_INV2 [down $ps 2]] [riser [set sb_x [strips MP_INV1 0 [up $ps 1]]] [up $ps 1] [down $ps 2]] \
    [riser [gate MN_INV2 [down $nb 3]] [down $nb 3] [down $ps 2]]
track [up $ps 1] $sb_x
track [down $nb 3] [gate MN_INV2 [down $nb 3]]
track [down $ps 3] [strips MN_INV2 0 [down $ps 3]] [gate MP_INV3 [down $ps 3]] [gate MP_HYST [down $ps 3]] [riser [strips MP_INV2 0 [up $ps 1]] [up $ps 1] [down $ps 3]] \
    [riser [gate MN_INV3 [down $nb 4]] [down $nb 4] [down $ps 3]] [hook START [down $ps 3]]
track [down $nb 4] [gate MN_INV3 [down $nb 4]]
track [up $ps 1] [strips MP_INV2 0 [up $ps 1]]
track [down $ps 4] [strips MN_INV3 e [down $ps 4]] [riser [strips MP_INV3 0 [up $ps 1]] [up $ps 1] [down $ps 4]] [gate MP_KEEP [down $ps 4]] [hook START_B [down $ps 4]]
track [up $ps 1] [strips MP_INV3 0 [up $ps 1]]

# Keeper
track [up $ps 1] [strips MP_KEEP o [up $ps 1]] [end R_KEEP b [up $ps 1]]
track 4.4 [end R_KEEP a 4.4] [hook START 4.4]

# Capacitors
# XC_START lies over the divider, XC_START_B over the rows and XC_TAP
# over the tall field. Their plates and the START_B plates of XC_HOLD and
# XC_KICK join the port spines on metal4 straps, since the metal2
# channels are full.
# XC_START_B stands 1 um further right, so that its top plate's pad
# clears the gate riser of MN_INV3. XC_TAP starts 0.5 um right of the p+
# tap, where its top plate clears the others by more than the TopMetal1
# spacing. Its TAP strap runs in the gap between XC_START and XC_HOLD to
# the TAP riser.
proc strap {net x y} {
    global spine reach
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    wire 4 $x $y $spine($net) $y
    via 3 $spine($net) $y
    lappend reach($net) $y
}
lassign [mim C_START 30 30 4.0 1.0] x1 y1 x2 y2
strap DCOUT $x1 $y1
strap START $x2 $y2
lassign [mim C_START_B 30 30 5.0 [expr {$rtop + 1.5}]] x1 y1 x2 y2
strap START_B $x1 $y1
strap VSS $x2 $y2
strap START_B $hold_start_b_x $hold_start_b_y
strap START_B $kick_start_b_x $kick_start_b_y
set spine(TAP) [gate_x MN_SENSE 1]
lassign [mim C_TAP 10 10 [expr {$ws + 0.5}] [expr {$rtop - 26.0}]] x1 y1 x2 y2
strap TAP $x1 $y1
strap DCOUT $x2 $y2

# Taps and ports
tap p 3.0 0.0 $ws [expr {[down $ps 4] - 0.3}] {b l r}
rect nwell 2.1 [expr {$ps - 1.0}] [expr {$wn + 0.9}] [expr {$tops + 0.9}]
tap n 3.0 [expr {$ps - 0.1}] $wn $tops {l t r}
via 1 $wn $tops
track $tops $wn [hook DCOUT $tops]
set top_edge [expr {$tops + 2.5}]
foreach {net width} {START 0.2 START_B 0.2 VSS 1.0 DCOUT 1.0} {
    spine_pin $net $width $top_edge
}
set size(saverect_sup) [list [expr {$dev(R_KEEP,x) + $dev(R_KEEP,width) + 1.0}] $top_edge -0.4]
gds write $build/saverect_sup.gds
# SAVERECT
# Side A on the left, side B its mirror image on the right. The two
# comparators and the supervisor between them stand at the bottom with
# their ports facing a channel of metal4 lines. Above the channel run the
# DCOUT bus, the power blocks and the RFP and RFN buses.

proc place {cell name x y {orient ""}} {
    global placed
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [snap $x]um [snap $y]um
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
    set sx [expr {$orient eq "h" ? -1 : 1}]
    set sy [expr {$orient eq "v" ? -1 : 1}]
    lassign [lsort -real [list [expr {$tx + $sx * $x1}] [expr {$tx + $sx * $x2}]]] x1 x2
    lassign [lsort -real [list [expr {$ty + $sy * $y1}] [expr {$ty + $sy * $y2}]]] y1 y2
    return [list $n $x1 $y1 $x2 $y2]
}
proc pin_x {name net} {expr {([lindex [pin_of $name $net] 1] + [lindex [pin_of $name $net] 3]) / 2.0}}

# TopVia1 array over a rectangle of metal5. Magic sets the cuts 0.1 um
# inside the rectangle, so a single cut needs 0.62 um of it.
proc top_via {x1 y1 x2 y2} {rect via5 $x1 $y1 $x2 $y2}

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
array unset reach
lassign $size(saverect_cmp) cmp_width cmp_top cmp_bottom
lassign $size(saverect_sup) sup_width sup_top sup_bottom
lassign $size(saverect_bbs) bbs_width bbs_height
lassign $size(saverect_hsw) hsw_left hsw_bottom hsw_right hsw_height
lassign $size(saverect_lsn) lsn_left lsn_bottom lsn_right lsn_height
set hsw_x [expr {5.5 - $hsw_left}]
set bbs_x [expr {$hsw_x + $hsw_right - 0.1}]
set width [expr {max(2 * $cmp_width + $sup_width + 14.0, 2 * ($bbs_x + $bbs_width + 1.5) + $lsn_right)}]
set middle [expr {$width / 2.0}]
set cmp_height [expr {$cmp_top - $cmp_bottom}]

# The comparators stand beside the supervisor, so that START and
# START_B are short, and RF reaches them along the channel.
set cmp_x [expr {$middle - $sup_width / 2.0 - 4.0 - $cmp_width}]
place saverect_cmp xcmp_a $cmp_x [expr {-$cmp_bottom}]
place saverect_cmp xcmp_b [expr {$width - $cmp_x}] [expr {-$cmp_bottom}] h
place saverect_sup xsup [expr {$middle - $sup_width / 2.0}] [expr {$cmp_height - $sup_top}]

# CHANNEL LINES
# The gate and VSS lines are 1 um wide, the others 0.4 um.
set line_y [expr {$cmp_height + 1.5}]
foreach net {G_A G_B NW_A NW_B START VSS START_B RFP RFN} {
    set line_width($net) [expr {[string match G_* $net] || $net eq "VSS" ? 1.0 : 0.4}]
    set line_y [expr {$line_y + $line_width($net) / 2.0}]
    set line($net) $line_y
    set line_y [expr {$line_y + $line_width($net) / 2.0 + 0.6}]
}
set bus_bottom [expr {$line_y + 1.0}]
set band [expr {$bus_bottom + 6.0}]

# POWER BAND
# The selector stands beside its switch with the two n-wells overlapping
# by 1 um, so that the side has one n-well for both.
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
    set x1 [expr {$origin + ($hsw_x + $hsw_right - 1.0) * $mirror}]
    set x2 [expr {$origin + ($bbs_x + 0.1) * $mirror}]
    rect metal1 $x1 [expr {$band + 7.85}] $x2 [expr {$band + 8.15}]

    # Comparator ports up to their lines, DCOUT past them to the bus
    foreach port {RF RFOTHER VSS G NW START START_B} net [list $rf $other VSS G_$up NW_$up START START_B] {
        rise xcmp_$side $port $net
    }
    rise_to_bus xcmp_$side

    # p+ ring on VSS around the side's wells
    set outer [expr {$bbs_x + $bbs_width + 2.0}]
    tap p [expr {$origin - 2.0 * $mirror}] [expr {$band - 2.0}] [expr {$origin + $outer * $mirror}] [expr {$band + $bbs_height + 1.0}] {b r t l}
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
lappend reach(VSS) $middle

# VSS up to the top edge on metal5, between the RF buses
set left [expr {[lindex [pin_of xlsn RFP] 3] + 0.6}]
set right [expr {[lindex [pin_of xlsn RFN] 1] - 0.6}]
rect metal5 $left [expr {$band + 1.0}] $right $bus_top
pin VSS 5 $left [expr {$bus_top - 2.0}] $right $bus_top

foreach net [array names reach] {
    wire 4 [tcl::mathfunc::min {*}$reach($net)] $line($net) [tcl::mathfunc::max {*}$reach($net)] $line($net) $line_width($net)
}

gds write $build/saverect.gds
