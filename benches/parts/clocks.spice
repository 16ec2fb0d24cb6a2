* Bench clock and bias sources; both read the vdd parameter of the run's header

* Quadrature 1 GHz, 0 to vdd with 50 ps edges behind 50 ohm; delay shifts all four. Ib and Qb start
* high so that the operating point already sees a quadrature state, with no phase pair equal.
.subckt clock_source ck_i ck_q ck_ib ck_qb delay=0
vck_i src_i 0 pulse(0 {vdd} {delay} 50p 50p 450p 1n)          $ phase 0, 500 ps high at the 50 % points
vck_q src_q 0 pulse(0 {vdd} {delay + 250p} 50p 50p 450p 1n)   $ phase 90
vck_ib src_ib 0 pulse({vdd} 0 {delay} 50p 50p 450p 1n)      $ phase 180, the complement of ck_i from t = 0
vck_qb src_qb 0 pulse({vdd} 0 {delay + 250p} 50p 50p 450p 1n) $ phase 270, the complement of ck_q from t = 0
rck_i src_i ck_i 50        $ source impedance
rck_q src_q ck_q 50        $ source impedance
rck_ib src_ib ck_ib 50     $ source impedance
rck_qb src_qb ck_qb 50     $ source impedance
.ends clock_source

* The same four clocks with no breakpoints, for long transistor runs: each pulse corner above cuts
* the time step. A triangle wave, clamped to 0..1 by a soft clamp, gives the same linear 50 ps ramps
* (within 0.4 ps at 10 % and 90 %) with corners rounded over about corner * edge.
* Braces are wrapped in parentheses because ngspice pastes {a+b} into a B-source without them.
.subckt smooth_clock_source ck_i ck_q ck_ib ck_qb delay=0 corner=0.05
.param period=1n edge=50p
.func ramp(phase) {0.5 + ({period/(4*edge)})*asin(sin(phase))/({pi/2})}
.func clamp(x) {({corner})*(ln(1+exp(x/({corner}))) - ln(1+exp((x-1)/({corner}))))}
bck_i src_i 0 v={vdd}*clamp(ramp(({2*pi/period})*(time-({delay+edge/2}))))               $ phase 0
bck_q src_q 0 v={vdd}*clamp(ramp(({2*pi/period})*(time-({delay+edge/2+period/4}))))      $ phase 90
bck_ib src_ib 0 v={vdd}*clamp(ramp(-({2*pi/period})*(time-({delay+edge/2}))))            $ phase 180
bck_qb src_qb 0 v={vdd}*clamp(ramp(-({2*pi/period})*(time-({delay+edge/2+period/4}))))   $ phase 270
rck_i src_i ck_i 50        $ source impedance
rck_q src_q ck_q 50        $ source impedance
rck_ib src_ib ck_ib 50     $ source impedance
rck_qb src_qb ck_qb 50     $ source impedance
.ends smooth_clock_source

* 50 uA into ibias_in, with a leak resistor as the DC path for an open pin. An ideal clamp diode
* here stopped the lane's transient with a time step too small, so the pin has none.
.subckt bias_source ibias_in ibias=50u
ibias 0 ibias_in {ibias}            $ reference current of the bias block
rleak ibias_in 0 100meg             $ DC path for an open pin, 10 nA at 1 V
.ends bias_source
