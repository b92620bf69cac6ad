* @title@
.include "@models@"
.include "@netlist@"

vg g 0 dc 0 ac 1
vd d 0 dc 0
vsense d drain 0
hnoise out 0 vsense 1
xdut drain g 0 0 @cell@

.option noinit
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option temp=@temp@
@sweeps@
* drop the sweeps' save list, which would leave the noise runs without output
delete all
@noise@
quit
.endc
.end
