* model parameters: die supply ripple from the neighbouring lanes' current

.include common.spice
.include ripple_inputs.spice

* The network is passive, so the lane's own current only sets the rail's DC
* drop and the ripple comes from the neighbours' pulses alone.
vboard vdd_board 0 {vdd}
xpackage vdd_board 0 vdd_die vss_die package
xneighbour vdd_die vss_die neighbour
xdecap vdd_die vss_die decap
ilane vdd_die vss_die {lane_ma * 1m}

.tran 10p 64n

.control
set num_threads=1
run
let rail = v(vdd_die) - v(vss_die)
let top = -1
let bottom = 1e3
meas tran top max rail from=32n to=64n
meas tran bottom min rail from=32n to=64n
let ripple = top - bottom
if top le 0 | bottom ge top
  echo mp fail supply ripple not measured
end
echo mp ripple_v $&ripple
.endc

.end
