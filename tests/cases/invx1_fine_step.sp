* INVx1_ASAP7_75t_R, A to Y, 320 ps input slew, loads 5.76, 11.52 and 23.04 fF, 25 C, largest step 0.1 ps
.include "MODELS"
.include "NETLIST"

.param supply=0.7

vvdd vdd 0 {supply}

* A ramps over 400 ps, which is 320 ps between 10% and 90%; it rises at 0.5 ns and falls at 2.5 ns
va a 0 pwl(0 0 0.5n 0 0.9n {supply} 2.5n {supply} 2.9n 0 4.5n 0)

* subcircuit ports: VSS VDD A Y
xdut 0 vdd a y INVx1_ASAP7_75t_R
cload y 0 5.76f

.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.control
option temp=25
foreach load 5.76f 11.52f 23.04f
  alter cload = $load
  tran 0.1p 4.5n 0 0.1p
  * delays at half the supply, slews from 10% to 90% of it
  meas tran tphl trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
  meas tran tplh trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
  meas tran tfall trig v(y) val=0.63 fall=1 targ v(y) val=0.07 fall=1
  meas tran trise trig v(y) val=0.07 rise=1 targ v(y) val=0.63 rise=1
  echo "point $load $&tphl $&tplh $&tfall $&trise"
  destroy all
end
quit
.endc
.end
