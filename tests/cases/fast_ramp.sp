* INVx1_ASAP7_75t_R (A to Y) and NAND3xp33_ASAP7_75t_R (C to Y, A = B = 1) at a 5 ps input slew, loads 5.76 and 46.08 fF, 25 C, largest step 0.05 ps
.include "MODELS"
.include "NETLIST_INV"
.include "NETLIST_NAND3"

.param supply=0.7

vvdd vdd 0 {supply}

* the input ramps over 6.25 ps, which is 5 ps between 10% and 90%; it rises at 0.5 ns and falls at 3.5 ns
vin in 0 pwl(0 0 0.5n 0 0.50625n {supply} 3.5n {supply} 3.50625n 0 6.5n 0)

* subcircuit ports: VSS VDD A Y, and VSS VDD A B C Y
xinv 0 vdd in yinv INVx1_ASAP7_75t_R
xnand 0 vdd vdd vdd in ynand NAND3xp33_ASAP7_75t_R
cinv yinv 0 5.76f
cnand ynand 0 5.76f

.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.control
option temp=25
foreach load 5.76f 46.08f
  alter cinv = $load
  alter cnand = $load
  tran 0.05p 6.5n 0 0.05p
  * delays at half the supply, slews from 10% to 90% of it
  meas tran inv_tphl trig v(in) val=0.35 rise=1 targ v(yinv) val=0.35 fall=1
  meas tran inv_tplh trig v(in) val=0.35 fall=1 targ v(yinv) val=0.35 rise=1
  meas tran inv_tfall trig v(yinv) val=0.63 fall=1 targ v(yinv) val=0.07 fall=1
  meas tran inv_trise trig v(yinv) val=0.07 rise=1 targ v(yinv) val=0.63 rise=1
  meas tran nand_tphl trig v(in) val=0.35 rise=1 targ v(ynand) val=0.35 fall=1
  meas tran nand_tplh trig v(in) val=0.35 fall=1 targ v(ynand) val=0.35 rise=1
  meas tran nand_tfall trig v(ynand) val=0.63 fall=1 targ v(ynand) val=0.07 fall=1
  meas tran nand_trise trig v(ynand) val=0.07 rise=1 targ v(ynand) val=0.63 rise=1
  * both outputs must have settled before the next edge and at the end
  meas tran inv_low find v(yinv) at=3.49n
  meas tran inv_high find v(yinv) at=6.49n
  meas tran nand_low find v(ynand) at=3.49n
  meas tran nand_high find v(ynand) at=6.49n
  echo "point INVx1 $load $&inv_tphl $&inv_tplh $&inv_tfall $&inv_trise $&inv_low $&inv_high"
  echo "point NAND3xp33 $load $&nand_tphl $&nand_tplh $&nand_tfall $&nand_trise $&nand_low $&nand_high"
  destroy all
end
quit
.endc
.end
