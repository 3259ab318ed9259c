# divtap_seq timing at one corner

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIBERTY)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Report the worst path of each group
report_checks -path_delay min_max -digits 3 > $::env(SEQ_REPORT)
