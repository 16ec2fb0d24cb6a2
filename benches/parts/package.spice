* Bump and package supply path shared by the lanes, and the neighbouring lanes' switching current

.subckt package vdd_board vss_board vdd_die vss_die
rpkg_vdd vdd_board pkg_vdd 0.2       $ package trace and via resistance
lpkg_vdd pkg_vdd plane_vdd 1n        $ package trace and via inductance
rpkg_vss vss_board pkg_vss 0.2       $ package trace and via resistance
lpkg_vss pkg_vss plane_vss 1n        $ package trace and via inductance
cplane plane_vdd plane_vss 20p       $ package plane pair under the lane group
rbump_vdd plane_vdd bump_vdd 0.05    $ bump group and redistribution
lbump_vdd bump_vdd vdd_die 50p       $ bump group inductance
rbump_vss plane_vss bump_vss 0.05    $ bump group and redistribution
lbump_vss bump_vss vss_die 50p       $ bump group inductance
cbump vdd_die vss_die 1p             $ bump and pad capacitance of the rail pair
.ends package

* One pulse per 16 ns word; delay moves the hit within the word.
.subckt neighbour vdd_die vss_die ipeak=4m width=1n delay=0
isw vdd_die vss_die pulse(0 {ipeak} {delay} 200p 200p {width} 16n)   $ a few mA at each word clock edge of the neighbours
.ends neighbour
