pcdrv4_rise: tsz_pcdrv_4 against sg13g2_buf_4 driving 60 fF

* supply
vsupply vdd 0 {vdd}

* clock edge
* Each cell has its own kit sg13g2_buf_2 behind one shared ideal ramp. The CK edges then
* look like a real clock buffer's and carry each cell's own input load.
vramp ramp 0 pwl(0 0 200p 0 250p {vdd} 1200p {vdd} 1250p 0)
xdrive ck ramp vdd 0 sg13g2_buf_2
xdrive_ref ck_ref ramp vdd 0 sg13g2_buf_2

* cells and loads
xdut ck x vdd 0 tsz_pcdrv_4
xref x_ref ck_ref vdd 0 sg13g2_buf_4
cload x 0 60f
cload_ref x_ref 0 60f

.tran 1p 2400p

* rising output (evaluate edge)
.meas tran rise_s trig v(ck) val='vdd/2' rise=1 targ v(x) val='vdd/2' rise=1
.meas tran ref_rise_s trig v(ck_ref) val='vdd/2' rise=1 targ v(x_ref) val='vdd/2' rise=1
.meas tran rise_slew_s trig v(x) val='0.2*vdd' rise=1 targ v(x) val='0.8*vdd' rise=1
.meas tran ref_rise_slew_s trig v(x_ref) val='0.2*vdd' rise=1 targ v(x_ref) val='0.8*vdd' rise=1
.meas tran rise_ps param='rise_s*1e12'
.meas tran ref_rise_ps param='ref_rise_s*1e12'
.meas tran lead_pct param='100*(ref_rise_s-rise_s)/ref_rise_s'
.meas tran rise_slew_ps param='rise_slew_s*1e12'
.meas tran ref_rise_slew_ps param='ref_rise_slew_s*1e12'

* falling output (precharge edge)
.meas tran fall_s trig v(ck) val='vdd/2' fall=1 targ v(x) val='vdd/2' fall=1
.meas tran ref_fall_s trig v(ck_ref) val='vdd/2' fall=1 targ v(x_ref) val='vdd/2' fall=1
.meas tran fall_slew_s trig v(x) val='0.8*vdd' fall=1 targ v(x) val='0.2*vdd' fall=1
.meas tran ref_fall_slew_s trig v(x_ref) val='0.8*vdd' fall=1 targ v(x_ref) val='0.2*vdd' fall=1
.meas tran fall_ps param='fall_s*1e12'
.meas tran ref_fall_ps param='ref_fall_s*1e12'
.meas tran fall_lead_pct param='100*(ref_fall_s-fall_s)/ref_fall_s'
.meas tran fall_slew_ps param='fall_slew_s*1e12'
.meas tran ref_fall_slew_ps param='ref_fall_slew_s*1e12'

.end
