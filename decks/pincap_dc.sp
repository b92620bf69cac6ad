* @title@
.include "@models@"
.include "@netlist@"

vvdd vdd 0 @vdd@
vvss vss 0 0
vin in 0 0
@instances@

.option noinit klu
.control
set wr_singlescale
set wr_vecnames
option temp=@temp@
save @saved@
dc vin 0 @vdd@ @step@
wrdata rise.txt @saved@
dc vin @vdd@ 0 -@step@
wrdata fall.txt @saved@
quit
.endc
.end
