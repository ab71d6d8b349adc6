# A precharge record whose low_ps stands outside the [stimulus] table.

low_ps = 5000
