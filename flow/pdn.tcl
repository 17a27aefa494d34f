# Power grid of the sequencer macro
# A plain grid without core rings, because the macro sits inside the askrx top, whose
# own grid reaches it through the Metal4 stripes.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {15.0} -offset {5.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
