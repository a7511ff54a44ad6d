# The routed layout with OpenRCX parasitics, at the named corners
proc load_routed { corners } {
  define_corners {*}$corners
  foreach corner $corners {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
      read_liberty -corner $corner $lib
    }
  }

  read_db $::env(RESULTS_DIR)/5_route.odb
  read_sdc $::env(RESULTS_DIR)/5_route.sdc
  set_propagated_clock [all_clocks]

  set spef $::env(RESULTS_DIR)/fielo_[join $corners _].spef
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $spef
  read_spef $spef
}
