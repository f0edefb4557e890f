* lirac RC tree: $tree
.options num_threads=1 reltol=1e-6 abstol=1e-15 vntol=1e-9

* a fast ramp of 1 V at the driver
vsource $root 0 pwl(0 0 $ramp 1)

* wire
$resistors
$capacitors

* sink pins
$pins

.tran $step $stop 0 $max_step
.control
run
$measures
echo $done
quit
.endc
.end
