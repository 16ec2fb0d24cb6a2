* model parameters: output noise of the front end at the slicer inputs

.include common.spice
.include front_end.spice
.include front_end_nodeset.spice
.csparam supply = {vdd}

* KLU gives wrong .noise results, so this deck keeps the default solver.
.control
set num_threads=1
setplot const
let code = 0

* Output noise from 1 MHz, below which it moves as slowly as an offset.
* Four codes span the range, and the worst is kept.
while code < 16
  let bit0 = (code % 2) * supply
  let bit1 = (floor(code / 2) % 2) * supply
  let bit2 = (floor(code / 4) % 2) * supply
  let bit3 = (floor(code / 8) % 2) * supply
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  noise v(sp, sn) vpad_p dec 10 1meg 20g
  let noise_v = onoise_total
  echo mp fe_noise_v $&code $&noise_v
  setplot const
  destroy all
  let code[0] = code + 5
end
.endc

.end
