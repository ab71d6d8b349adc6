# The first sizes of tsz_mlfoot4_1 with the keeper in two fingers, which the generator refuses.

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
l = 0.21
ng = 2
