# bd33 power grid

# Connect the supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Follow the cells' Metal1 rails and strap them on TopMetal1
# The followpins stay 1.22 um wide, the rail width inside one cell, so that they lie
# within the rails at the outer rows too.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {1.22} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {14.4} -offset {5.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
