namespace eval blocks {
    variable periods 3            ;# simulated, the last one measured
    variable overdrive 0.34       ;# V, drive peak above DCOUT
    variable held_share 0.455     ;# DCOUT held at this share of the amplitude
    variable lower_share 0.85     ;# of the held DCOUT, for the delay's supply dependence
    variable feed_resistance 10   ;# ohm, each side of the drive
    variable low_drain -0.05      ;# V, low-side drain during the gate ramp
    variable low_reference 2.0    ;# V, gate voltage at which ron_low is given
    variable low_range {1.2 2.2}  ;# V, gate span of the low-side fit
}

# DRIVE DECK

# The macro's flat extracted netlist has no block boundaries, so each block is
# simulated in place, with the macro's pins driven from stiff sources. A
# floating sine drives RFP against RFN through feed_resistance a side, and
# DCOUT is held, so the switches deliver into the hold. The peak sits
# overdrive above DCOUT, which makes RF rise through DCOUT at about 100 mV/ns
# at 4.0 Vpp, the rate in the coil test circuit.
proc blocks::write_drive {path options} {
    variable overdrive
    variable held_share
    variable feed_resistance
    set dcout [expr {$held_share * [dict get $options vdd]}]
    set drive ".param carrier=[format %.6g [dict get $options frequency]] held=[format %.6g $dcout]\n"
    append drive "Vdrive drive_p drive_n sin(0 {held+$overdrive} {carrier})\n"
    append drive "Rfeed_p drive_p feed_p $feed_resistance\n"
    append drive "Rfeed_n drive_n feed_n $feed_resistance\n"
    append drive "* The drive floats, so a large resistor gives it a DC path.\n"
    append drive "Rfloat drive_n 0 10meg\n"
    append drive "Vsense_p feed_p rfp 0\n"
    append drive "Vsense_n feed_n rfn 0\n"
    write_file $path [deck_text $options $drive {{held}}]
    return $dcout
}

# LOW-SIDE DECK

# RFN is held just below VSS and RFP ramps slowly, so the low-side device of
# RFN conducts in its linear region with RFP as its gate.
proc blocks::write_ramp {path options} {
    variable held_share
    variable feed_resistance
    variable low_drain
    set dcout [expr {$held_share * [dict get $options vdd]}]
    set drive "Vramp ramp 0 pwl(0 0 10n 0 210n 2.5)\n"
    append drive "Rfeed_p ramp rfp $feed_resistance\n"
    append drive "Vdrain drain 0 dc $low_drain\n"
    append drive "Rfeed_n drain rfn 1\n"
    write_file $path [deck_text $options $drive [format %.6g $dcout]]
}

# The deck around the drive lines, with DCOUT held at held
proc blocks::deck_text {options drive held} {
    set text "* [dict get $options title]\n"
    append text ".include [dict get $options header]\n"
    append text ".include [dict get $options netlist]\n\n"
    append text "* DRIVE\n$drive"
    append text "* The hold is 1 ohm, since DCOUT on an ideal source leaves the operating point unsolved.\n"
    append text "Vdcout hold 0 dc $held\n"
    append text "Rhold hold dcout 1\n"
    append text "xdut [lmap port [dict get $options ports] {deck::node $port}] saverect\n"
    append text "\n.control\nset num_threads=1\npre_osdi $deck::osdi\n.endc\n.end\n"
    return $text
}

proc blocks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# RUNS

# Simulates the drive deck at the carrier, at half of it, and at the carrier
# with DCOUT held lower, then the ramp deck, in the folder of path. Returns a
# dict of the measured parameters.
proc blocks::measure {directory options} {
    variable periods
    variable lower_share
    set macro [dict get $options macro]
    set frequency [dict get $options frequency]
    set settings [dict merge $options [dict create ports [dict get $macro ports]]]

    set drive [file join $directory blocks.sp]
    set dcout [write_drive $drive $settings]
    set vectors [drive_vectors $macro]
    set runs {}
    set session [deck::start $drive $directory]
    if {[catch {
        foreach carrier [list $frequency [expr {$frequency / 2.0}] $frequency] \
                held [list $dcout $dcout [expr {$lower_share * $dcout}]] {
            # A reset drops the save list, so it is sent again.
            deck::command $session [join [list "alterparam carrier=[format %.6g $carrier]" \
                "alterparam held=[format %.6g $held]" reset "save [join $vectors { }]"] \n]
            set period [expr {1.0 / $carrier}]
            set step [expr {$period / $deck::samples}]
            deck::command $session "tran [format %.6g $step] [format %.9g [expr {$periods * $period}]] 0 [format %.6g $step]"
            set data [deck::slice $session [file join $directory blocks.txt] $vectors [expr {($periods - 1) * $period}]]
            set waves [wave::named $data $vectors [expr {($periods - 1) * $period}] $step $deck::samples]
            lappend runs [list $carrier $held [drive_figures $waves $macro $step $held]]
        }
    } message details]} {
        catch {deck::finish $session}
        return -options $details $message
    }
    set seconds [deck::finish $session]

    set ramp [file join $directory lowside.sp]
    write_ramp $ramp $settings
    set vectors [ramp_vectors $macro]
    set session [deck::start $ramp $directory]
    if {[catch {
        deck::command $session "save [join $vectors { }]"
        deck::command $session "tran 50p 210n 0 200p"
        set data [deck::slice $session [file join $directory lowside.txt] $vectors 10e-9]
        set low [ramp_figures [wave::named $data $vectors 10e-9 50e-12 4000] $macro]
    } message details]} {
        catch {deck::finish $session}
        return -options $details $message
    }
    set seconds [expr {$seconds + [deck::finish $session]}]

    return [parameters $runs $low $dcout $seconds]
}

proc blocks::switch_probes {macro side} {
    return [lmap device [dict get $macro switches $side devices] {deck::probe $device}]
}

proc blocks::low_probes {macro side} {
    return [lmap device [dict get $macro low_side $side devices] {
        string map {nsg13_hv_pmos nsg13_hv_nmos} [deck::probe $device]
    }]
}

proc blocks::gate {macro side} {
    return v([deck::node [dict get $macro switches $side gate]])
}

proc blocks::drive_vectors {macro} {
    set vectors [list v(rfp) v(rfn) v(dcout) v(drive_p) v(drive_n) i(vdcout) i(vsense_p) i(vsense_n) \
        [gate $macro a] [gate $macro b]]
    foreach side {a b} {
        lappend vectors {*}[switch_probes $macro $side] {*}[low_probes $macro $side]
    }
    return [lsort -unique $vectors]
}

proc blocks::ramp_vectors {macro} {
    return [lsort -unique [list v(rfp) v(rfn) {*}[low_probes $macro b]]]
}

# FIGURES

# Edges, switch resistance, Iq and the power that the RF pins lose to the
# comparators, from the last period of a drive run. Samples start at the
# start of that period.
proc blocks::drive_figures {waves macro step dcout} {
    set rfp [dict get $waves v(rfp)]
    set rfn [dict get $waves v(rfn)]
    set held [dict get $waves v(dcout)]
    set n [llength $rfp]
    set zero [lrepeat $n 0.0]
    set time [lmap i [lseq $n] {expr {$i * $step}}]
    set drive [wave::difference [dict get $waves v(drive_p)] [dict get $waves v(drive_n)]]
    set figures [dict create]

    set on {}
    set late {}
    set voltage {}
    set current {}
    set lost 0.0
    set square 0.0
    set reactive 0.0
    set slope_square 0.0
    set switched {}
    foreach side {a b} rf [list $rfp $rfn] pin [list i(vsense_p) i(vsense_n)] sign {1 -1} {
        set gate [dict get $waves [gate $macro $side]]
        set share [lmap g $gate d $held {expr {$g / $d}}]
        set over [wave::difference $rf $held]
        set source [lmap v $drive d $held {expr {$sign * $v - $d}}]

        # EDGES
        # The turn-on lead can close the switch before RF reaches DCOUT, so the
        # closing edge is sought from an eighth of a period before the crossing.
        set cross [fit::crossing $time $over 0.0 rise 0.0]
        set closed [fit::crossing $time $share 0.5 fall [expr {$cross - $n * $step / 8.0}]]
        set zero_time [fit::crossing $time $source 0.0 fall $closed]
        set opened [fit::crossing $time $share 0.5 rise $closed]
        lappend on [expr {$closed - $cross}]
        lappend late [expr {$opened - $zero_time}]

        # SWITCH RESISTANCE
        # Only samples with the gate fully down and a fifth of the peak current count.
        set switch [wave::channel $waves [switch_probes $macro $side] $rf $held]
        set peak [tcl::mathfunc::max {*}$switch]
        foreach v $over i $switch s $share {
            if {$s < 0.1 && $i > 0.2 * $peak} {
                lappend voltage $v
                lappend current $i
            }
        }
        lappend switched $switch

        # RF PIN LOSS
        # What enters the pin beside the two switches feeds the comparators. Its
        # reactive part averages out over the period.
        set low [wave::channel $waves [low_probes $macro $side] $rf $zero]
        set rest [lmap i [dict get $waves $pin] h $switch l $low {expr {$i - $h - $l}}]
        set lost [expr {$lost + [wave::mean [wave::product $rf $rest]]}]
        set square [expr {$square + [wave::mean [lmap v $rf {expr {$v > 0 ? $v * $v : 0.0}}]]}]

        # PIN CAPACITANCE
        # The part of the same current in step with the slope of the pin
        for {set i 1} {$i < $n - 1} {incr i} {
            set slope [expr {([lindex $rf [expr {$i + 1}]] - [lindex $rf [expr {$i - 1}]]) / (2 * $step)}]
            set reactive [expr {$reactive + [lindex $rest $i] * $slope}]
            set slope_square [expr {$slope_square + $slope * $slope}]
        }
    }
    dict set figures t_on [wave::mean $on]
    dict set figures t_late [wave::mean $late]
    dict set figures ron_high [fit::resistance $voltage $current]
    dict set figures iq [expr {[wave::mean [lindex $switched 0]] + [wave::mean [lindex $switched 1]]
        - [wave::mean [dict get $waves i(vdcout)]]}]
    dict set figures rf_loss $lost
    dict set figures g_rf [expr {$lost / $square}]
    dict set figures c_rf [expr {$reactive / $slope_square}]
    return $figures
}

# Threshold and resistance of the low-side device of RFN over the gate span
proc blocks::ramp_figures {waves macro} {
    variable low_reference
    variable low_range
    lassign $low_range lowest highest
    set rfn [dict get $waves v(rfn)]
    set current [wave::channel $waves [low_probes $macro b] [lrepeat [llength $rfn] 0.0] $rfn]
    set gate {}
    set conductance {}
    foreach g [dict get $waves v(rfp)] v $rfn i $current {
        if {$g >= $lowest && $g <= $highest && $v < 0} {
            lappend gate $g
            lappend conductance [expr {$i / -$v}]
        }
    }
    lassign [fit::channel $gate $conductance $low_reference] threshold resistance
    return [dict create vth_low $threshold ron_low $resistance v_low $low_reference]
}

# The model's parameters from the drive runs, each {carrier held figures}, and
# the ramp
proc blocks::parameters {runs low dcout seconds} {
    lassign $runs first second lower
    lassign $first frequency - first_figures
    lassign $second half - second_figures
    lassign $lower - lower_dcout lower_figures
    lassign [fit::charge $frequency [dict get $first_figures iq] $half [dict get $second_figures iq]] \
        static charge
    set parameters [dict create \
        ron_high [dict get $first_figures ron_high] \
        t_on [dict get $first_figures t_on] \
        t_late [dict get $first_figures t_late] \
        iq [dict get $first_figures iq] \
        iq_static $static \
        c_gate [expr {$charge / (2.0 * $dcout)}] \
        v_iq $dcout \
        rf_loss [dict get $first_figures rf_loss] \
        g_rf [dict get $first_figures g_rf] \
        c_rf [dict get $first_figures c_rf] \
        v_knee [fit::knee [dict get $first_figures t_on] $dcout [dict get $lower_figures t_on] $lower_dcout] \
        t_on_lower [dict get $lower_figures t_on] \
        v_lower $lower_dcout \
        seconds $seconds]
    return [dict merge $parameters $low]
}

if {[info commands lseq] eq ""} {
    proc lseq {n} {
        set result {}
        for {set i 0} {$i < $n} {incr i} {
            lappend result $i
        }
        return $result
    }
}
