* Front end of the lane from the pads to the slicer inputs, for the model's block decks

* supply, bias and pad drive
vsupply vdd 0 dc {vdd} ac 0
xsource ibias_in bias_source
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd 0 bias
vpad_p line_p 0 dc 0 ac 0.5
vpad_n line_n 0 dc 0 ac -0.5
rline_p line_p rx_p 50      $ the channel's impedance, whose thermal noise reaches the pads
rline_n line_n rx_n 50      $ the channel's impedance, whose thermal noise reaches the pads
xcouple rx_p rx_n pad_p pad_n ac_couple

* matched reference: the pads of an ideal 50 ohm load behind the same line and coupling
* The model's channel delivers this voltage, so the front end's response is taken from it
* and carries the receiver's own input loading (term, ESD, gates, wiring) with it.
rref_line_p line_p ref_rx_p 50
rref_line_n line_n ref_rx_n 50
xcouple_ref ref_rx_p ref_rx_n ref_p ref_n ac_couple
rref_load_p ref_p 0 50
rref_load_n ref_n 0 50

* codes, stepped by the control block
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vmute mute 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vclock_high clock_high 0 {vdd}

* front end as in the lane
xterm pad_p pad_n vcm vdd 0 rx_term
xctle1 pad_p pad_n c1p c1n code0 code1 code2 code3 mute vcm ib_ctle1 vdd 0 ctle1
xctle2 c1p c1n c2p c2n code0 code1 code2 code3 ib_ctle2 vdd 0 ctle2
xvga c2p c2n sp sn gain0 gain1 gain2 ib_vga vdd 0 vga
xdac 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_dac tap tan tbp tbn vdd 0 thr_dac

* Four slicer inputs load the VGA. Half of them evaluate at any time, so two
* clocks are held high and two low.
xsd0 sp sn vcm vcm clock_high 0 0 0 0 0 0 qd0 qd0b vdd 0 slicer
xsd1 sp sn vcm vcm 0 0 0 0 0 0 0 qd1 qd1b vdd 0 slicer
xse1 sp sn tap tan clock_high 0 0 0 0 0 0 qe1 qe1b vdd 0 slicer
xse0 sp sn tbp tbn 0 0 0 0 0 0 0 qe0 qe0b vdd 0 slicer

* wiring between blocks, from the lane top
cw_pad_p pad_p 0 30f
cw_pad_n pad_n 0 30f
cw_c1p c1p 0 10f
cw_c1n c1n 0 10f
cw_c2p c2p 0 10f
cw_c2n c2n 0 10f
cw_sp sp 0 25f
cw_sn sn 0 25f
