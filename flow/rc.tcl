# extracts the routed block for one corner: max RC at slow, min RC at fast, 11 % from nominal
set factor [dict get {slow 1.11 fast 0.89} $::env(TRIM_CORNER)]
read_db $::env(TRIM_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TRIM_RCX)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(TRIM_SPEF)
