# Final timing at both corners

# Load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $::env(CITRAL_SLOW_LIB)
read_liberty -corner fast $::env(CITRAL_FAST_LIB)
read_db $::env(CITRAL_RESULTS)/6_final.odb
read_sdc $::env(CITRAL_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# Read the wiring of each corner
# Slow is timed with the maximum RC rules and fast with the minimum, as the kit pairs them.
read_spef -corner slow $::env(CITRAL_SLOW_SPEF)
read_spef -corner fast $::env(CITRAL_FAST_SPEF)

# Report every endpoint group at each corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "== $check $corner"
    report_checks -path_delay $delay -corner $corner -format end
    puts "== end"
  }
}
