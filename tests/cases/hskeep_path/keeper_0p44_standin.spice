* cells/cdl/tsz_hskeep_1.cdl at commit fa95937 (keeper l=0.44), with the extracted D wire capacitances
.subckt tsz_hskeep_1 D Y VDD VSS
XMPO Y D VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
XMNO Y D VSS VSS sg13_lv_nmos m=1 w=0.420u l=0.130u ng=1
XMPF fb D VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.130u ng=1
XMNF fb D VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
XMPK D fb VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.440u ng=1
CwDVDD D VDD 1.6964e-16
CwDVSS D VSS 4.3548e-16
CwDY D Y 3.402e-17
CwDfb D fb 1.7787e-16
.ends
