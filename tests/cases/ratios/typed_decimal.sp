typed decimals: RL over R1 at two sizings
.param ibias = 3u
vdda vdda 0 {vdd}
irl vdda rla {ibias}
i1 vdda r1a {ibias}
.control
op
let old_error_pct = 100 * abs(v(rla) / v(r1a) / 1.8 - 1) $ typed with RL 18
let new_error_pct = 100 * abs(v(rla) / v(r1a) / 2.4 - 1) $ typed with RL 24
let scaled = 1.8u + 2.4m
print old_error_pct new_error_pct
.endc
.end
