# Ring period sweep over supply and temperature

source [file join [pwd] benches rings ringsim.tcl]

set setup [ringsim::environment ringsweep]
set supplies {1.08 1.2 1.32}
set temperatures {0 27 85}

# every ring at every point
puts "ringsweep: rings from the sign-off netlist, corner [dict get $setup corner]"
set jobs {}
foreach vdd $supplies {
    foreach temp $temperatures {
        foreach ring {cro rro1 rro2} {
            lappend jobs [list $ring $vdd $temp ${ring}_${vdd}_$temp]
        }
    }
}
if {[catch {ringsim::run $setup $jobs} results]} {
    ringsim::fail ringsweep $results
}

# ratios at each point
foreach vdd $supplies {
    foreach temp $temperatures {
        set cro [dict get $results cro_${vdd}_$temp period]
        set r1($vdd,$temp) [ringmeasure::ratio 16 [dict get $results rro1_${vdd}_$temp period] $cro]
        set r2($vdd,$temp) [ringmeasure::ratio 8 [dict get $results rro2_${vdd}_$temp period] $cro]
        ringsim::figure r1_[string map {. {}} $vdd]_$temp $r1($vdd,$temp) %.2f
        ringsim::figure r2_[string map {. {}} $vdd]_$temp $r2($vdd,$temp) %.2f
        ringsim::figure cro_ns_[string map {. {}} $vdd]_$temp [expr {1e9 * $cro}] %.4f
    }
}

# coefficients at 1.2 V and 27 C
foreach name {r1 r2} {
    upvar 0 $name ratio
    ringsim::figure ${name}_supply_per_v [expr {log($ratio(1.32,27) / $ratio(1.08,27)) / 0.24}] %.4f
    foreach vdd $supplies {
        ringsim::figure ${name}_temp_pct_per_c_[string map {. {}} $vdd] [expr {100.0 * log($ratio($vdd,85) / $ratio($vdd,0)) / 85}] %.4f
    }
}
