* Behavioural stand-in of rx_term (bench only)
.subckt rx_term pad_p pad_n vcm vdd vss
rterm_p pad_p vcm 50
rterm_n pad_n vcm 50
cpad_p pad_p vss 150f
cpad_n pad_n vss 150f
.ends rx_term
