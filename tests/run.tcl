set here [file dirname [file normalize [info script]]]

# KNOWN MISSES
set misses [dict create]
set path [file join $here misses]
if {[file exists $path]} {
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "tests/misses: a line needs a test name and a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# TEST FILES
# Each file runs in its own tclsh. A file that stops before its summary, or
# that skips a test, counts as a failure under its own name.
set passed {}
set failed {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file -verbose {pass fail skip} 2>@1} output
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            lappend passed $test
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            lappend failed $test
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            lappend failed $test
        }
    }
    if {![regexp -line "^$name:\\s+Total\\s+\\d+" $output]} {
        puts "$name stopped before its summary"
        lappend failed $name
    }
}
if {![llength $passed] && ![llength $failed]} {
    puts "no tests found in $here"
    exit 1
}

# VERDICT
set unlisted {}
foreach test [lsort -unique $failed] {
    if {[dict exists $misses $test]} {
        puts "known miss: $test ([dict get $misses $test])"
    } else {
        lappend unlisted $test
    }
}
foreach test [dict keys $misses] {
    if {$test ni $failed} {
        puts "listed as a miss but passed: $test"
    }
}
foreach test $unlisted {
    puts "FAILED: $test"
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
