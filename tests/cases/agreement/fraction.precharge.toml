# A precharge record whose low_ps is not a whole number of ps.

[stimulus]
low_ps = 5000.5
