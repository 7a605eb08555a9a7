* Bench supplies and the comparator threshold through a source resistance
vvdd vdd 0 {vdd}
vvdd_logic vdd_logic 0 {vdd_logic}
vthreshold threshold_source 0 0.45
rthreshold threshold_source vthreshold 10k
