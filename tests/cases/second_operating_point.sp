* lirac second method: operating point of $cell with its input at $level, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
vinput in 0 $level
x0 $ports $cell

.op
.control
run
let isupply = -i(vsupply)
let iinput = -i(vinput)
print isupply iinput
echo $done
quit
.endc
.end
