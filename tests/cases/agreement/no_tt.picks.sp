* Every corner's pick but tt's.
.param pick_ss_ps = 401.2
.param pick_fs_hot_ps = 260.0
.param pick_sf_cold_ps = 330.1
.param pick_sf_hot_ps = 420.7
