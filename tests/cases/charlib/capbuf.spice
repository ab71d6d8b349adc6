* Two-inverter buffer whose input and inner node carry explicit capacitors that dominate the
* devices' own, so that pin capacitance and energy have hand values (50 fF, 40 fF * VDD^2).
.subckt capbuf D Y VDD VSS
XMP1 n D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN1 n D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP2 Y n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN2 Y n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cin D VSS 50f
Cinner n VSS 40f
.ends capbuf
