mlfoot4_delay: tsz_mlfoot4_1 evaluate delay, one mismatching bit on standing data, worst of 16 states

* supply
vsupply vdd 0 {vdd}

* clock and data
* CLK is an ideal ramp, 0 to VDD in 50 ps. The operating point is taken with CLK low, and the
* first evaluate (150 ps to 600 ps) is a matching compare that discharges the foot node. CLK then
* falls (50% at 625 ps) and stays low for low_ps between its 50% points before it rises again.
* The mismatching input rises as CLK reaches 0 and stands through the whole low phase, because
* the foot node charges through the mismatching branch meanwhile and the next evaluate must first
* pull it down. That is the slow case, so low_ps comes from the precharge study of the cell.
* low_ps is not set here, like pick_ps below. benches/mlfoot4_delay.py defines both.
vclk clk 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0 {(600+low_ps)*1e-12} 0 {(650+low_ps)*1e-12} {vdd})
vdata data 0 pwl(0 0 650p 0 700p {vdd})
vhigh high 0 {vdd}

* one cell per state
* States are named by bit, by which side is high, and by the other bits. a1b0 evaluates through
* branch A.B_N and a0b1 through A_N.B. In rest0 every other bit matches at 0, in rest1 at 1.
* Each cell has its own 10 fF on MISS and shares the ideal sources.
*                      A0   A1   A2   A3   B0   B1   B2   B3   CLK MISS                 VDD VSS
xbit0_a1b0_rest0      data 0    0    0    0    0    0    0    clk miss_bit0_a1b0_rest0  vdd 0 tsz_mlfoot4_1
xbit1_a1b0_rest0      0    data 0    0    0    0    0    0    clk miss_bit1_a1b0_rest0  vdd 0 tsz_mlfoot4_1
xbit2_a1b0_rest0      0    0    data 0    0    0    0    0    clk miss_bit2_a1b0_rest0  vdd 0 tsz_mlfoot4_1
xbit3_a1b0_rest0      0    0    0    data 0    0    0    0    clk miss_bit3_a1b0_rest0  vdd 0 tsz_mlfoot4_1
xbit0_a0b1_rest0      0    0    0    0    data 0    0    0    clk miss_bit0_a0b1_rest0  vdd 0 tsz_mlfoot4_1
xbit1_a0b1_rest0      0    0    0    0    0    data 0    0    clk miss_bit1_a0b1_rest0  vdd 0 tsz_mlfoot4_1
xbit2_a0b1_rest0      0    0    0    0    0    0    data 0    clk miss_bit2_a0b1_rest0  vdd 0 tsz_mlfoot4_1
xbit3_a0b1_rest0      0    0    0    0    0    0    0    data clk miss_bit3_a0b1_rest0  vdd 0 tsz_mlfoot4_1
xbit0_a1b0_rest1      data high high high 0    high high high clk miss_bit0_a1b0_rest1  vdd 0 tsz_mlfoot4_1
xbit1_a1b0_rest1      high data high high high 0    high high clk miss_bit1_a1b0_rest1  vdd 0 tsz_mlfoot4_1
xbit2_a1b0_rest1      high high data high high high 0    high clk miss_bit2_a1b0_rest1  vdd 0 tsz_mlfoot4_1
xbit3_a1b0_rest1      high high high data high high high 0    clk miss_bit3_a1b0_rest1  vdd 0 tsz_mlfoot4_1
xbit0_a0b1_rest1      0    high high high data high high high clk miss_bit0_a0b1_rest1  vdd 0 tsz_mlfoot4_1
xbit1_a0b1_rest1      high 0    high high high data high high clk miss_bit1_a0b1_rest1  vdd 0 tsz_mlfoot4_1
xbit2_a0b1_rest1      high high 0    high high high data high clk miss_bit2_a0b1_rest1  vdd 0 tsz_mlfoot4_1
xbit3_a0b1_rest1      high high high 0    high high high data clk miss_bit3_a0b1_rest1  vdd 0 tsz_mlfoot4_1
cbit0_a1b0_rest0 miss_bit0_a1b0_rest0 0 10f
cbit1_a1b0_rest0 miss_bit1_a1b0_rest0 0 10f
cbit2_a1b0_rest0 miss_bit2_a1b0_rest0 0 10f
cbit3_a1b0_rest0 miss_bit3_a1b0_rest0 0 10f
cbit0_a0b1_rest0 miss_bit0_a0b1_rest0 0 10f
cbit1_a0b1_rest0 miss_bit1_a0b1_rest0 0 10f
cbit2_a0b1_rest0 miss_bit2_a0b1_rest0 0 10f
cbit3_a0b1_rest0 miss_bit3_a0b1_rest0 0 10f
cbit0_a1b0_rest1 miss_bit0_a1b0_rest1 0 10f
cbit1_a1b0_rest1 miss_bit1_a1b0_rest1 0 10f
cbit2_a1b0_rest1 miss_bit2_a1b0_rest1 0 10f
cbit3_a1b0_rest1 miss_bit3_a1b0_rest1 0 10f
cbit0_a0b1_rest1 miss_bit0_a0b1_rest1 0 10f
cbit1_a0b1_rest1 miss_bit1_a0b1_rest1 0 10f
cbit2_a0b1_rest1 miss_bit2_a0b1_rest1 0 10f
cbit3_a0b1_rest1 miss_bit3_a0b1_rest1 0 10f

* The run ends 1 ns after CLK starts its second rise, so a MISS that has not reached 50% within
* that evaluate fails its measure, and with it every figure below.
.tran 5p {(1600+low_ps)*1e-12}

* each state, CLK 50% rising to MISS 50% rising in the second evaluate
* The MISS target waits for CLK's second ramp, so a MISS still high from the matching compare
* fails its measure rather than giving a negative delay.
.meas tran bit0_a1b0_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit0_a1b0_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit1_a1b0_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit1_a1b0_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit2_a1b0_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit2_a1b0_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit3_a1b0_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit3_a1b0_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit0_a0b1_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit0_a0b1_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit1_a0b1_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit1_a0b1_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit2_a0b1_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit2_a0b1_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit3_a0b1_rest0_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit3_a0b1_rest0) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit0_a1b0_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit0_a1b0_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit1_a1b0_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit1_a1b0_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit2_a1b0_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit2_a1b0_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit3_a1b0_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit3_a1b0_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit0_a0b1_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit0_a0b1_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit1_a0b1_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit1_a0b1_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit2_a0b1_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit2_a0b1_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit3_a0b1_rest1_s trig v(clk) val='vdd/2' rise=2 targ v(miss_bit3_a0b1_rest1) val='vdd/2' td={(600+low_ps)*1e-12} rise=1
.meas tran bit0_a1b0_rest0_ps param='bit0_a1b0_rest0_s*1e12'
.meas tran bit1_a1b0_rest0_ps param='bit1_a1b0_rest0_s*1e12'
.meas tran bit2_a1b0_rest0_ps param='bit2_a1b0_rest0_s*1e12'
.meas tran bit3_a1b0_rest0_ps param='bit3_a1b0_rest0_s*1e12'
.meas tran bit0_a0b1_rest0_ps param='bit0_a0b1_rest0_s*1e12'
.meas tran bit1_a0b1_rest0_ps param='bit1_a0b1_rest0_s*1e12'
.meas tran bit2_a0b1_rest0_ps param='bit2_a0b1_rest0_s*1e12'
.meas tran bit3_a0b1_rest0_ps param='bit3_a0b1_rest0_s*1e12'
.meas tran bit0_a1b0_rest1_ps param='bit0_a1b0_rest1_s*1e12'
.meas tran bit1_a1b0_rest1_ps param='bit1_a1b0_rest1_s*1e12'
.meas tran bit2_a1b0_rest1_ps param='bit2_a1b0_rest1_s*1e12'
.meas tran bit3_a1b0_rest1_ps param='bit3_a1b0_rest1_s*1e12'
.meas tran bit0_a0b1_rest1_ps param='bit0_a0b1_rest1_s*1e12'
.meas tran bit1_a0b1_rest1_ps param='bit1_a0b1_rest1_s*1e12'
.meas tran bit2_a0b1_rest1_ps param='bit2_a0b1_rest1_s*1e12'
.meas tran bit3_a0b1_rest1_ps param='bit3_a0b1_rest1_s*1e12'

* worst state
* Pairs are compared with ?: and never with max(), because ngspice's max() returns a number even
* when one of its measures failed. The states are numbered in the order of the cells above, and a
* tie goes to the lower number.
.meas tran pair0_ps param='bit0_a1b0_rest0_ps >= bit1_a1b0_rest0_ps ? bit0_a1b0_rest0_ps : bit1_a1b0_rest0_ps'
.meas tran pair0_state param='bit0_a1b0_rest0_ps >= bit1_a1b0_rest0_ps ? 0 : 1'
.meas tran pair1_ps param='bit2_a1b0_rest0_ps >= bit3_a1b0_rest0_ps ? bit2_a1b0_rest0_ps : bit3_a1b0_rest0_ps'
.meas tran pair1_state param='bit2_a1b0_rest0_ps >= bit3_a1b0_rest0_ps ? 2 : 3'
.meas tran pair2_ps param='bit0_a0b1_rest0_ps >= bit1_a0b1_rest0_ps ? bit0_a0b1_rest0_ps : bit1_a0b1_rest0_ps'
.meas tran pair2_state param='bit0_a0b1_rest0_ps >= bit1_a0b1_rest0_ps ? 4 : 5'
.meas tran pair3_ps param='bit2_a0b1_rest0_ps >= bit3_a0b1_rest0_ps ? bit2_a0b1_rest0_ps : bit3_a0b1_rest0_ps'
.meas tran pair3_state param='bit2_a0b1_rest0_ps >= bit3_a0b1_rest0_ps ? 6 : 7'
.meas tran pair4_ps param='bit0_a1b0_rest1_ps >= bit1_a1b0_rest1_ps ? bit0_a1b0_rest1_ps : bit1_a1b0_rest1_ps'
.meas tran pair4_state param='bit0_a1b0_rest1_ps >= bit1_a1b0_rest1_ps ? 8 : 9'
.meas tran pair5_ps param='bit2_a1b0_rest1_ps >= bit3_a1b0_rest1_ps ? bit2_a1b0_rest1_ps : bit3_a1b0_rest1_ps'
.meas tran pair5_state param='bit2_a1b0_rest1_ps >= bit3_a1b0_rest1_ps ? 10 : 11'
.meas tran pair6_ps param='bit0_a0b1_rest1_ps >= bit1_a0b1_rest1_ps ? bit0_a0b1_rest1_ps : bit1_a0b1_rest1_ps'
.meas tran pair6_state param='bit0_a0b1_rest1_ps >= bit1_a0b1_rest1_ps ? 12 : 13'
.meas tran pair7_ps param='bit2_a0b1_rest1_ps >= bit3_a0b1_rest1_ps ? bit2_a0b1_rest1_ps : bit3_a0b1_rest1_ps'
.meas tran pair7_state param='bit2_a0b1_rest1_ps >= bit3_a0b1_rest1_ps ? 14 : 15'
.meas tran quarter0_ps param='pair0_ps >= pair1_ps ? pair0_ps : pair1_ps'
.meas tran quarter0_state param='pair0_ps >= pair1_ps ? pair0_state : pair1_state'
.meas tran quarter1_ps param='pair2_ps >= pair3_ps ? pair2_ps : pair3_ps'
.meas tran quarter1_state param='pair2_ps >= pair3_ps ? pair2_state : pair3_state'
.meas tran quarter2_ps param='pair4_ps >= pair5_ps ? pair4_ps : pair5_ps'
.meas tran quarter2_state param='pair4_ps >= pair5_ps ? pair4_state : pair5_state'
.meas tran quarter3_ps param='pair6_ps >= pair7_ps ? pair6_ps : pair7_ps'
.meas tran quarter3_state param='pair6_ps >= pair7_ps ? pair6_state : pair7_state'
.meas tran half0_ps param='quarter0_ps >= quarter1_ps ? quarter0_ps : quarter1_ps'
.meas tran half0_state param='quarter0_ps >= quarter1_ps ? quarter0_state : quarter1_state'
.meas tran half1_ps param='quarter2_ps >= quarter3_ps ? quarter2_ps : quarter3_ps'
.meas tran half1_state param='quarter2_ps >= quarter3_ps ? quarter2_state : quarter3_state'
.meas tran delay_ps param='half0_ps >= half1_ps ? half0_ps : half1_ps'
.meas tran worst_state param='half0_ps >= half1_ps ? half0_state : half1_state'
.meas tran worst_rest param='worst_state >= 8 ? 1 : 0'
.meas tran worst_a param='worst_state - 8*worst_rest < 4 ? 1 : 0'
.meas tran worst_bit param='worst_state - 8*worst_rest - 4*(1 - worst_a)'

* agreement with the loop's pick, in %
* benches/mlfoot4_delay.py defines pick_ps from the loop's picks for the corner of the run, so
* this deck runs only through that script.
.meas tran error_pct param='100*(delay_ps >= pick_ps ? delay_ps - pick_ps : pick_ps - delay_ps)/pick_ps'

* MISS as the run ends, in % of VDD, lowest of the 16 states
.meas tran bit0_a1b0_rest0_end find v(miss_bit0_a1b0_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit1_a1b0_rest0_end find v(miss_bit1_a1b0_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit2_a1b0_rest0_end find v(miss_bit2_a1b0_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit3_a1b0_rest0_end find v(miss_bit3_a1b0_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit0_a0b1_rest0_end find v(miss_bit0_a0b1_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit1_a0b1_rest0_end find v(miss_bit1_a0b1_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit2_a0b1_rest0_end find v(miss_bit2_a0b1_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit3_a0b1_rest0_end find v(miss_bit3_a0b1_rest0) at={(1595+low_ps)*1e-12}
.meas tran bit0_a1b0_rest1_end find v(miss_bit0_a1b0_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit1_a1b0_rest1_end find v(miss_bit1_a1b0_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit2_a1b0_rest1_end find v(miss_bit2_a1b0_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit3_a1b0_rest1_end find v(miss_bit3_a1b0_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit0_a0b1_rest1_end find v(miss_bit0_a0b1_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit1_a0b1_rest1_end find v(miss_bit1_a0b1_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit2_a0b1_rest1_end find v(miss_bit2_a0b1_rest1) at={(1595+low_ps)*1e-12}
.meas tran bit3_a0b1_rest1_end find v(miss_bit3_a0b1_rest1) at={(1595+low_ps)*1e-12}
.meas tran end0 param='bit0_a1b0_rest0_end <= bit1_a1b0_rest0_end ? bit0_a1b0_rest0_end : bit1_a1b0_rest0_end'
.meas tran end1 param='bit2_a1b0_rest0_end <= bit3_a1b0_rest0_end ? bit2_a1b0_rest0_end : bit3_a1b0_rest0_end'
.meas tran end2 param='bit0_a0b1_rest0_end <= bit1_a0b1_rest0_end ? bit0_a0b1_rest0_end : bit1_a0b1_rest0_end'
.meas tran end3 param='bit2_a0b1_rest0_end <= bit3_a0b1_rest0_end ? bit2_a0b1_rest0_end : bit3_a0b1_rest0_end'
.meas tran end4 param='bit0_a1b0_rest1_end <= bit1_a1b0_rest1_end ? bit0_a1b0_rest1_end : bit1_a1b0_rest1_end'
.meas tran end5 param='bit2_a1b0_rest1_end <= bit3_a1b0_rest1_end ? bit2_a1b0_rest1_end : bit3_a1b0_rest1_end'
.meas tran end6 param='bit0_a0b1_rest1_end <= bit1_a0b1_rest1_end ? bit0_a0b1_rest1_end : bit1_a0b1_rest1_end'
.meas tran end7 param='bit2_a0b1_rest1_end <= bit3_a0b1_rest1_end ? bit2_a0b1_rest1_end : bit3_a0b1_rest1_end'
.meas tran end8 param='end0 <= end1 ? end0 : end1'
.meas tran end9 param='end2 <= end3 ? end2 : end3'
.meas tran end10 param='end4 <= end5 ? end4 : end5'
.meas tran end11 param='end6 <= end7 ? end6 : end7'
.meas tran end12 param='end8 <= end9 ? end8 : end9'
.meas tran end13 param='end10 <= end11 ? end10 : end11'
.meas tran miss_low_pct param='100*(end12 <= end13 ? end12 : end13)/vdd'


.end
