* clock loads on ck_d and ck_d_b, estimated
* The lane's blocks would more than double the sweep's run time. These
* capacitors put ck_d 7 to 11 ps late, which the offset decks measure and the
* parameter file takes out.
cslicer_d0 ck_d 0 66f     $ slicer clock pin's rising-edge charge at tt
cdemux_d0 ck_d 0 10f
cdemux_e0 ck_d 0 10f
cdivider ck_d 0 10f
cslicer_d1 ck_d_b 0 66f
cslicer_e1 ck_d_b 0 66f
cdemux_d1 ck_d_b 0 10f
cdemux_e1 ck_d_b 0 10f

* ck_d_b's estimate less ck_d's, a slicer less the divider
* Each deck ties it to ck_d, so that both clocks carry ck_d_b's estimate, the
* PI's two halves are mirror images and the sweep can time a code on either
* clock. The sweep lets it go before it measures the supply push, which thus
* comes from ck_d's own estimate.
cmirror ck_d_mirror 0 56f
