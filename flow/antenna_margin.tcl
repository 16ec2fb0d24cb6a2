# Antennas repaired with a margin once the global route is final. Diodes only, because the
# detailed route does not keep the jumpers of a global-route repair (it found the same ratios on
# those nets as before the repair). A net that diodes cannot repair here still gets jumpers.
repair_antennas -diode_only -ratio_margin 50 -iterations 5
if { [check_antennas] } {
  repair_antennas -ratio_margin 50 -iterations 2
}
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
