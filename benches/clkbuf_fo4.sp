Clock buffers at a fan-out of four
* Each buffer under test is driven by one of its own kind and drives four more, whose outputs are open.

vvdd vdd 0 {vdd}
vvss vss 0 0
vin a 0 pulse(0 {vdd} 1n 100p 100p 6n 14n)

* mt_clkbuf_4
xdrive4 a drive4 vdd vss mt_clkbuf_4
xstage4 drive4 out4 vdd vss mt_clkbuf_4
xload4_0 out4 open4_0 vdd vss mt_clkbuf_4
xload4_1 out4 open4_1 vdd vss mt_clkbuf_4
xload4_2 out4 open4_2 vdd vss mt_clkbuf_4
xload4_3 out4 open4_3 vdd vss mt_clkbuf_4

* mt_clkbuf_8
xdrive8 a drive8 vdd vss mt_clkbuf_8
xstage8 drive8 out8 vdd vss mt_clkbuf_8
xload8_0 out8 open8_0 vdd vss mt_clkbuf_8
xload8_1 out8 open8_1 vdd vss mt_clkbuf_8
xload8_2 out8 open8_2 vdd vss mt_clkbuf_8
xload8_3 out8 open8_3 vdd vss mt_clkbuf_8

.control
tran 1p 16n
let half = 0.5 * v(vdd)[0]
let lower = 0.2 * v(vdd)[0]
let upper = 0.8 * v(vdd)[0]

* Delays and output transitions of the middle stage
meas tran rise4 trig v(drive4) val=$&half rise=1 targ v(out4) val=$&half rise=1
meas tran fall4 trig v(drive4) val=$&half fall=1 targ v(out4) val=$&half fall=1
meas tran rise8 trig v(drive8) val=$&half rise=1 targ v(out8) val=$&half rise=1
meas tran fall8 trig v(drive8) val=$&half fall=1 targ v(out8) val=$&half fall=1
meas tran in_rise4 trig v(drive4) val=$&lower rise=1 targ v(drive4) val=$&upper rise=1
meas tran in_fall4 trig v(drive4) val=$&upper fall=1 targ v(drive4) val=$&lower fall=1
meas tran in_rise8 trig v(drive8) val=$&lower rise=1 targ v(drive8) val=$&upper rise=1
meas tran in_fall8 trig v(drive8) val=$&upper fall=1 targ v(drive8) val=$&lower fall=1
meas tran out_rise4 trig v(out4) val=$&lower rise=1 targ v(out4) val=$&upper rise=1
meas tran out_fall4 trig v(out4) val=$&upper fall=1 targ v(out4) val=$&lower fall=1
meas tran out_rise8 trig v(out8) val=$&lower rise=1 targ v(out8) val=$&upper rise=1
meas tran out_fall8 trig v(out8) val=$&upper fall=1 targ v(out8) val=$&lower fall=1

* Figures in ps and percent
let clkbuf_4_rise_ps = 1e12 * rise4
let clkbuf_4_fall_ps = 1e12 * fall4
let clkbuf_4_skew_pct = 200 * abs(rise4 - fall4) / (rise4 + fall4)
let clkbuf_4_input_rise_ps = 1e12 * in_rise4
let clkbuf_4_input_fall_ps = 1e12 * in_fall4
let clkbuf_4_transition_rise_ps = 1e12 * out_rise4
let clkbuf_4_transition_fall_ps = 1e12 * out_fall4
let clkbuf_8_rise_ps = 1e12 * rise8
let clkbuf_8_fall_ps = 1e12 * fall8
let clkbuf_8_skew_pct = 200 * abs(rise8 - fall8) / (rise8 + fall8)
let clkbuf_8_input_rise_ps = 1e12 * in_rise8
let clkbuf_8_input_fall_ps = 1e12 * in_fall8
let clkbuf_8_transition_rise_ps = 1e12 * out_rise8
let clkbuf_8_transition_fall_ps = 1e12 * out_fall8
print clkbuf_4_rise_ps clkbuf_4_fall_ps clkbuf_4_skew_pct clkbuf_4_input_rise_ps clkbuf_4_input_fall_ps clkbuf_4_transition_rise_ps clkbuf_4_transition_fall_ps
print clkbuf_8_rise_ps clkbuf_8_fall_ps clkbuf_8_skew_pct clkbuf_8_input_rise_ps clkbuf_8_input_fall_ps clkbuf_8_transition_rise_ps clkbuf_8_transition_fall_ps
.endc
.end
