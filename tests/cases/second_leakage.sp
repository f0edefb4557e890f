* lirac second method: leakage of $cell from a transient that holds each input state, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
vinput in 0 pwl($input_wave)
x0 $ports $cell

.tran 1p $stop 0 100p
.control
run
let power = -(v(vdd) * i(vsupply) + v(in) * i(vinput))
meas tran plow avg power from=$low_from to=$low_to
meas tran phigh avg power from=$high_from to=$high_to
echo $done
quit
.endc
.end
