standin: two sources that disagree across OUT, so no operating point exists

vdd vdd 0 {vdd}
xdut vdd out standin
vlow out 0 0.3
vhigh out 0 0.5

.control
op
let vout_v = v(out)
print vout_v
.endc
.end
