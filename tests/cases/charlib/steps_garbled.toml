# A step record cut off in the middle of its study.
[capbuf]
step_ps = 20
netlist_sha256 = "aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa"
study = ["step 20 ps: largest difference
