# A step record whose step is zero.
[capbuf]
step_ps = 0
netlist_sha256 = "aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa"
study = ["step 20 ps: largest difference from 1 ps 0.5 ps, at 0.0186 ns and 0.001 pF"]
