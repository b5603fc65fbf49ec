read_db $::env(RESULTS_DIR)/6_final.odb
drt::check_drc -output_file $::env(DRC_REPORT)
exit 0
