.subckt duty_detector in clk chop en duty_hi vdd vss
xaverage in average vdd vss averager
xbias en vmid vdd vss bias
xcompare clk chop average vmid duty_hi vdd vss comparator
.ends duty_detector
