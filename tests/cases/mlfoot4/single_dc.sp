single_dc: tsz_mlfoot4_1 held in evaluate with every A swept and every B low

vsupply vdd 0 {vdd}
vclk clk 0 {vdd}

* A level as a fraction of VDD
vfraction fraction 0 0
ea pulse_a 0 fraction 0 {vdd}

*    A0      A1      A2      A3      B0 B1 B2 B3 CLK MISS VDD VSS
xdut pulse_a pulse_a pulse_a pulse_a 0  0  0  0  clk miss vdd 0 tsz_mlfoot4_1

* The nodeset stands in for the precharge before evaluate. The sweep starts from that state and
* follows it point by point, as the kept node does while the noise rises.
.nodeset v(xdut.pn)={vdd} v(xdut.fb)=0
.dc vfraction 0 1 0.0005

.meas dc miss_at_zero find v(miss) at=0
.meas dc crossing when v(miss)='0.1*vdd' rise=1
.meas dc dc_margin_pct param='100*crossing'

.end
