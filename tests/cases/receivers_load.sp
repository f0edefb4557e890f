* lirac receivers' load: sg13g2_nand3_1 B into three sg13g2_inv_4 over one Metal3 net, each inverter's output on $receiver_load, corner $corner
.lib "$models" $section
.include "$cells"
.options num_threads=1 reltol=1e-4 trtol=1
.temp $temp
.param vdd=$vdd

vsupply vdd 0 {vdd}
* the driver waveform's rising edge, as the Liberty's tables were characterised under
vinput in 0 pwl($input_wave)
x0 y in_a in vdd_c vdd 0 sg13g2_nand3_1
vtie_a in_a 0 {vdd}
vtie_c vdd_c 0 {vdd}
* the net as the SPEF gives it: its capacitance at the driver and at the sink node
cnear y 0 $wire_half
rnet y sink $resistance
cfar sink 0 $wire_half
x1 out1 sink vdd 0 sg13g2_inv_4
x2 out2 sink vdd 0 sg13g2_inv_4
x3 out3 sink vdd 0 sg13g2_inv_4
cout1 out1 0 $receiver_load
cout2 out2 0 $receiver_load
cout3 out3 0 $receiver_load

.tran 1p $stop 0 $max_step
.control
run
meas tran slew trig v(y) val=$slew_from fall=1 targ v(y) val=$slew_to fall=1
echo $done
quit
.endc
.end
