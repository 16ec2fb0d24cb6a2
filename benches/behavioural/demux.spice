* Behavioural stand-in of demux (bench only)
.subckt demux d clk ck250 out0 out1 out2 out3 vdd vss

* The shift register takes d on the falling clock edge, in mid-bit, and the
* launch register loads it on the falling ck250 edge.
ain [d clk ck250] [dd dclk dword] behave_adc
ainvert_clk dclk dclk_b behave_inverter
ainvert_word dword dword_b behave_inverter
ashift0 dd dclk_b NULL NULL s0 s0_b behave_flop
ashift1 s0 dclk_b NULL NULL s1 s1_b behave_flop
ashift2 s1 dclk_b NULL NULL s2 s2_b behave_flop
ashift3 s2 dclk_b NULL NULL s3 s3_b behave_flop
alaunch0 s3 dword_b NULL NULL l0 l0_b behave_flop
alaunch1 s2 dword_b NULL NULL l1 l1_b behave_flop
alaunch2 s1 dword_b NULL NULL l2 l2_b behave_flop
alaunch3 s0 dword_b NULL NULL l3 l3_b behave_flop
aout [l0 l1 l2 l3] [out0 out1 out2 out3] behave_dac
isupply vdd vss 0.3m
.ends demux
