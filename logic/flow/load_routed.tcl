# The routed rf_ctrl at one corner. Environment: LIBERTY (the corner's library), RESULTS (the flow's results), SDC.
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
