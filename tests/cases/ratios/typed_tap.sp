typed tap ratio: the narrow array's tap 1 over RA
.param ibias = 3u
vdda vdda 0 {vdd}
ira vdda raa {ibias}
inarrow vdda n1 {ibias}
.control
op
let tap_error = 100 * abs(v(n1) / v(raa) / 1.5 - 1) $ typed
let shifted = 1.55 * tap_error
print tap_error
.endc
.end
