* lirac CCS playback: one output_current_$output vector of $cell at slew $slew_ns ns and load $load_pf pF, corner $corner
.options num_threads=1 reltol=1e-4 trtol=1
* the vector drives the load from 0, and nothing flows before its first sample or after its last
iout 0 out pwl($wave)
cload out 0 $load
.ic v(out)=$start

.tran 1p $stop 0 $max_step uic
.control
run
meas tran cross when v(out)=$output_level $output=1
meas tran slew trig v(out) val=$slew_from $output=1 targ v(out) val=$slew_to $output=1
echo $done
quit
.endc
.end
