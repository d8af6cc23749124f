# Domain clock spacing

set root [pwd]
source [file join $root scripts ringmeasure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "phases: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    # read the four phases after start-up
    set table [ringmeasure::read_table [file join $env(SIGNOFF_DIR) phases.txt]]
    set times [ringmeasure::column $table time]
    set level [expr {[ringmeasure::slowest [ringmeasure::column $table v(q1)]] / 2.0}]
    set phases {}
    foreach name {q1 q2 q1b q2b} {
        set rises [ringmeasure::crossings $times [ringmeasure::column $table v($name)] $level rise]
        lappend phases [ringmeasure::after $rises 12e-9]
    }

    # spacing of each phase to the next, in compared-ring periods
    set spacings [ringmeasure::phase_spacings $phases]
    set error [ringmeasure::phase_error $phases]
} message]} {
    puts stderr "phases: $message"
    exit 1
}
foreach name {q1_q2 q2_q1b q1b_q2b q2b_q1} spacing $spacings {
    puts [format "spacing_%s = %.5f" $name $spacing]
}
puts [format "phase_error = %.5f" $error]
