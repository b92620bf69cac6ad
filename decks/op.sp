* @title@
.include "@models@"
.include "@netlist@"

vvdd vdd 0 @vdd@
vvss vss 0 0
@sources@
@instance@

.option noinit klu
.control
option temp=@temp@
@vectors@
quit
.endc
.end
