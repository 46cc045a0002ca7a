package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib wave.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

proc sine {n peak {phase 0.0}} {
    lmap i [lseq $n] {expr {$peak * sin(2 * acos(-1) * $i / double($n) + $phase)}}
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

# READING

test wave-read {a wrdata file gives time and one list a vector} -body {
    wave::read [file join $cases good_wave.txt] 2
} -result {{0.0e+00 1.0e-09 3.0e-09} {1.0 2.0 4.0} {-2.0 -1.0 1.0}}

test wave-named {a slice is resampled on a grid and keyed by vector name} -body {
    set data {{0.0 1.0 2.0} {0.0 2.0 4.0} {5.0 5.0 7.0}}
    wave::named $data {v(a) v(b)} 0.5 0.5 3
} -result {v(a) {1.0 2.0 3.0} v(b) {5.0 5.0 6.0}}

test wave-channel {channel currents add, each signed by its own high and low net} -body {
    set waves [dict create x {1.0 2.0 3.0} y {0.5 0.5 0.5}]
    wave::channel $waves {x y} {2.0 1.0 0.0} {1.0 1.0 1.0}
} -result {1.5 0.0 -3.5}

test wave-read-missing {a missing waveform fails} -body {
    wave::read [file join $cases no_such_wave.txt] 2
} -returnCodes error -match glob -result {wave: cannot read *}

test wave-read-nan {a waveform holding nan fails} -body {
    wave::read [file join $cases garbled_wave.txt] 2
} -returnCodes error -match glob -result {wave: * holds something other than numbers}

test wave-read-short-row {a row with a field missing fails} -body {
    wave::read [file join $cases short_wave.txt] 2
} -returnCodes error -match glob -result {wave: * has 7 fields in 2 rows, expected 4 a row}

test wave-resample {linear interpolation on a ramp with uneven steps} -body {
    wave::resample {0 1 3 4} {0 10 30 40} 0.5 1.0 4
} -result {5.0 15.0 25.0 35.0}

test wave-resample-outside {a window past the waveform fails} -body {
    wave::resample {0 1 3 4} {0 10 30 40} 1.0 1.0 5
} -returnCodes error -match glob -result {wave: window *}

# RECT FIGURES

test wave-signed-current {the channel current takes the sign of RF less DCOUT} -body {
    wave::signed_current {1 2 3 4} {1 0 2 0} {0 1 1 0}
} -result {1 -2 3 0.0}

test wave-pce {2 mW out of 2.5 mW in is 80 %} -body {
    set differential [sine 1000 2.0]
    set current [sine 1000 2.5e-3]
    near [wave::pce_pct [lrepeat 1000 2.0] $differential $current 2000.0] 80.0 0.01
} -result ok

test wave-pce-reversed {power that leaves the RF pins fails} -body {
    set differential [sine 1000 2.0]
    set current [sine 1000 -2.5e-3]
    wave::pce_pct [lrepeat 1000 2.0] $differential $current 2000.0
} -returnCodes error -match glob -result {wave: no power enters the RF pins*}

test wave-vce {1.8 V from 4 Vpp is 90 %} -body {
    near [wave::vce_pct [lrepeat 1000 1.8] [sine 1000 2.0]] 90.0 0.01
} -result ok

test wave-reverse {a reverse lobe a tenth of the forward one is 10 %} -body {
    set current [lmap value [sine 1000 1e-3] {expr {$value > 0 ? $value : 0.1 * $value}}]
    near [wave::reverse_pct $current] 10.0 0.01
} -result ok

test wave-reverse-swapped {the same current with its sign swapped reads 1000 %} -body {
    set current [lmap value [sine 1000 1e-3] {expr {$value > 0 ? -$value : -0.1 * $value}}]
    near [wave::reverse_pct $current] 1000.0 0.1
} -result ok

test wave-reverse-none-forward {a switch with no forward charge fails} -body {
    wave::reverse_pct {-1 -2 0}
} -returnCodes error -result {wave: the switch carries no forward charge}

test wave-iq {2.1 mA through the switches and 2.0 mA out is 100 uA} -body {
    near [wave::iq_ua [lrepeat 10 1.0e-3] [lrepeat 10 1.1e-3] [lrepeat 10 2.0e-3]] 100.0 1e-6
} -result ok

test wave-dcout-vin {mean DCOUT and peak-to-peak of a rippled DCOUT and a 4 Vpp sine} -body {
    set dcout [lmap value [sine 1000 0.02] {expr {1.8 + $value}}]
    list [near [wave::mean $dcout] 1.8 1e-9] [near [wave::span [sine 1000 2.0]] 4.0 1e-4]
} -result {ok ok}

test wave-lowest {the lowest sample within the range, wherever it sits} -body {
    list [wave::lowest {1.5 1.2 0.6 0.9 1.4} 0 4] [wave::lowest {1.5 1.2 0.6 0.9 1.4} 3 4] \
        [wave::lowest {0.6 1.0 1.2} 0 2] [wave::lowest {1.2 1.0 0.6} 0 2]
} -result {0.6 0.9 0.6 0.6}

test wave-lowest-outside {a range past the record fails} -body {
    wave::lowest {1.0 0.5} 0 2
} -returnCodes error -result {wave: samples 0 to 2 lie outside a record of 2}

test wave-lowest-garbled {a record that holds nan fails} -body {
    wave::lowest {1.0 nan 0.5} 0 2
} -returnCodes error -result {wave: a record holds something other than numbers}

test wave-largest-magnitude {a negative peak counts by its size, in either order} -body {
    list [wave::largest_magnitude {0.0 -3e-3 1e-3}] [wave::largest_magnitude {1e-3 -3e-3 0.0}] \
        [wave::largest_magnitude {2e-3 -1e-3}] [wave::largest_magnitude {0.0 0.0}]
} -result {0.003 0.003 0.002 0.0}

test wave-largest-magnitude-garbled {an empty record or one that holds text fails} -body {
    list [catch {wave::largest_magnitude {}} first] $first [catch {wave::largest_magnitude {0.0 high}} second] $second
} -result {1 {wave: a record is empty or holds something other than numbers} 1 {wave: a record is empty or holds something other than numbers}}

# Periods of 100 samples whose sines span 4, 2 and 6 V
proc spans {peaks} {
    set result {}
    foreach peak $peaks {
        lappend result {*}[sine 100 $peak]
    }
    return $result
}

test wave-highest-span {the period that spans most wins, in either order} -body {
    lmap peaks {{2.0 1.0 3.0} {3.0 1.0 2.0}} {
        lassign [wave::highest_span [spans $peaks] 100 0 3] highest period
        list [near $highest 6.0 1e-3] $period
    }
} -result {{ok 2} {ok 0}}

test wave-highest-span-range {only periods from first up to last count} -body {
    lassign [wave::highest_span [spans {2.0 1.0 3.0}] 100 0 2] highest period
    list [near $highest 4.0 1e-3] $period [wave::highest_span [spans {2.0 1.0 3.0}] 100 1 1]
} -result {ok 0 {0.0 -1}}

test wave-highest-span-outside {periods past the record fail} -body {
    wave::highest_span [spans {2.0 1.0}] 100 0 3
} -returnCodes error -result {wave: periods 0 to 3 lie outside a record of 200 samples}

test wave-drift {a ramp of 1 % over ten periods} -body {
    set samples 100
    set n [expr {10 * $samples}]
    set dcout [lmap i [lseq $n] {expr {1.8 + 0.018 * $i / double($n)}}]
    set expected [expr {100.0 * 0.018 * 9 * $samples / $n / (1.8 + 0.009 * ($n - 1) / double($n))}]
    near [wave::drift_pct $dcout $samples] $expected 1e-9
} -result ok

test wave-drift-falling {a falling DCOUT drifts negative} -body {
    set dcout [lmap i [lseq 1000] {expr {1.8 - 0.018 * $i / 1000.0}}]
    expr {[wave::drift_pct $dcout 100] < -0.8}
} -result 1

test wave-vmax-order {the worst pair wins in either order} -body {
    set waves [dict create a {0 1 2} b {0 -1 0.5} c {3 0 0}]
    list [near [wave::vmax $waves {{a b} {b c}}] 3.0 1e-12] [near [wave::vmax $waves {{b c} {a b}}] 3.0 1e-12] \
        [near [wave::vmax $waves {{a b}}] 2.0 1e-12]
} -result {ok ok ok}

test wave-vmax-missing-net {a pair with no waveform fails} -body {
    wave::vmax [dict create a {0 1}] {{a b}}
} -returnCodes error -result {wave: no waveform of net b}

test wave-well-known {a well 0.3 V below RF at one sample and 0.2 V above it at another} -body {
    lassign [wave::well_excursion {1.5 2.0 1.8} {1.8 1.8 1.0} {1.6 1.6 1.6}] forward over
    list [near $forward 0.3 1e-12] [near $over 0.2 1e-12]
} -result {ok ok}

test wave-well-order {DCOUT above the well counts as RF does, in either place} -body {
    lassign [wave::well_excursion {1.0 1.0} {0.5 1.4} {1.2 0.2}] first
    lassign [wave::well_excursion {1.0 1.0} {1.2 0.2} {0.5 1.4}] second
    list [near $first 0.4 1e-12] [near $second 0.4 1e-12]
} -result {ok ok}

test wave-well-short {records of unequal length fail} -body {
    wave::well_excursion {1.0 1.0} {1.0} {1.0 1.0}
} -returnCodes error -result {wave: well, RF and DCOUT records differ in length or are empty}

test wave-well-empty {an empty record fails} -body {
    wave::well_excursion {} {} {}
} -returnCodes error -result {wave: well, RF and DCOUT records differ in length or are empty}

# RELEASE

test wave-released-last {a START that dips and recovers is released at its last fall} -body {
    wave::released {0.0 0.9 1.0 0.2 1.1 1.2 0.3 0.1 0.0} {0.2 1.0 1.0 1.0 1.2 1.2 1.2 1.3 1.3}
} -result 6

test wave-released-never {a START still asserted at the end is not released} -body {
    list [wave::released {0.0 1.0 0.1 1.2} {0.5 1.0 1.1 1.2}] [wave::released {0.0 0.1 0.1} {0.5 1.0 1.1}]
} -result {{} {}}

test wave-released-short {records of unequal length fail} -body {
    wave::released {1.0 0.0} {1.0}
} -returnCodes error -result {wave: START and DCOUT records differ in length or are empty}

test wave-released-garbled {a START record that holds text fails} -body {
    wave::released {0.0 1.0 high 0.0} {1.8 1.8 1.8 1.8}
} -returnCodes error -result {wave: a START or DCOUT record holds something other than numbers}

test wave-first-release {a START that dips and recovers is first released at its first fall} -body {
    wave::first_release {0.0 0.9 1.0 0.2 1.1 1.2 0.3 0.1 0.0} {0.2 1.0 1.0 1.0 1.2 1.2 1.2 1.3 1.3} 0.5
} -result 3

test wave-first-release-late {a START that rises with DCOUT is released where it falls below half} -body {
    list [wave::first_release {0.0 0.5 1.0 1.2 0.7 0.6} {0.0 0.5 1.0 1.2 1.3 1.3} 0.5] \
        [wave::first_release {0.0 0.5 1.0 1.2 0.6 0.7} {0.0 0.5 1.0 1.2 1.3 1.3} 0.5]
} -result {5 4}

test wave-first-release-floor {a START above half only while DCOUT is below the floor is not yet asserted} -body {
    list [wave::first_release {0.01 0.0 0.6 1.0 0.2} {0.0 0.01 0.6 1.0 1.1} 0.5] \
        [wave::first_release {0.01 0.0 0.4 0.1 0.2} {0.0 0.01 0.4 1.0 1.1} 0.5] \
        [wave::first_release {0.01 0.0 0.4 0.1 0.2} {0.0 0.01 0.4 1.0 1.1} 0.3]
} -result {4 {} 3}

test wave-first-release-never {a START never above half, or above it to the end, is not released} -body {
    list [wave::first_release {0.0 0.1 0.1} {0.5 1.0 1.1} 0.5] [wave::first_release {0.0 0.6 1.1} {0.5 1.0 1.1} 0.5]
} -result {{} {}}

test wave-first-release-short {records of unequal length fail} -body {
    wave::first_release {1.0 0.0} {1.0} 0.5
} -returnCodes error -result {wave: START and DCOUT records differ in length or are empty}

test wave-first-release-garbled {a DCOUT record that holds text fails} -body {
    wave::first_release {0.0 1.0 0.0} {1.8 low 1.8} 0.5
} -returnCodes error -result {wave: a START or DCOUT record holds something other than numbers}

test wave-asserted {START above half of DCOUT in 2 of 5 samples} -body {
    list [wave::asserted {0.0 1.0 0.95 0.85 0.0} {1.8 1.8 1.8 1.8 1.8}] \
        [wave::asserted {0.0 0.0 0.7 0.0} {0.2 1.8 1.3 1.8}]
} -result {2 1}

test wave-asserted-none {a START below half of DCOUT throughout is never asserted} -body {
    wave::asserted {0.0 0.89 0.1} {1.8 1.8 1.8}
} -result 0

test wave-asserted-garbled {a START record that holds nan fails} -body {
    wave::asserted {0.0 nan 0.1} {1.8 1.8 1.8}
} -returnCodes error -result {wave: a START or DCOUT record holds something other than numbers}

test wave-asserted-short {records of unequal length fail} -body {
    wave::asserted {0.0 0.0} {1.8}
} -returnCodes error -result {wave: START and DCOUT records differ in length or are empty}

# JUNCTIONS

# DCOUT at 1.5 V, gate and RF at 1.0 V and the well at 1.6 V leave every
# junction reverse biased, DCOUT's p+ by 0.1 V the least.
proc quiet {{changes {}}} {
    return [dict merge [dict create gate {1.0 1.0} rf {1.0 1.0} well {1.6 1.6}] $changes]
}

test wave-junction-quiet {with every junction reverse biased the least reverse bias is returned} -body {
    near [wave::junction_forward {1.5 1.5} [list [quiet]]] -0.1 1e-12
} -result ok

test wave-junction-each {each junction wins in turn} -body {
    lmap changes {
        {gate {1.0 1.8}}
        {gate {1.0 -0.35}}
        {rf {1.0 1.85}}
        {well {1.6 1.05}}
        {rf {1.0 -0.42}}
    } expected {0.3 0.35 0.25 0.45 0.42} {
        near [wave::junction_forward {1.5 1.5} [list [quiet $changes]]] $expected 1e-12
    }
} -result {ok ok ok ok ok}

test wave-junction-order {the worse side wins in either order} -body {
    set first [quiet {gate {1.7 1.0}}]
    set second [quiet {rf {1.0 -0.15}}]
    list [near [wave::junction_forward {1.5 1.5} [list $first $second]] 0.2 1e-12] \
        [near [wave::junction_forward {1.5 1.5} [list $second $first]] 0.2 1e-12]
} -result {ok ok}

test wave-junction-missing {a side without its well fails} -body {
    wave::junction_forward {1.5 1.5} [list [dict create gate {1.0 1.0} rf {1.0 1.0}]]
} -returnCodes error -result {wave: a side has no well waveform}

test wave-junction-garbled {a record that holds text fails} -body {
    wave::junction_forward {1.5 1.5} [list [quiet {gate {1.0 nan}}]]
} -returnCodes error -result {wave: a junction record holds something other than numbers}

test wave-junction-short {records of unequal length fail} -body {
    wave::junction_forward {1.5 1.5} [list [quiet {rf {1.0}}]]
} -returnCodes error -result {wave: gate, RF, well and DCOUT records differ in length or are empty}

test wave-junction-none {no sides fail} -body {
    wave::junction_forward {1.5 1.5} {}
} -returnCodes error -result {wave: no sides to check for forward bias}

test wave-junction-above {only samples from the first one above the level count} -body {
    set side [dict create gate {2.0 1.0 1.0} rf {1.0 1.0 1.0} well {1.6 1.6 1.6}]
    near [wave::junction_forward_above {0.5 1.5 1.5} [list $side] 0.61] -0.1 1e-12
} -result ok

test wave-junction-above-order {a forward bias after the level counts wherever it sits} -body {
    set early [dict create gate {1.0 1.3 1.0} rf {1.0 1.0 1.0} well {1.6 1.6 1.6}]
    set late [dict create gate {1.0 1.0 1.3} rf {1.0 1.0 1.0} well {1.6 1.6 1.6}]
    list [near [wave::junction_forward_above {0.5 0.7 1.0} [list $early] 0.61] 0.6 1e-12] \
        [near [wave::junction_forward_above {0.5 0.7 1.0} [list $late] 0.61] 0.3 1e-12]
} -result {ok ok}

test wave-junction-above-never {DCOUT that never passes the level fails} -body {
    wave::junction_forward_above {0.5 0.6} [list [quiet]] 0.61
} -returnCodes error -result {wave: DCOUT never passes 0.61 V}

# ENGAGEMENT

set samples 737
set period 73.75e-9
set step [expr {$period / $samples}]
set count 12
set dcout_level 1.8

proc rf_side {phase} {
    global samples count step period pi
    set result {}
    for {set i 0} {$i < $count * $samples} {incr i} {
        set value [expr {2.0 * sin(2 * $pi * $i * $step / $period + $phase)}]
        lappend result [expr {max(-0.05, $value)}]
    }
    return $result
}

# A gate that is low from on to off, each a time in the period, with linear
# edges of the given length centred on those times. Periods listed in skip
# stay high.
proc gate {on off edge {skip {}}} {
    global samples count step period dcout_level
    set result {}
    for {set i 0} {$i < $count * $samples} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {int(floor($t / $period))}]
        if {$k in $skip} {
            lappend result $dcout_level
            continue
        }
        set level 1.0
        foreach base [list [expr {($k - 1) * $period}] [expr {$k * $period}] [expr {($k + 1) * $period}]] {
            set fall [expr {min(1.0, max(0.0, ($t - $base - $on) / $edge + 0.5))}]
            set rise [expr {min(1.0, max(0.0, ($t - $base - $off) / $edge + 0.5))}]
            set level [expr {min($level, 1.0 - $fall + $rise)}]
        }
        lappend result [expr {$dcout_level * $level}]
    }
    return $result
}

set rf_a [rf_side 0.0]
set rf_b [rf_side $pi]
set dcout [lrepeat [expr {$count * $samples}] $dcout_level]
set crossing_on [expr {asin(0.9) / (2 * $pi) * $period}]
set crossing_off [expr {$period / 2.0 - $crossing_on}]

proc score {rf gate} {
    global step samples dcout
    wave::engage_side $step $samples $samples 10 $rf $dcout $gate
}

proc engage {gate_a gate_b} {
    global rf_a rf_b
    wave::engage_pct [score $rf_a $gate_a] [score $rf_b $gate_b]
}

set good_a [gate [expr {$crossing_on + 0.5e-9}] [expr {$crossing_off + 0.5e-9}] 0.3e-9]
set good_b [gate [expr {$crossing_on + $period / 2 + 0.5e-9}] [expr {$crossing_off + $period / 2 + 0.5e-9}] 0.3e-9]

test wave-rf-crossings {a dip right after the RF pin passes DCOUT is no crossing} -body {
    set rf {0.0 1.0 1.7 1.85 1.79 1.9 2.0 1.9 1.81 1.7 1.0 0.0 0.0}
    lassign [wave::rf_crossings 1.0 $rf [lrepeat [llength $rf] 1.8]] rises falls
    list [format %.3f [lindex $rises 0]] [llength $rises] [format %.3f [lindex $falls 0]] [llength $falls]
} -result {2.667 1 8.091 1}

test wave-engage-good {gates that switch 0.5 ns after the crossings score 100 %} -body {
    near [engage $good_a $good_b] 100.0 0.5
} -result ok

test wave-engage-zero-crossing {a gate that switches at the differential zero crossing scores below 90 %} -body {
    set early [gate 0.0 [expr {$period / 2.0}] 0.3e-9]
    expr {[engage $early $good_b] < 90}
} -result 1

test wave-engage-slow-edge {an 8 ns edge centred on the crossing covers 75 %, on either side} -body {
    set slow_b [gate [expr {$crossing_on + $period / 2}] [expr {$crossing_off + $period / 2}] 8e-9]
    set slow_a [gate $crossing_on $crossing_off 8e-9]
    list [near [engage $good_a $slow_b] 75.0 0.5] [near [engage $slow_a $good_b] 75.0 0.5]
} -result {ok ok}

test wave-engage-late-inside {a gate 2 ns late still scores 100 %} -body {
    set late [gate [expr {$crossing_on + 2e-9}] [expr {$crossing_off + 2e-9}] 0.3e-9]
    near [engage $late $good_b] 100.0 0.5
} -result ok

test wave-engage-late {a gate 4 ns late scores 0} -body {
    set late [gate [expr {$crossing_on + 4e-9}] [expr {$crossing_off + 4e-9}] 0.3e-9]
    engage $late $good_b
} -result 0.0

test wave-engage-inverted {a gate that moves the wrong way scores 0} -body {
    set inverted [lmap value $good_a {expr {$dcout_level - $value}}]
    engage $inverted $good_b
} -result 0.0

test wave-engage-chatter {a gate with one extra pulse scores 0} -body {
    set chatter $good_a
    set middle [expr {int((5 * $period + ($crossing_on + $crossing_off) / 2) / $step)}]
    for {set i $middle} {$i < $middle + 10} {incr i} {
        lset chatter $i $dcout_level
    }
    engage $chatter $good_b
} -result 0.0

test wave-engage-silent {a gate that stays at DCOUT scores 0} -body {
    engage $good_a $dcout
} -result 0.0

test wave-engage-skipping {a gate that skips every second period scores 0} -body {
    set skipping [gate [expr {$crossing_on + 0.5e-9}] [expr {$crossing_off + 0.5e-9}] 0.3e-9 {2 4 6 8 10}]
    engage $skipping $good_b
} -result 0.0

test wave-engage-worst-order {the worst period of either side wins in both orders} -body {
    list [wave::engage_pct {1.0 0.93 1.0} {0.97 1.0 0.91}] [wave::engage_pct {0.97 1.0 0.91} {1.0 0.93 1.0}] \
        [wave::engage_pct {1.0 invalid 1.0} {1.0 1.0 1.0}] [wave::engage_pct {1.0 1.0 1.0} {1.0 invalid 1.0}]
} -result {91.0 91.0 0.0 0.0}

test wave-engage-uneven {sides with different period counts fail} -body {
    wave::engage_pct {1.0 1.0} {1.0}
} -returnCodes error -result {wave: engagement needs the same periods on both sides}

test wave-clean-from {clean edges start after the last period that either gate misses, in either order} -body {
    set missing_three [gate [expr {$crossing_on + 0.5e-9}] [expr {$crossing_off + 0.5e-9}] 0.3e-9 {3}]
    set missing_seven [gate [expr {$crossing_on + $period / 2 + 0.5e-9}] \
        [expr {$crossing_off + $period / 2 + 0.5e-9}] 0.3e-9 {7}]
    list [wave::clean_from [list $good_a $good_b] $dcout $samples $count] \
        [wave::clean_from [list $missing_three $good_b] $dcout $samples $count] \
        [wave::clean_from [list $missing_three $missing_seven] $dcout $samples $count] \
        [wave::clean_from [list $missing_seven $missing_three] $dcout $samples $count]
} -result {0 4 8 8}

test wave-clean-from-none {a silent gate in the last period leaves no clean period} -body {
    set last [gate [expr {$crossing_on + 0.5e-9}] [expr {$crossing_off + 0.5e-9}] 0.3e-9 [list [expr {$count - 1}]]]
    wave::clean_from [list $good_a $last] $dcout $samples $count
} -result 12

test wave-clean-from-short {a gate record shorter than DCOUT fails} -body {
    wave::clean_from [list $good_a [lrange $good_b 1 end]] $dcout $samples $count
} -returnCodes error -result {wave: a gate record differs in length from DCOUT or holds something other than numbers}

test wave-clean-from-outside {more periods than the record holds fail} -body {
    wave::clean_from [list $good_a $good_b] $dcout $samples 13
} -returnCodes error -result {wave: 13 periods need 9581 samples, the record has 8844}

# ENGAGEMENT AFTER RELEASE
# START waves of tests/cases are read onto the engagement grid. The judged
# periods start at sample 737, and a release counts up to 3 ns (30 samples)
# before that.

proc start_case {name} {
    global cases step samples count
    set data [wave::read [file join $cases $name] 2]
    set waves [wave::named $data {start dcout} 0.0 $step [expr {$count * $samples}]]
    wave::released [dict get $waves start] [dict get $waves dcout]
}

proc engage_released {released gate_a gate_b} {
    global rf_a rf_b step samples
    wave::engage_released $released $step $samples [score $rf_a $gate_a] [score $rf_b $gate_b]
}

set slow_b [gate [expr {$crossing_on + $period / 2}] [expr {$crossing_off + $period / 2}] 8e-9]

test wave-release-never {clean gates score 0 when START never falls} -body {
    set released [start_case start_never.txt]
    list [near [engage $good_a $good_b] 100.0 0.5] $released [engage_released $released $good_a $good_b]
} -result {ok {} 0.0}

test wave-release-before {a release before the judged periods leaves the scores as they were} -body {
    set released [start_case start_early.txt]
    list $released [near [engage_released $released $good_a $good_b] 100.0 0.5] \
        [near [engage_released $released $good_a $slow_b] 75.0 0.5]
} -result {410 ok ok}

test wave-release-inside {a release inside the judged periods scores 0} -body {
    set released [start_case start_inside.txt]
    list $released [engage_released $released $good_a $good_b]
} -result {4008 0.0}

test wave-release-edge {a release 3 ns before the judged periods counts, one a sample later does not} -body {
    list [near [engage_released 707 $good_a $good_b] 100.0 0.5] [engage_released 708 $good_a $good_b]
} -result {ok 0.0}

test wave-release-missing {a missing START wave fails} -body {
    start_case no_such_start.txt
} -returnCodes error -match glob -result {wave: cannot read *}

test wave-release-garbled {a START wave holding nan fails} -body {
    start_case start_garbled.txt
} -returnCodes error -match glob -result {wave: * holds something other than numbers}

test wave-release-index {a release that is no sample index fails} -body {
    engage_released 12.5 $good_a $good_b
} -returnCodes error -result {wave: START release at "12.5" is no sample index}

test wave-engagement {both sides scored after an early release, with each gate on its own RF pin} -body {
    list [near [wave::engagement $step $samples $samples 10 [list $rf_a $rf_b] [list $good_a $slow_b] $dcout 100] 75.0 0.5] \
        [near [wave::engagement $step $samples $samples 10 [list $rf_b $rf_a] [list $slow_b $good_a] $dcout 100] 75.0 0.5] \
        [wave::engagement $step $samples $samples 10 [list $rf_a $rf_b] [list $good_b $good_a] $dcout 100]
} -result {ok ok 0.0}

test wave-engagement-release {a release inside the judged periods, or none, scores 0} -body {
    list [wave::engagement $step $samples $samples 10 [list $rf_a $rf_b] [list $good_a $good_b] $dcout 4008] \
        [wave::engagement $step $samples $samples 10 [list $rf_a $rf_b] [list $good_a $good_b] $dcout ""]
} -result {0.0 0.0}

test wave-engagement-one-gate {one gate for two RF pins fails} -body {
    wave::engagement $step $samples $samples 10 [list $rf_a $rf_b] [list $good_a] $dcout 100
} -returnCodes error -result {wave: engagement needs two RF pins and two gates}

test wave-release-uneven {uneven scores fail even when START never falls} -body {
    wave::engage_released "" $step $samples {1.0 1.0} {1.0}
} -returnCodes error -result {wave: engagement needs the same periods on both sides}

cleanupTests
