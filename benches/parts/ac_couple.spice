* Board AC-coupling capacitors between the channel output and the receiver pads
.subckt ac_couple in_p in_n out_p out_n
cblock_p in_p esr_p 100n     $ 0402 part, 16 kHz corner with the 50 ohm ends, far below PRBS7 content
resr_p esr_p esl_p 0.03      $ typical ESR of a 100 nF X7R part
lesl_p esl_p out_p 0.4n      $ part and mounting inductance
cblock_n in_n esr_n 100n     $ 0402 part, 16 kHz corner with the 50 ohm ends, far below PRBS7 content
resr_n esr_n esl_n 0.03      $ typical ESR of a 100 nF X7R part
lesl_n esl_n out_n 0.4n      $ part and mounting inductance
.ends ac_couple
