* lirac second method: one $cell from its DC operating point, input $edge at slew $slew_ns ns, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.options minbreak=10f
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
vinput in 0 pwl($input_wave)
$sides
x0 $ports $cell
cload out 0 $load

.tran 1p $stop 0 $max_step
.control
run
meas tran delay trig v(in) val=$input_level $edge=1 targ v(out) val=$output_level $output_edge=1
meas tran slew trig v(out) val=$slew_from $output_edge=1 targ v(out) val=$slew_to $output_edge=1
echo $done
quit
.endc
.end
