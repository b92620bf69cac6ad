* @title@
.include "@models@"
@netlists@

@ic@

vvdd vdd 0 @vdd@
vvss vss 0 0
vramp ramp 0 pwl(@pwl@)
@driver@
@sides@
@dut@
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
