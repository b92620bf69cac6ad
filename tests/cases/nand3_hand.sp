* NAND3xp33_ASAP7_75t_R, A to Y with B = C = 0.7 V, 20 ps input slew, 1.44 fF load, 25 C
.include "MODELS"
.include "NETLIST"

.temp 25
.param supply=0.7

vvdd vdd 0 {supply}
vb b 0 {supply}
vc c 0 {supply}

* A ramps over 25 ps, which is 20 ps between 10% and 90%; it rises at 1 ns and falls at 4 ns
va a 0 pwl(0 0 1n 0 1.025n {supply} 4n {supply} 4.025n 0 7n 0)

* subcircuit ports: VSS VDD A B C Y
xdut 0 vdd a b c y NAND3xp33_ASAP7_75t_R
cload y 0 1.44f

.option noinit method=gear reltol=1e-4
.tran 0.1p 7n 0 0.2p

* delays at half the supply, slews from 10% to 90% of it
.meas tran tphl trig v(a) val='supply/2' rise=1 targ v(y) val='supply/2' fall=1
.meas tran tplh trig v(a) val='supply/2' fall=1 targ v(y) val='supply/2' rise=1
.meas tran tfall trig v(y) val='0.9*supply' fall=1 targ v(y) val='0.1*supply' fall=1
.meas tran trise trig v(y) val='0.1*supply' rise=1 targ v(y) val='0.9*supply' rise=1

.end
