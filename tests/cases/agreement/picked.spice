* Stand-in for the netlist the loop sized on; the provenance tests read only its bytes.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
X0 mb0 an0 pn VSS sg13_lv_nmos w=0.52u l=0.13u
X1 foot B0 mb0 VSS sg13_lv_nmos w=0.52u l=0.13u
X2 foot CLK VSS VSS sg13_lv_nmos w=2.08u l=0.13u ng=4
X3 pn CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=2
Cw0 pn VSS 2.1e-15
.ends
