* Behavioural stand-in of clkin (bench only)
.subckt clkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd vss
xi ck_i ph_i vdd vss behave_restore
xq ck_q ph_q vdd vss behave_restore
xib ck_ib ph_ib vdd vss behave_restore
xqb ck_qb ph_qb vdd vss behave_restore
cin_i ck_i vss 20f
cin_q ck_q vss 20f
cin_ib ck_ib vss 20f
cin_qb ck_qb vss 20f
isupply vdd vss 1m
.ends clkin
