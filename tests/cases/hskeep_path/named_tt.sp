* the named case at tt, written apart from the bench: kit inv_1 into the 0698224 keeper, 1.263 ns input, 23.4 fF on Y
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.include sg13g2_stdcell.spice
.include keeper_0p13_standin.spice
.option method=gear reltol=1e-3

vsupply vdd 0 1.2

* 1.263 ns from 20% to 80% is a straight ramp of 2.105 ns from rail to rail
vin in 0 pwl(0 0 0.5n 0 2.605n 1.2)
xdriver d in vdd 0 sg13g2_inv_1
xcell d y vdd 0 tsz_hskeep_1
cy y 0 23.4f

.tran 1p 6n 0 1p
.meas tran delay trig v(in) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.meas tran y_end find v(y) at=6n
.end
