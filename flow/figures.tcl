# Sequencer timing and power at one corner

# final layout at this corner
read_liberty $::env(FIGURES_LIB)
read_db $::env(FIGURES_RESULTS)/6_final.odb
read_sdc $::env(FIGURES_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FIGURES_RESULTS)/6_final.spef

# Set the derates again, so that the figures never depend on what write_sdc kept.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst slacks
puts "Corner: $::env(FIGURES_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# vectorless power at the bench clock
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 4
