* model parameters: ck_d and ck_d_b timing at a few PI codes with the lane's clock loads

.include common.spice
.include slicer_inputs.spice
.include offset_lines.spice
.include clock_core.spice
.include clock_loads.spice

vrail vdd 0 {vdd}
vrail_bias vdd_bias 0 {vdd}
.save v(ck_d) v(ck_d_b) v(vdd) i(vrail)
.csparam offset_change1 = {offset_change1}
.csparam offset_change2 = {offset_change2}
.csparam offset_change3 = {offset_change3}
.csparam offset_stop = {offset_stop}
.tran 15p {offset_stop} 0 15p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock_offset_wave.txt v(ck_d) v(ck_d_b) v(vdd)
echo mp offset_schedule lane $&offset_change1 $&offset_change2 $&offset_change3 $&offset_stop

* supply current after the first period
let current = 1
meas tran current avg i(vrail) from=1n to=$&offset_stop
let milliamps = -current * 1000
echo mp offset_ma lane $&milliamps
.endc

.end
