set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {netlist wave deck} {
    source [file join $root benches lib $part.tcl]
}

set generator doc/plots.tcl
set plot_names {period startup recover sweep_amplitude sweep_load sweep_frequency}
set corners {typical slow fast}
set colors {typical #202020 slow #1f5fbf fast #c8281e}
set sweeps {
    amplitude {label "Amplitude (Vpp)" scale 1.0 log 0}
    load {label "Load (ohm)" scale 1.0 log 1}
    frequency {label "Frequency (MHz)" scale 1e-6 log 0}
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# OPTIONS

set settings [dict create \
    -rect [file join $root build plots rect] \
    -startup [file join $root build plots startup] \
    -recover [file join $root build plots recover] \
    -sweeps [file join $root build sweeps] \
    -build [file join $root build plots] \
    -out [file join $root doc]]
set plots {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    if {[dict exists $settings $word]} {
        incr i
        if {$i >= $argc} {
            fail "$word needs a folder"
        }
        dict set settings $word [file normalize [lindex $argv $i]]
    } elseif {$word eq "sweeps"} {
        lappend plots sweep_amplitude sweep_load sweep_frequency
    } elseif {$word in $plot_names} {
        lappend plots $word
    } else {
        fail "unknown argument $word. Options are [join [dict keys $settings] {, }],\
            each with a folder, and plots are [join $plot_names {, }] or sweeps"
    }
}
if {![llength $plots]} {
    set plots $plot_names
}
set plots [lmap name $plot_names {expr {$name in $plots ? $name : [continue]}}]

# FILES

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Path as the footnote shows it, from the repository's root where it lies inside
proc shown {path} {
    global root
    set parts [file split $path]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base && [llength $parts] > [llength $base]} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

# A decimal number, which excludes nan, inf and hexadecimal
proc decimal {text} {
    return [expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] && abs($text) < 1e300}]
}

# RUN FOLDERS

# The folder of the one run under top that wrote stem.columns. A run at more
# than one amplitude leaves several, and then the caller must name one.
proc run_folder {top stem} {
    if {![file isdirectory $top]} {
        error "no run folder $top"
    }
    set found {}
    set pending [list $top]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        if {[file exists [file join $folder $stem.columns]]} {
            lappend found $folder
        }
        lappend pending {*}[glob -nocomplain -type d -directory $folder *]
    }
    if {![llength $found]} {
        error "no $stem.columns under $top, so no run there got as far as its record"
    }
    if {[llength $found] > 1} {
        error "[llength $found] runs under $top wrote $stem.columns\
            ([join [lmap folder $found {shown $folder}] {, }]). Name one of them"
    }
    return [lindex $found 0]
}

# The bench's log, which must end in its figures, so that a run that failed
# after writing its record is not drawn
proc run_log {folder figures} {
    set path [file join $folder command.log]
    set text [read_text $path]
    foreach figure $figures {
        if {![regexp -line "^$figure = \\S+\$" $text]} {
            error "$path reports no $figure, so the run failed or did not finish"
        }
    }
    return $text
}

# Corner, amplitude and source of a run, from the header and netlist that
# signoff wrote beside it
proc run_setting {folder} {
    set header [file join $folder header.spice]
    set text [read_text $header]
    if {![regexp {^\*\s+(\S+)} $text -> corner]} {
        error "$header does not begin by naming the corner"
    }
    set parameters [dict create]
    foreach {-> name value} [regexp -all -line -inline {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set parameters $name $value
    }
    if {![dict exists $parameters vdd] || ![decimal [dict get $parameters vdd]]} {
        error "$header sets no amplitude vdd"
    }
    set vdd [dict get $parameters vdd]
    set cells [file join $folder cells.spice]
    set text [read_text $cells]
    # signoff heads an extracted netlist "* saverect, extracted by the project"
    # and a schematic "* saverect" alone.
    set heading [lindex [split $text \n] 1]
    if {[regexp {^\*\s*saverect, extracted\M} $heading]} {
        set source "extracted layout"
    } elseif {[regexp {^\*\s*saverect\s*$} $heading]} {
        set source schematic
    } else {
        error "$cells says neither that saverect is extracted nor that it is the schematic"
    }
    return [dict create corner $corner vdd $vdd source $source cells $cells header $header \
        parameters $parameters]
}

proc run_command {bench setting at} {
    set command "signoff sim signoff/saverect.toml $bench --corner [dict get $setting corner]"
    if {[dict get $setting source] eq "schematic"} {
        append command " --schematic"
    }
    if {$at ne ""} {
        append command " --at $at"
    }
    return $command
}

proc run_note {bench setting {at ""}} {
    global generator
    dict with setting {
        return "Generated by $generator from [run_command $bench $setting $at] ($vdd Vpp), $source."
    }
}

proc read_columns {path} {
    set names [lmap line [split [string trim [read_text $path]] \n] {string trim $line}]
    if {[lindex $names 0] ne "time"} {
        error "$path does not begin with time"
    }
    if {"" in $names || [llength [lsort -unique $names]] != [llength $names]} {
        error "$path holds an empty or repeated name"
    }
    return [lrange $names 1 end]
}

# Reads stem.txt by the names in stem.columns. Returns the time list and a
# dict of the vectors.
proc read_record {folder stem} {
    set vectors [read_columns [file join $folder $stem.columns]]
    set path [file join $folder $stem.txt]
    set data [wave::read $path [llength $vectors]]
    set time [lindex $data 0]
    foreach a [lrange $time 0 end-1] b [lrange $time 1 end] {
        if {$b < $a} {
            error "$path: time falls from $a to $b s"
        }
    }
    set waves [dict create]
    foreach vector $vectors values [lrange $data 1 end] {
        dict set waves $vector $values
    }
    return [list $time $waves]
}

proc vector {waves name path} {
    if {![dict exists $waves $name]} {
        error "$path has no column $name"
    }
    return [dict get $waves $name]
}

# SWEEP RESULTS

proc read_sweeps {path} {
    global sweeps
    set lines [split [read_text $path] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name {sweep value source pce_pct vce_pct} {
        if {$name ni $header} {
            error "$path: the first line names no column $name"
        }
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path: the first line repeats a column name"
    }
    set records {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set where "$path line $number"
        if {[llength $fields] != [llength $header]} {
            error "$where has [llength $fields] fields, the first line names [llength $header]"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        set sweep [dict get $record sweep]
        set source [dict get $record source]
        if {![dict exists $sweeps $sweep]} {
            error "$where: unknown sweep $sweep"
        }
        if {$source ni {model extracted}} {
            error "$where: source $source is neither model nor extracted"
        }
        foreach name $header {
            if {$name ni {sweep source} && ![decimal [dict get $record $name]]} {
                error "$where: $name is [dict get $record $name], not a number"
            }
        }
        set value [dict get $record value]
        if {$value <= 0} {
            error "$where: value $value is not positive"
        }
        foreach name {pce_pct vce_pct} {
            set figure [dict get $record $name]
            if {$figure < 0 || $figure > 100} {
                error "$where: $name $figure lies outside 0 to 100 %"
            }
        }
        set key [list $sweep $source [expr {double($value)}]]
        if {[dict exists $seen $key]} {
            error "$where repeats the $source point of the $sweep sweep at $value, first on line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend records $record
    }
    if {![llength $records]} {
        error "$path holds no points"
    }
    return $records
}

# GNUPLOT

proc terminal {} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing. Install it with apt-get install -y gnuplot-nox"
    }
    set terminals [exec gnuplot -e {set print "-"; print GPVAL_TERMINALS}]
    foreach name {pngcairo png} {
        if {$name in $terminals} {
            return $name
        }
    }
    error "gnuplot offers neither the pngcairo nor the png terminal"
}

# Runs the command file, which writes the PNG into the build folder, and moves
# the PNG into place. Anything that gnuplot prints counts as a failure, since
# its warnings mark skipped data or an empty range.
proc draw {name size commands} {
    global settings terminal
    set build [dict get $settings -build]
    set out [dict get $settings -out]
    set png [file join $build $name.png]
    set script [file join $build $name.gp]
    file delete $png
    set text "set terminal $terminal size [join $size ,] font \"DejaVu Sans,9\" noenhanced\n"
    append text "set output \"$png\"\n$commands\nunset multiplot\nset output\n"
    write_text $script $text
    if {[catch {exec gnuplot $script 2>@1} output] || $output ne ""} {
        error "gnuplot failed on [shown $script]: [string trim $output]"
    }
    set channel [open $png rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "gnuplot wrote no PNG to [shown $png]"
    }
    file rename -force $png [file join $out $name.png]
    puts "plots: [shown [file join $out $name.png]] ([file size [file join $out $name.png]] bytes)"
}

proc footnote {text} {
    return "set label 99 \"$text\" at screen 0.01, screen 0.015 left font \",7\" textcolor rgb \"#606060\""
}

proc write_data {name header rows} {
    global settings
    set path [file join [dict get $settings -build] $name.dat]
    set text "# [join $header { }]\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6g $value}] { }] \n
    }
    write_text $path $text
    return $path
}

# ONE PERIOD

proc plot_period {} {
    global settings
    set folder [run_folder [dict get $settings -rect] window]
    run_log $folder pce_pct
    set setting [run_setting $folder]
    set switches [dict get [netlist::macro [dict get $setting cells]] switches]
    set record [file join $folder window.txt]
    lassign [read_record $folder window] time waves

    set names [list v(rfp) v(rfn) v(dcout)]
    foreach side {a b} {
        lappend names [format v(%s) [deck::node [dict get $switches $side gate]]]
    }
    set probes [lmap device [dict get $switches a devices] {deck::probe $device}]
    set columns [lmap name [list {*}$names {*}$probes] {vector $waves $name $record}]

    # The last whole period on the bench grid
    set period [deck::period]
    set last [expr {int(floor([lindex $time end] / $period + 1e-6))}]
    set start [expr {($last - 1) * $period}]
    if {$last < 1 || $start < [lindex $time 0]} {
        error "$record holds no whole period"
    }
    set count [expr {$deck::samples + 1}]
    set columns [wave::resample_all $time $columns $start [deck::step] $count]
    lassign $columns rfp rfn dcout gate_a gate_b

    set pin [dict get $switches a pin]
    set rf [dict get {rfp 0 rfn 1} $pin]
    set current [lrepeat $count 0.0]
    foreach magnitude [lrange $columns 5 end] {
        set signed [wave::signed_current $magnitude [lindex $columns $rf] $dcout]
        set current [lmap a $current b $signed {expr {$a + $b}}]
    }

    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [list [expr {1e9 * $i * [deck::step]}] [lindex $rfp $i] [lindex $rfn $i] \
            [lindex $dcout $i] [lindex $gate_a $i] [lindex $gate_b $i] [expr {1e3 * [lindex $current $i]}]]
    }
    set data [write_data period {time_ns rfp_v rfn_v dcout_v g_a_v g_b_v switch_a_ma} $rows]

    dict with setting {
        set title "One period at $corner, $vdd Vpp, $source"
    }
    set side [string toupper $pin]
    set end [format %.4f [expr {1e9 * $period}]]
    return [list period {720 480} [join [list \
        [footnote [run_note rect $setting]] \
        "set multiplot title \"$title\"" \
        "set grid linetype 1 linewidth 0.5 linecolor rgb \"#d0d0d0\"" \
        "set key outside right top" \
        "set xrange \[0:$end\]" \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.80" \
        "set tmargin at screen 0.91" \
        "set bmargin at screen 0.43" \
        "set format x \"\"" \
        "set ylabel \"Voltage (V)\"" \
        "plot \"$data\" using 1:5 with lines lw 2.5 lc rgb \"#f0a040\" title \"G_A\",\
            \"\" using 1:6 with lines lw 2.5 lc rgb \"#70c070\" title \"G_B\",\
            \"\" using 1:2 with lines lw 1.5 lc rgb \"#c8281e\" title \"RFP\",\
            \"\" using 1:3 with lines lw 1.5 lc rgb \"#1f5fbf\" title \"RFN\",\
            \"\" using 1:4 with lines lw 1.5 lc rgb \"#202020\" title \"DCOUT\"" \
        "unset label 99" \
        "set tmargin at screen 0.39" \
        "set bmargin at screen 0.14" \
        "set format x \"%g\"" \
        "set xlabel \"Time (ns)\"" \
        "set ylabel \"$side to DCOUT (mA)\"" \
        "plot \"$data\" using 1:7 with lines lw 1.5 lc rgb \"#c8281e\" title \"$side switch\""] \n]]
}

# ONE POINT A PERIOD

# Rows of the whole periods of a record from time start on, each with the
# period's middle in us from time origin, DCOUT's mean, the span of RFP - RFN
# and the means of further vectors. Periods that the record does not cover
# in full are left off at its end.
proc period_rows {time waves record start origin {means {}}} {
    set period [deck::period]
    set step [deck::step]
    set count [expr {int(floor(([lindex $time end] - $start + 0.5 * $step) / $period))}]
    if {$count < 1} {
        return {}
    }
    set columns [lmap name [list v(rfp) v(rfn) v(dcout) {*}$means] {vector $waves $name $record}]
    set columns [lassign [wave::resample_all $time $columns $start $step [expr {$count * $deck::samples}]] \
        rfp rfn]
    set spans [lmap values [wave::periods [wave::difference $rfp $rfn] $deck::samples] {wave::span $values}]
    set averages [lmap values $columns {
        lmap part [wave::periods $values $deck::samples] {wave::mean $part}
    }]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set others [lmap values [lrange $averages 1 end] {lindex $values $i}]
        lappend rows [list [expr {1e6 * ($start - $origin + ($i + 0.5) * $period)}] \
            [lindex $averages 0 $i] [lindex $spans $i] {*}$others]
    }
    return $rows
}

# The period of START's release that the log reports, with an empty line, or
# an empty period with the log's line on why there was none
proc run_release {log text bench phrase misses} {
    set pattern "^$bench: START released in period (\\d+) $phrase, at DCOUT \\S+ V\\s*\$"
    if {[regexp -line $pattern $text -> period]} {
        return [list $period ""]
    }
    foreach miss $misses {
        if {[regexp -line "^$bench: ($miss)\\s*\$" $text -> line]} {
            return [list "" $line]
        }
    }
    error "$log says neither in which period START was released nor that it never was"
}

# A line at the start of the period of the release, which lies origin periods
# after time 0, with its label at a height in graph units. Without a release
# the label gives the log's line.
proc release_mark {release origin phrase height} {
    lassign $release period line
    if {$period eq ""} {
        return [list "set style textbox opaque noborder" \
            "set label 1 \"$line\" at graph 0.5, graph $height center textcolor rgb \"#c8281e\" boxed"]
    }
    set at [format %.5f [expr {1e6 * ($origin + $period) * [deck::period]}]]
    return [list "set arrow 1 from $at, graph 0 to $at, graph 1 nohead dt 2 lw 1.5 lc rgb \"#2a9d4a\"" \
        "set label 1 \"START released in period $period$phrase\" at $at, graph $height offset 0.6, 0 left\
            textcolor rgb \"#2a9d4a\""]
}

# Frame, DCOUT and the RF span of a plot of one point a period, with the
# plot's own settings and further curves
proc period_drawing {name title note data settings curves} {
    return [list $name {720 420} [join [list \
        [footnote $note] \
        "set title \"$title\"" \
        "set grid linetype 1 linewidth 0.5 linecolor rgb \"#d0d0d0\"" \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.97" \
        "set bmargin at screen 0.16" \
        "set ylabel \"Voltage (V)\"" \
        {*}$settings \
        [join [list "plot \"$data\" using 1:3 with lines lw 1.5 lc rgb \"#1f5fbf\"\
            title \"RFP - RFN, span of each period (Vpp)\"" \
            "\"\" using 1:2 with lines lw 2 lc rgb \"#202020\" title \"DCOUT, mean of each period\"" \
            {*}$curves] {, }]] \n]]
}

# START-UP FROM REST

proc plot_startup {} {
    global settings
    set folder [run_folder [dict get $settings -startup] rest]
    set log [file join $folder command.log]
    set text [run_log $folder engage_pct]
    set setting [run_setting $folder]
    set record [file join $folder rest.txt]
    lassign [read_record $folder rest] time waves
    set release [run_release $log $text startup "from rest" {{START not released in \d+ periods from rest}}]

    set rows [period_rows $time $waves $record 0.0 0.0]
    if {[llength $rows] < 2} {
        error "$record holds less than two whole periods"
    }
    set handover [lindex $release 0]
    if {$handover ne "" && $handover >= [llength $rows]} {
        error "$log puts the release of START in period $handover, but $record ends after\
            [llength $rows] periods"
    }
    set data [write_data startup {time_us dcout_mean_v rf_span_vpp} $rows]

    dict with setting {
        set title "Start-up from rest at $corner, $vdd Vpp, $source"
    }
    return [period_drawing startup $title "[run_note startup $setting] One point a period." $data [list \
        "set key right bottom opaque" \
        "set xrange \[0:*\]" \
        "set yrange \[0:*\]" \
        "set xlabel \"Time from rest (us)\"" \
        {*}[release_mark $release 0 "" 0.5]] {}]
}

# RECOVERY AFTER A LOSS OF THE FIELD

proc plot_recover {} {
    global settings
    set folder [run_folder [dict get $settings -recover] recover]
    set log [file join $folder command.log]
    set text [run_log $folder {engage_pct dcout_v lowest_v}]
    set setting [run_setting $folder]
    set period [deck::period]

    # Periods of the loss and the return, counted from the start of the run
    if {![regexp -line {^recover: START first released in period \d+ from rest, EMF removed in period (\d+) and\
            restored in period (\d+),} $text -> lost back]} {
        error "$log does not say in which periods the EMF was removed and restored"
    }
    set loss [expr {$back - $lost}]
    set parameters [dict get $setting parameters]
    if {![dict exists $parameters loss] || ![decimal [dict get $parameters loss]]} {
        error "[dict get $setting header] sets no loss"
    }
    if {[dict get $parameters loss] != $loss} {
        error "[dict get $setting header] sets a loss of [dict get $parameters loss] periods, but $log\
            removes the EMF for $loss"
    }
    if {![dict exists $parameters after] || ![decimal [dict get $parameters after]]} {
        error "[dict get $setting header] sets no periods from the release to the loss"
    }
    set gap [expr {int([dict get $parameters after])}]
    set release [run_release $log $text recover "after the return" {
        {START asserted again after the loss began, and not released in \d+ periods after the return}
        {START not asserted again after the loss began}
    }]
    set handover [lindex $release 0]
    if {$handover ne "" && ![regexp -line "^release_period = $handover\$" $text]} {
        error "$log reports START's release in period $handover after the return, but no release_period\
            = $handover"
    }

    # Both records on one axis from the start of the loss
    set origin [expr {$lost * $period}]
    set half [expr {0.5 * [deck::step]}]
    set devices [dict get [netlist::macro [dict get $setting cells]] devices]
    set node [format v(%s) [deck::node [netlist::start $devices]]]
    lassign [read_record $folder before] time waves
    set record [file join $folder before.txt]
    set whole [expr {int(floor(($origin - [lindex $time 0] + $half) / $period))}]
    set before [period_rows $time $waves $record [expr {$origin - $whole * $period}] $origin [list $node]]
    if {$whole < 1 || [llength $before] != $whole} {
        error "$record does not hold whole periods up to the loss in period $lost"
    }
    # Ten periods before the loss leave room for the release label at the right.
    set before [lrange $before end-9 end]
    lassign [read_record $folder recover] time waves
    set record [file join $folder recover.txt]
    if {[lindex $time 0] < $origin - $period || [lindex $time 0] > $origin + $half} {
        error "$record does not begin at the loss in period $lost"
    }
    set after [period_rows $time $waves $record $origin $origin [list $node]]
    if {[llength $after] <= $loss} {
        error "$record ends after [llength $after] periods, before the return in period $loss"
    }
    if {$handover ne "" && $loss + $handover >= [llength $after]} {
        error "$log puts the release of START in period $handover after the return, but $record ends\
            [expr {[llength $after] - $loss}] periods after it"
    }
    set rows [concat $before $after]
    set data [write_data recover {time_us dcout_mean_v rf_span_vpp start_mean_v} $rows]

    # START can fall below ground during the loss, so the axis reaches as low as any curve.
    set low [tcl::mathfunc::min 0.0 {*}[lmap row $rows {tcl::mathfunc::min {*}[lrange $row 1 end]}]]
    set return [format %.5f [expr {1e6 * $loss * $period}]]
    dict with setting {
        set title "Recovery after a loss of the field for $loss periods at $corner, $vdd Vpp, $source"
    }

    # The footnote leaves out the startup plot's "One point a period.", which
    # the legend already says, so that a schematic run's fits the width.
    return [period_drawing recover $title [run_note recover $setting "loss=$loss --at after=$gap"] $data [list \
        "set key right center opaque" \
        [format "set xrange \[%.5f:%.5f\]" [expr {-1e6 * [llength $before] * $period}] \
            [expr {1e6 * [llength $after] * $period}]] \
        [format "set yrange \[%.4f:*\]" $low] \
        "set xlabel \"Time from the loss of the field (us)\"" \
        "set object 1 rect from 0, graph 0 to $return, graph 1 behind fillcolor rgb \"#ececec\"\
            fillstyle solid noborder" \
        "set label 2 \"loss\" at 0, graph 0.96 offset 0.4, 0 left textcolor rgb \"#808080\"" \
        "set label 3 \"return\" at $return, graph 0.96 offset 0.4, 0 left textcolor rgb \"#808080\"" \
        {*}[release_mark $release $loss " after the return" 0.72]] \
        [list "\"\" using 1:4 with lines lw 1.5 lc rgb \"#e08a1e\" title \"START, mean of each period\""]]
}

# SWEEPS

# A log axis gets tics at 1, 2 and 5 of each decade, and either axis a margin
# beyond the outer points so that their markers stay whole.
proc x_axis {values log} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {!$log} {
        set margin [expr {0.03 * ($high - $low)}]
        return [list "unset logscale x" \
            [format "set xrange \[%.6g:%.6g\]" [expr {$low - $margin}] [expr {$high + $margin}]]]
    }
    set low [expr {$low / 1.1}]
    set high [expr {$high * 1.1}]
    set tics {}
    for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
        foreach digit {1 2 5} {
            set tic [expr {$digit * pow(10, $decade)}]
            if {$tic >= $low && $tic <= $high} {
                lappend tics [format %g $tic]
            }
        }
    }
    return [list "set logscale x" [format "set xrange \[%.6g:%.6g\]" $low $high] \
        "set xtics ([join $tics {, }])" "set mxtics default"]
}

proc plot_sweep {sweep} {
    global settings generator corners colors sweeps
    set folder [dict get $settings -sweeps]
    set scale [dict get $sweeps $sweep scale]
    set curves {}
    set values {}
    set extracted 0
    foreach corner $corners {
        set path [file join $folder $corner.txt]
        set records [read_sweeps $path]
        foreach source {model extracted} {
            set rows {}
            foreach record $records {
                if {[dict get $record sweep] eq $sweep && [dict get $record source] eq $source} {
                    lappend values [expr {$scale * [dict get $record value]}]
                    lappend rows [list [lindex $values end] \
                        [dict get $record pce_pct] [dict get $record vce_pct]]
                }
            }
            if {$source eq "model" && [llength $rows] < 2} {
                error "$path holds fewer than two model points of the $sweep sweep"
            }
            if {![llength $rows]} {
                continue
            }
            if {$source eq "extracted"} {
                set extracted 1
            }
            set data [write_data sweep_${sweep}_${corner}_$source {value pce_pct vce_pct} \
                [lsort -real -index 0 $rows]]
            lappend curves [list $corner $source $data]
        }
    }

    set panels {}
    foreach column {2 3} {
        set lines {}
        foreach curve $curves {
            lassign $curve corner source data
            set color [dict get $colors $corner]
            if {$source eq "model"} {
                lappend lines "\"$data\" using 1:$column with lines lw 1.5 lc rgb \"$color\" title \"$corner\""
            } else {
                lappend lines "\"$data\" using 1:$column with points pt 7 ps 0.8 lc rgb \"$color\" notitle"
            }
        }
        if {$extracted} {
            lappend lines "NaN with points pt 7 ps 0.8 lc rgb \"#606060\" title \"extracted\""
        }
        lappend panels "plot [join $lines {, }]"
    }

    if {$extracted} {
        set points "points from the extracted layout"
    } else {
        set points "no extracted points"
    }
    set note "Generated by $generator from make sweeps ([shown $folder]). Lines from the Verilog-A model,\
        $points."
    set axis [x_axis $values [dict get $sweeps $sweep log]]
    return [list sweep_$sweep {720 480} [join [list \
        [footnote $note] \
        "set multiplot title \"PCE and VCE against $sweep at each corner\"" \
        "set grid linetype 1 linewidth 0.5 linecolor rgb \"#d0d0d0\"" \
        {*}$axis \
        "set offsets 0, 0, graph 0.04, graph 0.04" \
        "set key outside right top" \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.83" \
        "set tmargin at screen 0.91" \
        "set bmargin at screen 0.54" \
        "set format x \"\"" \
        "set ylabel \"PCE (%)\"" \
        [lindex $panels 0] \
        "unset label 99" \
        "unset key" \
        "set tmargin at screen 0.50" \
        "set bmargin at screen 0.14" \
        "set format x \"%g\"" \
        "set xlabel \"[dict get $sweeps $sweep label]\"" \
        "set ylabel \"VCE (%)\"" \
        [lindex $panels 1]] \n]]
}

# DRAWING
# Every input is read before the first plot is drawn, so that a bad input
# leaves all PNGs as they were.
if {[catch {
    set terminal [terminal]
    if {![file isdirectory [dict get $settings -out]]} {
        error "no output folder [dict get $settings -out]"
    }
    file mkdir [dict get $settings -build]
    set drawings {}
    foreach name $plots {
        if {[string match sweep_* $name]} {
            lappend drawings [plot_sweep [string range $name 6 end]]
        } else {
            lappend drawings [plot_$name]
        }
    }
    foreach drawing $drawings {
        draw {*}$drawing
    }
} message]} {
    fail $message
}
