* lirac pi playback: path $path, stage $stage ($cell $pin), corner $corner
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

* the driver twice: into its whole net and into the net's pi model
$instances

* the whole net, sink pins as capacitors
$net

* the pi model, pins included
$pi

.tran 1p $stop 0 $max_step
.control
run
$measures
echo $done
quit
.endc
.end
