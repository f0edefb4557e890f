# The generated path as every OpenSTA run reads it. The environment names the inputs:
# LIRAC_LIBERTY (a list), LIRAC_VERILOG, LIRAC_TOP, LIRAC_SPEF and LIRAC_SDC, for the SDF runs
# LIRAC_SDF, and for the pi run LIRAC_PI.
proc read_path_design {} {
    foreach library $::env(LIRAC_LIBERTY) {
        read_liberty $library
    }
    read_verilog $::env(LIRAC_VERILOG)
    link_design $::env(LIRAC_TOP)
    read_spef $::env(LIRAC_SPEF)
    # The pi run reads the reduced SPEF, each net's pi model and Elmore delays. OpenSTA 3.1.0 keeps a
    # reduced net under the rising edge only, and a falling driver would see no wire (N8, R29), so the run
    # sets the same models again with set_pi_model and set_elmore, which set both edges.
    if {[info exists ::env(LIRAC_PI)]} {
        source $::env(LIRAC_PI)
    }
    read_sdc $::env(LIRAC_SDC)

    # The SDF run: its wire delays replace OpenSTA's own, and the cells still see the SPEF's load.
    if {[info exists ::env(LIRAC_SDF)]} {
        read_sdf $::env(LIRAC_SDF)
    }
}

# OpenSTA 3.1.0 merges into an output's slew the slews of every arc into it, also of arcs that
# the tied side inputs switch off (its pull request 401). Such arcs are disabled one by one.
proc disable_constant_arcs {} {
    set disabled 0
    foreach cell [get_cells *] {
        foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
            if {[$edge is_disabled_constant]} {
                set_disable_timing $edge
                incr disabled
            }
        }
    }
    puts "lirac: $disabled timing edges disabled by constants"
}
