* Far-end transmitter of the receiver benches, and the aggressor pair's load at the receive end
* The bench's PWL on src_p and src_n is the open-circuit voltage: +-0.4 V per side gives 800 mVppd
* into a matched 100 ohm load. The aggressor uses a second far_end with its own PRBS.

.subckt far_end src_p src_n out_p out_n
rs_p src_p out_p 50        $ source impedance per side
rs_n src_n out_n 50        $ source impedance per side
cpad_p out_p 0 200f        $ pad and ESD capacitance per side
cpad_n out_n 0 200f        $ pad and ESD capacitance per side
.ends far_end

.subckt aggressor_load in_p in_n
rterm_p in_p 0 50          $ the neighbour receiver's termination, per side
rterm_n in_n 0 50          $ the neighbour receiver's termination, per side
.ends aggressor_load
