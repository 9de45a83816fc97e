* run at tt
.param MC_MM_SWITCH=1
.option seed=11 
