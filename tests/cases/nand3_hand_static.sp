* NAND3xp33_ASAP7_75t_R: pin A's charge over its swing and the leakage with A = B = C = 1, 25 C
.include "MODELS"
.include "NETLIST"

.param supply=0.7

vvdd vdd 0 {supply}
vb b 0 {supply}
vc c 0 {supply}

* A ramps over 25 ps (20 ps between 10% and 90%); it rises at 1 ns and falls at 4 ns
va a 0 pwl(0 0 1n 0 1.025n {supply} 4n {supply} 4.025n 0 7n 0)

* subcircuit ports: VSS VDD A B C Y
xdut 0 vdd a b c y NAND3xp33_ASAP7_75t_R
cload y 0 0.36f

.option noinit method=gear reltol=1e-4
.control
option temp=25
tran 0.1p 7n 0 0.2p
* a source's current is negative while it delivers charge
meas tran qrise integ i(va) from=0.9n to=3.9n
meas tran qfall integ i(va) from=3.9n to=6.9n
alter va dc=0.7
op
let leak_high = -i(vvdd) * 0.7 - i(va) * 0.7 - i(vb) * 0.7 - i(vc) * 0.7
print leak_high
quit
.endc
.end
