* lirac transition run: $cell, pins $pins, $count points, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1$integration
* No minbreak: ngspice's tran command takes every option but minbreak from .options, so the
* ramps start at t = 0, where no step has to land on their first corner.
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
* each instance makes its one edge from the DC operating point; every transient sets both
* ramps and every load with alter before it starts, so these values are never simulated
vrise in_rise 0 pwl(0 0)
vfall in_fall 0 pwl(0 {vdd})

$instances

.control
* ngspice's own elapsed time, here once the circuit is loaded and parsed and again after the last
* point, so that a run's set-up and its transients are told apart; a cost figure, never a result
rusage totalcputime
$points
rusage totalcputime
echo $done
quit
.endc
.end
