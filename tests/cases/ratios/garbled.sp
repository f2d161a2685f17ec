deck cut short before its end
vdda vdda 0 {vdd}
.control
op
let ratio = v(t0) / v(r1a) /
