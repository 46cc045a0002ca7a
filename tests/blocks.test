package require tcltest
namespace import tcltest::*
set library [file join [file dirname [file normalize [info script]]] .. benches lib]
foreach part {wave deck fit blocks} {
    source [file join $library $part.tcl]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

set macro [dict create ports {rfp rfn dcout vss} \
    switches [dict create a [dict create devices xa gate g_a] b [dict create devices xb gate g_b]] \
    low_side [dict create a [dict create devices la] b [dict create devices lb]]]

# One period of a drive run with known figures. Each pin has a capacitance to
# VSS. Each switch closes a delay on
# after its pin rises through DCOUT and opens a delay late after the drive
# falls through DCOUT, conducts through a resistance while closed, and each pin
# loses current to VSS through conductance while it is high. The supply takes
# iq beside what the switches deliver.
proc drive_run {options} {
    set n 4000
    set period [expr {1.0 / 13.56e6}]
    set step [expr {$period / $n}]
    set held 1.82
    set peak 2.16
    dict with options {}
    set omega [expr {2 * acos(-1) / $period}]
    set phase [expr {asin($held / $peak) / $omega}]
    set rise_a $phase
    set fall_a [expr {$period / 2 - $phase}]
    set rise_b [expr {$period / 2 + $phase}]
    set fall_b [expr {$period - $phase}]
    set names [list v(rfp) v(rfn) v(dcout) v(drive_p) v(drive_n) v(xdut.g_a) v(xdut.g_b) \
        i(vdcout) i(vsense_p) i(vsense_n) [deck::probe xa] [deck::probe xb] \
        [string map {pmos nmos} [deck::probe la]] [string map {pmos nmos} [deck::probe lb]]]
    foreach name $names {
        set column($name) {}
    }
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$i * $step}]
        set drive [expr {$peak * sin($omega * $t)}]
        set rfp [expr {max($drive, 0.0)}]
        set rfn [expr {max(-$drive, 0.0)}]
        set slope [expr {$peak * $omega * cos($omega * $t)}]
        set charge_p [expr {$drive > 0 ? $capacitance * $slope : 0.0}]
        set charge_n [expr {$drive < 0 ? -$capacitance * $slope : 0.0}]
        set closed_a [expr {$t > $rise_a + $on && $t < $fall_a + $late}]
        set closed_b [expr {$t > $rise_b + $on && $t < $fall_b + $late}]
        set switch_a [expr {$closed_a ? ($rfp - $held) / $resistance : 0.0}]
        set switch_b [expr {$closed_b ? ($rfn - $held) / $resistance : 0.0}]
        set values [list $rfp $rfn $held [expr {$drive / 2}] [expr {-$drive / 2}] \
            [expr {$closed_a ? 0.0 : $held}] [expr {$closed_b ? 0.0 : $held}] \
            [expr {$switch_a + $switch_b - $iq}] \
            [expr {$switch_a + $conductance * $rfp + $charge_p}] [expr {$switch_b + $conductance * $rfn + $charge_n}] \
            [expr {abs($switch_a)}] [expr {abs($switch_b)}] 0.0 0.0]
        foreach name $names value $values {
            lappend column($name) $value
        }
    }
    set waves [dict create]
    foreach name $names {
        dict set waves $name $column($name)
    }
    return [list $waves $step $held]
}

set known {on 1e-9 late 0.3e-9 resistance 20.0 iq 80e-6 conductance 20e-6 capacitance 2e-12}

# DECKS

proc deck_lines {writer pattern} {
    set path [file join /tmp saverect-blocks-[pid].sp]
    blocks::$writer $path [dict create title test header header.spice netlist cells.spice vdd 4.0 \
        frequency 13.56e6 ports {dcout rfn rfp vss}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    return [regexp -all -line -inline $pattern $text]
}

test blocks-drive-deck {the drive floats, peaks 0.34 V above the hold, and DCOUT is held through 1 ohm} -body {
    deck_lines write_drive {^(?:Vdrive|Rfloat|Vdcout|Rhold|xdut|\.param) .*$}
} -result {{.param carrier=1.356e+07 held=1.82} {Vdrive drive_p drive_n sin(0 {held+0.34} {carrier})} {Rfloat drive_n 0 10meg} {Vdcout hold 0 dc {held}} {Rhold hold dcout 1} {xdut dcout rfn rfp 0 saverect}}

test blocks-ramp-deck {the ramp drives RFP and holds RFN below VSS} -body {
    deck_lines write_ramp {^(?:Vramp|Vdrain|Vdcout) .*$}
} -result {{Vramp ramp 0 pwl(0 0 10n 0 210n 2.5)} {Vdrain drain 0 dc -0.05} {Vdcout hold 0 dc 1.82}}

# DRIVE FIGURES

test blocks-drive-known {known delays, resistance, Iq and pin conductance come back} -body {
    lassign [drive_run $known] waves step held
    set figures [blocks::drive_figures $waves $macro $step $held]
    list [near [dict get $figures t_on] 1e-9 0.03e-9] [near [dict get $figures t_late] 0.3e-9 0.03e-9] \
        [near [dict get $figures ron_high] 20.0 0.01] [near [dict get $figures iq] 80e-6 0.5e-6] \
        [near [dict get $figures g_rf] 20e-6 0.1e-6] [near [dict get $figures c_rf] 2e-12 0.05e-12]
} -result {ok ok ok ok ok ok}

test blocks-drive-doubled {twice the delays, resistance, conductance and capacitance come back twice} -body {
    lassign [drive_run [dict merge $known {on 2e-9 late 0.6e-9 resistance 40.0 conductance 40e-6 capacitance 4e-12}]] \
        waves step held
    set figures [blocks::drive_figures $waves $macro $step $held]
    list [near [dict get $figures t_on] 2e-9 0.03e-9] [near [dict get $figures t_late] 0.6e-9 0.03e-9] \
        [near [dict get $figures ron_high] 40.0 0.02] [near [dict get $figures g_rf] 40e-6 0.2e-6] \
        [near [dict get $figures c_rf] 4e-12 0.1e-12]
} -result {ok ok ok ok ok}

test blocks-drive-early {an opening before the current zero is a negative lateness} -body {
    lassign [drive_run [dict merge $known {late -0.4e-9}]] waves step held
    near [dict get [blocks::drive_figures $waves $macro $step $held] t_late] -0.4e-9 0.03e-9
} -result ok

test blocks-drive-leading {a switch that closes before its crossing has a negative delay} -body {
    lassign [drive_run [dict merge $known {on -0.5e-9}]] waves step held
    near [dict get [blocks::drive_figures $waves $macro $step $held] t_on] -0.5e-9 0.03e-9
} -result ok

test blocks-drive-swapped-gates {gates swapped between the sides fail} -body {
    lassign [drive_run $known] waves step held
    set a [dict get $waves v(xdut.g_a)]
    dict set waves v(xdut.g_a) [dict get $waves v(xdut.g_b)]
    dict set waves v(xdut.g_b) $a
    blocks::drive_figures $waves $macro $step $held
} -returnCodes error -match glob -result {fit: no * crossing *}

test blocks-drive-missing {a missing vector fails} -body {
    lassign [drive_run $known] waves step held
    blocks::drive_figures [dict remove $waves i(vdcout)] $macro $step $held
} -returnCodes error -match glob -result {*i(vdcout)*}

test blocks-drive-silent-gate {a gate that never moves fails} -body {
    lassign [drive_run $known] waves step held
    dict set waves v(xdut.g_a) [lrepeat [llength [dict get $waves v(rfp)]] $held]
    blocks::drive_figures $waves $macro $step $held
} -returnCodes error -match glob -result {fit: no falling crossing of 0.5 *}

# LOW SIDE

test blocks-ramp-known {threshold and resistance of a known low-side channel} -body {
    set gate {}
    set drain {}
    set current {}
    for {set i 0} {$i <= 250} {incr i} {
        set g [expr {$i / 100.0}]
        set conductance [expr {$g > 0.6 ? 0.05 * ($g - 0.6) : 0.0}]
        set v [expr {-0.05 / (1 + $conductance)}]
        lappend gate $g
        lappend drain $v
        lappend current [expr {-$v * $conductance}]
    }
    set waves [dict create v(rfp) $gate v(rfn) $drain [string map {pmos nmos} [deck::probe lb]] $current]
    set figures [blocks::ramp_figures $waves $macro]
    list [near [dict get $figures vth_low] 0.6 1e-6] \
        [near [dict get $figures ron_low] [expr {1.0 / (0.05 * 1.4)}] 1e-6] [dict get $figures v_low]
} -result {ok ok 2.0}

test blocks-ramp-no-current {a low side that never conducts fails} -body {
    set gate {}
    for {set i 0} {$i <= 250} {incr i} {
        lappend gate [expr {$i / 100.0}]
    }
    set waves [dict create v(rfp) $gate v(rfn) [lrepeat 251 -0.05] \
        [string map {pmos nmos} [deck::probe lb]] [lrepeat 251 0.0]]
    blocks::ramp_figures $waves $macro
} -returnCodes error -result {fit: the conductance does not rise with the gate}

# PARAMETERS

test blocks-parameters {Iq at two carriers splits into static current and gate charge, and two supplies give a knee} -body {
    set first [dict create ron_high 20.0 t_on 1e-9 t_late 0.3e-9 iq [expr {30e-6 + 4e-12 * 13.56e6}] \
        rf_loss 1e-5 g_rf 2e-5 c_rf 2e-12]
    set second [dict replace $first iq [expr {30e-6 + 4e-12 * 6.78e6}]]
    set low [dict create vth_low 0.6 ron_low 10.0 v_low 2.0]
    set lower [dict replace $first t_on 1.5e-9]
    set parameters [blocks::parameters [list [list 13.56e6 1.82 $first] [list 6.78e6 1.82 $second] \
        [list 13.56e6 1.547 $lower]] $low 1.82 1.0]
    list [near [dict get $parameters iq_static] 30e-6 1e-12] \
        [near [dict get $parameters c_gate] [expr {4e-12 / (2 * 1.82)}] 1e-18] \
        [dict get $parameters v_iq] [dict get $parameters ron_low] \
        [near [dict get $parameters v_knee] [expr {(1.5 * 1.547 - 1.82) / 0.5}] 1e-9]
} -result {ok ok 1.82 10.0 ok}

cleanupTests
