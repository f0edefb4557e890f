# Map a Verilog design onto one Liberty file and prove the netlist equal to its source

# Inputs from the environment
foreach name {LIRAC_LIBERTY LIRAC_DESIGN LIRAC_TOP LIRAC_GATES LIRAC_TECHMAP} {
  if {![info exists ::env($name)]} {
    puts "ERROR: set $name"
    exit 1
  }
}
set liberty $::env(LIRAC_LIBERTY)
set source $::env(LIRAC_DESIGN)
set top $::env(LIRAC_TOP)
set gates $::env(LIRAC_GATES)
set cells $::env(LIRAC_TECHMAP)

# Source
yosys read_liberty -lib $liberty
yosys read_verilog $source
yosys hierarchy -check -top $top
yosys prep -top $top
yosys design -save source

# Mapping
# abc -liberty fails on these six cells, which hold no two-input NAND or NOR,
# so ABC maps to the plain gates whose cell the Liberty holds and the techmap
# places the cells. scorr and dretime are left out of ABC's default script
# because on logic without flops they only print a warning.
yosys synth -top $top -noabc
yosys abc -g $gates -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
yosys techmap -map $cells
yosys opt_clean
yosys hierarchy -check -top $top
yosys select -assert-none t:\$_*
yosys stat -liberty $liberty
if {[info exists ::env(LIRAC_NETLIST)]} {
  yosys write_json $::env(LIRAC_NETLIST)
}
yosys design -save mapped

# Proof
# read_liberty without -lib builds each cell from its function attribute, so a
# wrong function in the Liberty fails the proof.
yosys design -reset
yosys read_liberty $liberty
yosys design -copy-from source -as gold $top
yosys design -copy-from mapped -as gate $top
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -check -top miter
yosys sat -verify -prove-asserts -show-ports miter
