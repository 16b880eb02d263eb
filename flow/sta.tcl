# One Liberty corner loaded at a time, so a generated latency never mixes corners.
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format end -group_path_count 1
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {[info exists ::env(STA_POWER)]} {
  set_power_activity -input -activity 0.1
  report_power
}
