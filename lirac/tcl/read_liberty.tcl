# Read one Liberty file and list its cells, pins and arcs

# sta takes no script arguments, so the file comes in the environment
if {[info exists ::env(LIRAC_LIBERTY)]} {
  set path $::env(LIRAC_LIBERTY)
} else {
  puts "Error: set LIRAC_LIBERTY to the Liberty file"
  exit 1
}

read_liberty $path

set cells [get_lib_cells */*]
if {[llength $cells] == 0} {
  puts "Error: $path holds no cells"
  exit 1
}

foreach cell $cells {
  set pins {}
  foreach pin [get_lib_pins -of_objects $cell] {
    lappend pins "[get_name $pin]:[get_property $pin direction]"
  }
  puts "cell [get_name $cell] area [get_property $cell area] pins [join $pins ,]"
  foreach arc [join [get_timing_edges -of_objects $cell]] {
    puts "arc [get_property $arc full_name]"
  }
}
