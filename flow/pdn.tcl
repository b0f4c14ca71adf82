# =============================================================================
# pdn.tcl   supply grid of the sequencer block
# =============================================================================

# The platform grid puts TopMetal stripes 75.6 um apart, wider than this block.

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails, stripes and ring
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {1.6} -spacings {1.0} -core_offsets {1.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.6} -pitch {20.16} -offset {5.0} \
    -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
