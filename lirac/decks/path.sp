* lirac path run: $path, corner $corner, in makes its $first first, input slew $slew_ns ns
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
* ngspice can stop at a ramp corner with 'Timestep too small' under its default minbreak;
* a corner within 10 fs then counts as reached, which moves no measure
.options minbreak=10f
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
vinput in 0 pwl($input_wave)

* side inputs
$sides

* cells and load inverters
$instances

* nets, as in the SPEF
$nets

* set_load
cload out 0 $load

.tran 1p $stop 0 $max_step
.control
run
$measures
echo $done
quit
.endc
.end
