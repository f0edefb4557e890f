* lirac leakage run: $cell in every input state, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}

$instances

.op
.control
run
$measures
echo $done
quit
.endc
.end
