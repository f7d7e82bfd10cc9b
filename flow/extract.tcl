# Parasitics at one RC corner

# Extract with the kit's rules
read_db $::env(CITRAL_RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CITRAL_RC_RULES)
write_spef $::env(CITRAL_SPEF)
