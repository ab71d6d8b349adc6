* tsz_mlfoot4_1 stand-in sizes, with MNB3 at 0.30/2.00 um so that only the two bit3_a0b1 states stay below 50% through evaluate
.SUBCKT tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
*.PININFO A0:I A1:I A2:I A3:I B0:I B1:I B2:I B3:I CLK:I MISS:O VDD:B VSS:B
MPC PN CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=2
MNFOOT foot CLK VSS VSS sg13_lv_nmos m=1 w=2.080u l=0.130u ng=4
MNA0 PN A0 ma0 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNBN0 ma0 bn0 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNAN0 PN an0 mb0 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNB0 mb0 B0 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIA0 an0 A0 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIA0 an0 A0 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIB0 bn0 B0 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIB0 bn0 B0 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNA1 PN A1 ma1 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNBN1 ma1 bn1 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNAN1 PN an1 mb1 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNB1 mb1 B1 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIA1 an1 A1 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIA1 an1 A1 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIB1 bn1 B1 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIB1 bn1 B1 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNA2 PN A2 ma2 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNBN2 ma2 bn2 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNAN2 PN an2 mb2 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNB2 mb2 B2 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIA2 an2 A2 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIA2 an2 A2 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIB2 bn2 B2 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIB2 bn2 B2 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNA3 PN A3 ma3 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNBN3 ma3 bn3 foot VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNAN3 PN an3 mb3 VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MNB3 mb3 B3 foot VSS sg13_lv_nmos m=1 w=0.300u l=2.000u ng=1
MPIA3 an3 A3 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIA3 an3 A3 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPIB3 bn3 B3 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.260u ng=1
MNIB3 bn3 B3 VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.130u ng=1
MPO MISS PN VDD VDD sg13_lv_pmos m=1 w=3.360u l=0.130u ng=3
MNO MISS PN VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
MPF fb PN VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MNF fb PN VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
MPK PN fb VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.220u ng=1
.ENDS
