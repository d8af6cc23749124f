# Ring oscillator measurements

package provide ringmeasure 1.0

namespace eval ringmeasure {}

# check that every value is a number
proc ringmeasure::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what holds a non-number: $value"
        }
    }
}

# read an ngspice wrdata table with a header line
# The table needs wr_singlescale and wr_vecnames, so it has one time column and named columns.
proc ringmeasure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    if {[lindex $header 0] ne "time" || [llength $header] < 2} {
        close $channel
        error "waveform file $path has no header"
    }
    set columns [lrepeat [llength $header] {}]
    set rows 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $header]} {
            close $channel
            error "waveform file $path has a short row after $rows rows"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "waveform file $path holds a non-number after $rows rows: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "waveform file $path holds no data"
    }
    set table [dict create]
    foreach name $header column $columns {
        dict set table $name $column
    }
    return $table
}

# one column of a table
proc ringmeasure::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# times where a waveform crosses a level
# Linear interpolation between samples; direction is rise or fall.
proc ringmeasure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    numbers times $times
    numbers values $values
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            error "times go backwards at $time"
        }
        if {($direction eq "rise" && $previous < $level && $value >= $level)
                || ($direction eq "fall" && $previous > $level && $value <= $level)} {
            lappend result [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# edges after a time
proc ringmeasure::after {edges from} {
    set result {}
    foreach edge $edges {
        if {$edge >= $from} {
            lappend result $edge
        }
    }
    return $result
}

# mean period of same-direction edges
proc ringmeasure::mean_period {edges} {
    if {[llength $edges] < 2} {
        error "fewer than two edges for a period"
    }
    numbers edges $edges
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# merged rising and falling edges
# Returns time and direction pairs in time order; the directions must alternate.
proc ringmeasure::edges {rises falls} {
    set merged {}
    foreach time $rises {
        lappend merged [list $time rise]
    }
    foreach time $falls {
        lappend merged [list $time fall]
    }
    set merged [lsort -real -index 0 $merged]
    set last ""
    foreach edge $merged {
        if {[lindex $edge 1] eq $last} {
            error "two [lindex $edge 1] edges in a row at [lindex $edge 0]"
        }
        set last [lindex $edge 1]
    }
    return $merged
}

# intervals between successive edges
# Each interval is labelled high (after a rise) or low (after a fall).
proc ringmeasure::half_periods {rises falls} {
    set merged [edges $rises $falls]
    if {[llength $merged] < 2} {
        error "fewer than two edges for a half period"
    }
    set result {}
    foreach earlier [lrange $merged 0 end-1] later [lrange $merged 1 end] {
        set kind [expr {[lindex $earlier 1] eq "rise" ? "high" : "low"}]
        lappend result [list [lindex $earlier 0] $kind [expr {[lindex $later 0] - [lindex $earlier 0]}]]
    }
    return $result
}

# shortest and longest of a list
proc ringmeasure::shortest {values} {
    numbers values $values
    return [tcl::mathfunc::min {*}$values]
}

proc ringmeasure::slowest {values} {
    numbers values $values
    return [tcl::mathfunc::max {*}$values]
}

# time from start to the edge after which the ring is steady
# Steady half periods are the last high and the last low one. The result is the start of the
# first half period from which every later one lies within tolerance (a fraction) of its kind.
# At least four half periods must follow that edge, or the waveform is too short to tell.
proc ringmeasure::settle_time {rises falls start tolerance} {
    numbers start $start
    numbers tolerance $tolerance
    set halves [half_periods $rises $falls]
    if {[llength $halves] < 4} {
        error "fewer than four half periods to judge settling"
    }
    set steady [dict create]
    foreach half [lreverse $halves] {
        if {![dict exists $steady [lindex $half 1]]} {
            dict set steady [lindex $half 1] [lindex $half 2]
        }
    }
    set settled ""
    set count 0
    foreach half [lreverse $halves] {
        lassign $half time kind length
        set reference [dict get $steady $kind]
        if {abs($length - $reference) > $tolerance * $reference} {
            break
        }
        set settled $time
        incr count
    }
    if {$count < 4} {
        error "the ring never settles within the waveform"
    }
    if {$settled < $start} {
        error "the ring settles at $settled, before its start at $start"
    }
    return [expr {$settled - $start}]
}

# mean of a waveform between two times
# Trapezoidal integral over the samples inside the span, divided by its length.
proc ringmeasure::mean_between {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    if {!($to > $from)} {
        error "empty span from $from to $to"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set value_left [expr {$previous + $slope * ($left - $previous_time)}]
            set value_right [expr {$previous + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
        }
        set previous_time $time
        set previous $value
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "span from $from to $to leaves the waveform"
    }
    return [expr {$area / ($to - $from)}]
}

# period ratio in counts
proc ringmeasure::ratio {window reference_period cro_period} {
    numbers periods [list $window $reference_period $cro_period]
    if {$window <= 0 || $reference_period <= 0 || $cro_period <= 0} {
        error "window and periods must be positive"
    }
    return [expr {$window * $reference_period / $cro_period}]
}

# temperature step per count
proc ringmeasure::per_count {step count_low count_high} {
    numbers values [list $step $count_low $count_high]
    if {$count_low == $count_high} {
        error "the ratio does not move over $step"
    }
    return [expr {abs($step) / abs($count_high - $count_low)}]
}

# mean spacing of successive phases of a multiphase clock
# Phases are lists of rising edges in their nominal order. Each full cycle runs
# from an edge of the first phase through one edge of every other phase to the
# next edge of the first. Returns the mean of each of the spacings as a fraction
# of an ideal spacing, a quarter of the mean cycle for four phases.
proc ringmeasure::phase_spacings {phases} {
    set count [llength $phases]
    if {$count < 2} {
        error "fewer than two phases"
    }
    foreach edges $phases {
        numbers edges $edges
    }
    set sums [lrepeat $count 0.0]
    set cycles 0
    set cycle_sum 0.0
    set first [lindex $phases 0]
    foreach start [lrange $first 0 end-1] next [lrange $first 1 end] {
        set times [list $start]
        set previous $start
        foreach edges [lrange $phases 1 end] {
            set found ""
            foreach edge $edges {
                if {$edge > $previous} {
                    set found $edge
                    break
                }
            }
            if {$found eq "" || $found >= $next} {
                set times {}
                break
            }
            lappend times $found
            set previous $found
        }
        if {$times eq {}} {
            continue
        }
        lappend times $next
        for {set index 0} {$index < $count} {incr index} {
            lset sums $index [expr {[lindex $sums $index] + [lindex $times $index+1] - [lindex $times $index]}]
        }
        set cycle_sum [expr {$cycle_sum + $next - $start}]
        incr cycles
    }
    if {$cycles < 2} {
        error "fewer than two full cycles with every phase in order"
    }
    set ideal [expr {$cycle_sum / $cycles / $count}]
    set result {}
    foreach sum $sums {
        lappend result [expr {$sum / $cycles / $ideal}]
    }
    return $result
}

# worst spacing error of a multiphase clock, in ideal spacings
proc ringmeasure::phase_error {phases} {
    set worst 0.0
    foreach spacing [phase_spacings $phases] {
        set worst [expr {max($worst, abs($spacing - 1.0))}]
    }
    return $worst
}
