* Behavioural stand-in of bias (bench only)
.subckt bias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd vss
rin ibias_in vss 10k
evcm vcm vss vdd vss 0.6944
iout1 vdd ib_ctle1 50u
iout2 vdd ib_ctle2 50u
iout3 vdd ib_vga 50u
iout4 vdd ib_dac 50u
iout5 vdd ib_pi_d 50u
iout6 vdd ib_pi_m 50u
iout7 vdd ib_cb_d 50u
iout8 vdd ib_cb_m 50u
isupply vdd vss 0.1m
.ends bias
