# A step record without the lines of its study.
[capbuf]
step_ps = 20
netlist_sha256 = "aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa"
