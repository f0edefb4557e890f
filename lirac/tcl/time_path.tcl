# OpenSTA timing of one generated path; reports are written to the current folder.
source path_design.tcl
read_path_design

# The paths have no clock, so report_checks finds them only as unconstrained.
proc report_path {name} {
    foreach edge {rise fall} {
        report_checks -unconstrained -${edge}_from in -to out -format json -fields {slew cap input_pins} \
            > $name.$edge.json
    }
}

# case analysis alone
report_path case_only

# The gated runs. OpenSTA 3.1.0 would merge into an output's slew the slews of the arcs that the
# tied side inputs switch off (its pull request 401), so those arcs are disabled first.
disable_constant_arcs

report_check_types -max_slew -max_capacitance -digits 4 > limits.txt

# Wire delay from every cell output to each pin and port it drives, for the wire-estimate report.
proc report_wires {file} {
    set out [open $file w]
    foreach net [get_nets *] {
        set drivers {}
        set loads {}
        foreach pin [get_pins -of_objects $net] {
            if {[get_property $pin direction] == "output"} {
                lappend drivers $pin
            } else {
                lappend loads $pin
            }
        }
        foreach port [get_ports -quiet -of_objects $net] {
            if {[get_property $port direction] == "output"} {
                lappend loads $port
            }
        }
        if {[llength $drivers] != 1} {
            continue
        }
        foreach load $loads {
            sta::redirect_string_begin
            report_edges -from [lindex $drivers 0] -to $load -digits 7
            puts -nonewline $out [sta::redirect_string_end]
        }
    }
    close $out
}

# The load on every driver pin with a net, as report_net totals it over both edges' pin capacitance.
proc report_loads {file} {
    set out [open $file w]
    foreach net [get_nets *] {
        foreach pin [get_pins -of_objects $net] {
            if {[get_property $pin direction] != "output"} {
                continue
            }
            sta::redirect_string_begin
            report_net -digits 7 [get_full_name $net]
            set text [sta::redirect_string_end]
            if {![regexp {Total capacitance: ([-+.\deE]+)-([-+.\deE]+)} $text -> low high]} {
                regexp {Total capacitance: ([-+.\deE]+)} $text -> low
                set high $low
            }
            puts $out "[get_full_name $pin] $low $high"
        }
    }
    close $out
}

# The prima run times with our own CCS Liberty alone. OpenSTA 3.1.0 falls back to dmp_ceff_elmore
# without a word, so its ccs_dcalc debug lines go to the log, where each driver pin that prima
# simulated is named, and the loads go beside them for the check of prima's conditions (N29).
if {[info exists ::env(LIRAC_PRIMA)]} {
    set calculators {prima}
    report_loads loads.txt
} else {
    set calculators {dmp_ceff_elmore dmp_ceff_two_pole arnoldi}
}

# report_edges prints with -digits 7, where the JSON keeps four significant digits, too few for the
# 0.08 ps of 10 um of Metal4 (N11).
foreach calculator $calculators {
    set_delay_calculator $calculator
    # Level 3 is the first to list the pins of each net that prima builds. The delays are found here,
    # outside the reports' redirections, which would take the debug lines in too.
    if {$calculator == "prima"} {
        sta::set_debug ccs_dcalc 3
        sta::find_delays
        sta::set_debug ccs_dcalc 0
    }
    report_wires wires.$calculator.txt
    report_path $calculator
}
puts lirac_done
