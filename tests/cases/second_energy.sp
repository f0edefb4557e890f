* lirac second method: supply charge of $cell from a precharged bank, input slew $slew_ns ns, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.temp $temp
.param vdd=$vdd

$sources

$instances

.ic $banks
.tran 1p $stop 0 100p
.control
run
$measures
echo $done
quit
.endc
.end
