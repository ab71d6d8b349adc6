# tsz_mlfoot4_1 at the paper's K = 2: the hand sizes of cells/sizes/tsz_mlfoot4_1.toml with the keeper at 0.60/0.17 um.
# K = (0.60/0.17) x (0.13/0.52 + 0.13/0.52 + 0.13/2.08) = 3.529 x 0.5625 = 1.985, the nearest to 2 that L reaches at W = 0.60 um.
# On the schematic with 3 fF on PN, MISS peaked at 1.8 mV (sf 1.08 V -40 C), 0.39 V (sf 1.08 V 125 C) and 0.84 V (ss).
# The test mlfoot4_keeper_k2_record runs the drawn cell's CDL at sf and records what it does.

[MNA]
w = 0.52
l = 0.13
ng = 1

[MNAN]
w = 0.52
l = 0.13
ng = 1

[MNBN]
w = 0.52
l = 0.13
ng = 1

[MNB]
w = 0.52
l = 0.13
ng = 1

[MNFOOT]
w = 2.08
l = 0.13
ng = 4

[MPC]
w = 0.80
l = 0.13
ng = 2

[MPI]
w = 0.30
l = 0.20
ng = 1

[MNI]
w = 0.52
l = 0.20
ng = 1

[MPO]
w = 3.36
l = 0.13
ng = 3

[MNO]
w = 0.30
l = 0.13
ng = 1

[MPF]
w = 0.60
l = 0.13
ng = 1

[MNF]
w = 0.30
l = 0.13
ng = 1

[MPK]
w = 0.60
l = 0.17
ng = 1
