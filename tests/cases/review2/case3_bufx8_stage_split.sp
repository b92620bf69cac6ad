* case 3: BUFx8_ASAP7_75t_R first-stage share of the cell delay, 0.7 V, 25 C, load 4 INVx1
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "BUFx8_ASAP7_75t_R.sp"
.include "INVx1_ASAP7_75t_R.sp"

.param vsupply=0.7
* 20 ps from 10% to 90% is 25 ps from 0% to 100%
.param ramp=25p

vvdd vdd 0 {vsupply}
vvss vss 0 0
vin a 0 pwl(0 0 100p 0 {100p+ramp} {vsupply} 500p {vsupply} {500p+ramp} 0)

xdut vss vdd a y BUFx8_ASAP7_75t_R
xload1 vss vdd y y1 INVx1_ASAP7_75t_R
xload2 vss vdd y y2 INVx1_ASAP7_75t_R
xload3 vss vdd y y3 INVx1_ASAP7_75t_R
xload4 vss vdd y y4 INVx1_ASAP7_75t_R

.option noinit klu method=gear reltol=1e-4
.control
option temp=25
tran 0.1p 900p
let half = 0.35

* input rising: inner node falls, output rises
meas tran inner_fall_delay trig v(a) val=half rise=1 targ v(xdut.n_m0_d) val=half fall=1
meas tran inner_gate_fall_delay trig v(a) val=half rise=1 targ v(xdut.n_m9_g) val=half fall=1
meas tran output_rise_delay trig v(a) val=half rise=1 targ v(y) val=half rise=1

* input falling: inner node rises, output falls
meas tran inner_rise_delay trig v(a) val=half fall=1 targ v(xdut.n_m0_d) val=half rise=1
meas tran inner_gate_rise_delay trig v(a) val=half fall=1 targ v(xdut.n_m9_g) val=half rise=1
meas tran output_fall_delay trig v(a) val=half fall=1 targ v(y) val=half fall=1

* inner slew, 10-90
meas tran inner_fall_slew trig v(xdut.n_m0_d) val=0.63 fall=1 targ v(xdut.n_m0_d) val=0.07 fall=1
meas tran inner_rise_slew trig v(xdut.n_m0_d) val=0.07 rise=1 targ v(xdut.n_m0_d) val=0.63 rise=1

let first_stage_share_rise = inner_fall_delay / output_rise_delay
let first_stage_share_fall = inner_rise_delay / output_fall_delay
let cell_delay = (output_rise_delay + output_fall_delay) / 2
let first_stage_share_mean = (inner_fall_delay + inner_rise_delay) / (2 * cell_delay)
print first_stage_share_rise first_stage_share_fall cell_delay first_stage_share_mean
quit
.endc
.end
