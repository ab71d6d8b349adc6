# A step record whose netlist hash is cut short.
[capbuf]
step_ps = 20
netlist_sha256 = "aaaaaaaaaaaa"
study = ["step 20 ps: largest difference from 1 ps 0.5 ps, at 0.0186 ns and 0.001 pF"]
