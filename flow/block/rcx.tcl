# Parasitics of the routed block with OpenRCX, for one RC corner.
# env: TECH_LEF, LIB_LEF, DEF, RULES (the kit's OpenRCX rules file), SPEF.
read_lef $env(TECH_LEF)
read_lef $env(LIB_LEF)
read_def $env(DEF)
define_process_corner -ext_model_index 0 rc
extract_parasitics -ext_model_file $env(RULES)
write_spef $env(SPEF)
puts "imsac: extracted with $env(RULES)"
