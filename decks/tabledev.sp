* @title@
* Drain current from d to s; the charges drive 1 fF each, whose current the F sources inject,
* so the source carries -(Qg + Qd). table2d plays values back bilinearly and takes Newton's
* derivatives from an ENO fit of the order given. Benches aborted with "timestep too small" with
* a third-order fit on the charges (AOI22xp5_R at 0.85 V, at a drain charge's sense source) and,
* on axes whose neighbouring cells differed by 2, with a second-order fit throughout (NAND3xp33_R
* at 0.7 V), so the current takes the third order and the charges the second.
.subckt @name@ d g s b
aid %vd(d s) %vd(g s) %id(d s) @name@_id
.model @name@_id table2d (offset=0 gain=@id_gain@ order=3 file="@id_file@")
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
