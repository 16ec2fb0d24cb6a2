* Behavioural stand-in of ctle2 (bench only)
.subckt ctle2 in_p in_n out_p out_n code0 code1 code2 code3 ibias vdd vss
bin vin vss v = v(in_p)-v(in_n)
xshelf vin vdiff vss code0 code1 code2 code3 vdd behave_shelf
xout vdiff out_p out_n vss behave_outputs
cin_p in_p vss 30f
cin_n in_n vss 30f
rbias ibias vss 10k
isupply vdd vss 4m
.ends ctle2
