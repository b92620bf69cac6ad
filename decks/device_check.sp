* @title@
.include "@header@"
.include "@netlist@"

vg g 0 dc 0 ac 1
vd d 0 dc 0
vsense d drain 0
hnoise out 0 vsense 1
xdut @ports@ 0 betsi_devices

.option noinit
.control
@points@
quit
.endc
.end
