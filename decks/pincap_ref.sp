* @title@
.include "@header@"
.include "@netlist@"

vvdd vdd 0 @vdd@
vvss vss 0 0
vin in 0 pwl(@pwl@)
@instances@

.option noinit
.control
tran @step@ @stop@ 0 @max_step@
@measures@
quit
.endc
.end
