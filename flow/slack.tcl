# ==============================================================================
# slack.tcl  worst slack of the routed rt_seq at each corner
# ==============================================================================

set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_parasitic_annotation -report_unannotated

foreach corner {slow fast} {
    puts [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
