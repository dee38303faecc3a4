# Worst slack at each corner

# load the routed block
read_db $::env(RESULTS_DIR)/6_final.odb

# read every corner's Liberty
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# apply the constraints and the extracted wires
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# report missing constraints
if {[check_setup -verbose]} {
  puts "constraints complete"
} else {
  puts "constraints incomplete"
}

# print worst setup and hold in seconds
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts "slack $corner setup [sta::worst_slack_scene $scene max]"
  puts "slack $corner hold [sta::worst_slack_scene $scene min]"
}
