* @title@
* Drain current from d to s; the charges drive 1 fF each, whose current the F sources inject,
* so the source carries -(Qg + Qd).
.subckt @name@ d g s b
aid %vd(d s) %vd(g s) %id(d s) @name@_id
.model @name@_id table2d (offset=0 gain=@id_gain@ order=2 file="@id_file@")
aqg %vd(d s) %vd(g s) %vd(qg 0) @name@_qg
.model @name@_qg table2d (offset=0 gain=@charge_gain@ order=2 file="@qg_file@")
cqg qg qg_sense 1f
vqg qg_sense 0 0
fqg g s vqg 1
aqd %vd(d s) %vd(g s) %vd(qd 0) @name@_qd
.model @name@_qd table2d (offset=0 gain=@charge_gain@ order=2 file="@qd_file@")
cqd qd qd_sense 1f
vqd qd_sense 0 0
fqd d s vqd 1
.ends @name@
