* @title@
.include "@models@"
.include "@netlist@"

@ic@

vvdd vdd 0 @vdd@
vvss vss 0 0
@sides@
vin @pin@ 0 pwl(@pwl@)
@instance@
@loads@

.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.control
set wr_singlescale
set wr_vecnames
option temp=@temp@
@points@
quit
.endc
.end
