* ss_cold sample 7
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.temp 0
