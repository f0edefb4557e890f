* lirac second method: input capacitance of $cell through ${resistance} ohm, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
vstep drive 0 pwl($step_wave)
rseries drive in $resistance
x0 $ports $cell
cload out 0 $load

.tran 1p $stop 0 100p
.control
run
meas tran t50r trig v(drive) val=$half rise=1 targ v(in) val=$half rise=1
meas tran t50f trig v(drive) val=$half fall=1 targ v(in) val=$half fall=1
echo $done
quit
.endc
.end
