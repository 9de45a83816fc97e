* run at tt
.param MC_MM_SWITCH=1
