# Final timing at both corners

# Load both corners, the routed design and its parasitics
define_corners slow fast
read_liberty -corner slow $::env(CITRAL_SLOW_LIB)
read_liberty -corner fast $::env(CITRAL_FAST_LIB)
read_db $::env(CITRAL_RESULTS)/6_final.odb
read_sdc $::env(CITRAL_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(CITRAL_RESULTS)/6_final.spef

# Report every endpoint group at each corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "== $check $corner"
    report_checks -path_delay $delay -corner $corner -format end
    puts "== end"
  }
}
