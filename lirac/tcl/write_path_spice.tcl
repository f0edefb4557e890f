# OpenSTA's own SPICE deck of one generated path, once for each edge of the port in.
# LIRAC_SUBCKTS, LIRAC_MODELS, LIRAC_POWER and LIRAC_GROUND name what write_path_spice needs,
# and the decks go to the current folder.
source path_design.tcl
read_path_design

# the arcs of the timing runs
disable_constant_arcs

# one deck per input edge, written as rise_1.sp and fall_1.sp
foreach edge {rise fall} {
    write_path_spice -path_args [list -unconstrained -${edge}_from in -to out] -spice_file $edge \
        -lib_subckt_file $env(LIRAC_SUBCKTS) -model_file $env(LIRAC_MODELS) \
        -power $env(LIRAC_POWER) -ground $env(LIRAC_GROUND) -simulator ngspice
}
puts lirac_done
