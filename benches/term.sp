Termination impedance and pad capacitance

xdut pad_p pad_n vcm vdd 0 rx_term
vdd vdd 0 {vdd}
vcm vcm 0 {0.69*vdd}

* differential drive, 1 V across the pair
vdrive_p pad_p 0 dc {0.69*vdd} ac 0.5
vdrive_n pad_n 0 dc {0.69*vdd} ac -0.5

.control
set num_threads=1

ac lin 1 1meg 1meg
let g_low = real(-(i(vdrive_p) - i(vdrive_n)) / 2)

ac lin 1 1g 1g
let g_high = real(-(i(vdrive_p) - i(vdrive_n)) / 2)
let y_diff = -(i(vdrive_p) - i(vdrive_n)) / 2
let b_p = imag(-i(vdrive_p) / 0.5)
let b_n = imag(i(vdrive_n) / 0.5)

if ac1.g_low <= 0 or g_high <= 0 or b_p <= 0 or b_n <= 0
  echo "term: admittance not positive, measurement failed"
  quit 1
end

let rdiff_ohm = 1 / ac1.g_low
let rdiff_1g_ohm = 1 / g_high
let zdiff_1g_ohm = 1 / abs(y_diff)
let cpad_p_ff = b_p / (2 * pi * 1e9) * 1e15
let cpad_n_ff = b_n / (2 * pi * 1e9) * 1e15
let cpad_ff = max(cpad_p_ff, cpad_n_ff)
echo "rdiff_ohm = $&rdiff_ohm"
echo "rdiff_1g_ohm = $&rdiff_1g_ohm"
echo "zdiff_1g_ohm = $&zdiff_1g_ohm"
echo "cpad_ff = $&cpad_ff"
.endc
.end
