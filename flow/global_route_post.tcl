# Antenna diodes after global routing

# Diodes are put in against the global route with a margin on the antenna ratio, so that the check
# after detailed routing has less left to repair; every diode it adds costs a second detailed route.
repair_antennas -diode_only -ratio_margin 20 -iterations 5
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
