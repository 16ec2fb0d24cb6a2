* Behavioural stand-in of clkbuf (bench only)
.subckt clkbuf ck ckb ibias clk clk_b vdd vss
xtrue ck clk vdd vss behave_restore
xcomplement ckb clk_b vdd vss behave_restore
rbias ibias vss 10k
isupply vdd vss 2m
.ends clkbuf
