* run at fast_cold
.param MC_MM_SWITCH=1
.option seed=23 
