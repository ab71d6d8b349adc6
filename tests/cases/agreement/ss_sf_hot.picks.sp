* Picks that tell ss from sf_hot, both at 1.08 V and 125 C: the ss pick lies above the ss delay of
* the extracted tsz_mlfoot4_1 and the sf_hot pick below the sf_hot delay.
.param pick_tt_ps = 300
.param pick_ss_ps = 500
.param pick_fs_hot_ps = 300
.param pick_sf_cold_ps = 500
.param pick_sf_hot_ps = 200
