* case 5: INVx1_ASAP7_75t_R device VDS along the DC input sweep, 0.7 V, 25 C
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "INVx1_ASAP7_75t_R.sp"

.param vsupply=0.7

vvdd vdd 0 {vsupply}
vvss vss 0 0
vin a 0 0
xdut vss vdd a y INVx1_ASAP7_75t_R

.option noinit klu
.control
option temp=25
save all @n.xdut.nm0[cgg] @n.xdut.nm1[cgg]
dc vin 0 0.7 0.01

* NM0 is the pull-down, NM1 the pull-up
let nmos_vds = v(xdut.n_m0_d) - v(vss)
let nmos_vgs = v(xdut.n_m0_g) - v(vss)
let pmos_vds = v(vdd) - v(xdut.n_m1_d)
let pmos_vgs = v(vdd) - v(xdut.n_m1_g)
set width=120
print nmos_vgs nmos_vds pmos_vgs pmos_vds

let nmos_below_limit = (nmos_vds lt 0.01) and (nmos_vgs gt 0.35)
let pmos_below_limit = (pmos_vds lt 0.01) and (pmos_vgs gt 0.35)
let either_below_limit = nmos_below_limit or pmos_below_limit
let step_count = length(either_below_limit)
let steps_below_limit = mean(either_below_limit) * step_count
print step_count steps_below_limit

* gate charge gathered while below the limit, from the devices' own cgg
let nmos_cgg = @n.xdut.nm0[cgg]
let pmos_cgg = @n.xdut.nm1[cgg]
let nmos_charge_share_below_limit = mean(nmos_cgg * nmos_below_limit) / mean(nmos_cgg)
let pmos_charge_share_below_limit = mean(pmos_cgg * pmos_below_limit) / mean(pmos_cgg)
print nmos_charge_share_below_limit pmos_charge_share_below_limit

meas dc pmos_vds_reaches_10mv when pmos_vds=0.01 rise=1
meas dc nmos_vds_falls_to_10mv when nmos_vds=0.01 fall=1
meas dc nmos_vds_at_vin_350mv find nmos_vds at=0.35
meas dc pmos_vds_at_vin_350mv find pmos_vds at=0.35
meas dc nmos_vds_at_vin_700mv find nmos_vds at=0.7
meas dc pmos_vds_at_vin_0mv find pmos_vds at=0
quit
.endc
.end
