* model parameters: front end from a matched load's pads to the slicer inputs, small signal

.include common.spice
.include front_end.spice
.include front_end_nodeset.spice
.csparam supply = {vdd}
.options klu

.control
set num_threads=1
* With every node kept, the loops below spent half of the deck's CPU time
* finding vectors in the analyses' plots.
save v(sp) v(sn) v(ref_p) v(ref_n) v(c2p) v(c2n) v(vdd)
setplot const
let code = 0
let gain = 0

* matched pads to slicer input at every code
while code < 16
  let bit0 = (code % 2) * supply
  let bit1 = (floor(code / 2) % 2) * supply
  let bit2 = (floor(code / 4) % 2) * supply
  let bit3 = (floor(code / 8) % 2) * supply
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  ac dec 24 10meg 10g
  let transfer = (v(sp) - v(sn)) / (v(ref_p) - v(ref_n))
  let points = length(transfer)
  let pairs = vector(2 * points)
  let k = 0
  while k < points
    let pairs[2 * k] = real(transfer[k])
    let pairs[2 * k + 1] = imag(transfer[k])
    let k = k + 1
  end
  if code eq 0
    let hertz = real(frequency)
    echo mp fe_freq_hz $&hertz
  end
  echo mp fe_code $&code $&pairs

  * supply to the slicer inputs, at the ends of the range
  if code % 15 eq 0
    alter vpad_p ac = 0
    alter vpad_n ac = 0
    alter vsupply ac = 1
    ac dec 10 1meg 3g
    let rejection = vecmax(mag(v(sp) - v(sn)) / mag(v(vdd)))
    echo mp supply_offset $&code $&rejection
    alter vsupply ac = 0
    alter vpad_p ac = 0.5
    alter vpad_n ac = -0.5
  end
  setplot const
  destroy all
  let code[0] = code + 1
end

* VGA gain steps at code 0, from the VGA's own input
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
while gain < 7
  let bit0 = (gain % 2) * supply
  let bit1 = (floor(gain / 2) % 2) * supply
  let bit2 = (floor(gain / 4) % 2) * supply
  alter vgain0 dc = $&bit0
  alter vgain1 dc = $&bit1
  alter vgain2 dc = $&bit2
  ac lin 1 100meg 100meg
  let vga_gain = mag((v(sp) - v(sn)) / (v(c2p) - v(c2n)))
  echo mp vga_gain $&gain $&vga_gain
  setplot const
  destroy all
  let gain[0] = gain + 1
end
.endc

.end
