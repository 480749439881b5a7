Tie cells under a stated load
* Each tie output holds the inputs of eight mt_inv_8 and a 100 kohm resistor to the other rail (about 33 uA at
* 3.3 V), which stands for a leaky or mis-wired input. The figures are the output's distance from its own rail.

vvdd vdd 0 {vdd}
vvss vss 0 0

* mt_tiehi
xhigh high vdd vss mt_tiehi
rhigh high vss 100k
xhigh_0 high high_0 vdd vss mt_inv_8
xhigh_1 high high_1 vdd vss mt_inv_8
xhigh_2 high high_2 vdd vss mt_inv_8
xhigh_3 high high_3 vdd vss mt_inv_8
xhigh_4 high high_4 vdd vss mt_inv_8
xhigh_5 high high_5 vdd vss mt_inv_8
xhigh_6 high high_6 vdd vss mt_inv_8
xhigh_7 high high_7 vdd vss mt_inv_8

* mt_tielo
xlow low vdd vss mt_tielo
rlow low vdd 100k
xlow_0 low low_0 vdd vss mt_inv_8
xlow_1 low low_1 vdd vss mt_inv_8
xlow_2 low low_2 vdd vss mt_inv_8
xlow_3 low low_3 vdd vss mt_inv_8
xlow_4 low low_4 vdd vss mt_inv_8
xlow_5 low low_5 vdd vss mt_inv_8
xlow_6 low low_6 vdd vss mt_inv_8
xlow_7 low low_7 vdd vss mt_inv_8

.control
op
let tiehi_offset_pct = 100 * (v(vdd) - v(high)) / v(vdd)
let tielo_offset_pct = 100 * v(low) / v(vdd)
print tiehi_offset_pct tielo_offset_pct
.endc
.end
