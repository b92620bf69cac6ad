* @title@
.include "@models@"
.include "@netlist@"

* The bias follows an index along each axis: whole indices give the table's points and half
* indices the centres of its cells, where bilinear playback is checked.
vvgs_index vgs_index 0 0
vvds_index vds_index 0 0
bvgs g 0 v = pwl(v(vgs_index), @vgs_pwl@)
bvds d 0 v = pwl(v(vds_index), @vds_pwl@)
xdut d g 0 0 @cell@

* The sweep steps across a pwl breakpoint at every point, and at the default reltol Newton stops
* up to 0.5 mV short of the new segment, so the bias sources converge to about 1 uV.
.option noinit reltol=1e-6 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
option temp=@temp@
save v(g) v(d) @probe@
dc vvgs_index 0 @vgs_last@ 1 vvds_index 0 @vds_last@ 1
wrdata grid.txt v(g) v(d) @probe@
dc vvgs_index 0.5 @vgs_centre@ 1 vvds_index 0.5 @vds_centre@ 1
wrdata centres.txt v(g) v(d) @probe@
quit
.endc
.end
