* A tt pick with a letter l for a digit 1.
.param pick_tt_ps = 27l.3
.param pick_ss_ps = 401.2
.param pick_fs_hot_ps = 260.0
.param pick_sf_cold_ps = 330.1
.param pick_sf_hot_ps = 420.7
