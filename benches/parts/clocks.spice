* Bench clock and bias sources; both read the vdd parameter of the run's header

* Quadrature 1 GHz, 0 to vdd with 50 ps edges behind 50 ohm; delay shifts all four
.subckt clock_source ck_i ck_q ck_ib ck_qb delay=0
vck_i src_i 0 pulse(0 {vdd} {delay} 50p 50p 450p 1n)          $ phase 0, 500 ps high at the 50 % points
vck_q src_q 0 pulse(0 {vdd} {delay + 250p} 50p 50p 450p 1n)   $ phase 90
vck_ib src_ib 0 pulse(0 {vdd} {delay + 500p} 50p 50p 450p 1n) $ phase 180
vck_qb src_qb 0 pulse(0 {vdd} {delay + 750p} 50p 50p 450p 1n) $ phase 270
rck_i src_i ck_i 50        $ source impedance
rck_q src_q ck_q 50        $ source impedance
rck_ib src_ib ck_ib 50     $ source impedance
rck_qb src_qb ck_qb 50     $ source impedance
.ends clock_source

* 50 uA into ibias_in. The current comes from a vdd rail inside the part and a diode clamps the pin
* to it, so an open or mis-wired pin stops near vdd instead of running off in the operating point.
.subckt bias_source ibias_in ibias=50u
vrail rail 0 {vdd}                  $ compliance rail at the run's supply
ibias rail ibias_in {ibias}         $ reference current of the bias block
dclamp ibias_in rail bias_clamp     $ compliance limit at vdd
rleak ibias_in 0 100meg             $ DC path for an open pin, 10 nA at 1 V
.model bias_clamp d(is=1e-14 n=1)
.ends bias_source
