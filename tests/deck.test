package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib deck.tcl]

set cases [file join $root tests cases]
set folder [file join /tmp saverect-deck-[pid]]
file mkdir $folder

proc deck_text {options} {
    global folder
    set path [file join $folder test.sp]
    deck::write $path [dict merge [dict create title test header header.spice netlist cells.spice \
        ports {dcout rfn rfp vss} emf 1.2 dcout 1.8] $options]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# DECK

test deck-port-order {the macro is wired by its own port order} -body {
    regexp -line -inline {^xdut .*$} [deck_text {}]
} -result {{xdut dcout rfn rfp 0 saverect}}

test deck-test-circuit {coil, tuning and load as specified} -body {
    set text [deck_text {}]
    lmap name {Rsource Lcoil Rcoil Ctune Cload Rload} {regexp -line -inline "^$name .*\$" $text}
} -result {{{Rsource emf_p coil_a 10}} {{Lcoil coil_a coil_b 1e-06}} {{Rcoil coil_b tank 4.26}} {{Ctune tank rfn 137.8p}} {{Cload load 0 1n}} {{Rload load 0 2000}}}

test deck-retuned {at twice the carrier the tuning capacitor is a quarter, and the load is set} -body {
    set deck::frequency 27.12e6
    set text [deck_text {load 500}]
    set deck::frequency 13.56e6
    lmap name {Ctune Rload} {regexp -line -inline "^$name .*\$" $text}
} -result {{{Ctune tank rfn 34.44p}} {{Rload load 0 500}}}

test deck-more-models {a compiled model is loaded after PSP} -body {
    regexp -inline {pre_osdi \S+psp103.osdi\npre_osdi \S+\n} [deck_text {osdi model.osdi}]
} -match glob -result {*pre_osdi model.osdi*}

test deck-clamp {the clamp is there only when asked for} -body {
    list [regexp {Bclamp} [deck_text {}]] [regexp {Bclamp} [deck_text {clamp parameter}]] \
        [regexp {Bclamp} [deck_text {clamp source}]]
} -result {0 1 1}

test deck-clamp-parameter {the clamp that alterparam sets reads its parameters} -body {
    regexp -line -inline {^Bclamp .*$} [deck_text {clamp parameter}]
} -result {{Bclamp tank rfn i={clamp_g}*(max(v(tank,rfn)-{clamp},0)+min(v(tank,rfn)+{clamp},0))}}

test deck-clamp-source {the clamp that alter sets follows two sources, off at first, and its current is sensed} -body {
    set text [deck_text {clamp source}]
    list {*}[lmap name {Vclamp Vclamp_g Vsense_clamp Bclamp} {regexp -line -inline "^$name .*\$" $text}] \
        [regexp {\.param clamp} $text]
} -result {{{Vclamp clamp 0 dc 1}} {{Vclamp_g clamp_g 0 dc 0}} {{Vsense_clamp tank clamp_tank 0}} {{Bclamp clamp_tank rfn i=v(clamp_g)*(max(v(clamp_tank,rfn)-v(clamp),0)+min(v(clamp_tank,rfn)+v(clamp),0))}} 0}

test deck-clamp-unknown {a clamp of no known kind fails} -body {
    deck_text {clamp 1}
} -returnCodes error -result {deck: no clamp of kind '1'}

test deck-models {the deck loads PSP in its control block, one thread} -body {
    set text [deck_text {}]
    list [regexp {\.control\nset num_threads=1\npre_osdi \S+psp103.osdi\n\.endc} $text]
} -result 1

test deck-node-names {macro nets as ngspice names them} -body {
    lmap net {rfp dcout vss 0 g_a xcmp_a.x} {deck::node $net}
} -result {rfp dcout 0 0 xdut.g_a xdut.xcmp_a.x}

test deck-largest-step {the largest step follows the coarsening, the grid stays} -body {
    set grid [deck::step]
    set fine [deck::largest_step]
    set deck::coarsening 4
    set coarse [deck::largest_step]
    set deck::coarsening 1
    list [expr {abs($fine / $grid - 1) < 1e-12}] [expr {abs($coarse / $grid - 4) < 1e-12}] \
        [expr {abs([deck::step] - $grid) < 1e-24}]
} -result {1 1 1}

# NGSPICE OUTPUT

test deck-failure {lines that void a run} -body {
    lmap line {
        {doAnalyses: TRAN:  Timestep too small; time = 2.5e-14}
        {Error: no such vector v(x)}
        {Warning: singular matrix:  check node high}
        {tran simulation(s) aborted}
        {Warning : IC on non-existent node - xs.n2, ignored}
        {simulation interrupted}
        {Unknown model type pspnqs103va - ignored}
        {No. of Data Rows : 3017}
        {@@plot unknown1}
    } {deck::failure $line 0}
} -result {1 1 1 1 1 1 0 0 0}

test deck-gmin-stepping {a singular matrix or failed gmin stepping passes only while the operating point is searched for} -body {
    list [deck::failure {Warning: Dynamic gmin stepping failed} 0 0] \
        [deck::failure {Warning: Dynamic gmin stepping failed} 0 1] \
        [deck::failure {Warning: True gmin stepping failed} 0 1] \
        [deck::failure {Warning: source stepping failed} 0 0] \
        [deck::failure {Warning: singular matrix:  check node xdut.n1} 0 0] \
        [deck::failure {Warning: singular matrix:  check node xdut.n1} 0 1]
} -result {1 0 0 1 1 0}

test deck-warning-before-operating-point {warnings on the way to the operating point pass} -body {
    deck::failed_line {
        {Note: Starting dynamic gmin stepping}
        {Warning: singular matrix:  check node xdut.xsup.tap}
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting source stepping}
        {Note: Source stepping completed}
        {10: condition met: stop  when time > 4.42478e-07}
    } 1
} -result {}

test deck-warning-after-operating-point {a singular matrix after the operating point voids the run} -body {
    deck::failed_line {
        {Note: Starting dynamic gmin stepping}
        {Warning: singular matrix:  check node xdut.xsup.tap}
        {Note: Dynamic gmin stepping completed}
        {Warning: singular matrix:  check node xdut.xsup.d}
    } 0
} -result {Warning: singular matrix:  check node xdut.xsup.d}

test deck-warning-without-operating-point {a failed stepping with no operating point found voids the run} -body {
    deck::failed_line {
        {Note: Starting dynamic gmin stepping}
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting source stepping}
        {Warning: source stepping failed}
    } 0
} -result {Warning: Dynamic gmin stepping failed}

test deck-warning-in-resumed-run {a resumed run reports no operating point, so its singular matrix fails} -body {
    deck::failed_line {
        {Warning: singular matrix:  check node xdut.start}
        {11: condition met: stop  when time > 8.84956e-07}
    } 1
} -result {Warning: singular matrix:  check node xdut.start}

test deck-paused {a pause by a stop condition is no failure} -body {
    list [deck::failure {simulation interrupted} 1] [deck::failure {doAnalyses: pause requested} 1] \
        [deck::failure {Error: singular matrix} 1]
} -result {0 0 1}

test deck-printed {values printed as name = number} -body {
    deck::printed {{time[length(time)-1] = 1.475e-06} {v(x) = nan} {Circuit: test} {a = 2}}
} -result {{time[length(time)-1]} 1.475e-06 a 2}

# ENVIRONMENT

test deck-environment-missing {a bench without SIGNOFF_NETLIST fails} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_HEADER) [file join $cases hierarchical.spice]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 4.0
    set env(SIGNOFF_CORNER) typical
    catch {deck::environment} message
    array unset env SIGNOFF_*
    array set env $saved
    set message
} -result {SIGNOFF_NETLIST is not set}

test deck-environment-vdd {an amplitude that is no number fails} -body {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $cases hierarchical.spice] \
        SIGNOFF_NETLIST [file join $cases hierarchical.spice] SIGNOFF_DIR $folder \
        SIGNOFF_VDD 4.0V SIGNOFF_CORNER typical]
    catch {deck::environment} message
    array unset env SIGNOFF_*
    array set env $saved
    set message
} -result {SIGNOFF_VDD is '4.0V', not an amplitude}

# Sets SIGNOFF_LOSS to value, or leaves it out where value is none
proc loss {value} {
    global env
    set saved [array get env SIGNOFF_LOSS]
    unset -nocomplain env(SIGNOFF_LOSS)
    if {$value ne "none"} {
        set env(SIGNOFF_LOSS) $value
    }
    set code [catch {deck::whole_parameter loss} result]
    unset -nocomplain env(SIGNOFF_LOSS)
    array set env $saved
    return [list $code $result]
}

test deck-whole-parameter {a count from the row or from --at} -body {
    list [loss 20] [loss 40.0] [loss 7]
} -result {{0 20} {0 40} {0 7}}

test deck-whole-parameter-missing {a missing or empty count fails} -body {
    list [loss none] [loss ""]
} -result {{1 {SIGNOFF_LOSS is not set}} {1 {SIGNOFF_LOSS is not set}}}

test deck-whole-parameter-garbled {a count that is no whole number above 0 fails} -body {
    lmap value {2O 20.5 0 -20 nan 2e1 { 20}} {lindex [loss $value] 1}
} -result {{SIGNOFF_LOSS is '2O', not a whole number above 0} {SIGNOFF_LOSS is '20.5', not a whole number above 0} {SIGNOFF_LOSS is '0', not a whole number above 0} {SIGNOFF_LOSS is '-20', not a whole number above 0} {SIGNOFF_LOSS is 'nan', not a whole number above 0} {SIGNOFF_LOSS is '2e1', not a whole number above 0} {SIGNOFF_LOSS is ' 20', not a whole number above 0}}

file delete -force $folder
cleanupTests
