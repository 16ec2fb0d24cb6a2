Decap capacitance at 1 MHz

xdut vdd 0 decap
vdd vdd 0 dc {vdd} ac 1

.ac lin 1 1meg 1meg

.control
set num_threads=1
run
let c_total = -imag(i(vdd)) / (2 * pi * 1e6)
let c_pf = c_total * 1e12
if c_pf < 1 or c_pf > 1000
  echo "decap_ac: capacitance out of range, $&c_pf pF"
  quit 1
end
echo "c_total_pf = $&c_pf"
.endc
.end
