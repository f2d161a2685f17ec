standin: output voltage and supply current

vdd vdd 0 {vdd}
xdut vdd out standin

.control
op
let vout_v = v(out)
let idd_ua = -1e6 * i(vdd)
print vout_v
print idd_ua
.endc
.end
