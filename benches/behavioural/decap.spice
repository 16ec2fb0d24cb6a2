* Behavioural stand-in of decap (bench only)
.subckt decap vdd vss
cdecap vdd vss 100p
.ends decap
