* @title@
.include "@models@"
.include "@netlist@"

vgs g 0 0
vds d 0 0
xdut d g 0 0 @cell@

.option noinit
.control
set wr_singlescale
set wr_vecnames
option temp=@temp@
save v(g) v(d) @probes@
@sweeps@
quit
.endc
.end
