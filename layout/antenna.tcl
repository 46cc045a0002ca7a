namespace eval antenna {}

# Counts the items of a KLayout report database by rule. A report with no
# category list was cut short or is no report, so it fails.
proc antenna::count {path} {
    if {![file readable $path]} {
        error "antenna: no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {<categories>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "antenna: $path is not a whole report"
    }
    set counts [dict create]
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>([^<]+)</category>} $body -> rule]} {
            error "antenna: an item without a rule in $path"
        }
        dict incr counts [string trim $rule ']
    }
    return $counts
}

# Runs the kit's antenna deck on one thread. KLayout exits with 0 even when
# the deck fails to write its report, so only the report counts.
proc antenna::run {gds cell report} {
    global env
    set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks antenna.drc]
    file mkdir [file dirname $report]
    file delete -force $report
    set log [file join [file dirname $report] antenna.log]
    exec klayout -b -r $deck -rd input=[file normalize $gds] -rd topcell=$cell \
        -rd report=[file normalize $report] -rd log=[file normalize $log] -rd threads=1 \
        >[file join [file dirname $report] klayout.log] 2>@1
    return [count $report]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/antenna.tcl GDS CELL REPORT"
        exit 2
    }
    if {[catch {antenna::run {*}$argv} counts]} {
        puts stderr $counts
        exit 1
    }
    set total 0
    dict for {rule count} $counts {
        puts "antenna: $rule $count"
        incr total $count
    }
    puts "antenna: $total violations"
    exit [expr {$total > 0}]
}
