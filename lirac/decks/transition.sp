* lirac transition run: $cell, pins $pins, input slew $slew_ns ns, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
* ngspice can stop at a ramp corner with 'Timestep too small' under its default minbreak;
* a corner within 10 fs then counts as reached, which moves no measure
.options minbreak=10f
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
* each instance makes its one edge from the DC operating point
vrise in_rise 0 pwl($rise_wave)
vfall in_fall 0 pwl($fall_wave)

$instances

.tran 1p $stop $start $max_step
.control
run
$measures
echo $done
quit
.endc
.end
