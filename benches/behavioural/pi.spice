* Behavioural stand-in of pi (bench only)
.subckt pi ph_i ph_q ph_ib ph_qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 en_i en_q en_ib en_qb ibias ck ckb vdd vss
bweight weight vss v = (u(v(w0,vss)-v(vdd,vss)/2) + u(v(w1,vss)-v(vdd,vss)/2) + u(v(w2,vss)-v(vdd,vss)/2)
+ + u(v(w3,vss)-v(vdd,vss)/2) + u(v(w4,vss)-v(vdd,vss)/2) + u(v(w5,vss)-v(vdd,vss)/2) + u(v(w6,vss)-v(vdd,vss)/2)
+ + u(v(w7,vss)-v(vdd,vss)/2) + u(v(w8,vss)-v(vdd,vss)/2) + u(v(w9,vss)-v(vdd,vss)/2) + u(v(w10,vss)-v(vdd,vss)/2)
+ + u(v(w11,vss)-v(vdd,vss)/2) + u(v(w12,vss)-v(vdd,vss)/2) + u(v(w13,vss)-v(vdd,vss)/2) + u(v(w14,vss)-v(vdd,vss)/2)
+ + u(v(w15,vss)-v(vdd,vss)/2) + u(v(w16,vss)-v(vdd,vss)/2) + u(v(w17,vss)-v(vdd,vss)/2) + u(v(w18,vss)-v(vdd,vss)/2)
+ + u(v(w19,vss)-v(vdd,vss)/2) + u(v(w20,vss)-v(vdd,vss)/2) + u(v(w21,vss)-v(vdd,vss)/2) + u(v(w22,vss)-v(vdd,vss)/2)
+ + u(v(w23,vss)-v(vdd,vss)/2) + u(v(w24,vss)-v(vdd,vss)/2) + u(v(w25,vss)-v(vdd,vss)/2) + u(v(w26,vss)-v(vdd,vss)/2)
+ + u(v(w27,vss)-v(vdd,vss)/2) + u(v(w28,vss)-v(vdd,vss)/2) + u(v(w29,vss)-v(vdd,vss)/2) + u(v(w30,vss)-v(vdd,vss)/2)
+ + u(v(w31,vss)-v(vdd,vss)/2))/32

* phase select
bside_i side_i vss v = u(v(en_i,vss)-v(vdd,vss)/2)*v(ph_i,vss) + u(v(en_ib,vss)-v(vdd,vss)/2)*v(ph_ib,vss)
bside_q side_q vss v = u(v(en_q,vss)-v(vdd,vss)/2)*v(ph_q,vss) + u(v(en_qb,vss)-v(vdd,vss)/2)*v(ph_qb,vss)

* Slow the edges to about 250 ps so that the weighted sum moves its crossing smoothly
rslow_i side_i slow_i 1k
cslow_i slow_i vss 100f
rslow_q side_q slow_q 1k
cslow_q slow_q vss 100f

bmix mix vss v = (1-v(weight,vss))*v(slow_i,vss) + v(weight,vss)*v(slow_q,vss)
xck mix ck vdd vss behave_restore
bmix_b mix_b vss v = v(vdd,vss) - v(mix,vss)
xckb mix_b ckb vdd vss behave_restore
rbias ibias vss 10k
isupply vdd vss 1.5m
.ends pi
