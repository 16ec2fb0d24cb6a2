* Behavioural stand-in of slicer (bench only); it has no offset, so the trim inputs are ignored
.subckt slicer in_p in_n thr_p thr_n clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
bdecide decide 0 v = {vdd/2}*(1+tanh((v(in_p)-v(in_n)-v(thr_p)+v(thr_n))/0.5m))
aclock [decide clk] [ddecide dclk] behave_adc
aflop ddecide dclk NULL NULL dq dqb behave_flop
aout [dq dqb] [q qb] behave_dac
cin_p in_p vss 10f
cin_n in_n vss 10f
cclk clk vss 15f
isupply vdd vss 0.22m
.ends slicer
