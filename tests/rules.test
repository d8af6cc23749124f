# Layout rule check tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout rules.py]
set generator [file join $here cases rules make_layouts.py]
set folder [file join $root build tests rules]

set python ""
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}

# Run a Python file and return its exit status and output. A Python that
# cannot be started is an error, never a status.
proc run_python {file args} {
    global python
    set status 0
    if {[catch {exec $python $file {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $file with '$python': $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc rules {args} {
    global script
    run_python $script {*}$args
}

proc layout {name} {
    global folder
    file join $folder $name.gds
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        error "no figure $name in the output"
    }
    return $value
}

proc figures {output} {
    set result {}
    foreach name {lub_violations wide_space_violations_metal1 wide_space_violations_metal2
            wide_space_violations_metal3 wide_space_violations_metal4 wide_space_violations_metal5
            wide_space_violations_topmetal2 wide_space_violations} {
        lappend result [figure $output $name]
    }
    return $result
}

# rule line: count and worst place, or the count alone when it is zero
proc rule_line {output rule} {
    if {![regexp -line "^rules: $rule \[^:\]*: (.*)\$" $output -> text]} {
        error "no line for $rule in the output"
    }
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# make the layouts
puts "rules.test: writing the layouts into $folder"
file delete -force $folder
file mkdir $folder
set generated [catch {run_python $generator $folder} generation]
puts [expr {$generated ? $generation : [lindex $generation 1]}]

test rules-0.1 {PYTHON_EXE names a Python that can be run} -body {
    expr {$python ne "" && [file executable $python]}
} -result 1

test rules-0.2 {the generator writes every layout} -body {
    list $generated [lindex $generation 0] [llength [glob -nocomplain -directory $folder *.gds]]
} -result {0 0 11}

# counts on each layout
test rules-1.1 {clean layout at the limits passes} -body {
    lassign [rules [layout clean]] status output
    list $status {*}[figures $output]
} -result {0 0 0 0 0 0 0 0 0}

test rules-1.2 {one violation of each rule and sub-rule} -body {
    lassign [rules [layout violations]] status output
    list $status {*}[figures $output]
} -result {1 1 1 1 1 0 0 1 4}

test rules-1.3 {each violation is reported by its own rule at its own space} -body {
    lassign [rules [layout violations]] status output
    lmap rule {LU.b M1.e M1.f M2.e M2.f M3.e TM2.bR} {rule_line $output $rule}
} -result [list \
    {1 violation, worst 21.000 um at (22.000, 1.000)} \
    {1 violation, worst 0.200 um at (80.500, 2.500)} \
    {0 violations} \
    {0 violations} \
    {1 violation, worst 0.500 um at (252.250, 6.000)} \
    {1 violation, worst 0.220 um at (157.500, 0.610)} \
    {1 violation, worst 4.500 um at (328.250, 30.000)}]

test rules-1.4 {both sub-rules on every metal} -body {
    lassign [rules [layout every_metal]] status output
    list $status {*}[figures $output]
} -result {1 0 2 2 2 2 2 1 11}

test rules-1.5 {cases just outside each rule are not flagged} -body {
    lassign [rules [layout scope]] status output
    list $status {*}[figures $output]
} -result {0 0 0 0 0 0 0 0 0}

test rules-1.6 {pairs of two wide lines are flagged} -body {
    lassign [rules [layout wide_pairs]] status output
    list $status {*}[figures $output]
} -result {1 0 1 2 0 0 0 1 4}

test rules-1.7 {N+ across the reach is flagged at its far end} -body {
    lassign [rules [layout straddle]] status output
    list $status [figure $output lub_violations] [rule_line $output LU.b]
} -result {1 1 {1 violation, worst 22.000 um at (23.000, 1.000)}}

test rules-1.8 {N+ with no tie in the layout is flagged} -body {
    lassign [rules [layout no_ties]] status output
    list $status [figure $output lub_violations] [rule_line $output LU.b]
} -result {1 1 {1 violation, no substrate tie, N+ at (0.000, 0.000)}}

# worst place in both orders
test rules-2.1 {worst LU.b and M1.e in the first order} -body {
    lassign [rules [layout order_a]] status output
    list $status [figure $output lub_violations] [rule_line $output LU.b] [rule_line $output M1.e]
} -result {1 2 {2 violations, worst 22.627 um at (97.000, 17.000)} {2 violations, worst 0.200 um at (240.500, 2.500)}}

test rules-2.2 {worst LU.b and M1.e in the swapped order} -body {
    lassign [rules [layout order_b]] status output
    list $status [figure $output lub_violations] [rule_line $output LU.b] [rule_line $output M1.e]
} -result {1 2 {2 violations, worst 22.627 um at (177.000, 17.000)} {2 violations, worst 0.200 um at (0.500, 2.500)}}

# top cells
test rules-3.1 {two top cells and no --top fail} -body {
    lassign [rules [layout two_tops]] status output
    list $status [string match {*name one with --top*} $output] [string match {*_violations =*} $output]
} -result {2 1 0}

test rules-3.2 {the named top cell is checked} -body {
    lassign [rules [layout two_tops] --top right] right_status right_output
    lassign [rules [layout two_tops] --top left] left_status left_output
    list $right_status [figure $right_output wide_space_violations] $left_status [figure $left_output wide_space_violations]
} -result {1 1 0 0}

test rules-3.3 {a missing top cell fails} -body {
    lassign [rules [layout two_tops] --top nothere] status output
    list $status [string match {*no cell nothere*} $output] [string match {*_violations =*} $output]
} -result {2 1 0}

# unreadable input
test rules-4.1 {a missing GDS fails} -body {
    lassign [rules [file join $folder nothere.gds]] status output
    list $status [string match {*no GDS file*} $output] [string match {*_violations =*} $output]
} -result {2 1 0}

test rules-4.2 {a text file named .gds fails} -body {
    set path [file join $folder text.gds]
    write_file $path "HEADER 600\nBGNLIB\n"
    lassign [rules $path] status output
    list $status [string match {*not a GDSII stream*} $output] [string match {*_violations =*} $output]
} -result {2 1 0}

test rules-4.3 {a truncated GDS fails} -body {
    set channel [open [layout clean] rb]
    set head [read $channel 300]
    close $channel
    set path [file join $folder truncated.gds]
    write_file $path $head
    lassign [rules $path] status output
    list $status [string match {*cannot read*} $output] [string match {*_violations =*} $output]
} -result {2 1 0}

test rules-4.4 {a top cell with nothing on the rule layers fails} -body {
    lassign [rules [layout empty]] status output
    list $status [string match {*no shape on any layer*} $output] [string match {*_violations =*} $output]
} -result {2 1 0}

# report file
test rules-5.1 {the report lists every violation and the figures} -body {
    set path [file join $folder violations.txt]
    file delete $path
    lassign [rules [layout violations] --report $path] status output
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [llength $lines] [lindex $lines 1] [lindex $lines 3] [lindex $lines end]
} -result {1 14 {LU.b 21.000 um at (22.000, 1.000)} {M2.f 0.500 um at (252.250, 6.000)} {wide_space_violations = 4}}

cleanupTests
