* Behavioural stand-in of thr_dac (bench only); codes are read as two's complement, 3.8 mV a step
.subckt thr_dac a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 ibias thr_a_p thr_a_n thr_b_p thr_b_n vdd vss
bcode_a code_a vss v = u(v(a0,vss)-v(vdd,vss)/2) + 2*u(v(a1,vss)-v(vdd,vss)/2) + 4*u(v(a2,vss)-v(vdd,vss)/2)
+ + 8*u(v(a3,vss)-v(vdd,vss)/2) + 16*u(v(a4,vss)-v(vdd,vss)/2) + 32*u(v(a5,vss)-v(vdd,vss)/2)
+ - 64*u(v(a6,vss)-v(vdd,vss)/2)
bcode_b code_b vss v = u(v(b0,vss)-v(vdd,vss)/2) + 2*u(v(b1,vss)-v(vdd,vss)/2) + 4*u(v(b2,vss)-v(vdd,vss)/2)
+ + 8*u(v(b3,vss)-v(vdd,vss)/2) + 16*u(v(b4,vss)-v(vdd,vss)/2) + 32*u(v(b5,vss)-v(vdd,vss)/2)
+ - 64*u(v(b6,vss)-v(vdd,vss)/2)
bap thr_a_p vss v = 1.25 + 1.9m*v(code_a,vss)
ban thr_a_n vss v = 1.25 - 1.9m*v(code_a,vss)
bbp thr_b_p vss v = 1.25 + 1.9m*v(code_b,vss)
bbn thr_b_n vss v = 1.25 - 1.9m*v(code_b,vss)
rbias ibias vss 10k
isupply vdd vss 0.5m
.ends thr_dac
