#!/usr/bin/env tclsh
# Reatio d_cosim demonstration

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]
set run_dir [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build logic cosim]}]
set ::env(PDK) ihp-sg13g2
file mkdir $run_dir

# compile the logic for d_cosim
puts "compiling reatio_cosim"
source [file join $here cosim.tcl]
if {[catch {::reatio::cosim::compile $run_dir} message]} {
    puts stderr $message
    exit 1
}

# Run the deck where it lies, so that its include of the generated ports file
# resolves, with the kit's ngspice setup and the compiled logic in the run folder.
set ports [file join $root build logic reatio_cosim_ports.spice]
if {![file readable $ports]} {
    puts stderr "$ports is missing, run make logic first"
    exit 1
}
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run_dir
cd $run_dir
puts "running cosim_demo.sp"
set status [catch {exec ngspice -b [file join $here cosim_demo.sp] -o cosim_demo.log} message]
set log [read [set channel [open cosim_demo.log r]]]
close $channel
if {$status} {
    puts stderr "ngspice failed: $message"
    exit 1
}

# check the codes against the stand-in periods
if {![regexp {cosim done (\S+) r1 (\d+) r2 (\d+)} $log -> done_s r1 r2]} {
    puts stderr "the logic reported no codes"
    exit 1
}
set expected1 [expr {16 * 70.0 / (6.6667 / 4)}]
set expected2 [expr {8 * 130.0 / (6.6667 / 4)}]
puts [format "cosim done at %.4g s, r1 %d against %.2f, r2 %d against %.2f" $done_s $r1 $expected1 $r2 $expected2]
if {abs($r1 - $expected1) > 1 || abs($r2 - $expected2) > 1} {
    puts stderr "codes are off by more than one count"
    exit 1
}
