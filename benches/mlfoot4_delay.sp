mlfoot4_delay: tsz_mlfoot4_1 evaluate delay, one mismatching bit, worst of eight states

* supply
vsupply vdd 0 {vdd}

* clock and data
* CLK is an ideal ramp, 0 to VDD in 50 ps (40 ps from 10% to 90%), rising at 1 ns, so the
* 50% point is at 1.025 ns. The mismatching input rises at 0.2 ns, well inside precharge, and
* every other input stays low (those bits match at 0).
vclk clk 0 pwl(0 0 1000p 0 1050p {vdd} 2000p {vdd} 2050p 0)
vdata data 0 pwl(0 0 200p 0 250p {vdd})

* one cell per state
* States are named by bit and by which side is high: a1b0 evaluates through branch A.B_N,
* a0b1 through A_N.B. Each cell has its own 10 fF on MISS and shares the ideal sources.
*                 A0   A1   A2   A3   B0   B1   B2   B3   CLK MISS           VDD VSS
xbit0_a1b0        data 0    0    0    0    0    0    0    clk miss_bit0_a1b0 vdd 0 tsz_mlfoot4_1
xbit1_a1b0        0    data 0    0    0    0    0    0    clk miss_bit1_a1b0 vdd 0 tsz_mlfoot4_1
xbit2_a1b0        0    0    data 0    0    0    0    0    clk miss_bit2_a1b0 vdd 0 tsz_mlfoot4_1
xbit3_a1b0        0    0    0    data 0    0    0    0    clk miss_bit3_a1b0 vdd 0 tsz_mlfoot4_1
xbit0_a0b1        0    0    0    0    data 0    0    0    clk miss_bit0_a0b1 vdd 0 tsz_mlfoot4_1
xbit1_a0b1        0    0    0    0    0    data 0    0    clk miss_bit1_a0b1 vdd 0 tsz_mlfoot4_1
xbit2_a0b1        0    0    0    0    0    0    data 0    clk miss_bit2_a0b1 vdd 0 tsz_mlfoot4_1
xbit3_a0b1        0    0    0    0    0    0    0    data clk miss_bit3_a0b1 vdd 0 tsz_mlfoot4_1
cbit0_a1b0 miss_bit0_a1b0 0 10f
cbit1_a1b0 miss_bit1_a1b0 0 10f
cbit2_a1b0 miss_bit2_a1b0 0 10f
cbit3_a1b0 miss_bit3_a1b0 0 10f
cbit0_a0b1 miss_bit0_a0b1 0 10f
cbit1_a0b1 miss_bit1_a0b1 0 10f
cbit2_a0b1 miss_bit2_a0b1 0 10f
cbit3_a0b1 miss_bit3_a0b1 0 10f

* The run ends as CLK starts to fall, so a MISS that has not reached 50% within evaluate
* fails its measure, and with it every figure below. A 5 ps step limit stays within 0.1 ps of
* a 1 ps limit at tt, in a quarter of the time.
.tran 5p 2000p

* each state, CLK 50% rising to MISS 50% rising
.meas tran bit0_a1b0_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit0_a1b0) val='vdd/2' rise=1
.meas tran bit1_a1b0_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit1_a1b0) val='vdd/2' rise=1
.meas tran bit2_a1b0_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit2_a1b0) val='vdd/2' rise=1
.meas tran bit3_a1b0_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit3_a1b0) val='vdd/2' rise=1
.meas tran bit0_a0b1_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit0_a0b1) val='vdd/2' rise=1
.meas tran bit1_a0b1_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit1_a0b1) val='vdd/2' rise=1
.meas tran bit2_a0b1_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit2_a0b1) val='vdd/2' rise=1
.meas tran bit3_a0b1_s trig v(clk) val='vdd/2' rise=1 targ v(miss_bit3_a0b1) val='vdd/2' rise=1
.meas tran bit0_a1b0_ps param='bit0_a1b0_s*1e12'
.meas tran bit1_a1b0_ps param='bit1_a1b0_s*1e12'
.meas tran bit2_a1b0_ps param='bit2_a1b0_s*1e12'
.meas tran bit3_a1b0_ps param='bit3_a1b0_s*1e12'
.meas tran bit0_a0b1_ps param='bit0_a0b1_s*1e12'
.meas tran bit1_a0b1_ps param='bit1_a0b1_s*1e12'
.meas tran bit2_a0b1_ps param='bit2_a0b1_s*1e12'
.meas tran bit3_a0b1_ps param='bit3_a0b1_s*1e12'

* worst state
* Pairs are compared with ?: and never with max(), because ngspice's max() returns a number even
* when one of its measures failed. A tie goes to the lower bit and then to a1b0.
.meas tran pair0_ps param='bit0_a1b0_ps >= bit1_a1b0_ps ? bit0_a1b0_ps : bit1_a1b0_ps'
.meas tran pair0_bit param='bit0_a1b0_ps >= bit1_a1b0_ps ? 0 : 1'
.meas tran pair1_ps param='bit2_a1b0_ps >= bit3_a1b0_ps ? bit2_a1b0_ps : bit3_a1b0_ps'
.meas tran pair1_bit param='bit2_a1b0_ps >= bit3_a1b0_ps ? 2 : 3'
.meas tran pair2_ps param='bit0_a0b1_ps >= bit1_a0b1_ps ? bit0_a0b1_ps : bit1_a0b1_ps'
.meas tran pair2_bit param='bit0_a0b1_ps >= bit1_a0b1_ps ? 0 : 1'
.meas tran pair3_ps param='bit2_a0b1_ps >= bit3_a0b1_ps ? bit2_a0b1_ps : bit3_a0b1_ps'
.meas tran pair3_bit param='bit2_a0b1_ps >= bit3_a0b1_ps ? 2 : 3'
.meas tran side0_ps param='pair0_ps >= pair1_ps ? pair0_ps : pair1_ps'
.meas tran side0_bit param='pair0_ps >= pair1_ps ? pair0_bit : pair1_bit'
.meas tran side1_ps param='pair2_ps >= pair3_ps ? pair2_ps : pair3_ps'
.meas tran side1_bit param='pair2_ps >= pair3_ps ? pair2_bit : pair3_bit'
.meas tran delay_ps param='side0_ps >= side1_ps ? side0_ps : side1_ps'
.meas tran worst_bit param='side0_ps >= side1_ps ? side0_bit : side1_bit'
.meas tran worst_a param='side0_ps >= side1_ps ? 1 : 0'

* agreement with the loop's pick, in %
* pick_ps is not set here. benches/mlfoot4_delay.py defines it from the loop's picks for the
* corner of the run, so this deck runs only through that script.
.meas tran error_pct param='100*(delay_ps >= pick_ps ? delay_ps - pick_ps : pick_ps - delay_ps)/pick_ps'

* MISS as CLK starts to fall, in % of VDD, lowest of the eight states
.meas tran bit0_a1b0_end find v(miss_bit0_a1b0) at=1995p
.meas tran bit1_a1b0_end find v(miss_bit1_a1b0) at=1995p
.meas tran bit2_a1b0_end find v(miss_bit2_a1b0) at=1995p
.meas tran bit3_a1b0_end find v(miss_bit3_a1b0) at=1995p
.meas tran bit0_a0b1_end find v(miss_bit0_a0b1) at=1995p
.meas tran bit1_a0b1_end find v(miss_bit1_a0b1) at=1995p
.meas tran bit2_a0b1_end find v(miss_bit2_a0b1) at=1995p
.meas tran bit3_a0b1_end find v(miss_bit3_a0b1) at=1995p
.meas tran end0 param='bit0_a1b0_end <= bit1_a1b0_end ? bit0_a1b0_end : bit1_a1b0_end'
.meas tran end1 param='bit2_a1b0_end <= bit3_a1b0_end ? bit2_a1b0_end : bit3_a1b0_end'
.meas tran end2 param='bit0_a0b1_end <= bit1_a0b1_end ? bit0_a0b1_end : bit1_a0b1_end'
.meas tran end3 param='bit2_a0b1_end <= bit3_a0b1_end ? bit2_a0b1_end : bit3_a0b1_end'
.meas tran end4 param='end0 <= end1 ? end0 : end1'
.meas tran end5 param='end2 <= end3 ? end2 : end3'
.meas tran miss_low_pct param='100*(end4 <= end5 ? end4 : end5)/vdd'

.end
