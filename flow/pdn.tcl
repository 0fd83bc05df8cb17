# Sequencer supply grid

# supply nets
add_global_connection -net {vddd} -pin_pattern {^VDD$} -power
add_global_connection -net {vss} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {vddd} -ground {vss}

# The kit's grid puts its straps 75.6 um apart, wider than this core, so
# they are drawn here at a quarter of that pitch.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {18.9} -offset {8.0} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
