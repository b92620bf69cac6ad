* @title@
.include "@models@"
@netlists@

vvdd vdd 0 @vdd@
vvss vss 0 0
vramp ramp 0 0
@driver@
@sides@
@dut@
@loads@

.option noinit klu
.control
option temp=@temp@
op
wrnodev low.ic
alter vramp dc = @vdd@
op
wrnodev high.ic
quit
.endc
.end
