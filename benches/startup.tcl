# Start-up bench

source [file join [pwd] benches rings ringsim.tcl]

# Each ring starts from the IP's en pin through the power switch (pin), or from
# its own enable pin of the oscillator core with the other two parked (osc).
set setup [ringsim::environment startup]
set path [expr {[llength $argv] ? [lindex $argv 0] : "pin"}]
if {$path ni {pin osc}} {
    ringsim::fail startup "unknown start path $path"
}
dict set setup path $path
set vdd [dict get $setup vdd]
set temp [dict get $setup temp]
set rings {cro rro1 rro2}

# each ring from its enable
puts "startup: rings started through path $path, corner [dict get $setup corner], $vdd V, $temp C"
set jobs {}
foreach ring $rings {
    lappend jobs [list $ring $vdd $temp $ring]
}
if {[catch {ringsim::run $setup $jobs} results]} {
    ringsim::fail startup $results
}

# slowest ring to a steady swing
set times {}
foreach ring $rings {
    set measured [dict get $results $ring]
    lappend times [dict get $measured startup]
    ringsim::figure ${ring}_startup_ns [expr {1e9 * [dict get $measured startup]}] %.3f
}
ringsim::figure slowest_ns [expr {1e9 * [ringmeasure::slowest $times]}] %.3f

# periods
set cro [dict get $results cro]
ringsim::figure cro_mhz [expr {1e-6 / [dict get $cro period]}] %.2f
foreach ring {rro1 rro2} {
    set measured [dict get $results $ring]
    ringsim::figure ${ring}_ns [expr {1e9 * [dict get $measured period]}] %.3f
    ringsim::figure ${ring}_half_cro_periods [expr {[dict get $measured shortest_half] / [dict get $cro period]}] %.2f
}
