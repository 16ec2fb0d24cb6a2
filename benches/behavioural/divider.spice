* Behavioural stand-in of divider (bench only); two Johnson counters divide by 4 and by 16
.subckt divider ck ck250 ck62 vdd vss
aclock [ck] [dck] behave_adc
afirst_a db_b dck NULL NULL da da_b behave_flop
afirst_b da dck NULL NULL db db_b behave_flop
asecond_a dd_b da NULL NULL dc dc_b behave_flop
asecond_b dc da NULL NULL dd dd_b behave_flop
aout [da dc] [ck250 ck62] behave_dac
isupply vdd vss 0.2m
.ends divider
