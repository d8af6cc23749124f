# Ring measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ringmeasure.tcl]
set cases [file join $here cases ringmeasure]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# square wave: 10 ns period, high 6 ns, low 4 ns, crossings 100 ps into each edge
set table [ringmeasure::read_table [file join $cases square.txt]]
set times [ringmeasure::column $table time]
set out [ringmeasure::column $table v(out)]
set rises [ringmeasure::crossings $times $out 0.6 rise]
set falls [ringmeasure::crossings $times $out 0.6 fall]

# reading tables
test read-columns {the square wave has its three columns} -body {
    lsort [dict keys $table]
} -result {i(vsupply) time v(out)}

test read-missing {a missing file fails} -body {
    ringmeasure::read_table [file join $cases nothere.txt]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a non-number in a row fails} -body {
    ringmeasure::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*non-number*}

test read-short-row {a short row fails} -body {
    ringmeasure::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*short row*}

test read-no-header {a table without its header fails} -body {
    ringmeasure::read_table [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test read-no-column {asking for a column the table lacks fails} -body {
    ringmeasure::column $table v(nothere)
} -returnCodes error -match glob -result {*no column*}

# crossings and periods
test crossings-rise {rising crossings at 1.1, 11.1 and 21.1 ns} -body {
    expr {[llength $rises] == 3 && [near [lindex $rises 0] 1.1e-9] && [near [lindex $rises 2] 21.1e-9]}
} -result 1

test crossings-fall {falling crossings at 7.1, 17.1 and 27.1 ns} -body {
    expr {[llength $falls] == 3 && [near [lindex $falls 0] 7.1e-9] && [near [lindex $falls 2] 27.1e-9]}
} -result 1

test crossings-direction {an unknown direction fails} -body {
    ringmeasure::crossings $times $out 0.6 up
} -returnCodes error -match glob -result {direction must be*}

test crossings-lengths {times and values of different length fail} -body {
    ringmeasure::crossings [lrange $times 1 end] $out 0.6 rise
} -returnCodes error -match glob -result {*differ in length*}

test crossings-backwards {times that go backwards fail} -body {
    ringmeasure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*backwards*}

test period-square {the mean period is 10 ns, not 5 or 20} -body {
    near [ringmeasure::mean_period $rises] 10e-9
} -result 1

test period-one-edge {one edge gives no period} -body {
    ringmeasure::mean_period [lrange $rises 0 0]
} -returnCodes error -match glob -result {fewer than two edges*}

test half-periods-kinds {high halves last 6 ns and low ones 4 ns} -body {
    set result {}
    foreach half [ringmeasure::half_periods $rises $falls] {
        lappend result [lindex $half 1] [format %.3f [expr {1e9 * [lindex $half 2]}]]
    }
    set result
} -result {high 6.000 low 4.000 high 6.000 low 4.000 high 6.000}

test half-periods-swapped {swapping rises and falls swaps the kinds} -body {
    lindex [ringmeasure::half_periods $falls $rises] 0 1
} -result low

test edges-repeat {two rises in a row fail} -body {
    ringmeasure::edges {1 2} {3}
} -returnCodes error -match glob -result {two rise edges*}

test after-edges {edges before a time are dropped} -body {
    llength [ringmeasure::after $rises 5e-9]
} -result 2

# picking the worst
test shortest-orders {the shortest is found in either order} -body {
    list [ringmeasure::shortest {3.0 1.5 2.0}] [ringmeasure::shortest {1.5 3.0 2.0}] [ringmeasure::shortest {2.0 3.0 1.5}]
} -result {1.5 1.5 1.5}

test slowest-orders {the slowest is found in either order} -body {
    list [ringmeasure::slowest {3.0 1.5 2.0}] [ringmeasure::slowest {1.5 2.0 3.0}]
} -result {3.0 3.0}

test shortest-empty {an empty list fails} -body {
    ringmeasure::shortest {}
} -returnCodes error -match glob -result {*empty*}

test slowest-garbled {a non-number fails} -body {
    ringmeasure::slowest {1.0 fast}
} -returnCodes error -match glob -result {*non-number*}

# settling
# Edges from a start at 0: two short half periods, then high 6 and low 4 from 3 ns on.
set settle_rises {1e-9 3e-9 13e-9 23e-9 33e-9}
set settle_falls {2e-9 9e-9 19e-9 29e-9 39e-9}

test settle-known {the ring settles at the rise at 3 ns} -body {
    near [ringmeasure::settle_time $settle_rises $settle_falls 0.0 0.05] 3e-9
} -result 1

test settle-start {the settling time counts from the start} -body {
    near [ringmeasure::settle_time $settle_rises $settle_falls 0.5e-9 0.05] 2.5e-9
} -result 1

test settle-tolerance {a half period 4% off passes at 5% and fails at 3%} -body {
    set rises {0 10e-9 20e-9 30e-9}
    set falls {5.2e-9 15e-9 25e-9 35e-9}
    list [ringmeasure::settle_time $rises $falls 0.0 0.05] [near [ringmeasure::settle_time $rises $falls 0.0 0.03] 10e-9]
} -result {0.0 1}

test settle-never {a ring that never repeats fails} -body {
    ringmeasure::settle_time {0 3e-9 9e-9} {1e-9 5e-9 14e-9} 0.0 0.01
} -returnCodes error -match glob -result {*never settles*}

test settle-few {too few edges fail} -body {
    ringmeasure::settle_time {1e-9 3e-9} {2e-9} 0.0 0.05
} -returnCodes error -match glob -result {fewer than four*}

# averages and ratios
test mean-square {the supply current averages to 22 uA over one period} -body {
    set current [ringmeasure::column $table i(vsupply)]
    near [ringmeasure::mean_between $times $current 1.1e-9 11.1e-9] -2.2e-5
} -result 1

test mean-outside {a span outside the waveform fails} -body {
    ringmeasure::mean_between $times $out 0 40e-9
} -returnCodes error -match glob -result {*leaves the waveform*}

test ratio-known {eight 130 ns periods are 650 periods of 1.6 ns} -body {
    near [ringmeasure::ratio 8 130e-9 1.6e-9] 650.0
} -result 1

test ratio-zero {a zero period fails} -body {
    ringmeasure::ratio 8 130e-9 0
} -returnCodes error -match glob -result {*positive*}

test per-count-orders {degrees per count do not depend on the order} -body {
    list [ringmeasure::per_count 5.0 620.0 610.0] [ringmeasure::per_count 5.0 610.0 620.0]
} -result {0.5 0.5}

test per-count-flat {a ratio that does not move fails} -body {
    ringmeasure::per_count 5.0 620.0 620.0
} -returnCodes error -match glob -result {*does not move*}

# four phases: cycle 4 ns, spacings 1.0, 1.1, 0.9 and 1.0 ns
proc phase_edges {offset} {
    set edges {}
    for {set cycle 0} {$cycle < 5} {incr cycle} {
        lappend edges [expr {1e-9 * (4 * $cycle + $offset)}]
    }
    return $edges
}
set skewed [list [phase_edges 0.0] [phase_edges 1.0] [phase_edges 2.1] [phase_edges 3.0]]

test phase-spacings {known spacings come back as fractions of a quarter cycle} -body {
    set result {}
    foreach spacing [ringmeasure::phase_spacings $skewed] {
        lappend result [format %.4f $spacing]
    }
    set result
} -result {1.0000 1.1000 0.9000 1.0000}

test phase-error {the worst spacing error is 0.1 of a quarter cycle} -body {
    near [ringmeasure::phase_error $skewed] 0.1
} -result 1

test phase-error-order {the error is the same with the long spacing late} -body {
    set late [list [phase_edges 0.0] [phase_edges 1.0] [phase_edges 1.9] [phase_edges 3.0]]
    near [ringmeasure::phase_error $late] 0.1
} -result 1

test phase-error-even {evenly spaced phases give no error} -body {
    set even [list [phase_edges 0.0] [phase_edges 1.0] [phase_edges 2.0] [phase_edges 3.0]]
    expr {[ringmeasure::phase_error $even] < 1e-9}
} -result 1

test phase-swapped {swapped phases are out of order and fail} -body {
    ringmeasure::phase_error [list [phase_edges 0.0] [phase_edges 2.0] [phase_edges 1.0] [phase_edges 3.0]]
} -returnCodes error -match glob -result {*full cycles*}

test phase-missing {a phase with no edges fails} -body {
    ringmeasure::phase_error [list [phase_edges 0.0] {} [phase_edges 2.0] [phase_edges 3.0]]
} -returnCodes error -match glob -result {*empty*}

test phase-garbled {a non-number among the edges fails} -body {
    ringmeasure::phase_error [list [phase_edges 0.0] {1e-9 x} [phase_edges 2.0] [phase_edges 3.0]]
} -returnCodes error -match glob -result {*non-number*}

cleanupTests
