* case 2: nmos_rvt nfin=1 current at 0.7 V against a weak-inversion extrapolation
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"

.param vsupply=0.7

vds drain 0 {vsupply}
vgs gate 0 0
NM0 drain gate 0 0 nmos_rvt L=2e-08 nfin=1

.option noinit klu
.control
option temp=25
dc vgs 0 0.7 0.005
let id = -i(vds)
meas dc id_vgs100 find id at=0.10
meas dc id_vgs150 find id at=0.15
meas dc id_vgs350 find id at=0.35
meas dc id_vgs700 find id at=0.70

* exponential through the two weak-inversion points
let slope_per_volt = ln(id_vgs150 / id_vgs100) / 0.05
let swing_mv_per_decade = 1000 * ln(10) / slope_per_volt
let extrapolated_vgs350 = id_vgs150 * exp(slope_per_volt * 0.20)
let extrapolated_vgs700 = id_vgs150 * exp(slope_per_volt * 0.55)
let ratio_vgs350 = extrapolated_vgs350 / id_vgs350
let ratio_vgs700 = extrapolated_vgs700 / id_vgs700
print swing_mv_per_decade extrapolated_vgs700 ratio_vgs350 ratio_vgs700
quit
.endc
.end
