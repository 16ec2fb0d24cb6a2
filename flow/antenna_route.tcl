# Antenna repair after the detailed route
# The detailed route reuses the access points of global routing (-no_pin_access), and a diode
# added here has none, so every reroute after a repair works out pin access again.
set reroute_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set rounds 0
while { [check_antennas] && $rounds < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route {*}$reroute_args
  incr rounds
}
