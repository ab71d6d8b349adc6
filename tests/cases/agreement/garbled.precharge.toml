# A precharge record cut off inside its table header.

[stimulus
low_ps = 5000
