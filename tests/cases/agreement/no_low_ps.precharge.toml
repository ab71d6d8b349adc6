# A precharge record whose [stimulus] table has no low_ps.

[stimulus]
high_ps = 5000
