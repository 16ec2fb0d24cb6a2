* Behavioural stand-ins: shared helpers and digital models (bench only)

* Bridges and flops with explicit delays, because XSPICE defaults to 1 ns
.model behave_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model behave_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model behave_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model behave_inverter d_inverter(rise_delay=1p fall_delay=1p)

* Linear equaliser stage: gain hf at high frequency and step_db less at DC for
* each code step, with the shelf's pole at 2 GHz and an output pole at 4 GHz.
.subckt behave_shelf vin vout vss code0 code1 code2 code3 vdd step_db=0.6 hf=2
bcode code vss v = u(v(code0,vss)-v(vdd,vss)/2) + 2*u(v(code1,vss)-v(vdd,vss)/2)
+ + 4*u(v(code2,vss)-v(vdd,vss)/2) + 8*u(v(code3,vss)-v(vdd,vss)/2)
rlow vin low 1k
clow low vss 79.6f
bmix mix vss v = {hf}*(pwr(10, -{step_db}*v(code,vss)/20)*v(vin,vss) + (1-pwr(10, -{step_db}*v(code,vss)/20))*(v(vin,vss)-v(low,vss)))
rpole mix vout 1k
cpole vout vss 39.8f
.ends behave_shelf

* CML-like differential output around a fixed common mode
.subckt behave_outputs vdiff out_p out_n vss cm=1.25
bp out_p vss v = {cm} + v(vdiff,vss)/2
bn out_n vss v = {cm} - v(vdiff,vss)/2
.ends behave_outputs

* Rail-to-rail restoring buffer with about 30 ps edges
.subckt behave_restore in out vdd vss
bsharp sharp vss v = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-v(vdd,vss)/2)/0.02))
rslow sharp out 100
cslow out vss 0.15p
.ends behave_restore
