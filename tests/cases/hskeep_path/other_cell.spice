* a netlist that holds another cell and no tsz_hskeep_1
.subckt tsz_hskeep_2 D Y VDD VSS
XMPO Y D VDD VDD sg13_lv_pmos m=1 w=2.240u l=0.130u ng=1
XMNO Y D VSS VSS sg13_lv_nmos m=1 w=0.840u l=0.130u ng=1
.ends
