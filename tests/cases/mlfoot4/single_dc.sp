single_dc: tsz_mlfoot4_1 held in evaluate, one copy with every A swept and every B low, one the other way round

vsupply vdd 0 {vdd}
vclk clk 0 {vdd}

* input level as a fraction of VDD
vfraction fraction 0 0
epulse pulse 0 fraction 0 {vdd}

*       A0    A1    A2    A3    B0    B1    B2    B3    CLK MISS   VDD VSS
xside_a pulse pulse pulse pulse 0     0     0     0     clk miss_a vdd 0 tsz_mlfoot4_1
xside_b 0     0     0     0     pulse pulse pulse pulse clk miss_b vdd 0 tsz_mlfoot4_1

* The nodeset stands in for the precharge before evaluate. The sweep starts from that state and
* follows it point by point, as the kept node does while the noise rises.
.nodeset v(xside_a.pn)={vdd} v(xside_a.fb)=0 v(xside_b.pn)={vdd} v(xside_b.fb)=0
.dc vfraction 0 1 0.0005

.meas dc miss_a_at_zero find v(miss_a) at=0
.meas dc miss_b_at_zero find v(miss_b) at=0
.meas dc crossing_a when v(miss_a)='0.1*vdd' rise=1
.meas dc crossing_b when v(miss_b)='0.1*vdd' rise=1
.meas dc dc_single_pct param='100*crossing_a'
.meas dc dc_single_b_pct param='100*crossing_b'

.end
