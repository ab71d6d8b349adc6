# A precharge record with no CLK low phase at all.

[stimulus]
low_ps = 0
