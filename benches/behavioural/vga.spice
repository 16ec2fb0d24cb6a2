* Behavioural stand-in of vga (bench only)
.subckt vga in_p in_n out_p out_n gain0 gain1 gain2 ibias vdd vss
bcode code vss v = u(v(gain0,vss)-v(vdd,vss)/2) + 2*u(v(gain1,vss)-v(vdd,vss)/2) + 4*u(v(gain2,vss)-v(vdd,vss)/2)
* Limits at 450 mVppd like the real stage
bgain amplified vss v = 0.225*tanh(pwr(10, 0.5*v(code,vss)/20)*(v(in_p)-v(in_n))/0.225)
rpole amplified vdiff 1k
cpole vdiff vss 53f
xout vdiff out_p out_n vss behave_outputs cm=1.2
cin_p in_p vss 30f
cin_n in_n vss 30f
rbias ibias vss 10k
isupply vdd vss 4m
.ends vga
